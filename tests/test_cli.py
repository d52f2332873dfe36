# ------------------------------------------------------------------------------
# test_cli.py  katrace command line
# ------------------------------------------------------------------------------
import json
import re
from pathlib import Path

import pytest

from katrace import cli, netlist
from katrace.cli import main, sample
from katrace.corners import CORNERS
from katrace.liberty import read
from katrace.netlist import cell_set
from katrace.readback import store, stored


def test_unknown_cell_fails(capsys, tmp_path):
    assert main(["--cells", "sky130_fd_sc_hd__inv_0", "--build", str(tmp_path)]) == 1
    assert "unknown cell sky130_fd_sc_hd__inv_0" in capsys.readouterr().err


def test_unknown_corner_fails(capsys, tmp_path):
    assert main(["--corners", "tt_025C_1v70", "--build", str(tmp_path)]) == 1
    assert "unknown corner tt_025C_1v70" in capsys.readouterr().err


def test_no_workers_fails(capsys, tmp_path):
    assert main(["--jobs", "0", "--build", str(tmp_path)]) == 1
    assert "--jobs 0" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_outside_the_checkout_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("KATRACE_ROOT", raising=False)
    assert main(["--build", str(tmp_path / "build")]) == 1
    assert "no cells/ in" in capsys.readouterr().err


def stored_inverter(cases, tmp_path):
    data = json.loads((cases / "char" / "case_inv.json").read_text())
    data["cell"] = "sky130_fd_sc_hd__inv_1"
    folder = tmp_path / "char" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    (folder / "sky130_fd_sc_hd__inv_1.json").write_text(json.dumps(data))


def test_assemble_alone_writes_the_stored_cell_only(capsys, cases, tmp_path):
    stored_inverter(cases, tmp_path)
    arguments = ["--cells", "sky130_fd_sc_hd__inv_1", "--corners", "tt_025C_1v80", "--assemble", "--alone",
                 "--build", str(tmp_path)]
    assert main(arguments) == 0
    library = read(tmp_path / "lib" / "tt_025C_1v80" / "katrace__tt_025C_1v80.lib")
    assert [cell["name"] for cell in library["cells"]] == ["sky130_fd_sc_hd__inv_1"]
    assert not (tmp_path / "run").exists()


def test_assemble_without_the_other_cells_stored_fails(capsys, cases, tmp_path):
    stored_inverter(cases, tmp_path)
    arguments = ["--cells", "sky130_fd_sc_hd__inv_1", "--corners", "tt_025C_1v80", "--assemble",
                 "--build", str(tmp_path)]
    assert main(arguments) == 1
    assert "no stored tables of sky130_fd_sc_hd__inv_4" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# sample runs
# ------------------------------------------------------------------------------
ROOT = Path(__file__).resolve().parent.parent
LIBS = ROOT / "libs"
INV  = "sky130_fd_sc_hd__inv_1"
AOI  = "sky130_fd_sc_hd__a22oi_1"


def sample_file(tmp_path, text):
    path = tmp_path / "sample"
    path.write_text(text)
    return str(path)


