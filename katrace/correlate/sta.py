# ------------------------------------------------------------------------------
# sta.py  OpenSTA worst path of the correlation design
# ------------------------------------------------------------------------------
import json
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from katrace import KatraceError, project

PATH_SCRIPT = "path.tcl"
READ_SCRIPT = "read_sdf.tcl"

PATH_JSON = "path.json"
PATH_TEXT = "path.txt"
STAGES    = "stages.txt"
SDF       = "adder4.sdf"
ANNOTATED = "annotated.txt"

# Figures that the reports print to five decimals are compared to one unit of the last
# decimal, since two roundings of the same delay can differ by that much.
DIGIT = 1.5e-5

# The JSON report prints four significant figures whatever -digits says.
JSON_ROUNDING = 5e-4

EDGES   = {"^": "rise", "v": "fall"}
NUMBER  = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
FAULT   = re.compile(r"Warning|Error")

# path report
COLUMNS = ("Fanout", "Cap", "Slew", "Delay", "Time")
HEADER  = re.compile(r"^(?:Startpoint|Endpoint|Path Group|Path Type): \S.*$")
RULE    = re.compile(r"^-+$")
VALUE   = re.compile(NUMBER)
ROW     = re.compile(rf"^(?P<values>(?:\s*{NUMBER})*)\s+(?:(?P<edge>[\^v])\s+)?(?P<text>\S.*)$")
PIN     = re.compile(r"^(?P<pin>\S+) \((?P<cell>[^()\s]+)\)$")
NET     = re.compile(r"^(?P<net>\S+) \(net\)$")
PHRASE  = re.compile(r"^(?:clock \S+ \((?:rise|fall) edge\)|clock network delay \((?:propagated|ideal)\)|"
                     r"clock reconvergence pessimism|library (?:setup|hold) time|data (?:required|arrival) time|"
                     r"slack \((?:MET|VIOLATED)\))$")

# report_edges
GROUP     = re.compile(r"^(?P<from>\S+) -> (?P<to>\S+) (?P<role>\S.*)$")
CONDITION = re.compile(r"^  Condition: (?P<when>\S.*)$")
EDGE_ARC  = re.compile(rf"^  (?P<from>[\^v]) -> (?P<to>[\^v]) (?P<min>{NUMBER}):(?P<max>{NUMBER})$")

# report_dcalc
LIBRARY   = re.compile(r"^Library: (?P<name>\S+)$")
CELL      = re.compile(r"^Cell: (?P<name>\S+)$")
SENSE     = re.compile(r"^Arc sense: (?P<sense>\S+)$")
ARC_TYPE  = re.compile(r"^Arc type: \S.*$")
CALC_ARC  = re.compile(r"^(?P<from_pin>\S+) (?P<from>[\^v]) -> (?P<to_pin>\S+) (?P<to>[\^v])$")
AXIS      = re.compile(rf"^(?:-------|\|)\s+(?P<name>\w+) = (?P<value>{NUMBER})$")
RESULT    = re.compile(rf"^(?P<name>Delay|Slew) = (?P<value>{NUMBER})$")
TABLE     = re.compile(rf"^(?:\|(?:\s+{NUMBER})+|v\s+-+|{NUMBER} \|(?:\s+{NUMBER})+|\.+|"
                       rf"Table value = {NUMBER}|PVT scale factor = {NUMBER}|Driver waveform slew = {NUMBER}|"
                       rf"P = {NUMBER} V = {NUMBER} T = {NUMBER}|Pi model C2=.*)$")

# report_annotated_delay
ANNOTATION = re.compile(r"^(?P<kind>[a-z][a-z ]*[a-z])\s+(?P<total>\d+)\s+(?P<done>\d+)\s+(?P<left>\d+)$")
SUM_ROW    = re.compile(r"^\s+(?P<total>\d+)\s+(?P<done>\d+)\s+(?P<left>\d+)$")
TITLES     = re.compile(r"^\s*(?:Not|Delay type\s+Total\s+Annotated\s+Annotated)\s*$")


