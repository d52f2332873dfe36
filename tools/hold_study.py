#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# hold_study.py  hold of a falling D, one factor at a time
# ------------------------------------------------------------------------------
import argparse
import re
import sys
import time
from dataclasses import dataclass, fields, replace
from pathlib import Path

# Run as a script, Python searches tools/ and then the installed packages, whose katrace is an
# older copy, so the checkout is put first.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from katrace import KatraceError, corners, liberty, ngspice, readback
from katrace.characterise import flop as method
from katrace.check import constraint
from katrace.kit import Kit, read_subckts
from katrace.netlist import cell_set, write

CELL    = "sky130_fd_sc_hd__dfxtp_1"
CORNER  = "ff_n40C_1v95"
PORTS   = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")

# Hold of a falling D in the ff library at fab6b15, in ps, by (clock slew, data slew) in ns. The
# table is left out of the library since, so the other corners' values are read from theirs.
COMMITTED = {(0.01, 0.01): -44.06331, (1.0, 0.01): -39.44702, (1.5, 0.01): -67.59466}

# Search. Each round probes the 15 inner points of 16 equal parts of the interval left, so
# four rounds reach the grid of katrace's 16 halvings (0.046 ps at a 0.01 ns clock slew,
# 0.084 ps at 1.5 ns) and end on the same offset wherever the outcome changes once.
DIVISIONS = 16
ROUNDS    = 4

# Settings of the plain deck
GEAR       = "method=gear reltol=1e-5"
PLAIN_STEP = 1e-12
FAR        = 3e-9
FAR_READ   = 2e-9

# Timeline of the start from a first clock pulse: the pulse, D rising to the level it will
# hold, then the bracket of the probed edge
PULSE_RISE = 0.5e-9
PULSE_HIGH = 2e-9
PULSE_REST = 1e-9
DATA_REST  = 1e-9

# Q must lie this far from the rail it leaves just before the probed clock edge
START_SHARE = 0.1

# Node between the master's feedback pull-ups (X10, X2). It floats while the clock is low and
# m2 is high, so its level at the clock edge comes from the last clock pulse and the coupling
# since, not from the operating point. The start "mfp" presets it with the latch, to the level
# that a first clock pulse leaves there.
FLOATING = "mfp"


@dataclass(frozen=True)
class Variant:
    """One deck of the study: its side (katrace's probe code or the plain deck), the factor
    changed from that side's own settings, and every factor's setting."""
    side:      str
    changed:   str
    start:     str
    models:    str
    options:   str
    steps:     str
    reading:   str
    reference: str
    lead:      str

    def label(self):
        settings = " ".join(f"{getattr(self, item.name):<8}" for item in fields(self)[2:])
        return f"{self.side:<8} {self.changed:<10} {settings}"


KATRACE = Variant("katrace", "none", "preset", "subset", "katrace", "katrace", "storing", "katrace", "short")
PLAIN   = Variant("plain", "none", "pulse", "section", "gear", "fine", "crossing", "far", "long")
OTHER   = {"start": "preset", "models": "subset", "options": "katrace", "steps": "katrace", "reading": "storing",
           "reference": "katrace", "lead": "short"}
TOWARDS = {"start": "pulse", "models": "section", "options": "gear", "steps": "fine", "reading": "crossing",
           "reference": "far", "lead": "long"}


SETTINGS = {
    "start":     {"preset": "latch preset, released at 0.025 ns", "pulse": "first clock pulse storing D = 0",
                  "mfp": f"latch and {FLOATING} preset, {FLOATING} at its pulse level"},
    "models":    {"subset": "Kit.models(), continuous and special FETs", "section": ".lib of the whole section of the corner"},
    "options":   {"katrace": ngspice.OPTIONS, "gear": GEAR},
    "steps":     {"katrace": "tran stop/2000 stop 0 stop/5", "fine": f"tran {PLAIN_STEP:g} stop"},
    "reading":   {"storing": f"Q within {1 - method.STORING:.0%} of VPWR at the window",
                  "crossing": "Q above 50% at the window"},
    "reference": {"katrace": f"D edge at the bracket's end, {method.REFERENCE * 1e9:g} ns window",
                  "far": f"D edge {FAR * 1e9:g} ns late, {FAR_READ * 1e9:g} ns window"},
    "lead":      {"short": f"clock edge {method.FIRST * 1e9:g} ns after the bracket", "long": "behind the pulse and D's rise"},
}


