# ------------------------------------------------------------------------------
# cell.py  characterisation of one cell at one corner
# ------------------------------------------------------------------------------
import json
import os
import time
from pathlib import Path

from katrace import KatraceError, corners, ngspice
from katrace.characterise import capacitance, leakage, power, timing
from katrace.characterise.arcs import arcs as cell_arcs, when
from katrace.characterise.bench import Bench
from katrace.characterise.grid import POWER_BOUND, ROUNDS, Refiner
from katrace.netlist import cell_set


def characterise(job):
    """Measured tables of one cell at one corner, written to build/char/CORNER/CELL.json."""
    started = time.monotonic()
    cell = cell_set()[job["cell"]]
    corner = corners.corner(job["corner"])
    facts = job["facts"]
    index = facts["index"][cell.name]
    bench = Bench(cell, corner, facts, Path(job["netlist"]), job["models"], tuple(job["ports"]))
    folder = ngspice.run_folder(job["build"])
    stem = f"{cell.name}.{corner.name}"
    light = index["load"][0]

    # timing and energy, refined round by round
    arcs = single_state_arcs(cell)
    bounds = {name: POWER_BOUND for name in power.POWER}
    refiners = [Refiner(index["slew"], index["load"], rounds=job.get("rounds", ROUNDS), bounds=bounds) for _ in arcs]
    done = [False] * len(arcs)
    transients, decks, round_number = 0, 0, 0
    while not all(done):
        lines, names, plan = [], [], []
        for number, (arc, refiner) in enumerate(zip(arcs, refiners)):
            if done[number]:
                continue
            for point in refiner.wanted():
                for state in arc.states:
                    block, wanted, run = timing.block(bench, f"p{len(plan)}", arc, state, point[0], point[1], light)
                    lines += block
                    names += wanted
                    plan.append((number, point, run))
        found = {}
        deck = f"{stem}.timing{round_number}"
        if plan:
            found = run_blocks(bench, lines, names, folder, deck)
            transients += len(plan)
            decks += 1
        measured = {}
        for number, point, run in plan:
            place = f" at slew {point[0]:.6g} ns, load {point[1]:.6g} pF in {folder}/{deck}.sp, see {deck}.log"
            measured.setdefault(number, {}).setdefault(point, []).append(timing.tables(bench, run, found, place))
        for number, refiner in enumerate(refiners):
            if done[number]:
                continue
            refiner.take({point: point_values(states) for point, states in measured.get(number, {}).items()})
            done[number] = refiner.step()
        round_number += 1

    # input capacitance, at the middle slew and load of the twin's index
    slew, load = index["slew"][len(index["slew"]) // 2], index["load"][len(index["load"]) // 2]
    lines, names, plan = [], [], []
    for pin in cell.inputs:
        for state in capacitance.states(cell, pin):
            tag = f"c{len(plan)}"
            block, wanted = capacitance.block(bench, tag, pin, state, slew, load)
            lines += block
            names += wanted
            plan.append((pin, tag))
    found = run_blocks(bench, lines, names, folder, f"{stem}.capacitance")
    transients += len(plan)
    decks += 1
    pins = {pin: {"direction": "input"} for pin in cell.inputs}
    for pin in cell.inputs:
        rise, fall = capacitance.largest(capacitance.capacitance(bench, tag, found, f" on {pin}")
                                         for name, tag in plan if name == pin)
        pins[pin].update(rise_capacitance=rise, fall_capacitance=fall, capacitance=max(rise, fall),
                         max_transition=max(index["slew"]))
    for pin, function in cell.outputs.items():
        pins[pin] = {"direction": "output", "function": function, "max_capacitance": max(index["load"])}

    # leakage
    states = leakage.leakage(bench, folder, f"{stem}.leakage")
    decks += 1

    result = {
        "cell": cell.name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
        "area": job["area"], "pins": pins,
        "leakage": [{"when": text, "value": value} for text, value in states],
        "cell_leakage_power": sum(value for _, value in states) / len(states),
        "arcs": [{"output": arc.output, "related": arc.related, "sense": arc.sense, "when": arc.when,
                  "states": [when(state) for state in arc.states],
                  "tables": {name: {"index_1": refiner.slews, "index_2": refiner.loads, "values": refiner.table(name)}
                             for name in timing.TABLES},
                  "power": [{"when": arc.when, "states": [when(state) for state in arc.states],
                             "tables": {name: {"index_1": refiner.slews, "index_2": refiner.loads,
                                               "values": refiner.table(name)} for name in power.POWER}}],
                  "rounds": refiner.round}
                 for arc, refiner in zip(arcs, refiners)],
        "capacitance_point": {"slew": slew, "load": load},
        "runs": {"transients": transients, "decks": decks},
    }
    path = Path(job["build"]) / "char" / corner.name / f"{cell.name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(f".json.{os.getpid()}")
    partial.write_text(json.dumps(result, indent=1))
    partial.replace(path)
    return {"cell": cell.name, "corner": corner.name, "transients": transients, "decks": decks,
            "rounds": max(refiner.round for refiner in refiners), "seconds": time.monotonic() - started}


def single_state_arcs(cell):
    """The arcs of a cell, refused while one of them has more than one side state, since the
    internal power of each state under its own when is not built."""
    arcs = cell_arcs(cell)
    for arc in arcs:
        if len(arc.states) > 1:
            raise KatraceError(f"{cell.name}: arc {arc.related} to {arc.output} has {len(arc.states)} side states, "
                               f"and internal power per side state is not built")
    return arcs


def point_values(per_state):
    """Timing of the slowest side state and the energy of the arc's one state, at one point."""
    values = timing.slowest(per_state)
    (only,) = per_state
    values.update({name: only[name] for name in power.POWER})
    return values


def run_blocks(bench, lines, names, folder, stem):
    return ngspice.measure(bench.transient(lines), names, folder, stem)
