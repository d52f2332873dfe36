#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# path_tolerance.py  path delays against the decks' truncation tolerance
# ------------------------------------------------------------------------------
import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from katrace import KatraceError, ngspice
from katrace.check import path

TOLERANCES = ("1e-3", "0.1")


def measured(corner, tolerance, out):
    options = ngspice.OPTIONS.replace("trtol=1e-3", f"trtol={tolerance}")
    library = Path("libs") / f"katrace__{corner}.lib"
    start = time.time()
    timed, stored = path.run(corner, library, Path("libs") / f"katrace__{path.MAPPED_AT}.lib", None, None,
                             Path(out) / f"{corner}_{tolerance}", jobs=2, options=options)
    _, rows = path.figures(timed, stored)
    return timed, rows, time.time() - start


def main(argv=None):
    parser = argparse.ArgumentParser(description="The adder's path at each truncation tolerance of its decks.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", default="build/study/path_tolerance")
    options = parser.parse_args(argv)
    try:
        with ThreadPoolExecutor(len(TOLERANCES)) as pool:
            results = dict(zip(TOLERANCES, pool.map(lambda tolerance: measured(options.corner, tolerance, options.out),
                                                    TOLERANCES)))
    except KatraceError as error:
        print(f"path_tolerance: error: {error}", file=sys.stderr)
        return 1
    reference, base_rows, _ = results[TOLERANCES[0]]
    print(f"# {options.corner}: ngspice path delay, and each stage and wire in ps with its change from trtol "
          f"{TOLERANCES[0]}")
    for tolerance, (timed, rows, seconds) in results.items():
        delay = timed.options[timed.chosen] * 1e3
        base = reference.options[reference.chosen] * 1e3
        print(f"trtol {tolerance:<5} {seconds:7.1f} s  vector {timed.chosen}  path {delay:9.3f} ps ({delay - base:+.3f})  "
              f"solver share {path.worst(row for row in rows if row['kind'] == 'wire')['share']:.4f}")
        for row, base_row in zip(rows, base_rows):
            print(f"    {row['kind']:<5} {row['name']:<9} {base_row['ngspice_ps']:9.3f} {row['ngspice_ps'] - base_row['ngspice_ps']:+.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