def variants(only_start=False):
    """Each side's own deck, then one factor changed at a time towards the other side, and on
    each side the preset of the latch and the floating node. only_start keeps each side's own
    deck and its start changed."""
    if only_start:
        return [KATRACE, replace(KATRACE, changed="start", start="pulse", lead="long"),
                PLAIN, replace(PLAIN, changed="start", start="preset")]
    found = [KATRACE]
    for name in ("lead", "start", "models", "options", "steps", "reading", "reference"):
        changes = {name: TOWARDS[name]}
        # A first clock pulse needs the room of the long lead in front of the probed edge.
        if name == "start":
            changes["lead"] = "long"
        found.append(replace(KATRACE, changed=name, **changes))
    found.append(replace(KATRACE, changed="all", **TOWARDS))
    found.append(replace(KATRACE, changed="floating", start="mfp"))
    found.append(PLAIN)
    for name in ("start", "models", "options", "steps", "reading", "reference"):
        found.append(replace(PLAIN, changed=name, **{name: OTHER[name]}))
    found.append(replace(PLAIN, changed="floating", start="mfp"))
    return found


# ------------------------------------------------------------------------------
# setting
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Setting:
    bench:   object
    section: str
    load:    float
    table:   dict | None


def setting(build, corner_name=CORNER):
    """The bench of katrace's constraint check on a corner's library, its netlist, its load and
    the library's hold table of a falling D, None where the library leaves it out."""
    kit, cell, corner = Kit(), cell_set()[CELL], corners.corner(corner_name)
    library = Path(f"libs/katrace__{corner.name}.lib")
    if not library.is_file():
        raise KatraceError(f"no library {library}")
    parsed = liberty.parse(library)
    facts = liberty.read(library, parsed)["header"]
    stored = readback.stored(library, cell_set(), parsed)[CELL]
    arcs = [arc for arc in stored["arcs"] if arc["output"] == "Q" and arc["type"] == "rising_edge"]
    if len(arcs) != 1:
        raise KatraceError(f"{library}: {CELL} has {len(arcs)} rising_edge arcs to Q, not one")
    netlist = write(cell, kit, Path(build) / "netlists")
    ports = read_subckts(netlist.read_text())[CELL]["ports"]
    if tuple(ports) != PORTS:
        raise KatraceError(f"{netlist}: {CELL} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")
    bench = method.FlopBench(cell, corner, dict(facts), netlist, kit.models(corner.process), tuple(ports))
    section = f'.lib "{kit.path / "libs.tech" / "combined" / "sky130.lib.spice"}" {corner.process}'
    (hold,) = [group for group in stored["pins"]["D"]["constraints"] if group["type"] == "hold_rising"]
    return Setting(bench, section, min(arcs[0]["tables"]["cell_rise"]["index_2"]),
                   hold["tables"].get("fall_constraint"))


def committed(common, point):
    """The hold of a falling D in ps that the library gives at a grid point, or the ff value of
    fab6b15 where the library leaves the table out."""
    table = common.table
    if table is None:
        if common.bench.corner.name != CORNER or point not in COMMITTED:
            raise KatraceError(f"no hold table of a falling D at {common.bench.corner.name} for {point}")
        return COMMITTED[point]
    if point[0] not in table["index_1"] or point[1] not in table["index_2"]:
        raise KatraceError(f"{point} is no grid point of the hold table of a falling D")
    return table["values"][table["index_1"].index(point[0])][table["index_2"].index(point[1])] * 1e3


