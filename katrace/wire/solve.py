# ------------------------------------------------------------------------------
# solve.py  RC tree response to a ramp behind a resistor
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np
import scipy.sparse
import scipy.sparse.linalg

from katrace import KatraceError
from katrace.wire.moments import moments

# Above this many nodes the tree is solved by trapezoidal steps on sparse matrices, because the
# modes' eigen-decomposition grows with the cube of the node count.
MODAL_LIMIT = 2000

# Trapezoidal steps: a count over the ramp and a count over the settling that follows, which
# runs SETTLE times the largest Elmore delay. The first EULER steps after each breakpoint are
# backward Euler, to damp the stiff modes that a corner of the input starts ringing.
RAMP_STEPS   = 400
SETTLE_STEPS = 8000
SETTLE       = 12.0
EULER        = 4

# Crossing search: Newton steps from the Elmore estimate, kept inside a shrinking bracket,
# until no crossing moves by more than TOLERANCE of the bracket's first top
ITERATIONS = 100
TOLERANCE  = 1e-12


@dataclass(frozen=True)
class Drive:
    """A source ramping from 0 to vdd over ramp seconds (0 is a step) behind resistance ohms
    (0 drives the root itself)."""
    resistance: float
    ramp:       float
    vdd:        float

    def __post_init__(self):
        for name in ("resistance", "ramp", "vdd"):
            amount = getattr(self, name)
            if not math.isfinite(amount) or amount < 0:
                raise KatraceError(f"the drive's {name} is {amount:g}; it must be a finite number not below zero")
        if not self.vdd > 0:
            raise KatraceError("the drive's vdd must be above zero")

    def source(self, times):
        """The source voltage at times."""
        times = np.asarray(times, dtype=float)
        if self.ramp == 0:
            return np.where(times > 0, self.vdd, 0.0)
        return self.vdd * np.clip(times / self.ramp, 0.0, 1.0)


def method(count, limit=MODAL_LIMIT):
    """The solver's method for a tree of count nodes."""
    return "modes" if count <= limit else "steps"


def finite(values, what):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise KatraceError(f"the {what} is not a finite number")
    return values


# ------------------------------------------------------------------------------
# nodal matrices
# ------------------------------------------------------------------------------

@dataclass
class Network:
    """Nodal conductance, capacitance and source vector of the nodes that the drive does not fix."""
    nodes:   list
    index:   dict
    g:       object
    c:       np.ndarray
    b:       np.ndarray
    fixed:   bool


def network(tree, drive, sparse=False):
    """G, C and b of C dv/dt + G v = b u, where u is the source voltage. With no driver resistance
    the root follows the source and is left out."""
    fixed = drive.resistance == 0
    nodes = [node for node in tree.nodes if not (fixed and node == tree.root)]
    index = {node: at for at, node in enumerate(nodes)}
    rows, cols, vals = [], [], []
    b = np.zeros(len(nodes))

    def add(i, j, amount):
        rows.append(i)
        cols.append(j)
        vals.append(amount)

    for resistor in tree.resistors:
        conductance = 1.0 / resistor.ohms
        ends = [index.get(resistor.a), index.get(resistor.b)]
        for at, end in enumerate(ends):
            if end is None:
                continue
            add(end, end, conductance)
            other = ends[1 - at]
            if other is None:
                b[end] += conductance
            else:
                add(end, other, -conductance)
    if not fixed:
        root = index[tree.root]
        add(root, root, 1.0 / drive.resistance)
        b[root] += 1.0 / drive.resistance
    g = scipy.sparse.csc_matrix((vals, (rows, cols)), shape=(len(nodes), len(nodes)))
    c = np.array([tree.caps.get(node, 0.0) for node in nodes])
    return Network(nodes, index, g if sparse else g.toarray(), c, b, fixed)


# ------------------------------------------------------------------------------
# modal solution
# ------------------------------------------------------------------------------

def ramp_response(rates, times, ramp):
    """h_k(t) of dy/dt = -lambda_k y + u(t), for u rising from 0 to 1 over ramp, at times. Rows are
    times, columns are modes."""
    lam = np.asarray(rates)[None, :]
    t = np.asarray(times, dtype=float)[:, None]
    if ramp == 0:
        return np.where(t > 0, -np.expm1(-lam * np.maximum(t, 0)) / lam, 0.0)
    early = np.clip(t, 0, ramp)
    rising = (lam * early + np.expm1(-lam * early)) / (lam * lam * ramp)
    late = np.maximum(t - ramp, 0)
    settling = 1.0 / lam + np.exp(-lam * late) * np.expm1(-lam * ramp) / (lam * lam * ramp)
    return np.where(t <= ramp, rising, settling)


