# ------------------------------------------------------------------------------
# mapping.py  Yosys mapping of small designs onto a library
# ------------------------------------------------------------------------------
import argparse
import collections
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from katrace import KatraceError, corners, liberty, project

DESIGN  = "random_logic"
LIBRARY = "library.lib"
NETLIST = "mapped.v"
LOG     = "yosys.log"
GENERIC = "generic.json"
FLOP    = "sky130_fd_sc_hd__dfxtp_1"

#           design               script              flop of its registers  folder of tests/cases
DESIGNS = {"random_logic":     ("map.ys",            None,                  "mapping"),
           "registered_logic": ("map_registered.ys", FLOP,                  "mapping"),
           "adder4":           ("map_adder.ys",      FLOP,                  "adder4")}

# Files of yosys/ that a script reads beside the design, and the cells that a design's techmap
# or its own instances place, which the library must hold
TECHMAPS = ("fa_map.v",)
NEEDS    = {"adder4": ("sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_4")}

WARNING = re.compile(r"^(?:Warning:|ABC: Warnings?:)")
ERROR   = re.compile(r"^(?:ERROR:|ABC: Error|Segmentation fault|.*Assertion .* failed)")
PROVEN  = "Equivalence successfully proven!"

# ABC notes a library without a buffer cell each time it reads one, and katrace's set
# has none. Each script proves the mapped netlist against its design to cover what it warns of.
# ABC also notes the multi-output cells (fa_1) that its mapper leaves out.
ACCEPTED = re.compile(r"^ABC: (?:Warnings: genlib library reader cannot detect the buffer gate\.|"
                      r"Warning: Detected \d+ multi-output cells \(for example, \"[\w.]+\"\)\.)$")

# Internal Yosys flops and latches, coarse and fine
REGISTER = re.compile(r"^\$(?:_\w*(?:DFF|DLATCH)\w*|_SR_\w+|_FF_|\w*dff\w*|\w*dlatch\w*|sr|ff)$")
SYMBOL   = re.compile(r"[A-Za-z_]\w*")

NAME  = r"(?:\\\S+|[A-Za-z_][\w$]*)"
HEAD  = re.compile(rf"^(?P<cell>{NAME})\s+{NAME}\s*\($")
PORT  = re.compile(rf"^\.{NAME}\s*\(.*\),?$")
PLAIN = re.compile(r"^(?:/\*.*\*/|(?:input|output|inout|wire)\s.*;|assign\s.*;|endmodule)$")
TOP   = re.compile(rf"^module\s+(?P<name>{NAME})\s*\(.*\);$")


# ------------------------------------------------------------------------------
# library
# ------------------------------------------------------------------------------
def flops(library):
    """Names of the cells of a parsed library that hold state (an ff or latch group)."""
    return {liberty.unquote(cell.args[0]) for cell in library.get_groups("cell")
            if cell.get_groups("ff") or cell.get_groups("latch")}


def check_flop(library, flop, path="library"):
    """Fail unless the flop's ff group is one that dfflibmap can map registers onto:
    a pair of state variables, next_state and clocked_on over the cell's inputs, and
    an output that reads the state."""
    cells = {liberty.unquote(cell.args[0]): cell for cell in library.get_groups("cell")}
    if flop not in cells:
        raise KatraceError(f"{path} has no cell {flop} for the registers")
    cell = cells[flop]
    groups = cell.get_groups("ff")
    if not groups:
        raise KatraceError(f"{path}: {flop} has no ff group, so dfflibmap has no flop to map the registers onto")
    if len(groups) > 1:
        raise KatraceError(f"{path}: {flop} has {len(groups)} ff groups, not one")
    group = groups[0]
    state = [liberty.unquote(name) for name in group.args]
    if len(state) != 2 or not all(SYMBOL.fullmatch(name) for name in state):
        raise KatraceError(f"{path}: the ff group of {flop} names {', '.join(state) or 'nothing'}, "
                           f"not a pair of state variables")
    pins = {liberty.unquote(pin.args[0]): pin for pin in cell.get_groups("pin")}
    inputs = {name for name, pin in pins.items() if liberty.unquote(pin.get("direction") or "") == "input"}
    for key in ("next_state", "clocked_on"):
        expression = liberty.unquote(group.get(key) or "")
        if not expression:
            raise KatraceError(f"{path}: the ff group of {flop} lacks {key}")
        for name in SYMBOL.findall(expression):
            if name not in inputs:
                raise KatraceError(f"{path}: the ff group of {flop} has {key} \"{expression}\", "
                                   f"but {name} is no input pin of the cell")
    outputs = {name: liberty.unquote(pin.get("function") or "") for name, pin in pins.items()
               if liberty.unquote(pin.get("direction") or "") == "output"}
    if not any(set(SYMBOL.findall(function)) & set(state) for function in outputs.values()):
        raise KatraceError(f"{path}: no output of {flop} reads its state {' or '.join(state)}")