def timeline(bench, clock_slew, data_slew):
    """Times of the first clock pulse and of D's rise, and the lead that puts the probed edge's
    bracket behind them, in s."""
    clock_ramp, data_ramp = bench.ramp(clock_slew, "rise"), bench.ramp(data_slew, "rise")
    falls = PULSE_RISE + clock_ramp + PULSE_HIGH
    rises = falls + clock_ramp + PULSE_REST
    lead = rises + data_ramp + DATA_REST
    return {"pulse_rise": PULSE_RISE, "pulse_fall": falls, "data_rise": rises, "lead": lead,
            "clock_ramp": clock_ramp, "data_ramp": data_ramp}


# ------------------------------------------------------------------------------
# katrace side
# ------------------------------------------------------------------------------
def pairs(line):
    """(source, [(time, volts)]) of a pwl alter line."""
    match = re.fullmatch(r"alter @(\w+)\[pwl\] = \[ (.*) \]", line)
    if not match:
        raise KatraceError(f"not a pwl alter line: {line}")
    numbers = [float(word) for word in match[2].split()]
    return match[1], list(zip(numbers[::2], numbers[1::2]))


def pwl(source, points):
    return f"alter @{source}[pwl] = [ " + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + " ]"


def released(stop):
    """Points of a preset control that is released before the first edge."""
    return [(0, method.PRESET_SIEMENS), (method.PRESET_OFF, method.PRESET_SIEMENS),
            (method.PRESET_OFF + method.PRESET_EDGE, 0), (stop, 0)]


def floating_fixture():
    return ["vpfloat  pfloat  0  pwl(0 0 1e-9 0)",
            "vgpfloat gpfloat 0  pwl(0 0 1e-9 0)",
            f"bpfloat  xdut.{FLOATING}  pfloat  i = v(xdut.{FLOATING}, pfloat) * v(gpfloat)"]


def floating_control(volts, stop):
    """Control lines of the floating node's preset, held off where volts is None."""
    if volts is None:
        return [pwl("vgpfloat", [(0, 0), (stop, 0)])]
    return [pwl("vpfloat", [(0, volts), (stop, volts)]), pwl("vgpfloat", released(stop))]


def katrace_lines(setting, variant, tag, point, offset, window, floating=None):
    """Lines of one probe from method.probe, changed where the variant asks."""
    bench, (clock_slew, data_slew) = setting.bench, point
    times = timeline(bench, clock_slew, data_slew)
    first = method.FIRST

    # probe() places its edges after FIRST, so a long lead is added there for this call only.
    if variant.lead == "long":
        method.FIRST = first + times["lead"]
    try:
        lines, names, run = method.probe(bench, tag, "hold_rising", "fall", clock_slew, data_slew, offset, window,
                                         setting.load)
    finally:
        method.FIRST = first

    vdd = bench.corner.vdd
    changed = []
    for line in lines:
        if line.startswith("alter @vclk[pwl]") and variant.start == "pulse":
            source, points = pairs(line)
            pulse = [(0, 0), (times["pulse_rise"], 0), (times["pulse_rise"] + times["clock_ramp"], vdd),
                     (times["pulse_fall"], vdd), (times["pulse_fall"] + times["clock_ramp"], 0)]
            line = pwl(source, pulse + points[1:])
        elif line.startswith("alter @vd[pwl]") and variant.start == "pulse":
            source, points = pairs(line)
            rise = [(0, 0), (times["data_rise"], 0), (times["data_rise"] + times["data_ramp"], vdd)]
            line = pwl(source, rise + points[1:])
        elif line.startswith("alter @vgpre_state[pwl]") and variant.start == "pulse":
            line = pwl("vgpre_state", [(0, 0), (pairs(line)[1][-1][0], 0)])
        elif line.startswith(f"meas tran {tag}_d ") and variant.start == "pulse":
            line = line.replace(" rise=1 ", " rise=2 ")
        elif line.startswith("tran "):
            if variant.start == "mfp":
                changed += floating_control(floating, float(line.split()[2]))
            if variant.steps == "fine":
                line = f"tran {PLAIN_STEP:g} {line.split()[2]}"
        changed.append(line)

    edge = pairs(next(line for line in changed if line.startswith("alter @vclk[pwl]")))[1][-3][0] - ngspice.EARLY
    changed[-1:-1] = [f"meas tran {tag}_a find v(q) at={edge:.9g}",
                      f"meas tran {tag}_f find v(xdut.{FLOATING}) at={edge:.9g}"]
    return changed, names + [f"{tag}_a", f"{tag}_f"], run


