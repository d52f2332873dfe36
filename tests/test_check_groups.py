# ------------------------------------------------------------------------------
# test_check_groups.py  benches that simulate nothing: written groups and the gamma fit
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from katrace.check import gamma, groups
from test_check_power import write_nand

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("when, count", [("!B", 0), ("B", 1)])
def test_hidden_group_whose_when_admits_a_switching_state_is_counted(cases, tmp_path, capsys, when, count):
    path, _ = write_nand(cases, tmp_path, -0.0324, 0.0324, when)
    assert groups.main(["--lib", str(path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert f"hidden_when_switching = {count}" in out
    assert len([line for line in out if line.startswith("# lib: when admits")]) == count


def test_groups_of_a_missing_library_fail(tmp_path, capsys):
    assert groups.main(["--lib", str(tmp_path / "none.lib")]) == 1
    assert "no library" in capsys.readouterr().err


def test_groups_of_a_garbled_library_fail(cases, tmp_path, capsys):
    path, _ = write_nand(cases, tmp_path, -0.0324, 0.0324)
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    assert groups.main(["--lib", str(path)]) == 1
    assert "katrace.check.groups: error" in capsys.readouterr().err


def test_groups_of_a_corner_without_its_library_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert groups.main(["--corners", "tt_025C_1v80"]) == 1
    assert "no library build/lib/tt_025C_1v80/katrace__tt_025C_1v80.lib" in capsys.readouterr().err


def test_groups_add_up_over_the_corners(cases, tmp_path, monkeypatch, capsys):
    for corner, when in (("tt_025C_1v80", "B"), ("ss_125C_1v62", "!B"), ("ff_n40C_1v95", "B")):
        path, _ = write_nand(cases, tmp_path, -0.0324, 0.0324, when)
        target = tmp_path / "build" / "lib" / corner / f"katrace__{corner}.lib"
        target.parent.mkdir(parents=True)
        path.replace(target)
    monkeypatch.setenv("KATRACE_ROOT", str(ROOT))
    monkeypatch.chdir(tmp_path)
    assert groups.main([]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "hidden_when_switching = 2" in out
    assert len([line for line in out if line.startswith("# tt_025C_1v80: when admits")]) == 1


def test_gamma_bench_prints_the_single_rc_fit(capsys):
    assert gamma.main() == 0
    out = capsys.readouterr().out.splitlines()
    assert "rc_n = 1" in out and "rc_mean_ratio = 1" in out
