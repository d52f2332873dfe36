# ------------------------------------------------------------------------------
# gamma.py  gamma fit of a single RC, before its screen
# ------------------------------------------------------------------------------
import sys

from katrace import KatraceError, project
from katrace.wire import gamma, moments, tree as wire_tree

RC_NODE = "out"


def single_rc_fit():
    """The fit of the single RC's output, driven at its input with a step, before any screen, and
    the RC product in ps."""
    path = project("tests") / "cases" / "wire" / "single_rc.sp"
    tree = wire_tree.from_spice(path, "in")
    m1, m2 = moments.moments(tree, 0.0)[RC_NODE]
    resistor = tree.resistors[0]
    return gamma.raw(m1, m2), resistor.ohms * tree.caps[RC_NODE] / gamma.PS


def lines(fit, rc_ps):
    return [f"# single RC of {rc_ps:.6g} ps: fitted mean {fit.mean:.6g} ps, shape {fit.shape:.6g}",
            f"rc_n = {fit.shape:.6g}",
            f"rc_mean_ratio = {fit.mean / rc_ps:.6g}"]


def main():
    try:
        printed = lines(*single_rc_fit())
    except KatraceError as error:
        print(f"katrace.check.gamma: error: {error}", file=sys.stderr)
        return 1
    for line in printed:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
