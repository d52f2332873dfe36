# ------------------------------------------------------------------------------
# gate.py  zero-delay gate-level run of the correlation design
# ------------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

from katrace import KatraceError, project
from katrace.check.mapping import log_faults, reasons
from katrace.correlate import deck, vcd

SCRIPT    = "models.ys"
LIBRARY   = "library.lib"
MODELS    = "models.v"
TESTBENCH = "tb.v"
PROGRAM   = "tb.vvp"
DUMP      = "tb.vcd"
SCOPE     = "tb/dut"
INSTANCE  = "dut"

FAULT = re.compile(r"\b(?:error|warning)s?\b", re.I)


# ------------------------------------------------------------------------------
# window and times
# ------------------------------------------------------------------------------
def window(period, count):
    """The energy window (start, stop) in s of a run of count cycles of period ns: the whole
    cycles after the first two, each taken from a quarter period after its start to a quarter
    period after its end. The first cycle's rise loads the input flops and the second's the
    output flops, so every flop holds a known value when the window opens, in Icarus too."""
    if count < 3:
        raise KatraceError(f"a run of {count} cycles has no whole cycle after the first two")
    return (2 * period + period / 4) * 1e-9, (count * period + period / 4) * 1e-9


def picoseconds(time, where):
    """A time in ns as whole ps. The testbench runs on a 1 ps tick, so a finer time is refused."""
    ticks = round(time * 1000)
    if abs(ticks - time * 1000) > 1e-6:
        raise KatraceError(f"{where}: {time:g} ns is not a whole number of ps")
    return ticks


# ------------------------------------------------------------------------------
# tools
# ------------------------------------------------------------------------------
def tool(name):
    program = shutil.which(name)
    if not program:
        raise KatraceError(f"{name} is not on PATH")
    return program


def call(command, folder, log):
    """Run a tool in the folder and keep its output in log. A non-zero exit or any error or
    warning line fails."""
    done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, errors="replace")
    path = Path(folder) / log
    path.write_text(done.stdout)
    name = Path(command[0]).name
    if done.returncode != 0:
        raise KatraceError(f"{name} exited with {done.returncode}, see {path}")
    faults = [line.strip() for line in done.stdout.splitlines() if FAULT.search(line)]
    if faults:
        raise KatraceError(f"{name} printed {len(faults)} error or warning lines, the first: {faults[0][:160]}, "
                           f"see {path}")
    return done.stdout


def models(library_path, folder):
    """Write the zero-delay Verilog models of the library's cells into folder with Yosys."""
    program = tool("yosys")
    script = project("yosys") / SCRIPT
    if not script.is_file():
        raise KatraceError(f"no {script}")
    if not Path(library_path).is_file():
        raise KatraceError(f"no library {library_path}")
    folder = Path(folder)
    for name in (MODELS, "models.log"):
        (folder / name).unlink(missing_ok=True)
    shutil.copyfile(library_path, folder / LIBRARY)

    done = subprocess.run([program, "-q", "-l", "models.log", "-s", str(script.resolve())], cwd=folder,
                          stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, errors="replace")
    log = folder / "models.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    if done.returncode != 0:
        raise KatraceError(f"yosys exited with {done.returncode} ({reasons(text or done.stdout)}), see {log}")
    faults = log_faults(text)
    if faults:
        raise KatraceError(f"{log} holds {len(faults)} warnings or errors, the first: {faults[0][:160]}")
    path = folder / MODELS
    if not path.is_file() or not path.read_text().strip():
        raise KatraceError(f"yosys wrote no models {path}")
    return path


