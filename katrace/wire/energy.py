# ------------------------------------------------------------------------------
# energy.py  energy dissipated in each resistor of an RC tree
# ------------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from katrace import KatraceError
from katrace.wire.solve import Modes, finite

DRIVER = "driver"


@dataclass
class Energy:
    """Energy of one event, in J: each resistor's (the driver's as DRIVER), the source's, and that
    left in the capacitors."""
    resistors:  dict
    source:     float
    stored:     float

    @property
    def dissipated(self):
        return sum(self.resistors.values())

    @property
    def balance(self):
        """Source energy less stored energy less the resistors' sum, which is zero but for rounding."""
        return self.source - self.stored - self.dissipated


def branches(tree, drive, nodes):
    """(name, row of one end, row of the other, ohms) of each resistor, with the source as row -1."""
    index = {node: at for at, node in enumerate(nodes)}
    out = []
    if drive.resistance > 0:
        out.append((DRIVER, -1, index[tree.root], drive.resistance))
    for resistor in tree.resistors:
        out.append((resistor.name, index.get(resistor.a, -1), index.get(resistor.b, -1), resistor.ohms))
    return out


def energy(solution):
    """Energy of the solved event, in closed form on the modes or by the trapezoidal rule on the
    steps."""
    engine = solution.engine
    if isinstance(engine, Modes):
        return modal_energy(engine)
    return stepped_energy(engine)


def modal_energy(modes):
    """On [0, T] each node's voltage is u(t) + p_i + sum_k P_ik exp(-lambda_k t) and after T it is
    vdd + sum_k R_ik exp(-lambda_k (t - T)). Across a resistor u cancels, so each resistor's
    energy is a quadratic form in the exponentials' integrals."""
    tree, drive, net = modes.tree, modes.drive, modes.net
    rates, ramp, vdd = modes.rates, drive.ramp, drive.vdd
    rows, weights = modes.rows, modes.weights
    total_c = tree.total_cap

    # coefficients of every node of the network per unit vdd, then the source as the last row
    count = len(net.nodes)
    p = np.zeros(count + 1)
    exp = np.zeros((count + 1, len(rates)))
    after = np.zeros((count + 1, len(rates)))
    if ramp > 0:
        p[:count] = -(rows @ (weights / rates ** 2)) / ramp
        exp[:count] = rows * (weights / (rates ** 2 * ramp))[None, :]
        after[:count] = rows * (weights * np.expm1(-rates * ramp) / (rates ** 2 * ramp))[None, :]
    else:
        after[:count] = -rows * (weights / rates)[None, :]

    # resistors, as quadratic forms over all branches at once
    named = branches(tree, drive, net.nodes)
    ends_a = np.array([a for _, a, _, _ in named])
    ends_b = np.array([b for _, _, b, _ in named])
    ohms = np.array([amount for _, _, _, amount in named])
    pairs = rates[:, None] + rates[None, :]
    d_after = after[ends_a] - after[ends_b]
    total = np.einsum("ek,ek->e", d_after @ (1.0 / pairs), d_after)
    if ramp > 0:
        d_p, d_exp = p[ends_a] - p[ends_b], exp[ends_a] - exp[ends_b]
        single = -np.expm1(-rates * ramp) / rates
        rising = -np.expm1(-pairs * ramp) / pairs
        total += d_p ** 2 * ramp + 2 * d_p * (d_exp @ single) + np.einsum("ek,ek->e", d_exp @ rising, d_exp)
    found = {name: vdd ** 2 * amount / resistance for (name, _, _, _), amount, resistance in zip(named, total, ohms)}

    # source: the charge of every capacitor passes through it
    if ramp > 0:
        weights_c = net.c @ exp[:count]
        lam_t = rates * ramp
        moment = (-np.expm1(-lam_t) - lam_t * np.exp(-lam_t)) / rates ** 2
        charge_at_ramp = total_c + net.c @ p[:count] + weights_c @ np.exp(-lam_t)
        rising_part = total_c / 2 - (weights_c * rates) @ moment / ramp
        source = vdd ** 2 * (rising_part + total_c - charge_at_ramp)
    else:
        source = vdd ** 2 * total_c
    found = {name: float(amount) for name, amount in found.items()}
    finite(list(found.values()) + [source], "energy")
    if min(found.values()) < -1e-12 * max(abs(source), 1e-30):
        raise KatraceError(f"{tree.name}: a resistor's energy came out negative")
    return Energy(found, float(source), 0.5 * total_c * vdd ** 2)


def stepped_energy(steps):
    """Trapezoidal integrals of each resistor's power over the steps."""
    tree, drive, net = steps.tree, steps.drive, steps.net
    u = drive.source(steps.times)
    rows = np.vstack([steps.v, u[None, :]])
    found = {}
    for name, a, b, ohms in branches(tree, drive, net.nodes):
        found[name] = float(np.trapezoid((rows[a] - rows[b]) ** 2, steps.times) / ohms)
    charge = net.c @ steps.v
    if net.fixed:
        charge = charge + tree.caps.get(tree.root, 0.0) * u
    source = float(np.sum(0.5 * (u[1:] + u[:-1]) * np.diff(charge)))
    finite(list(found.values()) + [source], "energy")
    return Energy(found, source, 0.5 * tree.total_cap * drive.vdd ** 2)