@dataclass(frozen=True)
class Point:
    """A pin of the path, times in ns and load in pF. load is given at driver pins only."""
    pin:       str
    edge:      str
    arrival:   float
    increment: float
    slew:      float
    load:      float | None = None


@dataclass(frozen=True)
class Stage:
    """One cell arc of the path and the timing group that OpenSTA took it from.
    input_slew and load are the table indexes of its delay lookup, output_slew the
    slew that the path carries on from the output pin. With a SPEF the load is the
    effective capacitance that report_dcalc looks up, not the total of the net."""
    instance:    str
    cell:        str
    from_pin:    str
    to_pin:      str
    from_edge:   str
    to_edge:     str
    delay:       float
    input_slew:  float
    load:        float
    output_slew: float
    sense:       str
    when:        str | None


@dataclass(frozen=True)
class Wire:
    net:    str
    driver: str
    load:   str
    delay:  float


@dataclass
class PathReport:
    start:     str
    end:       str
    points:    list
    delay:     float
    stages:    list
    wires:     list
    sdf:       Path
    annotated: int


@dataclass
class _Arc:
    delay:      float
    input_slew: float | None = None
    load:       float | None = None


@dataclass
class _Group:
    cell:  str
    sense: str
    when:  str | None
    arcs:  dict


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------
def run(folder, library, netlist, period, slew, spef=None, corner=None):
    """Time the worst register-to-register path of the netlist, write its SDF and read the
    SDF back, all in folder. period and slew (the input transition) are in ns. spef may be
    None, which leaves the wires without parasitics. corner, where given, names OpenSTA's
    corner as katrace names it."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    inputs = {"library": library, "netlist": netlist, "SPEF": spef}
    for kind, path in inputs.items():
        if path is not None and not Path(path).is_file():
            raise KatraceError(f"the {kind} {path} does not exist")
    for name, number in (("period", period), ("input slew", slew)):
        if not (isinstance(number, (int, float)) and math.isfinite(number) and number > 0):
            raise KatraceError(f"the {name} {number!r} ns is not a positive number")

    environment = {**os.environ,
                   "KATRACE_LIB":     str(Path(library).resolve()),
                   "KATRACE_NETLIST": str(Path(netlist).resolve()),
                   "KATRACE_SPEF":    str(Path(spef).resolve()) if spef is not None else "",
                   "KATRACE_OUT":     str(folder),
                   "KATRACE_PERIOD":  repr(float(period)),
                   "KATRACE_SLEW":    repr(float(slew)),
                   "KATRACE_CORNER":  corner or ""}

    # path, stages and SDF
    scripts = project("tcl")
    json_path, text_path, stages_path, sdf_path = (folder / name for name in (PATH_JSON, PATH_TEXT, STAGES, SDF))
    log = execute(scripts / PATH_SCRIPT, folder, environment, [json_path, text_path, stages_path, sdf_path])
    points, nets = parse_path(text_path.read_text(), text_path)
    check_json(json_path.read_text(), points, json_path)
    stages = match_stages(points, nets, parse_stages(stages_path.read_text(), stages_path), stages_path)
    if not stages:
        raise KatraceError(f"{text_path} holds no cell stage, see {log}")
    wires = [Wire(net, points[at].pin, points[at + 1].pin, round(points[at + 1].arrival - points[at].arrival, 5))
             for at, net in sorted(nets.items())]

    # read-back
    annotated_path = folder / ANNOTATED
    execute(scripts / READ_SCRIPT, folder, environment, [annotated_path])
    annotated = parse_annotated(annotated_path.read_text(), annotated_path)

    delay = round(points[-1].arrival - points[0].arrival, 5)
    return PathReport(points[0].pin, points[-1].pin, points, delay, stages, wires, sdf_path, annotated)


def execute(script, folder, environment, written):
    """Run one script in folder and check its log and the files it must write. Returns the log path."""
    program = shutil.which("sta")
    if not program:
        raise KatraceError("sta (OpenSTA) is not on PATH")
    script, folder = Path(script), Path(folder)
    if not script.is_file():
        raise KatraceError(f"the script {script} does not exist")
    log = folder / f"{script.stem}.log"

    # Old results are removed first to avoid reading them as this run's.
    for stale in written:
        stale.unlink(missing_ok=True)

    command = [program, "-no_init", "-no_splash", "-threads", "1", "-exit", str(script.resolve())]
    done = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, errors="replace")
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise KatraceError(f"sta exited with {done.returncode} on {script.name}, see {log}")
    check_log(done.stdout, log)
    for result in written:
        if not result.is_file() or result.stat().st_size == 0:
            raise KatraceError(f"OpenSTA did not write {result}, see {log}")
    return log


def check_log(text, source="log"):
    faults = [line.strip() for line in text.splitlines() if FAULT.search(line)]
    if faults:
        raise KatraceError(f"{source} holds {len(faults)} warnings or errors, the first: {faults[0][:160]}")


# ------------------------------------------------------------------------------
# path report
# ------------------------------------------------------------------------------
def _columns(line, source, number):
    """End offsets of the value columns of the report's heading line."""
    ends = {}
    for name in COLUMNS:
        found = re.search(rf"\b{name}\b", line)
        if found:
            ends[found.end()] = name
    if not {"Slew", "Delay", "Time"} <= set(ends.values()) or "Description" not in line:
        raise KatraceError(f"{source}:{number}: the heading lacks the Slew, Delay or Time column: {line.strip()}")
    return ends


