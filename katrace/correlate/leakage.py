# ------------------------------------------------------------------------------
# leakage.py  DC leakage of each cell in each visited state
# ------------------------------------------------------------------------------
from pathlib import Path

from katrace import KatraceError, corners, ngspice
from katrace import netlist as cell_netlist
from katrace.characterise.arcs import when
from katrace.characterise.bench import SETTLED
from katrace.characterise.flop import (LEAK_EARLY, LEAK_READ, LEAK_SETTLED, LEAK_STOP, PRESET_EDGE, PRESET_OFF,
                                       PRESET_SIEMENS)
from katrace.correlate.deck import netlist_files
from katrace.kit import Kit

# Supply power below which two reads count as equal whatever their ratio, in W
FLOOR = 1e-16

HIGH   = "high"
GROUND = "0"
READS  = (("a", LEAK_EARLY), ("b", LEAK_READ))


def shown(state):
    """A state as it was given, for messages about one that cannot be read as a when."""
    return " ".join(f"{pin}={level!r}" for pin, level in state.items()) or "with no pins"


# ------------------------------------------------------------------------------
# states
# ------------------------------------------------------------------------------
def pins_of(cell):
    """The pins a state of the cell sets, in the order of its when: the inputs, and for a flop
    the stored output after them."""
    if not cell.ff:
        return tuple(cell.inputs)
    if len(cell.outputs) != 1:
        raise KatraceError(f"flop {cell.name} has {len(cell.outputs)} outputs, not one that holds its state")
    return (*cell.inputs, *cell.outputs)


def checked_states(states, cells):
    """{(cell, when): (Cell, {pin: level} in the when's order)} of the given (cell name, state)
    pairs, each state setting exactly the cell's pins to 0 or 1. A pair given twice is kept once."""
    found = {}
    for name, state in states:
        state = dict(state)
        if name not in cells:
            raise KatraceError(f"{name} in state {shown(state)} is not in cells.toml")
        cell = cells[name]
        wanted = pins_of(cell)
        for pin in state:
            if pin not in wanted:
                raise KatraceError(f"{name} in state {shown(state)}: {pin} is not one of its state pins "
                                   f"{', '.join(wanted)}")
        for pin in wanted:
            if pin not in state:
                raise KatraceError(f"{name} in state {shown(state)} sets no level for {pin}")
            if state[pin] not in (0, 1):
                raise KatraceError(f"{name} in state {shown(state)} sets {pin} to {state[pin]!r}, not 0 or 1")
        ordered = {pin: int(state[pin]) for pin in wanted}
        found.setdefault((name, when(ordered)), (cell, ordered))
    if not found:
        raise KatraceError("no cell states to find the leakage of")
    return found


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
def latch_node(cell, state, subckt):
    """The node of a flop that holds the stored value in this clock phase."""
    node = cell.stored["high" if state[cell.clock] else "low"]
    if not any(node in device.nodes for device in subckt["devices"]):
        raise KatraceError(f"{cell.name} when {when(state)}: its netlist has no node {node} to preset")
    return node


def copy_lines(number, cell, state, subckt, vdd):
    """Source, instance and preset lines of one copy, and the names of its reads."""
    supplies = {"VPWR": f"vpwr_{number}", "VPB": f"vpb_{number}", "VGND": GROUND, "VNB": GROUND}
    words = []
    for port in subckt["ports"]:
        if port in supplies:
            words.append(supplies[port])
        elif port in cell.inputs:
            words.append(HIGH if state[port] else GROUND)
        elif port in cell.outputs:
            words.append(f"{port.lower()}_{number}")
        else:
            raise KatraceError(f"{cell.name} when {when(state)}: port {port} of its netlist is no pin of the cell")
    for pin in (*cell.inputs, *cell.outputs, *cell_netlist.SUPPLIES):
        if pin not in subckt["ports"]:
            raise KatraceError(f"{cell.name} when {when(state)}: its netlist has no port {pin}")

    lines = [f"* {cell.name} when {when(state)}",
             f"vvpwr_{number:<4} vpwr_{number:<6} 0  {vdd:.6g}",
             f"vvpb_{number:<5} vpb_{number:<7} 0  {vdd:.6g}",
             f"x{number:<9} {' '.join(words)}  {cell.name}"]
    reads = [f"meas tran {label}{supply}_{number} find i(v{supply}_{number}) at={at:.9g}"
             for label, at in READS for supply in ("vpwr", "vpb")]
    names = [f"{label}{supply}_{number}" for label, _ in READS for supply in ("vpwr", "vpb")]

    # latch preset, released before the quiet stretch
    if cell.ff:
        latch = f"x{number}.{latch_node(cell, state, subckt)}"
        output = next(iter(cell.outputs))
        lines += [f"vpre_{number:<5} pre_{number:<7} 0  {state[output] * vdd:.6g}",
                  f"vgpre_{number:<4} gpre_{number:<6} 0  pwl(0 {PRESET_SIEMENS:g} {PRESET_OFF:.9g} "
                  f"{PRESET_SIEMENS:g} {PRESET_OFF + PRESET_EDGE:.9g} 0)",
                  f"bpre_{number:<5} {latch} pre_{number} i = v({latch}, pre_{number}) * v(gpre_{number})"]
        reads.append(f"meas tran level_{number} find v({output.lower()}_{number}) at={LEAK_READ:.9g}")
        names.append(f"level_{number}")
    return lines, reads, names


