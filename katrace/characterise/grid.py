# ------------------------------------------------------------------------------
# grid.py  index selection and refinement of NLDM tables
# ------------------------------------------------------------------------------
import bisect

from katrace import KatraceError

# Refinement bound, leaving the rest of signoff's 5% or 2 ps for run-to-run difference
MISS_PCT = 2.0
MISS_NS  = 0.0008
ROUNDS   = 4

# Energy tables are refined at half of the power bound of 5% or 5 fJ, in pJ, and hidden
# energies at half of the project's own 5% or 0.5 fJ.
POWER_BOUND  = (2.5, 0.0025)
HIDDEN_BOUND = (2.5, 0.00025)


class Missed(KatraceError):
    """A table that still misses its bound after the last round, with its worst point: (error,
    name, slew, load, simulated, interpolated) and the bound there, in the table's unit."""

    def __init__(self, text, worst, bound):
        super().__init__(text)
        self.worst, self.bound = worst, bound


def key(value):
    return round(float(value), 12)


def midpoint(low, high):
    return key((low + high) / 2)


def interval(index, value):
    """The interval that OpenSTA interpolates in, the end ones extended outwards."""
    if len(index) < 2:
        raise KatraceError("an index needs two values or more")
    return min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)


def bilinear(index_1, index_2, values, x, y):
    """A 2-D table at (x, y), interpolated as OpenSTA does."""
    i, j = interval(index_1, x), interval(index_2, y)
    x0, x1, y0, y1 = index_1[i], index_1[i + 1], index_2[j], index_2[j + 1]
    u, v = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def linear(index, values, x):
    """A 1-D table at x, interpolated as OpenSTA does."""
    i = interval(index, x)
    u = (x - index[i]) / (index[i + 1] - index[i])
    return (1 - u) * values[i] + u * values[i + 1]


def missed(simulated, interpolated, pct=MISS_PCT, floor=MISS_NS):
    return abs(simulated - interpolated) > max(pct / 100 * abs(simulated), floor)