def _row(line, ends, where):
    """Values by column, edge and text of one row, or None for a line that is no row."""
    found = ROW.match(line)
    if not found:
        return None
    values = {}
    for value in VALUE.finditer(found["values"]):
        name = ends.get(value.end())
        if name is None or name in values:
            raise KatraceError(f"{where}: the value {value[0]} stands under no column: {line.strip()}")
        values[name] = float(value[0])
    return values, found["edge"], found["text"]


def parse_path(text, source="path report"):
    """The points of a report_checks path in full format with slew, capacitance and net fields,
    and {index of a driver point: its net}. Every line must be read."""
    lines = text.splitlines()
    points, nets, ends, arrival, slack = [], {}, None, False, False
    for number, line in enumerate(lines, 1):
        where = f"{source}:{number}"
        if not line.strip() or (ends is None and HEADER.match(line)) or RULE.match(line):
            continue
        if ends is None:
            if "Description" not in line:
                raise KatraceError(f"{where}: unread line: {line.strip()[:120]}")
            ends = _columns(line, source, number)
            continue
        row = _row(line, ends, where)
        if row is None:
            raise KatraceError(f"{where}: unread line: {line.strip()[:120]}")
        values, edge, description = row
        pin, net = PIN.match(description), NET.match(description)

        # data arrival section
        if not arrival:
            if edge and pin and {"Slew", "Delay", "Time"} <= set(values):
                points.append(Point(pin["pin"], EDGES[edge], values["Time"], values["Delay"], values["Slew"],
                                    values.get("Cap")))
            elif net and not values and not edge:
                if not points or len(points) - 1 in nets:
                    raise KatraceError(f"{where}: net {net['net']} follows no driver pin")
                nets[len(points) - 1] = net["net"]
            elif description == "data arrival time" and "Time" in values and not edge:
                if not points or abs(values["Time"] - points[-1].arrival) > DIGIT:
                    raise KatraceError(f"{where}: the data arrival time is not that of the last pin")
                arrival = True
            elif not (PHRASE.match(description) and not edge):
                raise KatraceError(f"{where}: unread line: {line.strip()[:120]}")
            continue

        # required time section
        if description.startswith("slack (") and PHRASE.match(description) and "Time" in values:
            slack = True
        elif not ((PHRASE.match(description) and not edge) or (pin and edge)):
            raise KatraceError(f"{where}: unread line: {line.strip()[:120]}")

    if ends is None:
        raise KatraceError(f"{source} holds no path")
    if not arrival or not slack:
        raise KatraceError(f"{source} ends before the {'slack' if arrival else 'data arrival time'}")
    if len(points) < 2:
        raise KatraceError(f"{source} holds {len(points)} pins on its path")
    if nets and max(nets) >= len(points) - 1:
        raise KatraceError(f"{source}: net {nets[max(nets)]} drives no pin of the path")
    return points, nets


