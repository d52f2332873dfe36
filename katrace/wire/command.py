# ------------------------------------------------------------------------------
# command.py  katrace wire: delays and energies of one RC tree
# ------------------------------------------------------------------------------
import argparse
import json
import sys

from katrace import KatraceError
from katrace.wire import energy as wire_energy
from katrace.wire import gamma, moments, solve, tree as wire_tree

PS, FJ = 1e-12, 1e-15


def arguments(argv):
    parser = argparse.ArgumentParser(prog="katrace wire",
                                     description="Delays and energies of an RC tree driven by a ramp behind a resistor.")
    parser.add_argument("netlist", nargs="?", help="SPICE netlist of R and C elements")
    parser.add_argument("--spef", help="SPEF file, with --net, in place of a netlist")
    parser.add_argument("--net", help="the *D_NET of --spef")
    parser.add_argument("--input", help="driven node (default for --spef: the net's driver in *CONN)")
    parser.add_argument("--resistance", type=float, required=True, help="driver resistance, ohm (0: none)")
    parser.add_argument("--ramp", type=float, required=True, help="source's 0 to VDD time, ns (0: a step)")
    parser.add_argument("--vdd", type=float, required=True, help="swing, V")
    parser.add_argument("--at", type=float, nargs="+", metavar="NS", help="also print each node's voltage at these times, ns")
    parser.add_argument("--json", action="store_true", help="print the figures as JSON")
    return parser.parse_args(argv)


def load(options):
    if options.spef:
        if options.netlist or not options.net:
            raise KatraceError("--spef takes --net and no netlist")
        return wire_tree.from_spef(options.spef, options.net, options.input)
    if not options.netlist or not options.input:
        raise KatraceError("a netlist and --input, or --spef with --net, are needed")
    if options.net:
        raise KatraceError("--net goes with --spef only")
    return wire_tree.from_spice(options.netlist, options.input)


def figures(tree, drive, times=()):
    """Per node and per resistor figures of one event, in ps, ps^2 and fJ, and each node's
    voltage at times (s)."""
    solution = solve.solve(tree, drive)
    waves = solution.waveforms(times) if len(times) else {}
    found = moments.moments(tree, drive.resistance)
    energy = wire_energy.energy(solution)
    nodes = []
    for node in tree.nodes:
        m1, m2 = found[node]
        fit = gamma.fit(m1, m2, drive.ramp, node)
        nodes.append({"node": node, "elmore_ps": -m1 / PS, "m2_ps2": m2 / PS ** 2,
                      "gamma_n": None if fit.shape == float("inf") else fit.shape,
                      "gamma_delay_ps": fit.delay if fit.valid else None, "gamma_valid": fit.valid,
                      "delay_root_ps": solution.from_root[node] / PS,
                      "delay_source_ps": solution.from_source[node] / PS})
        if len(times):
            nodes[-1]["volts"] = [float(volts) for volts in waves[node]]
    resistors = [{"resistor": name, "energy_fj": amount / FJ} for name, amount in energy.resistors.items()]
    return {"tree": tree.name, "root": tree.root, "method": solution.method,
            "drive": {"resistance_ohm": drive.resistance, "ramp_ns": drive.ramp / 1e-9, "vdd_v": drive.vdd},
            "times_ns": [time / 1e-9 for time in times], "nodes": nodes, "resistors": resistors,
            "energy": {"source_fj": energy.source / FJ, "stored_fj": energy.stored / FJ,
                       "dissipated_fj": energy.dissipated / FJ, "balance_fj": energy.balance / FJ}}


def number(amount, digits=4):
    return "-" if amount is None else f"{amount:.{digits}g}"


def table(result):
    lines = [f"tree {result['tree']}, driven at {result['root']} through {result['drive']['resistance_ohm']:g} ohm, "
             f"ramp {result['drive']['ramp_ns']:g} ns, {result['drive']['vdd_v']:g} V, by {result['method']}",
             "",
             f"{'node':<16} {'elmore ps':>10} {'m2 ps^2':>12} {'gamma n':>9} {'gamma ps':>10} {'root ps':>10} "
             f"{'source ps':>10}"]
    for row in result["nodes"]:
        delay = number(row["gamma_delay_ps"]) if row["gamma_valid"] else "invalid"
        lines.append(f"{row['node']:<16} {row['elmore_ps']:>10.4g} {row['m2_ps2']:>12.5g} {number(row['gamma_n']):>9} "
                     f"{delay:>10} {row['delay_root_ps']:>10.4g} {row['delay_source_ps']:>10.4g}")
    if result["times_ns"]:
        lines += ["", f"{'node':<16} " + " ".join(f"{f'V at {time:g} ns':>14}" for time in result["times_ns"])]
        lines += [f"{row['node']:<16} " + " ".join(f"{volts:>14.5g}" for volts in row["volts"])
                  for row in result["nodes"]]
    lines += ["", f"{'resistor':<16} {'energy fJ':>10}"]
    lines += [f"{row['resistor']:<16} {row['energy_fj']:>10.4g}" for row in result["resistors"]]
    energy = result["energy"]
    lines += ["", f"source {energy['source_fj']:.5g} fJ, stored {energy['stored_fj']:.5g} fJ, "
                  f"dissipated {energy['dissipated_fj']:.5g} fJ, balance {energy['balance_fj']:.3g} fJ"]
    return lines


def main(argv=None):
    options = arguments(argv)
    try:
        tree = load(options)
        drive = solve.Drive(options.resistance, options.ramp * 1e-9, options.vdd)
        result = figures(tree, drive, [time * 1e-9 for time in options.at or []])
    except KatraceError as error:
        print(f"katrace wire: error: {error}", file=sys.stderr)
        return 1
    if options.json:
        print(json.dumps(result, indent=1))
    else:
        print("\n".join(table(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
