# ------------------------------------------------------------------------------
# vcd.py  value change dumps of scalar nets
# ------------------------------------------------------------------------------
import re
from pathlib import Path
from typing import NamedTuple

from katrace import KatraceError
from katrace.correlate.waves import Edge, Trace

TICK = 1e-12

# VCD times are whole ticks scaled to seconds, so a change on a window's bound can miss it by
# a rounding error. Times closer than this are taken as equal.
TOLERANCE = 1e-15

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
TIMESCALE  = re.compile(r"^(1|10|100)\s*(s|ms|us|ns|ps|fs)$")
UNITS      = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
CODES      = [chr(code) for code in range(33, 127)]
SKIPPED    = ("$date", "$version", "$comment")
DUMPS      = ("$dumpvars", "$dumpall")
KINDS      = ("wire", "reg")
KEYWORDS   = {"$date", "$version", "$comment", "$timescale", "$scope", "$upscope", "$var", "$enddefinitions",
              "$dumpvars", "$dumpall", "$dumpon", "$dumpoff"}


class Dump(NamedTuple):
    """A read VCD: its tick in s, the scope path of its nets ("tb/dut"), {net: (level at time
    zero, [(s, level), ...])}, the time of its last timestamp in s and {INSTANCE/PIN: net} of
    the pins declared below the scope. A level is 0 or 1, and at time zero also "x" or "z"."""
    timescale: float
    scope:     str
    signals:   dict
    end:       float
    pins:      dict = {}


# ------------------------------------------------------------------------------
# writer
# ------------------------------------------------------------------------------
def code(number):
    """The identifier code of the net at an index, in the printable ASCII range."""
    text = ""
    while True:
        text = CODES[number % len(CODES)] + text
        number = number // len(CODES) - 1
        if number < 0:
            return text


def write(path, scope, traces, start, stop, pins=None):
    """Write {net: Trace} over the window [start, stop] (s, absolute) as a VCD with a 1 ps tick.
    Each net's level at start goes into $dumpvars and each edge to its time after start. An edge
    outside the window, or two edges of one net in one tick, is an error. pins, where given, is
    {net: [(instance, pin), ...]}: each pin is declared on its net's code in a scope named after
    its instance, because OpenSTA matches a VCD to the netlist by pin and reads nothing from a
    variable named after an internal net."""
    path = Path(path)
    parts = scope.split("/")
    for part in parts:
        if not IDENTIFIER.fullmatch(part):
            raise KatraceError(f"{path}: scope {scope} holds {part!r}, which is no Verilog identifier")
    end = round((stop - start) / TICK)
    if end < 1:
        raise KatraceError(f"{path}: the window [{start:.6g}, {stop:.6g}] s is shorter than one tick")
    if not traces:
        raise KatraceError(f"{path}: no net to write")

    # declarations
    lines = ["$version katrace $end", "$timescale 1ps $end"]
    lines += [f"$scope module {part} $end" for part in parts]
    codes = {}
    for number, net in enumerate(traces):
        if not IDENTIFIER.fullmatch(net):
            raise KatraceError(f"{path}: net {net!r} is no Verilog identifier")
        codes[net] = code(number)
        lines.append(f"$var wire 1 {codes[net]} {net} $end")
    scopes = {}
    for net, entries in (pins or {}).items():
        if net not in codes:
            raise KatraceError(f"{path}: pins of net {net}, which has no trace")
        for instance, pin in entries:
            if not (IDENTIFIER.fullmatch(instance) and IDENTIFIER.fullmatch(pin)):
                raise KatraceError(f"{path}: pin {instance}/{pin} is no Verilog identifier")
            scopes.setdefault(instance, []).append((pin, codes[net]))
    for instance, entries in scopes.items():
        lines.append(f"$scope module {instance} $end")
        lines += [f"$var wire 1 {key} {pin} $end" for pin, key in entries]
        lines.append("$upscope $end")
    lines += ["$upscope $end"] * len(parts)
    lines += ["$enddefinitions $end", "#0", "$dumpvars"]
    lines += [f"{trace.start}{codes[net]}" for net, trace in traces.items()]
    lines.append("$end")

    # changes
    changes = {}
    for net, trace in traces.items():
        last = None
        for edge in trace.edges:
            if edge.time < start - TOLERANCE or edge.time > stop + TOLERANCE:
                raise KatraceError(f"{path}: net {net} has an edge at {edge.time:.6g} s, outside the window "
                                   f"[{start:.6g}, {stop:.6g}] s")
            tick = min(max(round((edge.time - start) / TICK), 0), end)
            if tick == last:
                raise KatraceError(f"{path}: net {net} has two edges in the tick at {tick} ps")
            changes.setdefault(tick, []).append(f"{edge.level}{codes[net]}")
            last = tick
    for tick in sorted(changes):
        if tick:
            lines.append(f"#{tick}")
        lines += changes[tick]
    if end not in changes:
        lines.append(f"#{end}")
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# reader
# ------------------------------------------------------------------------------
def tokens(path, text):
    """(line number, word) of the file, each $date, $version and $comment block left out."""
    skipping = False
    for number, line in enumerate(text.splitlines(), 1):
        for word in line.split():
            if skipping:
                skipping = word != "$end"
            elif word in SKIPPED:
                skipping = True
            else:
                yield number, word
    if skipping:
        raise KatraceError(f"{path} ends inside a $date, $version or $comment block")