def ramp_slope(rates, times, ramp):
    """dh_k/dt at times, rows are times."""
    lam = np.asarray(rates)[None, :]
    t = np.asarray(times, dtype=float)[:, None]
    if ramp == 0:
        return np.where(t > 0, np.exp(-lam * np.maximum(t, 0)), 0.0)
    early = np.clip(t, 0, ramp)
    rising = -np.expm1(-lam * early) / (lam * ramp)
    late = np.maximum(t - ramp, 0)
    settling = -np.exp(-lam * late) * np.expm1(-lam * ramp) / (lam * ramp)
    return np.where(t <= ramp, rising, settling)


class Modes:
    """The tree's response by its modes: nodes without capacitance removed by Kron reduction, the
    pencil (G, C) made symmetric by C^(1/2), and each mode's ramp response in closed form."""

    def __init__(self, tree, drive):
        self.tree, self.drive = tree, drive
        net = self.net = network(tree, drive)
        held = net.c > 0
        self.held, self.free = np.flatnonzero(held), np.flatnonzero(~held)
        g, b = net.g, net.b
        gaa, gab = g[np.ix_(self.held, self.held)], g[np.ix_(self.held, self.free)]
        gbb, gba = g[np.ix_(self.free, self.free)], g[np.ix_(self.free, self.held)]

        # Kron reduction of the nodes that hold no charge
        if len(self.free):
            self.spread_held = -np.linalg.solve(gbb, gba)
            self.spread_source = np.linalg.solve(gbb, b[self.free])
            reduced = gaa + gab @ self.spread_held
            source = b[self.held] - gab @ self.spread_source
        else:
            reduced, source = gaa, b[self.held]
        reduced = 0.5 * (reduced + reduced.T)

        scale = 1.0 / np.sqrt(net.c[self.held])
        self.rates, vectors = np.linalg.eigh(scale[:, None] * reduced * scale[None, :])
        if not self.rates[0] > 0:
            raise KatraceError(f"{tree.name}: the tree's matrix is not positive definite")
        self.weights = vectors.T @ (scale * source)

        # each node's voltage is vdd times its row of modes plus direct times the source
        shapes = scale[:, None] * vectors
        self.rows = np.empty((len(net.nodes), len(self.rates)))
        self.direct = np.zeros(len(net.nodes))
        self.rows[self.held] = shapes
        if len(self.free):
            self.rows[self.free] = self.spread_held @ shapes
            self.direct[self.free] = self.spread_source
        for values in (self.rates, self.weights, self.rows):
            finite(values, "tree's mode")

    def voltages(self, times):
        """Voltages of every node of the network at times, rows in network order."""
        times = np.atleast_1d(np.asarray(times, dtype=float))
        h = ramp_response(self.rates, times, self.drive.ramp)
        return (self.drive.vdd * self.rows @ (self.weights[:, None] * h.T)
                + self.direct[:, None] * self.drive.source(times)[None, :])

    def node_values(self, times, slope=False):
        """v_i(t_i), or dv_i/dt(t_i), of every node, one time a node."""
        function = ramp_slope if slope else ramp_response
        h = function(self.rates, times, self.drive.ramp)
        modal = self.drive.vdd * np.einsum("ik,ik->i", self.rows, h * self.weights[None, :])
        if slope:
            rising = (times > 0) & (times < self.drive.ramp)
            return modal + self.direct * np.where(rising, self.drive.vdd / max(self.drive.ramp, 1e-300), 0.0)
        return modal + self.direct * self.drive.source(times)


def crossings(modes, level):
    """Each network node's time of crossing level, by Newton steps on the closed form kept inside
    a bracket that every evaluation narrows."""
    drive = modes.drive
    count = len(modes.net.nodes)
    low, high = np.zeros(count), np.full(count, drive.ramp + 50 / modes.rates[0])
    if np.any(modes.node_values(high) < level):
        raise KatraceError(f"{modes.tree.name}: a node never reaches {level:g} V")
    stop = TOLERANCE * high[0]
    elmore = modes.rows @ (modes.weights / modes.rates ** 2)
    for guess in (drive.ramp + 2 * elmore, 0.5 * drive.ramp + 0.5 * elmore):
        above = modes.node_values(guess) >= level
        high = np.where(above, np.minimum(guess, high), high)
        low = np.where(above, low, np.maximum(guess, low))
    times = np.clip(0.5 * drive.ramp + math.log(2) * elmore, low, high)
    for _ in range(ITERATIONS):
        value = modes.node_values(times) - level
        low = np.where(value < 0, times, low)
        high = np.where(value >= 0, times, high)
        slope = modes.node_values(times, slope=True)
        with np.errstate(divide="ignore", invalid="ignore"):
            step = times - value / slope
        inside = np.isfinite(step) & (step >= low) & (step <= high)
        update = np.where(inside, step, 0.5 * (low + high))
        done = np.max(np.abs(update - times)) < stop
        times = update
        if done:
            return times
    raise KatraceError(f"{modes.tree.name}: the crossings did not settle in {ITERATIONS} steps")


