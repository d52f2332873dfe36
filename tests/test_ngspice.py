# ------------------------------------------------------------------------------
# test_ngspice.py  deck filling, runs, parsing and the worker pool
# ------------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

from katrace import KatraceError, ngspice

RC = """* katrace test case: one RC stage
v1 in 0 pwl(0 0 1n 0 1.01n 1)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 10p 10n
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
meas tran {second} trig v(in) val=0.5 rise=1 targ v(out) val={level} rise=1
quit
.endc
.end
"""


def test_fill_and_missing_placeholder():
    assert ngspice.fill("a {x} {y+1} 'z'", {"x": 3}) == "a 3 {y+1} 'z'"
    with pytest.raises(KatraceError, match="no value for x"):
        ngspice.fill("a {x}", {})


def test_values_parse_and_fail():
    text = "delay               =  6.930000e-10 targ=  1.7e-09 trig=  1.0e-09\nleak_0 = 1.5e-12\n"
    assert ngspice.values(text, ["delay", "leak_0"]) == {"delay": 6.93e-10, "leak_0": 1.5e-12}
    with pytest.raises(KatraceError, match="measure slew failed"):
        ngspice.values(text, ["delay", "slew"])
    with pytest.raises(KatraceError, match="measure delay failed"):
        ngspice.values("delay = 1e-9\n meas tran delay trig v(a) val=1 rise=1 failed!\n", ["delay"])
    with pytest.raises(KatraceError, match="measure delay failed"):
        ngspice.values("delay = garbled\n", ["delay"])


def test_failed_optional_measure_is_left_out_and_a_missing_one_still_fails():
    failed = "delay = 1e-9\n meas tran probe trig v(a) val=1 rise=1 targ v(q) val=1 rise=last failed!\n"
    assert ngspice.values(failed, ["delay", "probe"], optional=["probe"]) == {"delay": 1e-9}
    with pytest.raises(KatraceError, match="measure probe failed"):
        ngspice.values("delay = 1e-9\n", ["delay", "probe"], optional=["probe"])
    with pytest.raises(KatraceError, match="measure delay failed"):
        ngspice.values(failed.replace("probe trig", "delay trig"), ["delay"], optional=["probe"])


def test_rc_delay_by_hand(tmp_path):
    log = ngspice.run(ngspice.fill(RC, {"second": "late", "level": "0.9"}), tmp_path, "rc")
    found = ngspice.values(log, ["delay", "late"])
    assert found["delay"] == pytest.approx(0.693e-9 + 5e-12, rel=0.01)
    assert found["late"] == pytest.approx(2.303e-9 + 5e-12, rel=0.01)


def test_failed_measure_names_deck_and_log(tmp_path):
    log = ngspice.run(ngspice.fill(RC, {"second": "never", "level": "1.5"}), tmp_path, "rc")
    with pytest.raises(KatraceError, match=r"never failed in .*rc\.sp, see .*rc\.log"):
        ngspice.values(log, ["delay", "never"], tmp_path / "rc.sp", tmp_path / "rc.log")


def test_broken_deck_fails(tmp_path):
    broken = RC.replace("r1 in out 1k", "r1 in out {undefined_value}").replace("{second}", "x").replace("{level}", "1")
    with pytest.raises(KatraceError, match="rc"):
        ngspice.run(broken, tmp_path, "rc")


def test_cores_follow_affinity():
    allowed = len(os.sched_getaffinity(0))
    assert ngspice.cores() == allowed
    assert ngspice.cores(1) == 1
    assert ngspice.cores(allowed + 5) == allowed
    with pytest.raises(KatraceError):
        ngspice.cores(0)


def folder_of(_):
    return str(ngspice.run_folder())


def test_pool_under_reduced_affinity(tmp_path):
    # One allowed core must give one worker and one run folder, whatever os.cpu_count() says.
    script = (
        "import os, sys\n"
        "sys.path.insert(0, sys.argv[1])\n"
        "os.sched_setaffinity(0, {sorted(os.sched_getaffinity(0))[0]})\n"
        "from katrace import ngspice\n"
        "import test_ngspice\n"
        "print(ngspice.cores(), os.cpu_count())\n"
        "print(sorted(set(ngspice.pool(list(range(6)), test_ngspice.folder_of, build=sys.argv[2]))))\n"
    )
    done = subprocess.run([sys.executable, "-c", script, os.path.dirname(__file__), str(tmp_path)],
                          capture_output=True, text=True, check=True)
    cores, folders = done.stdout.splitlines()
    assert cores.split()[0] == "1"
    assert folders == repr([str(tmp_path / "run" / "0")])


def test_pool_keeps_order_and_separates_workers(tmp_path):
    folders = ngspice.pool(list(range(8)), folder_of, jobs=2, build=tmp_path)
    assert len(folders) == 8
    assert set(folders) <= {str(tmp_path / "run" / "0"), str(tmp_path / "run" / "1")}
