# ------------------------------------------------------------------------------
# moments.py  moments of an RC tree's impulse responses
# ------------------------------------------------------------------------------
import math

from katrace import KatraceError


def moments(tree, resistance, count=2):
    """{node: (m1, ..., m_count)} of each node's transfer from the source, with the driver's
    resistance in front of the root. m1 is minus the Elmore delay, in s, and m2 in s^2.

    Each moment follows from the one before by a walk down and up the tree:
    m_(j+1)(i) = m_(j+1)(parent) - R(parent, i) * sum over the subtree of i of C_k m_j(k)."""
    order = tree.parents()
    nodes = list(order)
    previous = {node: 1.0 for node in nodes}
    found = {node: [] for node in nodes}
    for _ in range(count):
        # subtree sums, leaves first
        below = {node: tree.caps.get(node, 0.0) * previous[node] for node in nodes}
        for node in reversed(nodes[1:]):
            parent = order[node][0]
            below[parent] += below[node]

        # moments, root first
        current = {}
        for node in nodes:
            parent, resistor = order[node]
            if parent is None:
                current[node] = -resistance * below[node]
            else:
                current[node] = current[parent] - resistor.ohms * below[node]
        for node in nodes:
            if not math.isfinite(current[node]):
                raise KatraceError(f"{tree.name}: moment {len(found[node]) + 1} of node {node} is not a finite "
                                   f"number")
            found[node].append(current[node])
        previous = current
    return {node: tuple(values) for node, values in found.items()}