@pytest.mark.parametrize("text, message", [
    ("sky130_fd_sc_hd__inv_0 tt_025C_1v80\n", "sample:1: unknown cell sky130_fd_sc_hd__inv_0"),
    (f"# inverter\n{INV} tt_025C_1v70\n", "sample:2: unknown corner tt_025C_1v70"),
    (f"{INV} tt_025C_1v80\n{AOI} tt_025C_1v80\n{INV}   tt_025C_1v80  # again\n",
     f"sample:3: {INV} at tt_025C_1v80 is listed twice"),
    (f"{INV},tt_025C_1v80\n", f"sample:1: '{INV},tt_025C_1v80' is not CELL CORNER"),
    (f"{INV} tt_025C_1v80 ss_125C_1v62\n", "sample:1: .* is not CELL CORNER"),
    ("# nothing yet\n\n", "sample lists no cell-corner"),
    (f"{INV} tt_025C_1v80 read-back-constraints\n", f"sample:1: {INV} is no flop"),
    ("sky130_fd_sc_hd__dfxtp_1 tt_025C_1v80 read-back-power\n", "sample:1: .* is not CELL CORNER"),
])
def test_bad_sample_fails(capsys, tmp_path, text, message):
    assert main(["--sample", sample_file(tmp_path, text), "--build", str(tmp_path)]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert not (tmp_path / "char").exists()


def test_missing_sample_fails(capsys, tmp_path):
    assert main(["--sample", str(tmp_path / "sample"), "--build", str(tmp_path)]) == 1
    assert "no sample file" in capsys.readouterr().err


@pytest.mark.parametrize("extra", [["--cells", INV], ["--corners", "tt_025C_1v80"], ["--alone"], ["--assemble"]])
def test_sample_with_a_choice_of_its_own_fails(capsys, tmp_path, extra):
    assert main(["--sample", sample_file(tmp_path, f"{INV} tt_025C_1v80\n"), *extra, "--build", str(tmp_path)]) == 1
    assert f"--sample cannot be combined with {extra[0]}" in capsys.readouterr().err


def test_libs_without_sample_fails(capsys, tmp_path):
    assert main(["--libs", str(LIBS), "--build", str(tmp_path)]) == 1
    assert "--libs goes with --sample only" in capsys.readouterr().err


def test_committed_sample_names_known_cells_and_corners():
    assert sample(ROOT / ".ci" / "sample", cell_set()) == [
        (INV, "tt_025C_1v80"), (INV, "ss_125C_1v62"), (INV, "ff_n40C_1v95"),
        (AOI, "tt_025C_1v80"), ("sky130_fd_sc_hd__einvp_1", "tt_025C_1v80"),
        ("sky130_fd_sc_hd__mux2_1", "tt_025C_1v80"), ("sky130_fd_sc_hd__nand2_1", "tt_025C_1v80"),
        ("sky130_fd_sc_hd__nor2_1", "tt_025C_1v80"), ("sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80")]


@pytest.fixture
def committed_set(monkeypatch):
    """The cell set cut to the cells of the committed libraries, and characterise() replaced by a
    copy of their tables."""
    every = cell_set()
    text = (LIBS / "katrace__tt_025C_1v80.lib").read_text()
    cells = {name: every[name] for name in re.findall(r'^\s*cell \("([^"]+)"\)', text, re.M)}
    monkeypatch.setattr(netlist, "cell_set", lambda: cells)
    calls = []

    def fake(jobs, workers, build, report):
        calls.append([(job["cell"], job["corner"]) for job in jobs])
        for job in jobs:
            data = stored(LIBS / f"katrace__{job['corner']}.lib", cells)[job["cell"]]
            del data["read_back"]
            data["runs"] = {"transients": 1, "decks": 1}
            store(data, build)
        return [{"seconds": 0.0, "transients": 1} for job in jobs]

    monkeypatch.setattr(cli, "characterise", fake)
    return cells, calls


def test_sample_run_reads_the_other_cell_corners_back(capsys, tmp_path, committed_set):
    cells, calls = committed_set
    chosen = [(INV, "tt_025C_1v80"), (AOI, "tt_025C_1v80"), (INV, "ss_125C_1v62")]
    path = sample_file(tmp_path, "".join(f"{name} {corner}\n" for name, corner in chosen))
    build = tmp_path / "build"
    assert main(["--sample", path, "--libs", str(LIBS), "--build", str(build)]) == 0
    assert calls == [[(INV, "tt_025C_1v80"), (INV, "ss_125C_1v62"), (AOI, "tt_025C_1v80")]]
    sources = ", ".join(str(LIBS / f"katrace__{corner}.lib") for corner in CORNERS)
    out = capsys.readouterr().out
    assert f"katrace: 3 cell-corners characterised, {len(cells) * 3 - 3} read back from {sources}\n" in out
    for corner in CORNERS:
        for name in cells:
            data = json.loads((build / "char" / corner / f"{name}.json").read_text())
            if (name, corner) in chosen:
                assert "read_back" not in data and "runs" in data
            else:
                assert data["read_back"] == str(LIBS / f"katrace__{corner}.lib")
        library = read(build / "lib" / corner / f"katrace__{corner}.lib")
        assert [cell["name"] for cell in library["cells"]] == list(cells)
    assert sorted(path.name for path in (build / "netlists").iterdir()) == sorted(f"{name}.spice" for name in cells)


def test_sample_run_stops_on_a_missing_library_before_simulating(capsys, tmp_path, committed_set):
    _, calls = committed_set
    path = sample_file(tmp_path, f"{INV} tt_025C_1v80\n")
    assert main(["--sample", path, "--libs", str(tmp_path / "libs"), "--build", str(tmp_path / "build")]) == 1
    assert f"no library {tmp_path / 'libs' / 'katrace__tt_025C_1v80.lib'}" in capsys.readouterr().err
    assert calls == []
    assert not (tmp_path / "build" / "lib").exists()


def test_no_arguments_characterise_every_cell_at_every_corner(capsys, tmp_path, committed_set):
    cells, calls = committed_set
    assert main(["--build", str(tmp_path)]) == 0
    assert calls == [[(name, corner) for name in cells for corner in CORNERS]]
    assert "read back" not in capsys.readouterr().out


def test_sample_line_of_a_flop_may_read_its_constraints_back(tmp_path):
    from katrace.cli import sample_parts
    from katrace.netlist import cell_set
    path = sample_file(tmp_path, f"sky130_fd_sc_hd__dfxtp_1 tt_025C_1v80 read-back-constraints\n{INV} tt_025C_1v80\n")
    assert sample_parts(path, cell_set()) == [(("sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80"), {"constraints"}),
                                              ((INV, "tt_025C_1v80"), set())]
