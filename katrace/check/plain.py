# ------------------------------------------------------------------------------
# plain.py  a flop's setup and hold in a plain deck, the constraint check's second simulation
# ------------------------------------------------------------------------------
import random
import time
from dataclasses import dataclass
from pathlib import Path

from katrace import KatraceError, ngspice
from katrace.check.disable import BOUND_NS, BOUND_PCT
from katrace.kit import Kit, read_subckts

# The deck is written apart from katrace's probe code (katrace.characterise.flop). It loads the
# kit's whole model section for the corner, integrates by gear at reltol 1e-5, and starts each
# probe from a first clock pulse with no preset: the pulse captures the level that Q starts
# from, and for hold D then moves to the level to be stored. Times in s.
PULSE_AT   = 0.5e-9
PULSE_HIGH = 2e-9
PULSE_REST = 1e-9
DATA_REST  = 1e-9
MAX_STEP   = 10e-12

# Reading. A probe stores where Q lies past half the supply, towards the level to be stored, as
# its window closes, and passes where it stores and its delay from the clock's 50% crossing to
# Q's last 50% crossing exceeds the reference by at most PUSHOUT. The reference puts the data
# edge DISTANT beyond the two ramps' halves from the clock's crossing, and its window closes
# REFERENCE_WINDOW beyond the clock ramp's half; later windows close WINDOW reference delays
# after the clock's crossing. Q must lie within START_SHARE of the swing of its first level
# just before the probed clock edge.
PUSHOUT          = 0.10
WINDOW           = 3.0
DISTANT          = 3e-9
REFERENCE_WINDOW = 3e-9
START_SHARE      = 0.1

# Search. The first round probes the two ends and DIVISIONS - 1 inner points of a bracket of the
# check's bound (5% or 2 ps) around the table's value, the next the inner points of the part
# where the outcome changes. Where either end does not keep its sense, the search takes up the
# full bracket, the two ramps' halves and FULL_MARGIN either side of the clock's crossing,
# for FULL_ROUNDS rounds. Each round goes on from its last failing probe (change()).
DIVISIONS   = 16
ROUNDS      = 2
FULL_MARGIN = 1.5e-9
FULL_ROUNDS = 4

SEED = 7


@dataclass(frozen=True)
class Setting:
    """What the plain deck needs of one flop at one corner: ramps from slews (s per ns), the
    supply, temperature, the kit's combined model file and the corner's section of it, the
    netlist with its ports, Q's load in F."""
    cell:    str
    corner:  str
    section: Path
    process: str
    vdd:     float
    temp:    float
    rise:    float
    fall:    float
    netlist: Path
    ports:   tuple
    load:    float


def setting(cell, corner, facts, netlist, load, kit=None):
    """The Setting of a flop at a corner, from the library's slew thresholds and derate."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise KatraceError(f"no netlist {netlist} of {cell}")
    ports = read_subckts(netlist.read_text()).get(cell, {}).get("ports")
    if not ports:
        raise KatraceError(f"{netlist} holds no subcircuit {cell}")
    shares = {}
    for edge in ("rise", "fall"):
        span = (facts[f"slew_upper_threshold_pct_{edge}"] - facts[f"slew_lower_threshold_pct_{edge}"]) / 100
        if not 0 < span <= 1:
            raise KatraceError(f"the slew thresholds of {edge} span {span}")
        shares[edge] = facts["slew_derate_from_library"] / span * 1e-9
    section = (kit or Kit()).path / "libs.tech" / "combined" / "sky130.lib.spice"
    return Setting(cell, corner.name, section, corner.process, corner.vdd, corner.temp, shares["rise"],
                   shares["fall"], netlist, tuple(port.lower() for port in ports), load * 1e-12)


def deck(chosen, probes):
    return ngspice.deck("constraint_plain", cell=chosen.cell, corner=chosen.corner, section=chosen.section,
                        process=chosen.process, netlist=chosen.netlist.resolve(), temp=chosen.temp, vdd=chosen.vdd,
                        ports=" ".join(chosen.ports), load=f"{chosen.load:.6g}", probes="\n".join(probes))


# ------------------------------------------------------------------------------
# one probe
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Point:
    """A grid point of one constraint table: kind is setup_rising or hold_rising, edge the data's
    edge (rise or fall), slews in ns and the table's value in s."""
    kind:  str
    edge:  str
    clock: float
    data:  float
    table: float

    def expected(self):
        """The level that the probe stores."""
        before = 0 if self.edge == "rise" else 1
        return 1 - before if self.kind == "setup_rising" else before