def katrace_deck(setting, variant, blocks):
    bench = replace(setting.bench, models=[setting.section] if variant.models == "section" else setting.bench.models,
                    options=GEAR if variant.options == "gear" else ngspice.OPTIONS)
    text = bench.transient([line for lines, _, _ in blocks for line in lines])
    if variant.start == "mfp":
        text = text.replace("\n.control\n", "\n" + "\n".join(floating_fixture()) + "\n\n.control\n", 1)
    return text


# ------------------------------------------------------------------------------
# plain side
# ------------------------------------------------------------------------------
PLAIN_DECK = """* plain hold deck of {cell}, the start state from a first clock pulse or a preset
{models}
.include "{netlist}"
.temp    {temp}
.option  {options}

* supplies
vvpwr  vpwr  0  {vdd}
vvpb   vpb   0  {vdd}
vvgnd  vgnd  0  0
vvnb   vnb   0  0

* clock and data, set by alter before each probe
vclk   clk   0  pwl(0 0 1e-9 0)
vd     d     0  pwl(0 0 1e-9 0)

xdut   clk d vgnd vnb vpb vpwr q {cell}
cq     q     0  {load}

* preset of the slave latch, out of the circuit while its control is zero
vpre   pre   0  pwl(0 0 1e-9 0)
vgpre  gpre  0  pwl(0 0 1e-9 0)
bpre   xdut.{latch}  pre  i = v(xdut.{latch}, pre) * v(gpre)
{floating}

.control
set num_threads=1
{probes}
quit
.endc
.end
"""


def plain_lines(setting, variant, tag, point, offset, window, floating=None):
    """Lines of one probe of the plain deck: the probed clock edge, D falling offset after its
    crossing, and Q read window after it."""
    bench = setting.bench
    vdd, times = bench.corner.vdd, timeline(bench, *point)
    clock_ramp, data_ramp = times["clock_ramp"], times["data_ramp"]
    span = method.bracket(bench, *point)
    centre = times["lead"] + span + clock_ramp / 2 + data_ramp / 2
    clock_start, data_start = centre - clock_ramp / 2, centre + offset - data_ramp / 2
    read = centre + window
    stop = read + max(1e-3 * read, 1e-12)
    tail = max(stop, clock_start + clock_ramp, data_start + data_ramp) + 1e-9

    # clock and data
    clock = [(0, 0)]
    data = [(0, vdd)]
    if variant.start == "pulse":
        clock += [(times["pulse_rise"], 0), (times["pulse_rise"] + clock_ramp, vdd), (times["pulse_fall"], vdd),
                  (times["pulse_fall"] + clock_ramp, 0)]
        data = [(0, 0), (times["data_rise"], 0), (times["data_rise"] + data_ramp, vdd)]
    clock += [(clock_start, 0), (clock_start + clock_ramp, vdd), (tail, vdd)]
    data += [(data_start, vdd), (data_start + data_ramp, 0), (tail, 0)]
    lines = [pwl("vclk", clock), pwl("vd", data)]

    # presets, released before the first edge
    if variant.start == "pulse":
        lines.append(pwl("vgpre", [(0, 0), (stop, 0)]))
    else:
        lines += [pwl("vpre", [(0, 0), (stop, 0)]), pwl("vgpre", released(stop))]
    lines += floating_control(floating if variant.start == "mfp" else None, stop)

    if variant.steps == "fine":
        lines.append(f"tran {PLAIN_STEP:g} {stop:.9g}")
    else:
        lines.append(f"tran {stop / method.FIRST_STEP:.6g} {stop:.9g} 0 {stop / method.LARGEST_STEP:.6g}")
    rise = 2 if variant.start == "pulse" else 1
    lines += [f"meas tran {tag}_d trig v(clk) val={vdd / 2:.6g} rise={rise} targ v(q) val={vdd / 2:.6g} rise=last",
              f"meas tran {tag}_q find v(q) at={read:.9g}",
              f"meas tran {tag}_a find v(q) at={clock_start - ngspice.EARLY:.9g}",
              f"meas tran {tag}_f find v(xdut.{FLOATING}) at={clock_start - ngspice.EARLY:.9g}",
              "destroy all"]
    return lines, [f"{tag}_d", f"{tag}_q", f"{tag}_a", f"{tag}_f"], method.Probe(tag, offset, 1)


