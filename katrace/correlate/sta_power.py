# ------------------------------------------------------------------------------
# sta_power.py  OpenSTA power of the correlation design under a VCD
# ------------------------------------------------------------------------------
import gzip
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from katrace import KatraceError, project
from katrace.correlate.sta import NUMBER, RULE, execute

POWER_SCRIPT = "power.tcl"

TOTALS     = "power.txt"
INSTANCES  = "instances.txt"
ANNOTATION = "annotation.txt"
ACTIVITY   = "activity.txt"

PARTS  = ("internal", "switching", "leakage")
GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")

# OpenSTA sums power in single precision and prints nine significant figures, so a total
# is held to its parts within a few single-precision steps. Totals over all instances add
# one step for each instance and are held more loosely.
ROUNDING     = 1e-6
ACCUMULATION = 1e-5
SMALLEST     = 1e-18     # W

# get_property prints the density to six significant figures and the duty to three decimals.
DENSITY_DIGITS = 5e-6
DUTY_DIGIT     = 1.5e-3
PERCENT_DIGIT  = 0.051

TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
TIMESCALE  = re.compile(r"^(?P<count>1|10|100)\s*(?P<unit>[munpf]?s)$")

ORIGINS  = ("global", "input", "user", "vcd", "saif", "propagated", "clock", "constant", "defaulted", "unknown")
FROM_VCD = "vcd"
CLOCK    = "clock"

VALUES = rf"(?P<internal>{NUMBER})\s+(?P<switching>{NUMBER})\s+(?P<leakage>{NUMBER})\s+(?P<total>{NUMBER})"