def ramps(chosen, point):
    """(clock ramp, data ramp of the probed edge, data ramp of a hold's move) in s."""
    data = chosen.rise if point.edge == "rise" else chosen.fall
    move = chosen.fall if point.edge == "rise" else chosen.rise
    return chosen.rise * point.clock, data * point.data, move * point.data


def lines(chosen, point, tag, offset, window):
    """Lines of one probe: the first clock pulse capturing Q's first level, for hold D's move to
    the level to be stored, then the probed clock edge and the data edge offset from it (before
    it for setup, after it for hold), read window after the clock's crossing. window None is the
    reference's. Returns (lines, names)."""
    vdd, expected = chosen.vdd, point.expected()
    clock_ramp, data_ramp, move_ramp = ramps(chosen, point)
    opens = PULSE_AT + clock_ramp + PULSE_HIGH + chosen.fall * point.clock + PULSE_REST
    before = 0 if point.edge == "rise" else 1
    first = 1 - expected
    data = [(0, first * vdd)]
    if point.kind == "hold_rising":
        data += [(opens, first * vdd), (opens + move_ramp, before * vdd)]
        opens += move_ramp + DATA_REST
    reach = (clock_ramp + data_ramp) / 2
    crossing = opens + reach + DISTANT + data_ramp / 2 + clock_ramp / 2
    middle = crossing - offset if point.kind == "setup_rising" else crossing + offset
    read = crossing + (reach + REFERENCE_WINDOW if window is None else window)
    stop = read + 0.1e-9
    tail = max(stop, middle + data_ramp) + 1e-9
    data += [(middle - data_ramp / 2, before * vdd), (middle + data_ramp / 2, (1 - before) * vdd),
             (tail, (1 - before) * vdd)]
    clock = [(0, 0), (PULSE_AT, 0), (PULSE_AT + clock_ramp, vdd), (PULSE_AT + clock_ramp + PULSE_HIGH, vdd),
             (PULSE_AT + clock_ramp + PULSE_HIGH + chosen.fall * point.clock, 0), (crossing - clock_ramp / 2, 0),
             (crossing + clock_ramp / 2, vdd), (tail, vdd)]
    out = "rise" if expected else "fall"
    text = [f"alter @v{name}[pwl] = [ " + " ".join(f"{t:.12g} {v:.6g}" for t, v in points) + " ]"
            for name, points in (("clk", clock), ("d", data))]
    text += [f"tran 1e-12 {stop:.12g} 0 {MAX_STEP:g}",
             f"meas tran {tag}_d trig v(clk) val={vdd / 2:.6g} rise=2 targ v(q) val={vdd / 2:.6g} {out}=last",
             f"meas tran {tag}_a find v(q) at={crossing - clock_ramp / 2 - 1e-12:.12g}",
             f"meas tran {tag}_q find v(q) at={read:.12g}", "destroy all"]
    return text, [f"{tag}_d", f"{tag}_a", f"{tag}_q"]


def judge(point, found, tag, vdd, reference, place=""):
    """(passed, delay) of one probe. A probe whose Q has not passed half the supply towards the
    stored level as its window closes did not store and fails."""
    expected = point.expected()
    first = found[f"{tag}_a"]
    if abs(first - (1 - expected) * vdd) > START_SHARE * vdd:
        raise KatraceError(f"Q lies at {first:.4g} V before the probed clock edge{place}")
    level, delay = found[f"{tag}_q"], found.get(f"{tag}_d")
    kept = level > vdd / 2 if expected else level < vdd / 2
    if not kept:
        return False, delay
    if delay is None:
        raise KatraceError(f"Q lies at {level:.4g} V as the window closes but never crossed half the supply{place}")
    return reference is None or delay <= (1 + PUSHOUT) * reference, delay


# ------------------------------------------------------------------------------
# search
# ------------------------------------------------------------------------------
def change(offsets, outcomes):
    """(failing, passing, passes below it) of one round with failing offsets below passing ones:
    the largest offset that fails, the next one, which passes, and the count of passing probes
    below the failing one. Near the limit of a shallow pushout the solver's noise in Q's delay,
    some 0.05 ps at ff_n40C_1v95, makes neighbouring probes flicker, and the search goes on from
    the last fail, the later and stricter side. None where no probe fails or none passes."""
    failing = [at for at, passed in enumerate(outcomes) if not passed]
    if not failing or failing[-1] == len(outcomes) - 1:
        return None
    last = failing[-1]
    return offsets[last], offsets[last + 1], sum(outcomes[:last])


