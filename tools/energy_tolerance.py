#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# energy_tolerance.py  energy parts against the design run's truncation tolerance
# ------------------------------------------------------------------------------
import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from katrace import KatraceError, ngspice
from katrace.check import energy

TOLERANCES = ("1e-3", "0.1", "1")


def measured(corner, tolerance, out, vector):
    options = ngspice.OPTIONS.replace("trtol=1e-3", f"trtol={tolerance}")
    library = Path("libs") / f"katrace__{corner}.lib"
    start = time.time()
    found = energy.run(corner, library, Path("libs") / f"katrace__{energy.MAPPED_AT}.lib", None, None,
                       Path(out) / f"{corner}_{tolerance}", vector, options=options)
    return found, time.time() - start


def main(argv=None):
    parser = argparse.ArgumentParser(description="Energy parts of the adder at each truncation tolerance.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vector", default=str(Path(*energy.VECTOR)))
    parser.add_argument("--out", default="build/study/energy_tolerance")
    options = parser.parse_args(argv)
    try:
        with ThreadPoolExecutor(len(TOLERANCES)) as pool:
            results = dict(zip(TOLERANCES, pool.map(lambda tolerance: measured(options.corner, tolerance, options.out,
                                                                               options.vector), TOLERANCES)))
    except KatraceError as error:
        print(f"energy_tolerance: error: {error}", file=sys.stderr)
        return 1
    reference = results[TOLERANCES[0]][0]
    print(f"# {options.corner}: ngspice parts in fJ a cycle, and their change from trtol {TOLERANCES[0]}")
    print("trtol  seconds  " + "  ".join(f"{part:>18}" for part in energy.PARTS) + "  flop clock")
    for tolerance, (found, seconds) in results.items():
        cells = []
        for part in energy.PARTS:
            value = found.parts["ngspice"][part] / found.cycles * 1e15
            base = reference.parts["ngspice"][part] / reference.cycles * 1e15
            cells.append(f"{value:10.4f} {(value - base) / base * 100:+7.3f}%")
        flop = found.flop["ngspice"] * 1e15
        cells.append(f"{flop:9.3f} {(flop - reference.flop['ngspice'] * 1e15) / (reference.flop['ngspice'] * 1e15) * 100:+7.3f}%")
        print(f"{tolerance:<6} {seconds:7.1f}  " + "  ".join(cells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