def state_deck(copies, subckts, includes, models, corner):
    """The deck of every copy and the names of its reads, copy by copy."""
    instances, reads, names = [], [], []
    for number, (cell, state) in enumerate(copies):
        lines, copy_reads, copy_names = copy_lines(number, cell, state, subckts[cell.name], corner.vdd)
        instances += lines
        reads += copy_reads
        names.append(copy_names)
    text = ngspice.deck("state_leakage", models="\n".join(models), netlists="\n".join(includes),
                        temp=corner.temp, options=ngspice.DC_OPTIONS, vdd=f"{corner.vdd:.6g}",
                        instances="\n".join(instances), stop=f"{LEAK_STOP:.9g}", reads="\n".join(reads))
    return text, names


# ------------------------------------------------------------------------------
# results
# ------------------------------------------------------------------------------
def copy_leakage(number, cell, state, found, vdd):
    """nW of one copy from its reads, after checking that a flop holds its preset level and that
    the supply power settled."""
    where = f"{cell.name} when {when(state)}"
    if cell.ff:
        output = next(iter(cell.outputs))
        level = found[f"level_{number}"]
        if abs(level - state[output] * vdd) > SETTLED * vdd:
            raise KatraceError(f"{where}: {output} is at {level:.4g} V, not at the {state[output] * vdd:.4g} V "
                               f"it was preset to")
    early, late = (-vdd * (found[f"{label}vpwr_{number}"] + found[f"{label}vpb_{number}"]) for label, _ in READS)
    if abs(late - early) > max(LEAK_SETTLED * abs(late), FLOOR):
        raise KatraceError(f"{where}: draws {early * 1e9:.5g} nW at {LEAK_EARLY * 1e9:g} ns and {late * 1e9:.5g} nW "
                           f"at {LEAK_READ * 1e9:g} ns, not settled")
    if late < 0:
        raise KatraceError(f"{where}: returns {-late * 1e9:.4g} nW to the supplies")
    return late * 1e9


def leakage(states, corner_name, folder, header=None, netlists=None, kit=None, cells=None):
    """{(cell, when): nW} of every (cell name, {pin: level}) state at one corner. A combinational
    cell's state sets each input, a flop's its clock, its data and the stored output. header,
    where given, is a deck header that loads the corner's models in place of the kit's, and
    netlists a folder of the cells' written netlists (CELL.spice)."""
    corner = corners.corner(corner_name)
    cells = cells or cell_netlist.cell_set()
    wanted = checked_states(states, cells)
    if header is not None and not Path(header).is_file():
        raise KatraceError(f"no model header {header}")
    if kit is None and (header is None or netlists is None):
        kit = Kit()
    folder = Path(folder)

    copies = list(wanted.values())
    includes, subckts = netlist_files(sorted({cell.name for cell, _ in copies}), cells, kit, folder / "cells",
                                      netlists)
    models = [f'.include "{Path(header).resolve()}"'] if header is not None else kit.models(corner.process)
    text, names = state_deck(copies, subckts, includes, models, corner)

    stem = f"state_leakage_{corner.name}"
    log = ngspice.run(text, folder, stem)
    return results(log, wanted, names, corner.vdd, folder / f"{stem}.sp", folder / f"{stem}.log")


def results(log, wanted, names, vdd, deck_path="deck", log_path="log"):
    """{(cell, when): nW} of each copy from the log of its deck, names being each copy's reads."""
    found = {}
    for number, (key, (cell, state)) in enumerate(wanted.items()):
        try:
            reads = ngspice.values(log, names[number], deck_path, log_path)
        except KatraceError as error:
            raise KatraceError(f"{cell.name} when {when(state)}: {error}") from None
        found[key] = copy_leakage(number, cell, state, reads, vdd)
    return found
