# ------------------------------------------------------------------------------
# cell.py  characterisation of one cell at one corner, round by round
# ------------------------------------------------------------------------------
import itertools
import json
import os
from dataclasses import dataclass, field
from pathlib import Path

from katrace import KatraceError, corners, ngspice
from katrace.characterise import capacitance, hidden, leakage, power, timing, tristate
from katrace.characterise.arcs import arcs as cell_arcs, held_states, hidden_when, when, worst
from katrace.characterise.bench import Bench
from katrace.characterise.grid import HIDDEN_BOUND, POWER_BOUND, ROUNDS, Refiner, Refiner1D, key
from katrace.characterise.rounds import Rounds, Unit, moved, needs_lead
from katrace.netlist import cell_set

# The related pin's fall is timed in a transient of its own, from the operating point, where the
# rise before it moves its delay or slew by more than this, found at the same point (ns, share).
HISTORY_FLOOR = 0.0001
HISTORY_SHARE = 0.005


@dataclass
class Arc:
    """An arc's timing refiner, the per-state power refiners of a multi-state arc, and every run."""
    arc:     object
    timing:  Refiner
    power:   dict
    lead:    dict = field(default_factory=dict)
    apart:   dict = field(default_factory=dict)
    study:   dict = field(default_factory=dict)
    history: dict = field(default_factory=dict)
    runs:    dict = field(default_factory=dict)
    timed:   bool = False
    powered: set = field(default_factory=set)

    @property
    def done(self):
        return self.timed and self.powered == set(self.power)

    @property
    def names(self):
        """The timing tables that the arc writes."""
        return tristate.DISABLE_TABLES if self.arc.type == "three_state_disable" else timing.TABLES

    @property
    def energy(self):
        """Whether the arc's runs carry energies. A disable arc's runs hold the pull, so its energy
        comes from the enable arc's runs, which have none."""
        return self.arc.type != "three_state_disable"

    @property
    def later(self):
        """Whether the arc times an edge that follows another in its transient. An enable arc
        times its first edge and a disable arc the one edge of its own transient."""
        return self.arc.type == "combinational"