# ------------------------------------------------------------------------------
# log and netlist
# ------------------------------------------------------------------------------
def log_faults(text):
    """Warning and error lines of a Yosys log, less the accepted ABC notes."""
    return [line.strip() for line in text.splitlines()
            if (WARNING.match(line) or ERROR.match(line)) and not ACCEPTED.match(line.strip())]


def check_log(text, source="log", design=DESIGN):
    """The accepted lines of a clean log that proved the mapping."""
    faults = log_faults(text)
    if faults:
        raise KatraceError(f"{source} holds {len(faults)} warnings or errors, the first: {faults[0][:160]}")
    if PROVEN not in text:
        raise KatraceError(f"{source} does not show the mapped netlist proven against {design}")
    return [line.strip() for line in text.splitlines() if ACCEPTED.match(line.strip())]


def instances(text, source="netlist", design=DESIGN):
    """The cell name of every instance in a netlist written by write_verilog -noattr -noexpr."""
    cells, modules, inside = [], [], False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if inside:
            if line == ");":
                inside = False
            elif not PORT.match(line):
                raise KatraceError(f"{source}:{number}: unread line in an instance: {line[:120]}")
            continue
        top, head = TOP.match(line), HEAD.match(line)
        if top:
            modules.append(top["name"])
        elif head and head["cell"] != "module":
            cells.append(head["cell"].removeprefix("\\"))
            inside = True
        elif not PLAIN.match(line):
            raise KatraceError(f"{source}:{number}: unread line: {line[:120]}")
    if inside:
        raise KatraceError(f"{source} ends inside an instance")
    if modules != [design]:
        raise KatraceError(f"{source} holds the modules {modules or 'none'}, not {design} alone")
    return cells


def tally(text, names, source="netlist", design=DESIGN):
    """Instances by cell. An internal Yosys cell or one the library lacks is an error."""
    counts = collections.Counter(instances(text, source, design))
    if not counts:
        raise KatraceError(f"{source} holds no instance")
    internal = sorted(cell for cell in counts if cell.startswith("$"))
    registers = [cell for cell in internal if REGISTER.match(cell)]
    if registers:
        raise KatraceError(f"{source} keeps {sum(counts[cell] for cell in registers)} registers as internal "
                           f"Yosys cells ({', '.join(registers)}) that dfflibmap left unmapped")
    if internal:
        raise KatraceError(f"{source} keeps {sum(counts[cell] for cell in internal)} internal Yosys cells "
                           f"({', '.join(internal)}) that ABC left unmapped")
    foreign = sorted(cell for cell in counts if cell not in names)
    if foreign:
        raise KatraceError(f"{source} uses {sum(counts[cell] for cell in foreign)} cells the library lacks "
                           f"({', '.join(foreign)})")
    return counts


def design_registers(text, source="stat", design=DESIGN):
    """Register bits of the design after generic synthesis, from Yosys's stat -json."""
    try:
        types = json.loads(text)["modules"][f"\\{design}"]["num_cells_by_type"]
    except (ValueError, KeyError, TypeError):
        raise KatraceError(f"{source} holds no cell counts of {design}") from None
    return sum(count for cell, count in types.items() if REGISTER.match(cell))


def check_registers(counts, sequential, expected, flop, source="netlist", design=DESIGN):
    """Registers of the netlist, which must match the design's in number and sit on the flop."""
    mapped = {cell: counts[cell] for cell in sorted(sequential) if counts[cell]}
    total = sum(mapped.values())
    if total != expected:
        raise KatraceError(f"{source} holds {total} registers, but {design} has {expected}")
    others = sorted(cell for cell in mapped if cell != flop)
    if others:
        raise KatraceError(f"{source} puts registers on {', '.join(others)}, not on {flop} alone")
    return total


# ------------------------------------------------------------------------------
# Yosys run
# ------------------------------------------------------------------------------
def reasons(text):
    found = []
    for line in text.splitlines():
        line = line.strip()
        if ERROR.match(line) and line not in found:
            found.append(line)
    return " / ".join(found[:3]) or "no error line"