def check_json(text, points, source="JSON report"):
    """Fail unless the JSON report holds one path through the same pins at the same arrivals."""
    try:
        checks = json.loads(text)["checks"]
        if len(checks) != 1:
            raise KatraceError(f"{source} holds {len(checks)} paths, not one")
        check = checks[0]
        pins = [check["source_clock_path"][-1]] + check["source_path"]
        found = [(pin["pin"], float(pin["arrival"]) * 1e9) for pin in pins]
    except (ValueError, KeyError, IndexError, TypeError) as error:
        raise KatraceError(f"{source} is not a report_checks path: {error}") from None
    expected = [point.pin for point in points]
    if [pin for pin, _ in found] != expected:
        raise KatraceError(f"{source} runs through {', '.join(pin for pin, _ in found)}, the text report "
                           f"through {', '.join(expected)}")
    for (pin, arrival), point in zip(found, points):
        if abs(arrival - point.arrival) > JSON_ROUNDING * abs(point.arrival) + DIGIT:
            raise KatraceError(f"{source}: {pin} arrives at {arrival:.5f} ns, in the text report at "
                               f"{point.arrival:.5f} ns")


# ------------------------------------------------------------------------------
# stage reports
# ------------------------------------------------------------------------------
def parse_stages(text, source="stage report"):
    """{(from pin, to pin): timing groups} of the stage file, each group with its cell, sense,
    when (in Liberty operators, or None) and arcs {(from edge, to edge): _Arc}."""
    blocks, order, current = {}, [], None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("stage "):
            parts = line.split()
            if len(parts) != 3:
                raise KatraceError(f"{source}:{number}: unread line: {line.strip()[:120]}")
            current = (parts[1], parts[2])
            if current in blocks:
                raise KatraceError(f"{source}:{number}: the stage {current[0]} to {current[1]} appears twice")
            blocks[current] = []
            order.append(current)
        elif current is None:
            if line.strip():
                raise KatraceError(f"{source}:{number}: unread line before the first stage: {line.strip()[:120]}")
        else:
            blocks[current].append((number, line))
    if not blocks:
        raise KatraceError(f"{source} holds no stage")
    return {key: _groups(key, blocks[key], source) for key in order}


def _groups(key, lines, source):
    edges, calcs, arc = [], [], None
    for number, line in lines:
        where = f"{source}:{number}"
        if not line.strip():
            continue

        # report_edges
        if not calcs:
            if (found := GROUP.match(line)):
                if (found["from"], found["to"]) != tuple(name.split("/")[-1] for name in key):
                    raise KatraceError(f"{where}: the edges of {found['from']} to {found['to']} stand in the "
                                       f"stage {key[0]} to {key[1]}")
                edges.append({"when": None, "arcs": {}})
                continue
            # OpenSTA prints the when with * and +, which are put back as Liberty's & and |.
            if edges and (found := CONDITION.match(line)):
                edges[-1]["when"] = found["when"].replace("*", "&").replace("+", "|")
                continue
            if edges and (found := EDGE_ARC.match(line)):
                edges[-1]["arcs"][(EDGES[found["from"]], EDGES[found["to"]])] = float(found["max"])
                continue

        # report_dcalc
        if LIBRARY.match(line):
            calcs.append({"cell": None, "sense": None, "arcs": {}})
            arc = None
        elif calcs and (found := CELL.match(line)):
            calcs[-1]["cell"] = found["name"]
        elif calcs and (found := SENSE.match(line)):
            calcs[-1]["sense"] = found["sense"]
        elif calcs and ARC_TYPE.match(line):
            pass
        elif calcs and (found := CALC_ARC.match(line)):
            arc = calcs[-1]["arcs"][(EDGES[found["from"]], EDGES[found["to"]])] = _Arc(math.nan)
        elif arc is not None and (found := AXIS.match(line)):
            if found["name"] == "input_net_transition" and arc.input_slew is None:
                arc.input_slew = float(found["value"])
            elif found["name"] == "total_output_net_capacitance" and arc.load is None:
                arc.load = float(found["value"])
        elif arc is not None and (found := RESULT.match(line)):
            if found["name"] == "Delay":
                arc.delay = float(found["value"])
        elif not (calcs and TABLE.match(line)):
            raise KatraceError(f"{where}: unread line: {line.strip()[:120]}")

    stage = f"stage {key[0]} to {key[1]} of {source}"
    if not edges or len(edges) != len(calcs):
        raise KatraceError(f"{stage}: report_edges gives {len(edges)} timing groups, report_dcalc {len(calcs)}")
    groups = []
    for edge, calc in zip(edges, calcs):
        if not calc["cell"] or not calc["sense"]:
            raise KatraceError(f"{stage}: a report_dcalc group lacks its cell or arc sense")
        if set(edge["arcs"]) != set(calc["arcs"]):
            raise KatraceError(f"{stage}: report_edges and report_dcalc list different arcs")
        for name, arc in calc["arcs"].items():
            if arc.input_slew is None or arc.load is None or math.isnan(arc.delay):
                raise KatraceError(f"{stage}: the {name[0]} to {name[1]} arc lacks its delay, input slew or load")
            if abs(arc.delay - edge["arcs"][name]) > DIGIT:
                raise KatraceError(f"{stage}: the {name[0]} to {name[1]} arc has {edge['arcs'][name]:.5f} ns in "
                                   f"report_edges, {arc.delay:.5f} ns in report_dcalc")
        groups.append(_Group(calc["cell"], calc["sense"], edge["when"], calc["arcs"]))
    return groups


