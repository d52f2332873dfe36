# ------------------------------------------------------------------------------
# pool.py  work units of every job over the workers
# ------------------------------------------------------------------------------
import math
import time
from concurrent.futures import FIRST_COMPLETED, wait

from katrace import KatraceError, ngspice
from katrace.characterise.cell import Work
from katrace.characterise.flop import FlopWork
from katrace.netlist import cell_set

CHUNK = 64


def work_for(job):
    """The rounds of one job: a flop's own, else those of a combinational or three-state cell."""
    if cell_set()[job["cell"]].ff:
        return FlopWork(job)
    return Work(job)


def chunks(units, size=CHUNK):
    """Units in groups of at most size transients, as even as they can be. A unit with its own deck
    goes alone."""
    if size < 1:
        raise KatraceError(f"a chunk of {size} transients holds nothing")
    alone = [[unit] for unit in units if unit.deck]
    rest = [unit for unit in units if not unit.deck]
    count = math.ceil(len(rest) / size) if rest else 0
    return alone + [rest[number::count] for number in range(count)]


def following(ready, busy):
    """Where in the ready chunks ((transients, inputs), job, ...) the next one to run lies. Every
    cell and corner with work takes its turn, so that each advances round by round, and among
    equals the largest chunk goes first."""
    if not ready:
        raise KatraceError("no chunk is ready")
    return min(range(len(ready)), key=lambda at: (busy.count(ready[at][1]), -ready[at][0][0], -ready[at][0][1], at))


def run_chunk(task):
    """One chunk's deck in this worker's run folder: its results, folder and seconds."""
    text, names, stem, build, optional = task
    started = time.monotonic()
    folder = ngspice.run_folder(build)
    found = ngspice.measure(text, names, folder, stem, optional)
    return found, str(folder), time.monotonic() - started


def characterise(jobs, workers, build, report=print):
    """Characterise every job (a cell at a corner) over the workers, chunk by chunk, and return
    each job's summary in order."""
    works = [work_for(job) for job in jobs]
    summaries = [None] * len(works)
    ready, rounds = [], {}

    def plan(number):
        work = works[number]
        units = work.plan()
        if not units:
            summaries[number] = work.result()
            report(f"{work.cell.name} at {work.corner.name}: done, {work.transients} transients in {work.decks} "
                   f"decks, {work.round} rounds, {work.seconds:.1f} s of one core")
            return
        groups = chunks(units)
        rounds[number] = {"units": units, "found": {}, "left": len(groups)}
        size = len(work.bench.cell.inputs)
        for part, group in enumerate(groups):
            text = group[0].deck or work.bench.transient([line for unit in group for line in unit.lines])
            names = [name for unit in group for name in unit.names]
            optional = [name for unit in group for name in unit.optional]
            stem = f"{work.cell.name}.{work.corner.name}.r{work.round}.{part}"
            ready.append(((sum(unit.count for unit in group), size), number, group,
                          (text, names, stem, str(build), optional)))

    for number in range(len(works)):
        plan(number)
    with ngspice.executor(workers, build) as pool:
        running = {}
        while ready or running:
            while ready and len(running) < workers:
                _, number, group, task = ready.pop(following(ready, [entry[0] for entry in running.values()]))
                running[pool.submit(run_chunk, task)] = (number, group, task[2])
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in finished:
                number, group, stem = running.pop(future)
                found, folder, seconds = future.result()
                work, entry = works[number], rounds[number]
                work.seconds += seconds
                work.decks += 1
                count = sum(unit.count for unit in group)
                for unit in group:
                    unit.place = f" in {folder}/{stem}.sp, see {stem}.log"
                    unit.seconds = seconds * unit.count / count if count else seconds / len(group)
                entry["found"].update(found)
                entry["left"] -= 1
                if entry["left"]:
                    continue
                work.take(entry["units"], entry["found"])
                plan(number)
                if summaries[number] is None:
                    report(f"{work.cell.name} at {work.corner.name}, round {work.round - 1} done: "
                           f"{work.transients} of {work.planned} transients")
    return summaries
