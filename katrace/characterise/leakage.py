# ------------------------------------------------------------------------------
# leakage.py  static power of every input state at gmin 1e-15
# ------------------------------------------------------------------------------
import itertools

from katrace import KatraceError, ngspice
from katrace.characterise.arcs import when
from katrace.netlist import SUPPLIES


def input_states(cell):
    return [dict(zip(cell.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(cell.inputs))]


def deck(bench, states):
    params, inputs, blocks = [], [], []
    for pin in bench.cell.inputs:
        node = bench.node(pin)
        params.append(f".param lv_{node} = 0")
        inputs.append(f"v{node:<5} {node:<5} 0  'lv_{node}'")
    power = " + ".join(f"v({supply.lower()})*i(v{supply.lower()})" for supply in SUPPLIES)
    for number, state in enumerate(states):
        blocks += [f"alterparam lv_{bench.node(pin)} = {level * bench.corner.vdd:.6g}" for pin, level in state.items()]
        blocks += ["reset", "op", f"let leak_{number} = -({power})", f"print leak_{number}"]
    return ngspice.deck("leakage", models="\n".join(bench.models), netlist=bench.netlist.resolve(),
                        temp=bench.corner.temp, options=ngspice.DC_OPTIONS, vdd=bench.corner.vdd,
                        params="\n".join(params), inputs="\n".join(inputs),
                        ports=" ".join(bench.node(port) for port in bench.ports), cell=bench.cell.name,
                        states="\n".join(blocks))


def values(bench, states, found):
    """[(when, nW)] of each state from the deck's results."""
    result = []
    for number, state in enumerate(states):
        watts = found[f"leak_{number}"]
        if watts < 0:
            raise KatraceError(f"{bench.cell.name}: state {when(state)} returns {watts:.4g} W to the supplies")
        result.append((when(state), watts * 1e9))
    return result


def leakage(bench, folder, stem):
    """[(when, nW)] over every input state, from all supplies."""
    states = input_states(bench.cell)
    names = [f"leak_{number}" for number in range(len(states))]
    return values(bench, states, ngspice.measure(deck(bench, states), names, folder, stem))
