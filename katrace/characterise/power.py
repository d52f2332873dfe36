# ------------------------------------------------------------------------------
# power.py  internal energy of an event from the supply charges
# ------------------------------------------------------------------------------
import math

from katrace import KatraceError

POWER   = ("rise_power", "fall_power")
SUPPLY  = ("vpwr", "vpb")
RETURN  = ("vgnd", "vnb")

# A charge meter is a capacitor fed by a current-controlled source, reading 1 V for each pC. The
# gain and capacitor are small, so that the meter's charge stays far below chgtol and its local
# error never shortens a time step.
GAIN  = 1e-6
METER = 1e-12
LEAK  = 1e21

# Charge balance of an event
BALANCE_SHARE = 0.01
BALANCE_FLOOR = 0.01e-15


def meters(inputs):
    """Deck lines of two charge meters for the given input nodes: qs holds the charge of VPWR and VPB, qr the sum over every
    source. A source takes current in at its positive node, so a supply delivers negative charge,
    and qr stays at zero by Kirchhoff's law unless charge leaves through node 0."""
    # ngspice integrates a meter with the same method and step as the devices' charges, so it
    # keeps their charge exactly. Integrating the saved current afterwards put the rising edge of
    # inv_8 at ss, 2.2 pF, 4 fJ high.
    sources = [*SUPPLY, *RETURN, *inputs]
    lines = [f"fqs_{node} 0 qs v{node} {GAIN:g}" for node in SUPPLY]
    lines += [f"fqr_{node} 0 qr v{node} {GAIN:g}" for node in sources]
    for meter in ("qs", "qr"):
        lines += [f"c{meter} {meter} 0 {GAIN * METER:g}", f"r{meter} {meter} 0 {LEAK:g}"]
    return lines + [".ic v(qs)=0 v(qr)=0"]


def measures(bench, tag, number, edge):
    """Control lines and result names for the charges and levels of one edge's window."""
    reads = [(f"{tag}_qs{number}s", "qs", edge.settled), (f"{tag}_qs{number}a", "qs", edge.start),
             (f"{tag}_qs{number}b", "qs", edge.end), (f"{tag}_qr{number}a", "qr", edge.start),
             (f"{tag}_qr{number}b", "qr", edge.end)]
    for pin in bench.cell.outputs:
        node = bench.node(pin)
        reads += [(f"{tag}_a{number}{node}", node, edge.start), (f"{tag}_b{number}{node}", node, edge.end)]
    return [f"meas tran {name} find v({node}) at={at:.9g}" for name, node, at in reads], [name for name, _, _ in reads]


def balance(into, out, place=""):
    """Charge into VPWR and VPB against the charge out of VGND, VNB and the inputs, in C."""
    if not (math.isfinite(into) and math.isfinite(out)):
        raise KatraceError(f"charge balance is not a number{place}")
    if abs(into - out) > max(BALANCE_SHARE * abs(into), BALANCE_FLOOR):
        raise KatraceError(f"charge balance misses{place}: {into * 1e15:.5g} fC into VPWR and VPB against "
                           f"{out * 1e15:.5g} fC out of VGND, VNB and the inputs")


def energy(bench, tag, number, edge, loads, found, place=""):
    """Internal energy of one edge in pJ, less the load charge of each rising output and the standing current."""
    if edge.end <= edge.ramp:
        raise KatraceError(f"the energy window closes at {edge.end:.4g} s, before the input ramp ends at "
                           f"{edge.ramp:.4g} s{place}")
    into = -(found[f"{tag}_qs{number}b"] - found[f"{tag}_qs{number}a"]) * METER
    residual = (found[f"{tag}_qr{number}b"] - found[f"{tag}_qr{number}a"]) * METER
    balance(into, into + residual, place)

    # A rising output's load charge is the net's switching energy, which OpenSTA counts.
    load = 0.0
    for pin, capacitance in loads.items():
        node = bench.node(pin)
        load += capacitance * 1e-12 * max(found[f"{tag}_b{number}{node}"] - found[f"{tag}_a{number}{node}"], 0.0)
    standing = -(found[f"{tag}_qs{number}a"] - found[f"{tag}_qs{number}s"]) * METER / (edge.start - edge.settled)
    joules = bench.corner.vdd * (into - load - standing * (edge.end - edge.start))
    if not math.isfinite(joules):
        raise KatraceError(f"internal energy is not a number{place}")
    return joules * 1e12
