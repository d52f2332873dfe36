# ------------------------------------------------------------------------------
# mapping.py  Yosys mapping of a small design onto a library
# ------------------------------------------------------------------------------
import argparse
import collections
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from katrace import KatraceError, corners, liberty, project

DESIGN  = "random_logic"
SCRIPT  = "map.ys"
LIBRARY = "library.lib"
NETLIST = "mapped.v"
LOG     = "yosys.log"

WARNING = re.compile(r"^(?:Warning:|ABC: Warnings?:)")
ERROR   = re.compile(r"^(?:ERROR:|ABC: Error|Segmentation fault|.*Assertion .* failed)")
PROVEN  = "Equivalence successfully proven!"

# ABC notes a library without a buffer cell each time it reads one, and katrace's set
# has none. map.ys proves the mapped netlist against the design to cover what it warns of.
# ABC also notes the multi-output cells (fa_1) that its mapper leaves out.
ACCEPTED = re.compile(r"^ABC: (?:Warnings: genlib library reader cannot detect the buffer gate\.|"
                      r"Warning: Detected \d+ multi-output cells \(for example, \"[\w.]+\"\)\.)$")

NAME  = r"(?:\\\S+|[A-Za-z_][\w$]*)"
HEAD  = re.compile(rf"^(?P<cell>{NAME})\s+{NAME}\s*\($")
PORT  = re.compile(rf"^\.{NAME}\s*\(.*\),?$")
PLAIN = re.compile(r"^(?:/\*.*\*/|(?:input|output|inout|wire)\s.*;|assign\s.*;|endmodule)$")
TOP   = re.compile(rf"^module\s+(?P<name>{NAME})\s*\(.*\);$")


# ------------------------------------------------------------------------------
# log and netlist
# ------------------------------------------------------------------------------
def log_faults(text):
    """Warning and error lines of a Yosys log, less the accepted ABC notes."""
    return [line.strip() for line in text.splitlines()
            if (WARNING.match(line) or ERROR.match(line)) and not ACCEPTED.match(line.strip())]


def check_log(text, source="log"):
    """The accepted lines of a clean log that proved the mapping."""
    faults = log_faults(text)
    if faults:
        raise KatraceError(f"{source} holds {len(faults)} warnings or errors, the first: {faults[0][:160]}")
    if PROVEN not in text:
        raise KatraceError(f"{source} does not show the mapped netlist proven against {DESIGN}")
    return [line.strip() for line in text.splitlines() if ACCEPTED.match(line.strip())]


def instances(text, source="netlist"):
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
    if modules != [DESIGN]:
        raise KatraceError(f"{source} holds the modules {modules or 'none'}, not {DESIGN} alone")
    return cells


def tally(text, names, source="netlist"):
    """Instances by cell. An internal Yosys cell or one the library lacks is an error."""
    counts = collections.Counter(instances(text, source))
    if not counts:
        raise KatraceError(f"{source} holds no instance")
    internal = sorted(cell for cell in counts if cell.startswith("$"))
    if internal:
        raise KatraceError(f"{source} keeps {sum(counts[cell] for cell in internal)} internal Yosys cells "
                           f"({', '.join(internal)}) that ABC left unmapped")
    foreign = sorted(cell for cell in counts if cell not in names)
    if foreign:
        raise KatraceError(f"{source} uses {sum(counts[cell] for cell in foreign)} cells the library lacks "
                           f"({', '.join(foreign)})")
    return counts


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


def run(library_path, out):
    """Map the design onto the library. Returns the figures, the instances by cell and the accepted log lines."""
    names = {cell["name"] for cell in liberty.read(library_path)["cells"]}
    if not names:
        raise KatraceError(f"{library_path} holds no cell")
    program = shutil.which("yosys")
    if not program:
        raise KatraceError("yosys is not on PATH")
    script = project("yosys") / SCRIPT
    design = project("tests") / "cases" / "mapping" / f"{DESIGN}.v"
    for path in (script, design):
        if not path.is_file():
            raise KatraceError(f"no {path}")

    # run folder
    # The merged SCL cache of Yosys is keyed by the library path and trusted when it is no
    # older in whole seconds. Each run gets an empty TMPDIR of its own to avoid a stale
    # entry, and it also holds the folders that a failed ABC run leaves behind. The folder
    # lies directly under /tmp, because ABC hangs with a long TMPDIR where TERM is unset.
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name in (LIBRARY, f"{DESIGN}.v", NETLIST, LOG, "stat.txt"):
        (out / name).unlink(missing_ok=True)
    shutil.copyfile(library_path, out / LIBRARY)
    shutil.copyfile(design, out / f"{DESIGN}.v")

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
    accepted = check_log(text, str(log))

    # netlist
    netlist = out / NETLIST
    if not netlist.is_file() or not netlist.read_text().strip():
        raise KatraceError(f"yosys wrote no mapped netlist {netlist}")
    counts = tally(netlist.read_text(), names, str(netlist))
    figures = {"mapped_cells":   sum(counts.values()),
               "foreign_cells":  sum(count for cell, count in counts.items() if cell not in names),
               "yosys_warnings": len(log_faults(text))}
    return figures, counts, accepted


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m katrace.check.mapping",
                                     description="Map a small design onto katrace's libraries with Yosys.")
    parser.add_argument("--corners", nargs="+", help="default: every corner of katrace")
    parser.add_argument("--lib", help="one library instead of build/lib/CORNER/katrace__CORNER.lib of each corner")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or "build/check/mapping")
    options = parser.parse_args(argv)
    libraries = {"lib": options.lib} if options.lib else {
        name: f"build/lib/{name}/katrace__{name}.lib" for name in (options.corners or corners.CORNERS)}
    totals = collections.Counter()
    try:
        for name, library in libraries.items():
            figures, counts, accepted = run(library, Path(options.out) / name)
            print(f"# {library}: " + ", ".join(f"{counts[cell]} {cell}" for cell in sorted(counts)))
            if accepted:
                print(f"#   {len(accepted)} accepted ABC notes, the first: {accepted[0]}")
            print(f"#   mapped netlist proven against {DESIGN}.v")
            totals.update(figures)
    except KatraceError as error:
        print(f"katrace.check.mapping: error: {error}", file=sys.stderr)
        return 1
    for name in ("mapped_cells", "foreign_cells", "yosys_warnings"):
        print(f"{name} = {totals[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