def plain_deck(setting, variant, blocks):
    bench = setting.bench
    return ngspice.fill(PLAIN_DECK, {
        "cell": CELL, "models": setting.section if variant.models == "section" else "\n".join(bench.models),
        "netlist": bench.netlist.resolve(), "temp": bench.corner.temp,
        "options": GEAR if variant.options == "gear" else ngspice.OPTIONS, "vdd": bench.corner.vdd,
        "load": f"{setting.load * 1e-12:.6g}", "latch": bench.cell.stored["low"],
        "floating": "\n".join(floating_fixture()),
        "probes": "\n".join(line for lines, _, _ in blocks for line in lines)}, "plain hold deck")


# ------------------------------------------------------------------------------
# search
# ------------------------------------------------------------------------------
def judge(variant, run, found, vdd, reference, place):
    """(passed, delay) of one probe by the variant's reading of Q."""
    if abs(found[f"{run.tag}_a"]) > START_SHARE * vdd:
        raise KatraceError(f"Q lies at {found[run.tag + '_a']:.4g} V before the clock edge{place}")
    if variant.reading == "storing":
        passed, _, delay = method.outcome(run, found, vdd, reference, place)
        return passed, delay
    delay = found.get(f"{run.tag}_d")
    if found[f"{run.tag}_q"] <= vdd / 2:
        return False, delay
    if delay is None:
        raise KatraceError(f"Q lies above half the supply as the window closes but never crossed it{place}")
    return reference is None or delay <= (1 + method.PUSHOUT) * reference, delay


def probes(setting, variant, point, offsets, window, reference, stem, folder, floating=None):
    """(passed, delay, floating node level) of each offset, all probed in one deck."""
    lines = katrace_lines if variant.side == "katrace" else plain_lines
    deck = katrace_deck if variant.side == "katrace" else plain_deck
    blocks = [lines(setting, variant, f"p{number}", point, offset, window, floating)
              for number, offset in enumerate(offsets)]
    names = [name for _, wanted, _ in blocks for name in wanted]
    found = ngspice.measure(deck(setting, variant, blocks), names, folder, stem,
                            [f"{run.tag}_d" for _, _, run in blocks])
    vdd = setting.bench.corner.vdd
    return [(*judge(variant, run, found, vdd, reference,
                    f" in {folder / stem}.sp, probe {run.tag} at offset {run.offset * 1e12:.4f} ps"),
             found[f"{run.tag}_f"]) for _, _, run in blocks]


