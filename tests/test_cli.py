# ------------------------------------------------------------------------------
# test_cli.py  katrace command line
# ------------------------------------------------------------------------------
import json

from katrace.cli import main
from katrace.liberty import read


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
