#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# reference_study.py  CLK to Q of the constraint search's reference probe against the data slew
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

# Run as a script, Python searches tools/ and then the installed packages, whose katrace may be
# an older copy, so the checkout is put first.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from katrace import KatraceError, corners, liberty, ngspice, readback
from katrace.characterise import flop as method
from katrace.kit import Kit, read_subckts
from katrace.netlist import cell_set, write

CELL   = "sky130_fd_sc_hd__dfxtp_1"
CLOCKS = (0.01, 1.0)


def bench_of(corner, build):
    """katrace's flop bench at a corner, with the library's thresholds and its lightest load."""
    kit, cell = Kit(), cell_set()[CELL]
    library = Path(f"libs/katrace__{corner.name}.lib")
    if not library.is_file():
        raise KatraceError(f"no library {library}")
    parsed = liberty.parse(library)
    facts = liberty.read(library, parsed)["header"]
    stored = readback.stored(library, cell_set(), parsed)[CELL]
    load = min(stored["arcs"][0]["tables"]["cell_rise"]["index_2"])
    netlist = write(cell, kit, Path(build) / "netlists")
    ports = read_subckts(netlist.read_text())[CELL]["ports"]
    bench = method.FlopBench(cell, corner, dict(facts), netlist, kit.models(corner.process), tuple(ports))
    data = sorted({slew for group in stored["pins"]["D"]["constraints"] for table in group["tables"].values()
                   for slew in table["index_2"]})
    return bench, load, data


def main(argv=None):
    parser = argparse.ArgumentParser(description="The reference probe's CLK to Q at every data slew of the index.")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--build", default="build/reference_study")
    options = parser.parse_args(argv)
    try:
        corner = corners.corner(options.corner)
        build = Path(options.build) / corner.name
        bench, load, slews = bench_of(corner, build)
        # Five data slews spread over the index, its ends included.
        chosen = sorted({slews[round(part * (len(slews) - 1) / 4)] for part in range(5)})
        print(f"CLK to Q of the reference probe at {corner.name} in ps, by data slew (ns): "
              + " ".join(f"{slew:g}" for slew in chosen))
        for kind in method.KINDS:
            for edge in ("rise", "fall"):
                for clock in CLOCKS:
                    blocks = [method.probe(bench, f"r{number}", kind, edge, clock, slew,
                                           method.bracket(bench, clock, slew), method.REFERENCE, load)
                              for number, slew in enumerate(chosen)]
                    found = ngspice.measure(bench.transient([line for lines, _, _ in blocks for line in lines]),
                                            [name for _, names, _ in blocks for name in names], build,
                                            f"{kind}.{edge}.{clock:g}", [f"{run.tag}_d" for *_, run in blocks])
                    delays = []
                    for _, _, run in blocks:
                        passed, _, delay = method.outcome(run, found, corner.vdd, None, f" in {kind} {edge}")
                        if not passed:
                            raise KatraceError(f"{kind} {edge} at clock slew {clock:g} ns: the reference does not store")
                        delays.append(delay * 1e12)
                    print(f"{kind:<13} {edge}_constraint clock {clock:<5g} " + " ".join(f"{d:9.3f}" for d in delays)
                          + f"   spread {max(delays) - min(delays):.3f} ps", flush=True)
    except KatraceError as error:
        print(f"reference_study: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
