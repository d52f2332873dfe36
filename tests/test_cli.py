# ------------------------------------------------------------------------------
# test_cli.py  katrace command line
# ------------------------------------------------------------------------------
from katrace.cli import main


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
