# ------------------------------------------------------------------------------
# power.py  internal energy of an event from the supply charges
# ------------------------------------------------------------------------------
import math

from katrace import KatraceError, ngspice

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

# Settle check of a window. The supply current over the last tenth of the settle, from the end of
# the ramp to the end of the window, is set against the tenth before it, and the energy that their
# difference carries over the whole settle must stay under SETTLE_BOUND (pJ). The standing current
# before the next edge is the mean over the same last tenth.
SETTLE_SHARE = 0.1
SETTLE_BOUND = 0.0001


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
    start, end = ngspice.before(edge.start), ngspice.before(edge.end)
    reads = [(f"{tag}_qs{number}s", "qs", edge.settled), (f"{tag}_qs{number}a", "qs", start),
             (f"{tag}_qs{number}b", "qs", end), (f"{tag}_qr{number}a", "qr", start),
             (f"{tag}_qr{number}b", "qr", end)]
    for pin in bench.cell.outputs:
        node = bench.node(pin)
        reads += [(f"{tag}_a{number}{node}", node, start), (f"{tag}_b{number}{node}", node, end)]
    lines, names = settle_measures(f"{tag}_k{number}", edge)
    return [f"meas tran {name} find v({node}) at={at:.9g}" for name, node, at in reads] + lines, \
        [name for name, _, _ in reads] + names


def settle_marks(edge):
    """Starts of the tenth before the last and of the last tenth of a window's settle, rounded as
    breakpoints are, and the time at which the window's end is read, in s."""
    if not edge.end > edge.ramp:
        raise KatraceError(f"the window closes at {edge.end:.4g} s, before the input ramp ends at {edge.ramp:.4g} s")
    span = edge.end - edge.ramp
    return (float(f"{edge.end - 2 * SETTLE_SHARE * span:.9g}"), float(f"{edge.end - SETTLE_SHARE * span:.9g}"),
            ngspice.before(edge.end))


def settle_measures(name, edge):
    """Control lines and result names that read the supply meter at the marks of a window. The
    meter is read rather than the supplies' currents integrated, because the trapezoidal method's
    currents ring from step to step on a settled stretch, where the meter's charge does not."""
    reads = [(f"{name}{label}", at) for label, at in zip("uvw", settle_marks(edge))]
    return [f"meas tran {read} find v(qs) at={at:.9g}" for read, at in reads], [read for read, _ in reads]


def settle(vdd, name, edge, found):
    """Supply currents of the tenth before the last and of the last tenth in A, and the energy in
    pJ that their difference carries over the whole settle."""
    before, last, end = settle_marks(edge)
    early = -(found[f"{name}v"] - found[f"{name}u"]) * METER / (last - before)
    late = -(found[f"{name}w"] - found[f"{name}v"]) * METER / (end - last)
    return early, late, vdd * abs(early - late) * (end - edge.ramp) * 1e12


def resolution(vdd, name, edge, found):
    """The largest error in pJ that the meter's printed digits can give the settle figure. ngspice
    prints a measure to seven digits, so each read is off by up to half its last digit."""
    before, last, end = settle_marks(edge)
    step = max(10 ** (math.floor(math.log10(abs(found[f"{name}{label}"]))) - 6) if found[f"{name}{label}"] else 0.0
               for label in "uvw")
    return vdd * 2 * step * METER / min(last - before, end - last) * (end - edge.ramp) * 1e12


def settled(bench, name, edge, found, place=""):
    """The settle figure of a window in pJ, after checking it against the bound."""
    return checked(bench.corner.vdd, bench.cell.name, name, edge, found, place)[2]


def checked(vdd, cell, name, edge, found, place=""):
    """settle's currents and figure of a window of a cell, after checking the figure against the
    bound and the meter's digits against half of it."""
    early, late, joules = settle(vdd, name, edge, found)
    if not math.isfinite(joules):
        raise KatraceError(f"settle figure is not a number{place}")
    coarse = resolution(vdd, name, edge, found)
    if coarse > SETTLE_BOUND / 2:
        raise KatraceError(f"the supply meter's digits resolve the settle figure only to {coarse * 1e3:.3g} fJ{place}, "
                           f"more than half of {SETTLE_BOUND * 1e3:g} fJ")
    if joules > SETTLE_BOUND:
        raise KatraceError(f"{cell} has not settled by the end of the window{place}: the supplies drew "
                           f"{late * 1e9:.4g} nA over the last tenth of the settle and {early * 1e9:.4g} nA over the "
                           f"tenth before, a change that carries {joules * 1e3:.3g} fJ over the settle, above "
                           f"{SETTLE_BOUND * 1e3:g} fJ")
    return early, late, joules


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
    opened = ngspice.before(edge.start)
    standing = -(found[f"{tag}_qs{number}a"] - found[f"{tag}_qs{number}s"]) * METER / (opened - edge.settled)
    joules = bench.corner.vdd * (into - load - standing * (edge.end - edge.start))
    if not math.isfinite(joules):
        raise KatraceError(f"internal energy is not a number{place}")
    return joules * 1e12