# ------------------------------------------------------------------------------
# trapezoidal steps
# ------------------------------------------------------------------------------

class Steps:
    """The tree's response by trapezoidal steps on sparse matrices, for trees too large for the
    modes. Voltages between the steps are linear."""

    def __init__(self, tree, drive):
        self.tree, self.drive = tree, drive
        net = self.net = network(tree, drive, sparse=True)
        span = SETTLE * max(-first for first, _ in moments(tree, drive.resistance).values())
        grids = []
        if drive.ramp > 0:
            grids.append(np.linspace(0, drive.ramp, RAMP_STEPS + 1))
        grids.append(drive.ramp + np.linspace(0, span, SETTLE_STEPS + 1))
        self.times = np.unique(np.concatenate(grids))
        breaks = {0.0, drive.ramp}
        c = scipy.sparse.diags(net.c)
        u = drive.source(self.times)
        v = np.zeros((len(net.nodes), len(self.times)))
        factors, euler = {}, 0
        for at in range(1, len(self.times)):
            h = self.times[at] - self.times[at - 1]
            if self.times[at - 1] in breaks:
                euler = EULER
            kind = "euler" if euler > 0 else "trap"
            euler -= 1
            key = (kind, round(h, 24))
            if key not in factors:
                if kind == "euler":
                    factors[key] = scipy.sparse.linalg.splu((c / h + net.g).tocsc())
                else:
                    factors[key] = scipy.sparse.linalg.splu((c / h + net.g / 2).tocsc())
            if kind == "euler":
                rhs = c @ v[:, at - 1] / h + net.b * u[at]
            else:
                rhs = c @ v[:, at - 1] / h - net.g @ v[:, at - 1] / 2 + net.b * (u[at] + u[at - 1]) / 2
            v[:, at] = factors[key].solve(rhs)
        self.v = finite(v, "stepped waveform")

    def voltages(self, times):
        times = np.atleast_1d(np.asarray(times, dtype=float))
        if np.any(times > self.times[-1]):
            raise KatraceError(f"{self.tree.name}: a time lies past the last step, {self.times[-1]:.4g} s")
        return np.array([np.interp(times, self.times, row) for row in self.v])


def step_crossings(steps, level):
    out = []
    for row, node in zip(steps.v, steps.net.nodes):
        above = np.flatnonzero(row >= level)
        if not len(above):
            raise KatraceError(f"{steps.tree.name}: node {node} never reaches {level:g} V")
        at = above[0]
        if at == 0:
            out.append(steps.times[0])
            continue
        t0, t1, v0, v1 = steps.times[at - 1], steps.times[at], row[at - 1], row[at]
        out.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return np.array(out)


# ------------------------------------------------------------------------------
# solution
# ------------------------------------------------------------------------------

@dataclass
class Solution:
    tree:          object
    drive:         Drive
    method:        str
    crossing:      dict
    from_root:     dict
    from_source:   dict
    engine:        object

    def waveforms(self, times):
        """{node: voltages at times}, the root included."""
        times = np.atleast_1d(np.asarray(times, dtype=float))
        values = self.engine.voltages(times)
        out = {node: values[at] for at, node in enumerate(self.engine.net.nodes)}
        if self.engine.net.fixed:
            out[self.tree.root] = self.drive.source(times)
        return {node: finite(out[node], f"waveform of {node}") for node in self.tree.nodes}


def solve(tree, drive, limit=MODAL_LIMIT):
    """Each node's 50% crossing, its delay from the root (the driver pin) and from the source's
    50% crossing, by the modes or, above limit nodes, by trapezoidal steps."""
    chosen = method(len(tree.nodes), limit)
    level = 0.5 * drive.vdd
    if chosen == "modes":
        engine = Modes(tree, drive)
        times = crossings(engine, level)
    else:
        engine = Steps(tree, drive)
        times = step_crossings(engine, level)
    crossing = {node: float(times[at]) for at, node in enumerate(engine.net.nodes)}
    if engine.net.fixed:
        crossing[tree.root] = 0.5 * drive.ramp
    finite(list(crossing.values()), "crossing time")
    source = 0.5 * drive.ramp
    return Solution(tree, drive, chosen, crossing,
                    {node: crossing[node] - crossing[tree.root] for node in tree.nodes},
                    {node: crossing[node] - source for node in tree.nodes}, engine)