def search(task):
    """Hold of one variant at one point in ps, with its reference delay, the floating node's
    level before the reference's clock edge, the probe count and the seconds taken."""
    setting, variant, point, build = task
    folder = ngspice.run_folder(build)
    stem = f"{variant.side}.{variant.changed}.{point[0]:g}.{point[1]:g}"
    begun = time.monotonic()

    # reference, after the floating node's level from a first clock pulse where it is preset
    if variant.reference == "katrace":
        offset, window = method.bracket(setting.bench, *point), method.REFERENCE
    else:
        offset, window = FAR, FAR_READ
    floating = None
    if variant.start == "mfp":
        pulsed = replace(variant, start="pulse", lead="long")
        ((_, _, floating),) = probes(setting, pulsed, point, [offset], window, None, f"{stem}.pulse", folder)
    ((passed, reference, level),) = probes(setting, variant, point, [offset], window, None, f"{stem}.reference",
                                           folder, floating)
    if not passed:
        raise KatraceError(f"{stem}: the reference probe does not store")

    # rounds
    span = method.bracket(setting.bench, *point)
    low, high, count = -span, span, 1
    for number in range(ROUNDS):
        width = (high - low) / DIVISIONS
        offsets = [low + part * width for part in range(1, DIVISIONS)]
        if number == 0:
            offsets.insert(0, low)
        outcomes = [passed for passed, _, _ in probes(setting, variant, point, offsets, method.WINDOW * reference,
                                                      reference, f"{stem}.{number}", folder, floating)]
        count += len(offsets)
        if number == 0 and outcomes[0]:
            raise KatraceError(f"{stem}: the bracket holds no change of outcome, {low * 1e12:.4g} ps passes")
        change = [at for at in range(1, len(outcomes)) if outcomes[at] != outcomes[at - 1]]
        if len(change) > 1 or (change and outcomes[change[0] - 1]):
            raise KatraceError(f"{stem}: the outcome changes more than once in round {number}: "
                               + " ".join("p" if passed else "f" for passed in outcomes))
        if change:
            low, high = offsets[change[0] - 1], offsets[change[0]]
        elif outcomes[0]:
            high = offsets[0]
        else:
            low = offsets[-1]
    return variant, point, high * 1e12, reference * 1e12, level, count, time.monotonic() - begun


def reproduce(setting, point, build, jobs):
    """katrace's own check search at one point: the hold in ps and its probes."""
    chosen = [("hold_rising", "fall_constraint", point[0], point[1], committed(setting, point))]
    (found,) = constraint.bisect(setting.bench, chosen, setting.load, Path(build) / "bisect", jobs)
    return found.value * 1e12, found.probes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold of a falling D of dfxtp_1, one factor at a time.")
    parser.add_argument("--build", default="build/study")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--points", nargs="+", default=["0.01,0.01"],
                        help="clock slew and data slew in ns, such as 1.0,0.01")
    parser.add_argument("--start-only", action="store_true",
                        help="each side's own deck and its start changed, not every factor")
    options = parser.parse_args(argv)
    try:
        chosen = [tuple(float(value) for value in text.split(",")) for text in options.points]
        build = Path(options.build) / options.corner
        common = setting(build, options.corner)
        values = {point: committed(common, point) for point in chosen}
        tasks = [(common, variant, point, str(build)) for point in chosen
                 for variant in variants(options.start_only)]
        rows = ngspice.pool(tasks, search, options.jobs, str(build),
                            done=lambda row: print(f"# {row[1][0]:g} {row[0].label()} {row[2]:9.3f} ps", flush=True))
        bisected = {point: reproduce(common, point, build, 1) for point in chosen}
    except (KatraceError, ValueError) as error:
        print(f"hold_study: error: {error}", file=sys.stderr)
        return 1

    # settings of each side
    print(f"\n{'setting':<16} {'katrace':<50} plain")
    for name in (item.name for item in fields(Variant)[2:]):
        print(f"{name:<16} {SETTINGS[name][getattr(KATRACE, name)]:<50} {SETTINGS[name][getattr(PLAIN, name)]}")

    # holds by variant
    names = " ".join(f"{item.name:<8}" for item in fields(Variant)[2:])
    for point in chosen:
        corner = common.bench.corner.name
        print(f"\nhold of a falling D at {corner}, clock slew {point[0]:g} ns, data slew {point[1]:g} ns, load "
              f"{common.load * 1e3:g} fF")
        source = "committed at fab6b15" if common.table is None else f"in libs/katrace__{corner}.lib"
        print(f"{source:<82} {values[point]:9.3f} ps")
        value, count = bisected[point]
        print(f"{'katrace check bisect':<82} {value:9.3f} ps  ({count} probes)")
        print(f"{'side':<8} {'changed':<10} {names} {'hold':>9}     {'reference':>9}     mfp V  probes  seconds")
        for variant, where, hold, reference, level, count, seconds in rows:
            if where == point:
                print(f"{variant.label()} {hold:9.3f} ps  {reference:9.3f} ps  {level:8.4f}  {count:6d}  {seconds:7.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