# ------------------------------------------------------------------------------
# testbench
# ------------------------------------------------------------------------------
def testbench(design, changes, stop):
    """Icarus testbench of the design. Each input port takes its level at time zero and then each
    change (ns, level) at its time, with no delay of its own. The run ends at stop (ps)."""
    width = max(len(port) for port in (*design.inputs, *design.outputs))
    lines = ["`timescale 1ps/1ps", "", "module tb;"]
    lines += [f"  reg  {port};" for port in design.inputs]
    lines += [f"  wire {port};" for port in design.outputs]
    lines += ["", f"  {design.name} {INSTANCE} ("]
    ports = [f"    .{port:<{width}} ({port})" for port in (*design.inputs, *design.outputs)]
    lines += [",\n".join(ports), "  );", ""]

    # Depth 1 keeps the nets inside the cell models out of the dump.
    lines += ["  // dump", "  initial begin", f'    $dumpfile("{DUMP}");',
              f"    $dumpvars(1, {SCOPE.replace('/', '.')});", "  end"]

    latest = 0
    for port in design.inputs:
        if port not in changes:
            raise KatraceError(f"{design.name}: no stimulus for input {port}")
        level, steps = changes[port]
        lines += ["", f"  // {port}", "  initial begin", f"    {port} = 1'b{level};"]
        last = previous = 0
        for time, new in steps:
            at = picoseconds(time, f"{design.name} input {port}")
            if at <= previous:
                raise KatraceError(f"{design.name}: input {port} changes at {time:g} ns, not after its change "
                                   f"before")
            previous = at
            if new != level:
                lines.append(f"    #{at - last} {port} = 1'b{new};")
                last, level = at, new
        lines.append("  end")
        latest = max(latest, last)
    if stop <= latest:
        raise KatraceError(f"{design.name}: the run ends at {stop} ps, before its last input change")

    lines += ["", "  // end of run", f"  initial #{stop} $finish;", "endmodule", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------------
def pins(design):
    """{net: [(instance, pin), ...]} of every instance pin on each net, for the VCD's pin scopes."""
    return {name: [entry for entry in (net.driver, *net.loads) if entry[0] is not None]
            for name, net in design.nets.items()}


def run(design, netlist_path, library_path, cycles, period_ns, folder):
    """Simulate the mapped netlist with zero delay under the cycles of deck.port_changes, and
    return {net: Trace} of every net of the design over the energy window and the path of the VCD
    of those traces (scope tb/dut). Every flop starts unknown in Icarus, and a net that is still
    unknown when the window opens fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(netlist_path)
    if not netlist.is_file():
        raise KatraceError(f"no netlist {netlist}")
    changes = deck.port_changes(design, cycles, period_ns)
    start, stop = window(period_ns, len(cycles))
    end = picoseconds((len(cycles) + deck.SETTLE) * period_ns, f"{design.name} run")

    # simulation
    models(library_path, folder)
    (folder / TESTBENCH).write_text(testbench(design, changes, end))
    for name in (PROGRAM, DUMP):
        (folder / name).unlink(missing_ok=True)
    # The timescale warnings are left out: only the testbench holds a delay, and the cell
    # models and the netlist carry no timescale of their own.
    call([tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o", PROGRAM, TESTBENCH,
          str(netlist.resolve()), MODELS], folder, "iverilog.log")
    call([tool("vvp"), "-n", PROGRAM], folder, "vvp.log")

    # dump
    dump = vcd.read(folder / DUMP)
    if dump.scope != SCOPE:
        raise KatraceError(f"{folder / DUMP} holds scope {dump.scope}, not {SCOPE}")
    if dump.end < stop - vcd.TOLERANCE:
        raise KatraceError(f"{folder / DUMP} ends at {dump.end:.6g} s, before the window's end at {stop:.6g} s")
    missing = [net for net in design.nets if net not in dump.signals]
    if missing:
        raise KatraceError(f"{folder / DUMP} lacks net {missing[0]} of {design.name}"
                           + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    try:
        traces = vcd.clip({net: dump.signals[net] for net in design.nets}, start, stop)
    except KatraceError as error:
        raise KatraceError(f"{folder / DUMP}: {error}") from None
    path = vcd.write(folder / f"{design.name}.vcd", SCOPE, traces, start, stop, pins(design))
    return traces, path
