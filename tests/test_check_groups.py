# ------------------------------------------------------------------------------
# test_check_groups.py  benches that simulate nothing: written groups and the gamma fit
# ------------------------------------------------------------------------------
import pytest

from katrace.check import gamma, groups
from test_check_power import write_nand


@pytest.mark.parametrize("when, count", [("!B", 0), ("B", 1)])
def test_hidden_group_whose_when_admits_a_switching_state_is_counted(cases, tmp_path, capsys, when, count):
    path, _ = write_nand(cases, tmp_path, -0.0324, 0.0324, when)
    assert groups.main(["--lib", str(path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert f"hidden_when_switching = {count}" in out
    assert len([line for line in out if line.startswith("# when admits")]) == count


def test_groups_of_a_missing_library_fail(tmp_path, capsys):
    assert groups.main(["--lib", str(tmp_path / "none.lib")]) == 1
    assert "no library" in capsys.readouterr().err


def test_groups_of_a_garbled_library_fail(cases, tmp_path, capsys):
    path, _ = write_nand(cases, tmp_path, -0.0324, 0.0324)
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    assert groups.main(["--lib", str(path)]) == 1
    assert "katrace.check.groups: error" in capsys.readouterr().err


def test_groups_without_a_corner_fail(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert groups.main([]) == 1
    assert "the corner is needed" in capsys.readouterr().err


def test_gamma_bench_prints_the_single_rc_fit(capsys):
    assert gamma.main() == 0
    out = capsys.readouterr().out.splitlines()
    assert "rc_n = 1" in out and "rc_mean_ratio = 1" in out