class Work(Rounds):
    """The rounds of one cell at one corner. plan() gives the next round's units, take() reads
    their results, and result() writes the stored tables once plan() has nothing left."""

    def __init__(self, job):
        self.job = job
        self.seconds = 0.0
        self.cell = cell_set()[job["cell"]]
        self.corner = corners.corner(job["corner"])
        facts = job["facts"]
        self.index = facts["index"][self.cell.name]
        self.bench = Bench(self.cell, self.corner, facts, Path(job["netlist"]), job["models"], tuple(job["ports"]))
        self.light = self.index["load"][0]
        rounds = job.get("rounds", ROUNDS)
        self.round, self.transients, self.decks, self.planned = 0, 0, 0, 0
        self.arcs = []
        for arc in cell_arcs(self.cell):
            single, energy = len(arc.states) == 1, arc.type != "three_state_disable"
            bounds = {name: POWER_BOUND for name in power.POWER} if single and energy else {}
            refiners = {} if single or not energy else {
                number: Refiner(self.index["slew"], self.index["load"], rounds=rounds,
                                bounds={name: POWER_BOUND for name in power.POWER})
                for number in range(len(arc.states))}
            self.arcs.append(Arc(arc, Refiner(self.index["slew"], self.index["load"], rounds=rounds, bounds=bounds),
                                 refiners))
        self.hidden = []
        for pin in self.cell.inputs:
            for state, held in held_states(self.cell, pin):
                self.hidden.append({"pin": pin, "state": state, "held": held,
                                    "when": hidden_when(self.cell, pin, state),
                                    "refiner": Refiner1D(self.index["slew"], rounds=rounds, bound=HIDDEN_BOUND),
                                    "done": False})
        self.capacitances, self.states, self.leakage = {}, None, None
        self.settle = {}

    # ------------------------------------------------------------------------------
    # planning
    # ------------------------------------------------------------------------------
    def plan(self):
        """The units of the next round, empty once every table holds."""
        units = []
        if self.round == 0:
            units += self.study_units() + self.capacitance_units() + [self.leakage_unit()]
        else:
            for number, entry in enumerate(self.arcs):
                if not entry.done:
                    units += self.arc_units(number, entry)
        for number, entry in enumerate(self.hidden):
            if not entry["done"]:
                for slew in entry["refiner"].wanted():
                    tag = f"h{number}_{len(units)}"
                    lines, names, toggle = hidden.block(self.bench, tag, entry["pin"], entry["state"], entry["held"],
                                                       slew, self.light)
                    units.append(Unit("hidden", (number, slew), lines, names, toggle))
        self.planned += sum(unit.count for unit in units)
        return units

    def study_units(self):
        """Each arc and state with and without a leading event, and its later edge in a transient
        of its own, at the middle slew and lightest load."""
        slew, load = key(self.index["slew"][len(self.index["slew"]) // 2]), key(self.light)
        units = []
        for number, entry in enumerate(self.arcs):
            if not entry.energy:
                continue
            for state_number, state in enumerate(entry.arc.states):
                for lead in (False, True):
                    tag = f"s{number}_{state_number}_{int(lead)}"
                    lines, names, run = self.block(entry, tag, state_number, slew, load, lead)
                    units.append(Unit("study", (number, state_number, lead, (slew, load)), lines, names, run))
                if entry.later:
                    tag = f"s{number}_{state_number}_h"
                    lines, names, edge = timing.later(self.bench, tag, entry.arc, state, slew, load, self.light)
                    units.append(Unit("history", (number, state_number, (slew, load)), lines, names, (tag, edge)))
        return units

    def block(self, entry, tag, state_number, slew, load, lead=False, apart=False):
        """Control lines, result names and run of one transient of an arc in one side state."""
        arc, state = entry.arc, entry.arc.states[state_number]
        if arc.type == "three_state_enable":
            return tristate.enable_block(self.bench, tag, arc, state, slew, load, self.light, lead)
        if arc.type == "three_state_disable":
            return tristate.disable_block(self.bench, tag, arc, state, slew, load, self.light)
        return timing.block(self.bench, tag, arc, state, slew, load, self.light, lead, apart)

    def values(self, entry, unit, found, place):
        """The table values of one transient of an arc."""
        state = entry.arc.states[unit.key[1]]
        if entry.arc.type == "three_state_enable":
            return tristate.enable_tables(self.bench, unit.run, state, found, place)
        if entry.arc.type == "three_state_disable":
            return tristate.disable_tables(self.bench, unit.run, state, found, place)
        return timing.tables(self.bench, unit.run, found, place)

    def capacitance_units(self):
        slew = self.index["slew"][len(self.index["slew"]) // 2]
        load = self.index["load"][len(self.index["load"]) // 2]
        self.capacitance_point = {"slew": slew, "load": load}
        units = []
        for pin in self.cell.inputs:
            for state in capacitance.states(self.cell, pin):
                tag = f"c{len(units)}"
                lines, names, edges = capacitance.block(self.bench, tag, pin, state, slew, load)
                units.append(Unit("capacitance", (pin, tag), lines, names, edges))
        for pin in self.cell.three_state:
            for state in tristate.off_states(self.cell, pin):
                tag = f"c{len(units)}"
                lines, names, edges = tristate.capacitance_block(self.bench, tag, pin, state, slew, self.light)
                units.append(Unit("capacitance", (pin, tag), lines, names, edges))
        return units

    def leakage_unit(self):
        self.states = leakage.input_states(self.cell)
        names = [f"leak_{number}" for number in range(len(self.states))]
        return Unit("leakage", (), [], names, deck=leakage.deck(self.bench, self.states), count=0)

    def arc_units(self, number, entry):
        """The runs that the timing refiner and the per-state power refiners still need."""
        wanted = set()
        for state_number, refiner in entry.power.items():
            if state_number not in entry.powered:
                wanted |= {(state_number, point) for point in refiner.wanted()}
        if not entry.timed:
            for point in entry.timing.wanted():
                wanted |= {(state_number, point) for state_number in self.timing_states(entry, point)}
        units = []
        for state_number, point in sorted(wanted):
            if state_number in entry.runs.get(point, {}):
                continue
            tag = f"p{number}_{len(units)}"
            apart = entry.apart.get(state_number, False)
            if apart:
                lines, names, edge = timing.later(self.bench, tag, entry.arc, entry.arc.states[state_number],
                                                  point[0], point[1], self.light)
                units.append(Unit("apart", (number, state_number, point), lines, names, (tag, edge)))
            lines, names, run = self.block(entry, tag, state_number, point[0], point[1],
                                           entry.lead.get(state_number, False), apart)
            units.append(Unit("arc", (number, state_number, point), lines, names, run))
        return units

    def timing_states(self, entry, point):
        """The side states to simulate for the timing tables at a point: every state on the base
        grid, else the states that were slowest at the grid points around it."""
        every = range(len(entry.arc.states))
        slews, loads = entry.timing.slews, entry.timing.loads
        around = list(itertools.product(bracket(slews, point[0]), bracket(loads, point[1])))
        base = key(point[0]) in map(key, self.index["slew"]) and key(point[1]) in map(key, self.index["load"])
        if base or any(corner not in entry.runs for corner in around):
            return list(every)
        return sorted(set().union(*(slowest_states(entry.runs[corner], entry.names) for corner in around)))

    # ------------------------------------------------------------------------------
    # results
    # ------------------------------------------------------------------------------
    def take(self, units, found):
        """Read one round's results and judge every refiner."""
        later = {}
        for unit in units:
            self.transients += unit.count
            place = unit.place
            if unit.kind in ("study", "arc", "apart", "history"):
                entry, state_number, point = self.arcs[unit.key[0]], unit.key[1], unit.key[-1]
                where = (f" for {entry.arc.related} to {entry.arc.output} when {when(entry.arc.states[state_number])} "
                         f"at slew {point[0]:.6g} ns, load {point[1]:.6g} pF")
                at = where + place
            if unit.kind in ("apart", "history"):
                tag, edge = unit.run
                values = timing.later_values(self.bench, tag, entry.arc, edge, found, at)
                self.note(entry.arc.type, values.pop("settle"), where + ", input fall from the operating point")
                if unit.kind == "history":
                    entry.history[state_number] = values
                else:
                    later[unit.key] = values
            elif unit.kind in ("study", "arc"):
                values = self.values(entry, unit, found, at)
                if "settle" in values:
                    self.note(entry.arc.type, values.pop("settle"), where)
                if unit.kind == "study":
                    entry.study.setdefault(state_number, {})[unit.key[2]] = (point, values)
                else:
                    # The fall timed apart comes first among a round's units.
                    if unit.run.apart:
                        values.update(later.pop(unit.key))
                    entry.runs.setdefault(point, {})[state_number] = values
            elif unit.kind == "hidden":
                number, slew = unit.key
                where = f" for {self.hidden[number]['pin']} when {self.hidden[number]['when']} at slew {slew:.6g} ns"
                values = hidden.tables(self.bench, unit.run, found, where + place)
                self.note("hidden", values.pop("settle"), where)
                self.hidden[number]["refiner"].take({slew: values})
            elif unit.kind == "capacitance":
                pin, tag = unit.key
                rise, fall, figure = capacitance.capacitance(self.bench, tag, unit.run, found, f" on {pin}{place}")
                self.note("capacitance", figure, f" on {pin}")
                self.capacitances.setdefault(pin, []).append((rise, fall))
            elif unit.kind == "leakage":
                self.leakage = leakage.values(self.bench, self.states, found)
        if self.round == 0:
            self.decide_leads()
            self.decide_history()
        else:
            for entry in self.arcs:
                if not entry.done:
                    self.judge(entry)
        for entry in self.hidden:
            if not entry["done"]:
                try:
                    entry["done"] = entry["refiner"].step()
                except KatraceError as error:
                    raise KatraceError(f"{self.cell.name} at {self.corner.name}, hidden power of {entry['pin']} "
                                       f"when {entry['when']}: {error}") from None
        self.round += 1

    def decide_leads(self):
        """Measure an arc and state after a leading event wherever that moves the energy."""
        for entry in self.arcs:
            entry.lead = {number: False for number in range(len(entry.arc.states))}
            for state_number, runs in entry.study.items():
                (point, plain), (_, led) = runs[False], runs[True]
                entry.lead[state_number] = needs_lead(plain, led)
                entry.runs.setdefault(point, {})[state_number] = led if entry.lead[state_number] else plain

    def decide_history(self):
        """Time an arc and state's fall in a transient of its own wherever the rise before it moves
        the fall's delay or slew. The study point's run then takes its timing from there."""
        for entry in self.arcs:
            entry.apart = {number: False for number in range(len(entry.arc.states))}
            for state_number, alone in entry.history.items():
                point, where = entry.study[state_number][entry.lead[state_number]]
                entry.apart[state_number] = needs_apart(where, alone)
                if entry.apart[state_number]:
                    entry.runs[point][state_number] = {**where, **alone}

    def judge(self, entry):
        arc = entry.arc
        try:
            if not entry.timed:
                entry.timing.take({point: self.point_values(entry, point) for point in entry.timing.wanted()})
                entry.timed = entry.timing.step()
            for state_number, refiner in entry.power.items():
                if state_number in entry.powered:
                    continue
                refiner.take({point: {name: entry.runs[point][state_number][name] for name in power.POWER}
                              for point in refiner.wanted()})
                if refiner.step():
                    entry.powered.add(state_number)
        except KatraceError as error:
            raise KatraceError(f"{self.cell.name} at {self.corner.name}, {arc.related} to {arc.output}: "
                               f"{error}") from None

    def point_values(self, entry, point):
        """Timing of the slowest state simulated at a point, and the energy of a single-state arc."""
        per_state = entry.runs[point]
        values = timing.slowest(per_state.values(), entry.names)
        if not entry.power and entry.energy:
            (only,) = per_state.values()
            values.update({name: only[name] for name in power.POWER})
        return values

    # ------------------------------------------------------------------------------
    # stored tables
    # ------------------------------------------------------------------------------
    def result(self):
        """Write build/char/CORNER/CELL.json and return a summary."""
        cell, corner = self.cell, self.corner
        pins = {}
        for pin in cell.inputs:
            rise, fall = capacitance.largest(self.capacitances[pin])
            pins[pin] = {"direction": "input", "rise_capacitance": rise, "fall_capacitance": fall,
                         "capacitance": max(rise, fall), "max_transition": max(self.index["slew"]),
                         "power": [{"when": entry["when"], "held": entry["held"],
                                    "tables": {name: {"index_1": entry["refiner"].slews,
                                                      "values": entry["refiner"].table(name)}
                                               for name in power.POWER}}
                                   for entry in self.hidden if entry["pin"] == pin]}
        for pin, function in cell.outputs.items():
            pins[pin] = {"direction": "output", "function": function, "max_capacitance": max(self.index["load"])}
            if pin in cell.three_state:
                rise, fall = capacitance.largest(self.capacitances[pin])
                pins[pin].update({"three_state": cell.three_state[pin], "capacitance": max(rise, fall),
                                  "rise_capacitance": rise, "fall_capacitance": fall})
        arcs = []
        for entry in self.arcs:
            arc, refiner = entry.arc, entry.timing
            if not entry.energy:
                groups = []
            elif entry.power:
                groups = [{"when": when(arc.states[number]), "states": [when(arc.states[number])],
                           "tables": {name: {"index_1": state_refiner.slews, "index_2": state_refiner.loads,
                                             "values": state_refiner.table(name)} for name in power.POWER}}
                          for number, state_refiner in entry.power.items()]
            else:
                groups = [{"when": arc.when, "states": [when(state) for state in arc.states],
                           "tables": {name: {"index_1": refiner.slews, "index_2": refiner.loads,
                                             "values": refiner.table(name)} for name in power.POWER}}]
            arcs.append({"output": arc.output, "related": arc.related, "sense": arc.sense, "when": arc.when,
                         "type": arc.type, "states": [when(state) for state in arc.states],
                         "tables": {name: {"index_1": refiner.slews, "index_2": refiner.loads,
                                           "values": refiner.table(name)} for name in entry.names},
                         "slowest": self.slowest_counts(entry),
                         "lead": [{"when": when(state), "lead": entry.lead[number],
                                   "moved": moved(entry.study[number][False][1], entry.study[number][True][1])}
                                  for number, state in enumerate(arc.states) if number in entry.study],
                         "history": [{"when": when(state), "apart": entry.apart[number],
                                      "after": {name: entry.study[number][entry.lead[number]][1][name]
                                                for name in entry.history[number]},
                                      "alone": entry.history[number]}
                                     for number, state in enumerate(arc.states) if number in entry.history],
                         "power": groups, "rounds": refiner.round})
        result = {
            "cell": cell.name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
            "area": self.job["area"], "pins": pins,
            "leakage": [{"when": text, "value": value} for text, value in self.leakage],
            "cell_leakage_power": sum(value for _, value in self.leakage) / len(self.leakage),
            "arcs": arcs,
            "capacitance_point": self.capacitance_point,
            "runs": {"transients": self.transients, "decks": self.decks},
            "settle": self.settle,
        }
        path = Path(self.job["build"]) / "char" / corner.name / f"{cell.name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_suffix(f".json.{os.getpid()}")
        partial.write_text(json.dumps(result, indent=1))
        partial.replace(path)
        return {"cell": cell.name, "corner": corner.name, "transients": self.transients, "decks": self.decks,
                "rounds": self.round, "seconds": self.seconds}

    def slowest_counts(self, entry):
        """How many points of the timing index each state was slowest at, per table."""
        counts = {}
        for point in itertools.product(entry.timing.slews, entry.timing.loads):
            for name in entry.names:
                per_state = {number: values for number, values in entry.runs[point].items() if name in values}
                top = max(per_state, key=lambda number: per_state[number][name])
                text = when(entry.arc.states[top])
                counts.setdefault(name, {}).setdefault(text, 0)
                counts[name][text] += 1
        return counts


def needs_apart(after, alone):
    """Whether the rise before it moves the fall's delay or slew by more than the bound. after
    holds the fall's tables as timed after the rise, alone as timed from the operating point."""
    if not alone:
        raise KatraceError("the fall was not timed from the operating point")
    return any(abs(after[name] - value) > max(HISTORY_SHARE * abs(value), HISTORY_FLOOR)
               for name, value in alone.items())


def bracket(index, value):
    """The index values around a value, or the value itself where it lies on the index."""
    value = key(value)
    if value in index:
        return [value]
    above = [at for at in index if at > value]
    below = [at for at in index if at < value]
    if not above or not below:
        raise KatraceError(f"{value} lies outside the index {index[0]} to {index[-1]}")
    return [below[-1], above[0]]


def slowest_states(per_state, names=timing.TABLES):
    """The states that are slowest in any timing table, from {state number: values}. A state that
    does not give a table takes no part in it."""
    found = set()
    for name in names:
        giving = {number: values[name] for number, values in per_state.items() if name in values}
        top = worst(giving.values())
        found |= {number for number, value in giving.items() if value == top}
    return found


def run_blocks(bench, lines, names, folder, stem):
    return ngspice.measure(bench.transient(lines), names, folder, stem)