# report_power
GROUP_TITLES    = re.compile(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total$")
INSTANCE_TITLES = re.compile(r"^\s+Internal\s+Switching\s+Leakage\s+Total$")
UNITS           = re.compile(r"^\s+Power\s+Power\s+Power\s+Power \(Watts\)$")
GROUP_ROW       = re.compile(rf"^(?P<name>[A-Z][a-z]+)\s+{VALUES}\s+(?P<percent>{NUMBER})%$")
SHARES          = re.compile(rf"^\s+(?P<internal>{NUMBER})%\s+(?P<switching>{NUMBER})%\s+(?P<leakage>{NUMBER})%$")
INSTANCE_ROW    = re.compile(rf"^\s*{VALUES}\s+(?P<name>\S+)$")

# report_activity_annotation and read_vcd
COUNT       = re.compile(r"^(?P<origin>[a-z]+)\s+(?P<count>\d+)$")
LISTED      = re.compile(r"^\s*(?P<origin>[a-z]+) (?P<pin>\S+)$")
UNLISTED    = re.compile(r"^ (?P<pin>\S+)$")
READ_COUNT  = re.compile(r"^Annotated (?P<count>\d+) pin activities\.$")

# activity rows of power.tcl
PIN_ROW = re.compile(rf"^(?P<pin>\S+) (?P<net>\S+) (?P<direction>input|output|bidirect|tristate) "
                     rf"(?P<density>{NUMBER}) (?P<duty>{NUMBER}) (?P<origin>[a-z]+)$")


class Parts(NamedTuple):
    """Power in W."""
    internal:  float
    switching: float
    leakage:   float
    total:     float


class Activity(NamedTuple):
    """Transitions per s, the share of time at 1, and where OpenSTA took them from."""
    density: float
    duty:    float
    origin:  str


class Pin(NamedTuple):
    net:       str
    direction: str
    activity:  Activity


@dataclass
class Power:
    """OpenSTA's power report and the activity behind it. activity holds each net's driver pin,
    pins every instance pin and port, annotated {pin: origin} the pins that carry an activity
    read from a file, read the count of pins that read_vcd annotated and span the times in s
    that OpenSTA averaged the VCD over."""
    total:     Parts
    groups:    dict
    instances: dict
    activity:  dict
    drivers:   dict
    pins:      dict
    annotated: dict
    read:      int
    span:      tuple


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------
def run(folder, library, netlist, spef, vcd, scope, period_ns, slew_ns, corner=None):
    """Power of the netlist with its SPEF under the activity of a VCD, in folder. scope is the
    VCD path of the design (tb/dut), and each instance pin must appear in the VCD as a 1-bit
    variable PIN in the scope INSTANCE below it, and each port as a variable of the scope
    itself. A pin that the VCD leaves without activity is an error. OpenSTA averages the VCD
    over the time that vcd_span gives."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for kind, path in (("library", library), ("netlist", netlist), ("SPEF", spef), ("VCD", vcd)):
        if path is None or not Path(path).is_file():
            raise KatraceError(f"the {kind} {path} does not exist")
    for name, number in (("period", period_ns), ("input slew", slew_ns)):
        if not (isinstance(number, (int, float)) and math.isfinite(number) and number > 0):
            raise KatraceError(f"the {name} {number!r} ns is not a positive number")
    if not isinstance(scope, str) or not re.fullmatch(r"[^\s/]+(?:/[^\s/]+)*", scope):
        raise KatraceError(f"the VCD scope {scope!r} is not a path such as tb/dut")

    environment = {**os.environ,
                   "KATRACE_LIB":     str(Path(library).resolve()),
                   "KATRACE_NETLIST": str(Path(netlist).resolve()),
                   "KATRACE_SPEF":    str(Path(spef).resolve()),
                   "KATRACE_VCD":     str(Path(vcd).resolve()),
                   "KATRACE_SCOPE":   scope,
                   "KATRACE_OUT":     str(folder),
                   "KATRACE_PERIOD":  repr(float(period_ns)),
                   "KATRACE_SLEW":    repr(float(slew_ns)),
                   "KATRACE_CORNER":  corner or ""}
    span = vcd_span(vcd)
    written = [folder / name for name in (TOTALS, INSTANCES, ANNOTATION, ACTIVITY)]
    execute(project("tcl") / POWER_SCRIPT, folder, environment, written)
    return read(folder, vcd, scope, span)


def read(folder, vcd, scope=None, span=None):
    """The Power of a run folder of power.tcl for a VCD, its reports checked against each other."""
    folder = Path(folder)
    span = span or vcd_span(vcd)
    label = f"the VCD {vcd}" + (f" under scope {scope}" if scope else "")
    paths = {name: folder / name for name in (TOTALS, INSTANCES, ANNOTATION, ACTIVITY)}
    log = folder / f"{Path(POWER_SCRIPT).stem}.log"
    for path in (log, *paths.values()):
        if not path.is_file():
            raise KatraceError(f"the run folder {folder} lacks {path.name}")

    count = parse_read(log.read_text(), log)
    annotated = parse_annotation(paths[ANNOTATION].read_text(), paths[ANNOTATION])
    pins, drivers = parse_activity(paths[ACTIVITY].read_text(), paths[ACTIVITY])
    total, groups = parse_totals(paths[TOTALS].read_text(), paths[TOTALS])
    instances = parse_instances(paths[INSTANCES].read_text(), paths[INSTANCES])

    # annotation
    if count == 0:
        raise KatraceError(f"{label} annotates no pin, see {log}")
    left = sorted(set(pins) - set(annotated))
    if left:
        raise KatraceError(f"{label} leaves {len(left)} pins without activity, the first: {', '.join(left[:3])}")
    foreign = sorted(pin for pin, origin in annotated.items() if origin != FROM_VCD)
    if foreign:
        raise KatraceError(f"{paths[ANNOTATION]}: {foreign[0]} takes its activity from {annotated[foreign[0]]}, "
                           f"not from the VCD")
    if count != len(annotated):
        raise KatraceError(f"read_vcd annotated {count} pins, {paths[ANNOTATION]} lists {len(annotated)}")

    # instances
    placed = {pin.rpartition("/")[0] for pin in pins if "/" in pin}
    if set(instances) != placed:
        missing = sorted(placed - set(instances)) or sorted(set(instances) - placed)
        raise KatraceError(f"{paths[INSTANCES]} and {paths[ACTIVITY]} differ in instance {missing[0]}")
    for index, part in enumerate(Parts._fields):
        summed = sum(parts[index] for parts in instances.values())
        scale = sum(abs(parts[index]) for parts in instances.values())
        if abs(summed - total[index]) > ACCUMULATION * scale + SMALLEST:
            raise KatraceError(f"the instances of {paths[INSTANCES]} sum to {summed:.8e} W of {part} power, "
                               f"{paths[TOTALS]} gives {total[index]:.8e} W")

    activity = {net: pins[pin].activity for net, pin in drivers.items()}
    return Power(total, groups, instances, activity, drivers, pins, annotated, count, span)


def annotated(power, design):
    """Fail unless every net of the design has its driver and every load annotated from the
    VCD, each load with the activity of its driver, and the power report holds exactly the
    design's instances. Returns {net: Activity}. The clock network carries OpenSTA's clock
    definition whatever the VCD holds, and a net that the VCD holds without a transition has
    a density of zero."""
    missing = sorted(set(design.nets) - set(power.drivers))
    if missing:
        raise KatraceError(f"OpenSTA gives no activity for net {missing[0]} of {design.name}")
    extra = sorted(set(power.drivers) - set(design.nets))
    if extra:
        raise KatraceError(f"OpenSTA gives activity for net {extra[0]}, which {design.name} does not hold")
    if set(power.instances) != set(design.instances):
        names = sorted(set(design.instances) ^ set(power.instances))
        raise KatraceError(f"the power report and {design.name} differ in instance {names[0]}")

    for name, net in sorted(design.nets.items()):
        driver = _pin_name(net.driver)
        if power.drivers[name] != driver:
            raise KatraceError(f"OpenSTA drives net {name} from {power.drivers[name]}, {design.name} from {driver}")
        source = power.pins[driver].activity
        if source.origin not in (FROM_VCD, CLOCK):
            raise KatraceError(f"net {name} takes a {source.origin} activity, not one from the VCD")
        for pin in (driver, *(_pin_name(load) for load in net.loads)):
            if power.annotated.get(pin) != FROM_VCD:
                raise KatraceError(f"pin {pin} of net {name} is not annotated from the VCD")
            if pin not in power.pins or power.pins[pin].net != name:
                raise KatraceError(f"OpenSTA does not place pin {pin} on net {name}")
            found = power.pins[pin].activity
            if (found.origin != source.origin or abs(found.duty - source.duty) > DUTY_DIGIT
                    or abs(found.density - source.density) > DENSITY_DIGITS * abs(source.density)):
                raise KatraceError(f"pin {pin} of net {name} has the activity {found.density:.5e}/s at duty "
                                   f"{found.duty:.3f}, its driver {driver} {source.density:.5e}/s at "
                                   f"{source.duty:.3f}")
    return {name: power.activity[name] for name in design.nets}


def _pin_name(end):
    instance, pin = end
    return pin if instance is None else f"{instance}/{pin}"


# ------------------------------------------------------------------------------
# VCD span
# ------------------------------------------------------------------------------
def vcd_span(path):
    """(first, last) time in s that OpenSTA 3.1.0 averages a VCD over. The first is the last
    timestamp before the initial values, or zero where none comes before them, and the last
    is the final timestamp of the file."""
    path = Path(path)
    if not path.is_file():
        raise KatraceError(f"the VCD {path} does not exist")
    data = path.read_bytes()
    if data[:2] == b"\x1f\x8b":
        data = gzip.decompress(data)
    text = data.decode("ascii", errors="replace")

    # OpenSTA drops the last token of a file that ends without white space, which moves the
    # end of the span to the timestamp before.
    if not text[-1:].isspace():
        raise KatraceError(f"the VCD {path} does not end in a line break")

    tokens, scale, stamp, begin, at = text.split(), None, 0, None, 0
    while at < len(tokens) and begin is None:
        token = tokens[at]
        if token.startswith("#"):
            stamp, at = _timestamp(token, path), at + 1
        elif token.startswith("$") and token != "$dumpvars":
            try:
                close = tokens.index("$end", at)
            except ValueError:
                raise KatraceError(f"the VCD {path}: {token} has no $end") from None
            if token == "$timescale":
                words = " ".join(tokens[at + 1:close])
                if not (found := TIMESCALE.match(words)):
                    raise KatraceError(f"the VCD {path}: the timescale {words} is not read")
                scale = int(found["count"]) * TIME_UNITS[found["unit"]]
            at = close + 1
        else:
            begin = stamp
    if scale is None or begin is None:
        raise KatraceError(f"the VCD {path} lacks its timescale or its values")

    end = next((_timestamp(token, path) for token in reversed(tokens[at:]) if token.startswith("#")), begin)
    if end <= begin:
        raise KatraceError(f"the VCD {path} spans no time")
    return begin * scale, end * scale


def _timestamp(token, path):
    if not token[1:].isdigit():
        raise KatraceError(f"the VCD {path}: {token} is not a timestamp")
    return int(token[1:])


# ------------------------------------------------------------------------------
# power reports
# ------------------------------------------------------------------------------
def _parts(found, where):
    parts = Parts(*(float(found[name]) for name in Parts._fields))
    if not all(math.isfinite(value) for value in parts):
        raise KatraceError(f"{where}: a power that is not finite")
    summed = sum(parts[:3])
    if abs(summed - parts.total) > ROUNDING * max(abs(value) for value in parts) + SMALLEST:
        raise KatraceError(f"{where}: the total {parts.total:.8e} W is not the sum {summed:.8e} W of its parts")
    return parts


def parse_totals(text, source="power report"):
    """The design total and {group: Parts} of report_power. Every group, the total row and the
    shares line must be there, and each total must be the sum of its parts."""
    groups, percents, total, shares, stage = {}, {}, None, None, "titles"
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source}:{number}"
        if not line.strip():
            continue
        found = GROUP_ROW.match(line)
        if stage == "titles" and GROUP_TITLES.match(line):
            stage = "units"
        elif stage == "units" and UNITS.match(line):
            stage = "rule"
        elif stage == "rule" and RULE.match(line):
            stage = "groups"
        elif stage == "groups" and RULE.match(line):
            stage = "total"
        elif stage == "groups" and found and found["name"] in GROUPS and found["name"] not in groups:
            groups[found["name"]] = _parts(found, where)
            percents[found["name"]] = float(found["percent"])
        elif stage == "total" and found and found["name"] == "Total":
            total, stage = _parts(found, where), "shares"
            percents["Total"] = float(found["percent"])
        elif stage == "shares" and (found := SHARES.match(line)):
            shares, stage = {part: float(found[part]) for part in PARTS}, "done"
        else:
            raise KatraceError(f"{where}: unread line: {line.strip()[:120]}")
    if stage != "done":
        raise KatraceError(f"{source} ends before its {stage}")
    missing = [name for name in GROUPS if name not in groups]
    if missing:
        raise KatraceError(f"{source} lacks the group {missing[0]}")

    # group sums
    for index, part in enumerate(Parts._fields):
        summed = sum(parts[index] for parts in groups.values())
        if abs(summed - total[index]) > ROUNDING * abs(total[index]) + SMALLEST:
            raise KatraceError(f"{source}: the groups sum to {summed:.8e} W of {part} power, the total row "
                               f"gives {total[index]:.8e} W")

    # shares in percent
    if total.total > 0:
        expected = {name: 100 * parts.total / total.total for name, parts in groups.items()}
        expected["Total"] = 100.0
        expected |= {part: 100 * getattr(total, part) / total.total for part in PARTS}
        for name, percent in (percents | shares).items():
            if abs(percent - expected[name]) > PERCENT_DIGIT:
                raise KatraceError(f"{source}: the share of {name} is given as {percent}%, its power makes it "
                                   f"{expected[name]:.2f}%")
    return total, groups


def parse_instances(text, source="instance power report"):
    """{instance: Parts} of report_power -instances. Every total must be the sum of its parts."""
    instances, stage = {}, "titles"
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source}:{number}"
        if not line.strip():
            continue
        if stage == "titles" and INSTANCE_TITLES.match(line):
            stage = "units"
        elif stage == "units" and UNITS.match(line):
            stage = "rule"
        elif stage == "rule" and RULE.match(line):
            stage = "rows"
        elif stage == "rows" and (found := INSTANCE_ROW.match(line)):
            if found["name"] in instances:
                raise KatraceError(f"{where}: instance {found['name']} appears twice")
            instances[found["name"]] = _parts(found, where)
        else:
            raise KatraceError(f"{where}: unread line: {line.strip()[:120]}")
    if not instances:
        raise KatraceError(f"{source} holds no instance")
    return instances


# ------------------------------------------------------------------------------
# activity reports
# ------------------------------------------------------------------------------
def parse_read(text, source="log"):
    """The count of pins that read_vcd annotated, from its one line in the log."""
    counts = [int(found["count"]) for line in text.splitlines() if (found := READ_COUNT.match(line.strip()))]
    if len(counts) != 1:
        raise KatraceError(f"{source} holds {len(counts)} read_vcd counts, not one")
    return counts[0]


def parse_annotation(text, source="annotation report"):
    """{pin: origin} of report_activity_annotation -report_annotated -report_unannotated, the
    unannotated pins left out. The counts at its head must agree with both lists."""
    counts, annotated, unannotated, section = {}, {}, [], None
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source}:{number}"
        if not line.strip():
            continue
        if line == "Annotated pins:" and section is None:
            section = "annotated"
        elif line == "Unannotated pins:" and section == "annotated":
            section = "unannotated"
        elif section is None and (found := COUNT.match(line)):
            if found["origin"] in counts:
                raise KatraceError(f"{where}: the count of {found['origin']} appears twice")
            counts[found["origin"]] = int(found["count"])
        elif section == "annotated" and (found := LISTED.match(line)):
            if found["origin"] not in ORIGINS or found["pin"] in annotated:
                raise KatraceError(f"{where}: unread line: {line.strip()[:120]}")
            annotated[found["pin"]] = found["origin"]
        elif section == "unannotated" and (found := UNLISTED.match(line)):
            unannotated.append(found["pin"])
        else:
            raise KatraceError(f"{where}: unread line: {line.strip()[:120]}")
    if section != "unannotated" or "unannotated" not in counts:
        raise KatraceError(f"{source} lacks its unannotated count or a pin list")
    if counts["unannotated"] != len(unannotated):
        raise KatraceError(f"{source} counts {counts['unannotated']} unannotated pins and lists {len(unannotated)}")
    for origin in set(counts) - {"unannotated"} | set(annotated.values()):
        listed = sum(1 for value in annotated.values() if value == origin)
        if counts.get(origin) != listed:
            raise KatraceError(f"{source} counts {counts.get(origin, 0)} {origin} pins and lists {listed}")
    return annotated


def parse_activity(text, source="activity report"):
    """{pin: Pin} of every instance pin and port, and {net: driver pin}. A net is driven by an
    instance output or an input port, and exactly one of them."""
    pins, drivers = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source}:{number}"
        if not line.strip():
            continue
        found = PIN_ROW.match(line)
        if not found or found["origin"] not in ORIGINS:
            raise KatraceError(f"{where}: unread line: {line.strip()[:120]}")
        name, net, direction = found["pin"], found["net"], found["direction"]
        if net == "-":
            raise KatraceError(f"{where}: pin {name} is on no net")
        if name in pins:
            raise KatraceError(f"{where}: pin {name} appears twice")
        activity = Activity(float(found["density"]), float(found["duty"]), found["origin"])
        if not (math.isfinite(activity.density) and activity.density >= 0 and 0 <= activity.duty <= 1):
            raise KatraceError(f"{where}: pin {name} has the activity {activity.density}/s at duty {activity.duty}")
        pins[name] = Pin(net, direction, activity)

        port = "/" not in name
        if direction not in ("input", "output"):
            raise KatraceError(f"{where}: pin {name} is {direction}, which katrace does not time")
        if (direction == "input") == port:
            if net in drivers:
                raise KatraceError(f"{where}: net {net} is driven by {drivers[net]} and {name}")
            drivers[net] = name
    if not pins:
        raise KatraceError(f"{source} holds no pin")
    undriven = sorted({pin.net for pin in pins.values()} - set(drivers))
    if undriven:
        raise KatraceError(f"{source}: net {undriven[0]} has no driver")
    return pins, drivers