def match_stages(points, nets, blocks, source="stage report"):
    """A Stage for every driver point of the path after the first point, each from the one
    timing group whose arc of the path's edges gives the path's increment."""
    stages = []
    for at in sorted(nets):
        if at == 0:
            raise KatraceError(f"{source}: the path begins at the driver {points[0].pin}, not at a clock pin")
        before, after = points[at - 1], points[at]
        key = (before.pin, after.pin)
        if key not in blocks:
            raise KatraceError(f"{source} holds no stage {before.pin} to {after.pin}")
        edges = (before.edge, after.edge)
        found = [group for group in blocks[key]
                 if edges in group.arcs and abs(group.arcs[edges].delay - after.increment) <= DIGIT]
        if len(found) != 1:
            raise KatraceError(f"{source}: {len(found)} timing groups of {before.pin} to {after.pin} give the "
                               f"{edges[0]} to {edges[1]} delay {after.increment:.5f} ns, not one")
        group, arc = found[0], found[0].arcs[edges]
        stages.append(Stage(after.pin.rpartition("/")[0], group.cell, before.pin.rpartition("/")[2],
                            after.pin.rpartition("/")[2], before.edge, after.edge, after.increment, arc.input_slew,
                            arc.load, after.slew, group.sense, group.when))
    extra = set(blocks) - {(points[at - 1].pin, points[at].pin) for at in nets}
    if extra:
        first = sorted(extra)[0]
        raise KatraceError(f"{source}: the stage {first[0]} to {first[1]} is no stage of the path")
    return stages


# ------------------------------------------------------------------------------
# SDF read-back
# ------------------------------------------------------------------------------
def parse_annotated(text, source="annotation report"):
    """Arcs annotated by read_sdf, from report_annotated_delay. None annotated, or a cell arc
    left without a delay, is an error."""
    kinds, total = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or RULE.match(line.strip()) or TITLES.match(line):
            continue
        if (found := ANNOTATION.match(line)):
            kinds[found["kind"]] = (int(found["total"]), int(found["done"]), int(found["left"]))
        elif (found := SUM_ROW.match(line)) and total is None:
            total = (int(found["total"]), int(found["done"]), int(found["left"]))
        else:
            raise KatraceError(f"{source}:{number}: unread line: {line.strip()[:120]}")
    if total is None or "cell arcs" not in kinds:
        raise KatraceError(f"{source} lacks the cell arcs or the total")
    if total[1] == 0:
        raise KatraceError(f"{source}: the SDF read back annotates no arc")
    if kinds["cell arcs"][2]:
        raise KatraceError(f"{source}: {kinds['cell arcs'][2]} of {kinds['cell arcs'][0]} cell arcs are "
                           f"not annotated")
    return total[1]
