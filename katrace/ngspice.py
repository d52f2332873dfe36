# ------------------------------------------------------------------------------
# ngspice.py  deck filling, batch runs, output parsing and the worker pool
# ------------------------------------------------------------------------------
import multiprocessing
import os
import re
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from katrace import KatraceError, project

# ngspice start-up file of every run folder
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# Transient options. A tight truncation tolerance keeps the steps short around the edges,
# where the crossings are read, and lets them grow on the settled stretches. On the first-round
# decks of inv_1 at tt and inv_8 at ss these stay within 0.1% or 0.05 ps of runs at reltol 1e-6.
OPTIONS = "method=trap reltol=3e-3 chgtol=1e-16 trtol=1e-3"
DC_OPTIONS = "reltol=1e-4"

# A measure that finds a value at a breakpoint where a source starts to ramp returns the value of
# a moment after the ramp has begun, and so does one read 1 fs before it: a charge meter read there
# at the start of an input edge of inv_8 at tt_025C_1v80 took 0.008 fC of that edge. Read 10 fs
# before it, the meter held its settled value. Measures are read a picosecond before such a time,
# in which nothing ramps and a settled cell moves some 1e-21 C.
EARLY = 1e-12

NAN = re.compile(r"\b(?:from|to|targ|trig|at)=\s*nan\b", re.I)
PLACEHOLDER = re.compile(r"\{([A-Za-z_]\w*)\}")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")
FAILED = re.compile(r"(?:error:\s*measure\s+(\w+)|meas(?:ure)?\s+\w+\s+(\w+).*failed)", re.I)
ERROR = re.compile(r"^\s*(?:error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|too (?:few|many) parameters|singular matrix", re.I)


def fill(template, values, name="deck"):
    """The template with each {name} replaced. An unknown placeholder is an error."""
    missing = sorted({key for key in PLACEHOLDER.findall(template) if key not in values})
    if missing:
        raise KatraceError(f"{name}: no value for {', '.join(missing)}")
    return PLACEHOLDER.sub(lambda match: str(values[match[1]]), template)


def before(time):
    """A time at which a measure reads what a breakpoint at time holds, in s."""
    return time - EARLY


def deck(name, **values):
    path = project("decks") / f"{name}.sp"
    return fill(path.read_text(), values, path.name)


def run(text, folder, stem):
    """Run a deck in batch mode in its folder. Returns the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path, log = folder / f"{stem}.sp", folder / f"{stem}.log"
    path.write_text(text)
    program = shutil.which("ngspice")
    if not program:
        raise KatraceError("ngspice is not on PATH")
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder.resolve()), "OMP_NUM_THREADS": "1"}
    done = subprocess.run([program, "-b", path.name], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise KatraceError(f"ngspice exited with {done.returncode} on {path}, see {log}")
    bad = [line.strip() for line in done.stdout.splitlines() if ERROR.search(line) and not FAILED.search(line)]
    if bad:
        raise KatraceError(f"ngspice reported '{bad[0][:120]}' on {path}, see {log}")
    return done.stdout


def measure(text, names, folder, stem, optional=()):
    """Run a deck and return its named results."""
    log = run(text, folder, stem)
    return values(log, names, Path(folder) / f"{stem}.sp", Path(folder) / f"{stem}.log", optional)


def values(text, names, deck_path="deck", log="log", optional=()):
    """The named results of a log. A failed or missing one is an error, except a failed one among
    optional, which is left out: a measure that the method expects may find no crossing."""
    failed = {a or b for a, b in FAILED.findall(text)}
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match[1] in names:
            # An integral whose window lies outside the run prints zero with a from or to of nan.
            if NAN.search(line):
                failed.add(match[1])
            found[match[1]] = float(match[2])
    for name in names:
        if name in optional and name in failed:
            found.pop(name, None)
        elif name in failed or name not in found:
            raise KatraceError(f"measure {name} failed in {deck_path}, see {log}")
    return found


# ------------------------------------------------------------------------------
# worker pool
# ------------------------------------------------------------------------------
_worker = {"folder": None}


def cores(jobs=None):
    """Workers to start: the cores this process may use, or fewer by --jobs."""
    allowed = len(os.sched_getaffinity(0))
    if jobs is not None and jobs < 1:
        raise KatraceError(f"--jobs {jobs} is less than one")
    return min(allowed, jobs) if jobs else allowed


def _start(counter, build):
    with counter.get_lock():
        number = counter.value
        counter.value += 1
    _worker["folder"] = Path(build) / "run" / str(number)


def run_folder(build="build"):
    """This worker's own run folder."""
    return _worker["folder"] or Path(build) / "run" / "0"


def executor(workers, build="build"):
    """A pool of workers, each with its own run folder, for tasks submitted one by one."""
    context = multiprocessing.get_context("fork")
    counter = context.Value("i", 0)
    return ProcessPoolExecutor(workers, mp_context=context, initializer=_start, initargs=(counter, build))


def pool(tasks, function, jobs=None, build="build", done=None):
    """Results of function(task) over the tasks, in order, from a pool of workers."""
    workers = min(cores(jobs), max(1, len(tasks)))
    context = multiprocessing.get_context("fork")
    counter = context.Value("i", 0)
    results = [None] * len(tasks)
    with context.Pool(workers, initializer=_start, initargs=(counter, build)) as workers_pool:
        for at, result in workers_pool.imap_unordered(_indexed, [(at, function, task) for at, task in enumerate(tasks)]):
            results[at] = result
            if done:
                done(result)
    return results


def _indexed(item):
    at, function, task = item
    return at, function(task)