def margin(value):
    """The check's bound at a value in s, 5% or 2 ps, whichever is larger, in s."""
    return max(BOUND_PCT / 100 * abs(value), BOUND_NS * 1e-9)


def share(table, plain):
    """The table's difference from the plain deck as a share of 5% or 2 ps, both in s."""
    return abs(table - plain) / margin(plain)


def run_round(chosen, point, offsets, window, reference, folder, stem):
    """(passed, delay) of each offset, all in one deck."""
    blocks = [lines(chosen, point, f"p{number}", offset, window) for number, offset in enumerate(offsets)]
    found = ngspice.measure(deck(chosen, [line for text, _ in blocks for line in text]),
                            [name for _, names in blocks for name in names], folder, stem,
                            [f"p{number}_d" for number in range(len(offsets))])
    return [judge(point, found, f"p{number}", chosen.vdd, reference,
                  f" in {Path(folder) / stem}.sp, probe p{number} at {offset * 1e12:.4f} ps")
            for number, offset in enumerate(offsets)]


def search(task):
    """The plain deck's value of one point in s, with its probes, its reference delay, whether it
    fell back to the full bracket, and its seconds."""
    chosen, point, build, rounds, divisions = task
    folder = ngspice.run_folder(build)
    stem = f"plain.{point.kind}.{point.edge}.{point.clock:g}.{point.data:g}"
    begun = time.monotonic()
    clock_ramp, data_ramp, _ = ramps(chosen, point)
    reach = (clock_ramp + data_ramp) / 2
    ((passed, reference),) = run_round(chosen, point, [reach + DISTANT], None, None, folder, f"{stem}.reference")
    if not passed:
        raise KatraceError(f"{stem}: the reference probe, its data edge {(reach + DISTANT) * 1e9:.4g} ns from the "
                           f"clock, does not store")
    probes, fell_back, flicker = 1, False, 0
    width = margin(point.table)
    low, high = point.table - width, point.table + width
    offsets = [low + (high - low) * part / divisions for part in range(divisions + 1)]
    outcomes = [passed for passed, _ in run_round(chosen, point, offsets, WINDOW * reference, reference, folder,
                                                   f"{stem}.0")]
    probes += len(offsets)
    if outcomes[0] or not outcomes[-1]:
        fell_back, rounds = True, FULL_ROUNDS
        low, high = -(reach + FULL_MARGIN), reach + FULL_MARGIN
        offsets = [low + (high - low) * part / divisions for part in range(divisions + 1)]
        outcomes = [passed for passed, _ in run_round(chosen, point, offsets, WINDOW * reference, reference, folder,
                                                       f"{stem}.full")]
        probes += len(offsets)
        if outcomes[0] or not outcomes[-1]:
            raise KatraceError(f"{stem}: the full bracket holds no change of outcome")
    low, high, flicker = change(offsets, outcomes)
    for number in range(1, rounds):
        offsets = [low + (high - low) * part / divisions for part in range(1, divisions)]
        outcomes = [passed for passed, _ in run_round(chosen, point, offsets, WINDOW * reference, reference, folder,
                                                       f"{stem}.{number}")]
        probes += len(offsets)
        low, high, passes = change([low, *offsets, high], [False, *outcomes, True])
        flicker += passes
    return point, high, probes, reference, fell_back, flicker, time.monotonic() - begun


def grid_point(cell, kind, name, table, seed=SEED):
    """One grid point of a constraint table, drawn with a fixed seed, as a Point."""
    pick = random.Random(f"{seed}:{cell}:{kind}:{name}")
    i, j = pick.randrange(len(table["index_1"])), pick.randrange(len(table["index_2"]))
    edge = "rise" if name == "rise_constraint" else "fall"
    return Point(kind, edge, table["index_1"][i], table["index_2"][j], table["values"][i][j] * 1e-9)


def check(chosen, points, build, jobs=None, rounds=ROUNDS, divisions=DIVISIONS):
    """Rows of the plain deck at the points, over the workers."""
    tasks = [(chosen, point, str(build), rounds, divisions) for point in points]
    rows = []
    for point, value, probes, reference, fell_back, flicker, seconds in ngspice.pool(tasks, search, jobs, str(build)):
        rows.append({"cell": chosen.cell, "kind": point.kind, "table": f"{point.edge}_constraint",
                     "clock_slew": point.clock, "data_slew": point.data, "table_ns": point.table * 1e9,
                     "plain_ns": value * 1e9, "share": share(point.table, value), "probes": probes,
                     "reference_ns": reference * 1e9, "fell_back": fell_back, "flicker": flicker, "seconds": seconds})
    return rows