class Refiner:
    """Grows one arc's slew and load index until bilinear interpolation holds at every
    axis midpoint and cell centre."""

    def __init__(self, slews, loads, rounds=ROUNDS, pct=MISS_PCT, floor=MISS_NS, bounds=None):
        self.slews, self.loads = sorted(map(key, slews)), sorted(map(key, loads))
        self.rounds, self.pct, self.floor = rounds, pct, floor
        self.bounds = dict(bounds or {})
        self.known, self.round, self.last = {}, 0, None

    def bound(self, name):
        """(percent, floor) of one table."""
        return self.bounds.get(name, (self.pct, self.floor))

    def probes(self):
        slews, loads = self.slews, self.loads
        middle_slews = [midpoint(a, b) for a, b in zip(slews, slews[1:])]
        middle_loads = [midpoint(a, b) for a, b in zip(loads, loads[1:])]
        points = [(s, l) for s in slews for l in loads]
        points += [(s, l) for s in middle_slews for l in loads]
        points += [(s, l) for s in slews for l in middle_loads]
        points += [(s, l) for s in middle_slews for l in middle_loads]
        return points

    def wanted(self):
        return [point for point in self.probes() if point not in self.known]

    def take(self, results):
        for point, tables in results.items():
            self.known[(key(point[0]), key(point[1]))] = dict(tables)

    def table(self, name):
        return [[self.known[(s, l)][name] for l in self.loads] for s in self.slews]

    def misses(self):
        """(slew intervals, load intervals, worst miss) where interpolation misses."""
        slews, loads = self.slews, self.loads
        names = sorted(self.known[(slews[0], loads[0])])
        tables = {name: self.table(name) for name in names}
        worst = None

        def miss(s, l):
            nonlocal worst
            hit = False
            for name in names:
                simulated = self.known[(s, l)][name]
                interpolated = bilinear(slews, loads, tables[name], s, l)
                if missed(simulated, interpolated, *self.bound(name)):
                    hit = True
                    error = abs(simulated - interpolated)
                    if worst is None or error > worst[0]:
                        worst = (error, name, s, l, simulated, interpolated)
            return hit

        bad_slews = {i for i, (a, b) in enumerate(zip(slews, slews[1:]))
                     if [l for l in loads if miss(midpoint(a, b), l)]}
        bad_loads = {j for j, (c, d) in enumerate(zip(loads, loads[1:]))
                     if [s for s in slews if miss(s, midpoint(c, d))]}
        for i, (a, b) in enumerate(zip(slews, slews[1:])):
            for j, (c, d) in enumerate(zip(loads, loads[1:])):
                s, l = midpoint(a, b), midpoint(c, d)
                if miss(s, l) and i not in bad_slews and j not in bad_loads:
                    # Split the axis along which the centre bends most, judged on the probes through it.
                    along_slew = max(self.bend(name, (s, l), (a, l), (b, l)) for name in names)
                    along_load = max(self.bend(name, (s, l), (s, c), (s, d)) for name in names)
                    if along_slew >= along_load:
                        bad_slews.add(i)
                    else:
                        bad_loads.add(j)
        return bad_slews, bad_loads, worst

    def bend(self, name, centre, one, other):
        """How far the centre leaves the line through two probes, as a share of the bound."""
        value = self.known[centre][name]
        straight = (self.known[one][name] + self.known[other][name]) / 2
        pct, floor = self.bound(name)
        return abs(value - straight) / max(pct / 100 * abs(value), floor)

    def step(self):
        """Judge the probes and insert points. True once nothing misses."""
        missing = self.wanted()
        if missing:
            raise KatraceError(f"{len(missing)} probe points were not simulated, first {missing[0]}")
        bad_slews, bad_loads, worst = self.misses()
        self.last = worst
        if not worst:
            return True
        if self.round >= self.rounds:
            error, name, s, l, simulated, interpolated = worst
            unit = "pJ" if name.endswith("_power") else "ns"
            pct, floor = self.bound(name)
            raise Missed(f"{name} still misses after {self.rounds} rounds: {interpolated:.6g} against "
                         f"{simulated:.6g} {unit} at slew {s:.6g} ns, load {l:.6g} pF", worst,
                         max(pct / 100 * abs(simulated), floor))
        slews, loads = self.slews, self.loads
        self.slews = sorted(set(slews) | {midpoint(slews[i], slews[i + 1]) for i in bad_slews})
        self.loads = sorted(set(loads) | {midpoint(loads[j], loads[j + 1]) for j in bad_loads})
        self.round += 1
        return False


class Refiner1D:
    """Grows the slew index of a 1-D table until linear interpolation holds at every midpoint."""

    def __init__(self, slews, rounds=ROUNDS, bound=HIDDEN_BOUND):
        self.slews = sorted(map(key, slews))
        self.rounds, self.bound = rounds, bound
        self.known, self.round, self.last = {}, 0, None

    def probes(self):
        return self.slews + [midpoint(a, b) for a, b in zip(self.slews, self.slews[1:])]

    def wanted(self):
        return [slew for slew in self.probes() if slew not in self.known]

    def take(self, results):
        for slew, tables in results.items():
            self.known[key(slew)] = dict(tables)

    def table(self, name):
        return [self.known[slew][name] for slew in self.slews]

    def step(self):
        """Judge the midpoints and insert them where they miss. True once nothing misses."""
        missing = self.wanted()
        if missing:
            raise KatraceError(f"{len(missing)} probe slews were not simulated, first {missing[0]}")
        slews = self.slews
        names = sorted(self.known[slews[0]])
        bad, worst = set(), None
        for i, (a, b) in enumerate(zip(slews, slews[1:])):
            middle = midpoint(a, b)
            for name in names:
                simulated, interpolated = self.known[middle][name], linear(slews, self.table(name), middle)
                if missed(simulated, interpolated, *self.bound):
                    bad.add(i)
                    error = abs(simulated - interpolated)
                    if worst is None or error > worst[0]:
                        worst = (error, name, middle, simulated, interpolated)
        self.last = worst
        if not worst:
            return True
        if self.round >= self.rounds:
            error, name, slew, simulated, interpolated = worst
            raise KatraceError(f"{name} still misses after {self.rounds} rounds: {interpolated:.6g} against "
                               f"{simulated:.6g} pJ at slew {slew:.6g} ns")
        self.slews = sorted(set(slews) | {midpoint(slews[i], slews[i + 1]) for i in bad})
        self.round += 1
        return False