def command(words, path, first):
    """The words of a header command up to its $end."""
    found = []
    for number, word in words:
        if word == "$end":
            return found
        if word in KEYWORDS:
            raise KatraceError(f"{path}:{number}: {word} inside the command of line {first}")
        found.append(word)
    raise KatraceError(f"{path} ends inside the command of line {first}")


def header(words, path, lines):
    """The tick, the scope path, {code: [net, ...]} of the declarations and {INSTANCE/PIN: net}
    of the pins declared in scopes below, each on its net's code."""
    timescale, scopes, scope, codes, names, pins = None, [], None, {}, set(), {}
    for number, word in words:
        where = f"{path}:{number}"
        if word == "$enddefinitions":
            if command(words, path, number):
                raise KatraceError(f"{where}: $enddefinitions takes no arguments")
            if timescale is None:
                raise KatraceError(f"{path} has no $timescale")
            if scopes:
                raise KatraceError(f"{where}: scope {'/'.join(scopes)} is still open")
            if not codes:
                raise KatraceError(f"{path} declares no net")
            return timescale, scope, codes, pins
        if word == "$timescale":
            found = TIMESCALE.match(" ".join(command(words, path, number)))
            if not found:
                raise KatraceError(f"{where}: unread timescale: {lines[number - 1].strip()[:120]}")
            timescale = int(found[1]) * UNITS[found[2]]
        elif word == "$scope":
            found = command(words, path, number)
            if len(found) != 2:
                raise KatraceError(f"{where}: unread scope: {lines[number - 1].strip()[:120]}")
            scopes.append(found[1])
        elif word == "$upscope":
            if command(words, path, number) or not scopes:
                raise KatraceError(f"{where}: unread $upscope: {lines[number - 1].strip()[:120]}")
            scopes.pop()
        elif word == "$var":
            found = command(words, path, number)
            if len(found) < 4 or found[0] not in KINDS:
                raise KatraceError(f"{where}: unread declaration: {lines[number - 1].strip()[:120]}")
            kind, size, key, name = found[:4]
            if size != "1":
                raise KatraceError(f"{where}: {name} is a {size}-bit {kind}, not a scalar net")
            if len(found) > 4:
                raise KatraceError(f"{where}: {name} {' '.join(found[4:])} is part of a vector, not a scalar net")
            here = "/".join(scopes)
            if scope is not None and here.startswith(f"{scope}/"):
                if key not in codes:
                    raise KatraceError(f"{where}: pin {here}/{name} has a code of its own, not that of a net")
                pins[f"{here[len(scope) + 1:]}/{name}"] = codes[key][0]
                continue
            if scope is not None and here != scope:
                raise KatraceError(f"{where}: {name} is declared in scope {here}, but the nets before it in {scope}")
            if name in names:
                raise KatraceError(f"{where}: {name} is declared twice")
            scope = here
            names.add(name)
            codes.setdefault(key, []).append(name)
        elif word in DUMPS or word.startswith("#"):
            raise KatraceError(f"{where}: {word} with no $enddefinitions before it")
        else:
            raise KatraceError(f"{where}: unread line: {lines[number - 1].strip()[:120]}")
    raise KatraceError(f"{path} has no $enddefinitions")


