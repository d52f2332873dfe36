# ------------------------------------------------------------------------------
# gamma.py  gamma fit of an impulse response's mean and variance
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass

from katrace import KatraceError

# The fit works in ps, the unit of its figures.
PS = 1e-12

# Below this shape the document's median is negative.
SHAPE_FLOOR = 1.0 / 3.0


@dataclass(frozen=True)
class Fit:
    """Gamma distribution of mean and variance, in ps and ps^2; median of the document's relation,
    from the start of the input; delay from the input's 50% point."""
    mean:      float
    variance:  float
    shape:     float
    rate:      float
    median:    float
    delay:     float

    @property
    def valid(self):
        return self.shape >= SHAPE_FLOOR


def raw(m1, m2, ramp=0.0):
    """The fit of moments m1 (s) and m2 (s^2) for an input ramp of ramp seconds, with no screen.

    As read from "Estimation of Delay, Power, and Bandwidth for On-Chip VLSI Global Interconnects"
    (section RC Delay Model Based on Gamma Distribution): the impulse response's mean is -m1 and
    its variance 2 m2 - m1^2 (equations 8 and 9); the gamma distribution has mean n/lambda and
    variance n/lambda^2, so n = mean^2/variance and lambda = mean/variance (equation 10); its
    median follows from mode = 3 median - 2 mean with mode (n - 1)/lambda, giving median =
    (3n - 1)/(3 lambda) (equation 11). A ramp's own mean T/2 and variance T^2/12 are added first,
    since the response is the impulse response convolved with the ramp's slope."""
    first, second, span = m1 / PS, m2 / PS ** 2, ramp / PS
    mean = -first + span / 2
    variance = 2 * second - first ** 2 + span ** 2 / 12
    if variance == 0:
        return Fit(mean, variance, math.inf, math.inf, mean, mean - span / 2)
    if mean == 0:
        return Fit(mean, variance, 0.0, 0.0, -math.inf, -math.inf)
    shape = mean ** 2 / variance
    rate = mean / variance
    median = (3 * shape - 1) / (3 * rate)
    return Fit(mean, variance, shape, rate, median, median - span / 2)


def fit(m1, m2, ramp=0.0, node="node"):
    """The fit of a node, which must have a mean and a variance of at least zero. Below n = 1/3
    the median is negative, and the fit is returned with valid false."""
    found = raw(m1, m2, ramp)
    for name in ("mean", "variance"):
        amount = getattr(found, name)
        if not math.isfinite(amount):
            raise KatraceError(f"node {node}: the gamma fit's {name} is not a finite number")
        if amount < 0:
            raise KatraceError(f"node {node}: the impulse response's {name} is negative ({amount:.6g}), so its "
                               f"moments are wrong")
    return found