def run(library_path, out, design=DESIGN, library=None):
    """Map a design onto the library. Returns the figures, the instances by cell and the accepted log lines.
    library is the file already parsed, where the caller has it."""
    if design not in DESIGNS:
        raise KatraceError(f"no design {design}, only {', '.join(DESIGNS)}")
    script_name, flop, folder = DESIGNS[design]
    library = library if library is not None else liberty.parse(library_path)
    names = {cell["name"] for cell in liberty.read(library_path, library)["cells"]}
    if not names:
        raise KatraceError(f"{library_path} holds no cell")
    if flop:
        check_flop(library, flop, library_path)
    lacking = [cell for cell in NEEDS.get(design, ()) if cell not in names]
    if lacking:
        raise KatraceError(f"{library_path} holds no {lacking[0]}, which the techmap or the instances of {design} place")
    program = shutil.which("yosys")
    if not program:
        raise KatraceError("yosys is not on PATH")
    script = project("yosys") / script_name
    source = project("tests") / "cases" / folder / f"{design}.v"
    techmaps = [project("yosys") / name for name in TECHMAPS]
    for path in (script, source, *techmaps):
        if not path.is_file():
            raise KatraceError(f"no {path}")

    # run folder
    # The merged SCL cache of Yosys is keyed by the library path and trusted when it is no
    # older in whole seconds. Each run gets an empty TMPDIR of its own to avoid a stale
    # entry, and it also holds the folders that a failed ABC run leaves behind. The folder
    # lies directly under /tmp, because ABC hangs with a long TMPDIR where TERM is unset.
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name in (LIBRARY, f"{design}.v", NETLIST, LOG, GENERIC, "stat.txt", *TECHMAPS):
        (out / name).unlink(missing_ok=True)
    shutil.copyfile(library_path, out / LIBRARY)
    shutil.copyfile(source, out / f"{design}.v")
    for path in techmaps:
        shutil.copyfile(path, out / path.name)

    # mapping
    with tempfile.TemporaryDirectory(prefix="katrace-map-", dir="/tmp") as temporary:
        environment = {**os.environ, "TMPDIR": temporary}
        done = subprocess.run([program, "-q", "-l", LOG, "-s", str(script.resolve())], cwd=out, env=environment,
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, errors="replace")
    log = out / LOG
    text = log.read_text(errors="replace") if log.is_file() else ""
    if done.returncode != 0:
        raise KatraceError(f"yosys exited with {done.returncode} ({reasons(text or done.stdout)}), see {log}")
    if not text:
        raise KatraceError(f"yosys wrote no log {log}")
    accepted = check_log(text, str(log), design)

    # netlist
    netlist, generic = out / NETLIST, out / GENERIC
    if not netlist.is_file() or not netlist.read_text().strip():
        raise KatraceError(f"yosys wrote no mapped netlist {netlist}")
    if not generic.is_file():
        raise KatraceError(f"yosys wrote no cell counts {generic}")
    counts = tally(netlist.read_text(), names, str(netlist), design)
    expected = design_registers(generic.read_text(), str(generic), design)
    if expected and not flop:
        raise KatraceError(f"{design} has {expected} registers, but the check names no flop for them")
    if flop and not expected:
        raise KatraceError(f"{design} keeps no register through generic synthesis, see {generic}")
    registers = check_registers(counts, flops(library), expected, flop, str(netlist), design)
    figures = {"mapped_cells":     sum(counts.values()),
               "mapped_registers": registers,
               "foreign_cells":    sum(count for cell, count in counts.items() if cell not in names),
               "yosys_warnings":   len(log_faults(text))}
    return figures, counts, accepted


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m katrace.check.mapping",
                                     description="Map small designs onto katrace's libraries with Yosys.")
    parser.add_argument("--corners", nargs="+", help="default: every corner of katrace")
    parser.add_argument("--lib", help="one library instead of build/lib/CORNER/katrace__CORNER.lib of each corner")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or "build/check/mapping")
    options = parser.parse_args(argv)
    libraries = {"lib": options.lib} if options.lib else {
        name: f"build/lib/{name}/katrace__{name}.lib" for name in (options.corners or corners.CORNERS)}
    totals = collections.Counter()
    try:
        for name, library in libraries.items():
            parsed = liberty.parse(library)
            for design, (_, flop, _) in DESIGNS.items():
                figures, counts, accepted = run(library, Path(options.out) / name / design, design, parsed)
                print(f"# {library} {design}: " + ", ".join(f"{counts[cell]} {cell}" for cell in sorted(counts)))
                if accepted:
                    print(f"#   {len(accepted)} accepted ABC notes, the first: {accepted[0]}")
                if flop:
                    print(f"#   {figures['mapped_registers']} registers on {flop}, "
                          f"each cut open and paired by name for the proof")
                print(f"#   mapped netlist proven against {design}.v")
                totals.update(figures)
    except KatraceError as error:
        print(f"katrace.check.mapping: error: {error}", file=sys.stderr)
        return 1
    for name in ("mapped_cells", "mapped_registers", "foreign_cells", "yosys_warnings"):
        print(f"{name} = {totals[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