def read(path):
    """The Dump of a VCD of scalar nets in one scope, as Icarus and write() produce it. An unread
    line, a vector or real value, a change for an undeclared code, an x or z after time zero or
    two changes of one net at one time is an error."""
    path = Path(path)
    if not path.is_file():
        raise KatraceError(f"no VCD {path}")
    lines = path.read_text(errors="replace").splitlines()
    words = tokens(path, "\n".join(lines))
    timescale, scope, codes, pins = header(words, path, lines)

    # value changes
    start, changes, last = {}, {key: [] for key in codes}, {}
    time, dumping = None, None
    for number, word in words:
        where = f"{path}:{number}"
        if word.startswith("#"):
            if dumping is not None:
                raise KatraceError(f"{where}: a timestamp inside the {dumping} block of line {dumping}")
            if not word[1:].isdigit():
                raise KatraceError(f"{where}: unread timestamp {word}")
            if time is not None and int(word[1:]) <= time:
                raise KatraceError(f"{where}: timestamp {word} does not come after #{time}")
            time = int(word[1:])
        elif word in DUMPS:
            if dumping is not None:
                raise KatraceError(f"{where}: {word} inside the dump block of line {dumping}")
            dumping = number
        elif word == "$end" and dumping is not None:
            dumping = None
        elif word[0] in "01xzXZ":
            key, value = word[1:], word[0].lower()
            if key not in codes:
                raise KatraceError(f"{where}: a change of code {key!r}, which no $var declares")
            value = int(value) if value in "01" else value
            if dumping is not None and not time:
                if key in start:
                    raise KatraceError(f"{where}: {codes[key][0]} is given two values at time zero")
                start[key] = value
                continue
            if time is None:
                raise KatraceError(f"{where}: a change of {codes[key][0]} before the first timestamp")
            if time > 0 and value not in (0, 1):
                raise KatraceError(f"{where}: {codes[key][0]} turns {value} at #{time}")
            if last.get(key) == time:
                raise KatraceError(f"{where}: {codes[key][0]} changes twice at #{time}")
            last[key] = time
            changes[key].append((time * timescale, value))
        elif word[0] in "bBrR":
            raise KatraceError(f"{where}: a vector or real value {word}, where only scalar nets are read")
        else:
            raise KatraceError(f"{where}: unread line: {lines[number - 1].strip()[:120]}")
    if dumping is not None:
        raise KatraceError(f"{path} ends inside the dump block of line {dumping}")
    if time is None:
        raise KatraceError(f"{path} has no timestamp")

    signals = {}
    for key, names in codes.items():
        if key not in start:
            raise KatraceError(f"{path}: {names[0]} has no value in $dumpvars")
        for name in names:
            signals[name] = (start[key], changes[key])
    return Dump(timescale, scope, signals, time * timescale, pins)


# ------------------------------------------------------------------------------
# window
# ------------------------------------------------------------------------------
def clip(signals, start, stop):
    """{net: Trace} of read signals over the window [start, stop] (s): each net's level at start
    and its edges in (start, stop], a change to the level it holds being no edge. A net that is
    x or z at start fails."""
    if not stop > start:
        raise KatraceError(f"the window ends at {stop:.6g} s, not after its start at {start:.6g} s")
    traces = {}
    for net, (initial, changes) in signals.items():
        level, inside = initial, []
        for time, value in changes:
            if time > stop + TOLERANCE:
                break
            if time <= start + TOLERANCE:
                level = value
            elif value not in (0, 1):
                raise KatraceError(f"net {net} turns {value} at {time:.6g} s, inside the window")
            else:
                inside.append((time, value))

        if level not in (0, 1):
            raise KatraceError(f"net {net} is {level} at the window's start {start:.6g} s")

        first, edges = level, []
        for time, value in inside:
            if value != level:
                edges.append(Edge(time, value))
                level = value
        traces[net] = Trace(first, edges)
    return traces
