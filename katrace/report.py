# ------------------------------------------------------------------------------
# report.py  run-to-run difference against signoff's own ngspice runs
# ------------------------------------------------------------------------------
import json
import sys
from pathlib import Path

from katrace import KatraceError


def run_to_run(path):
    """Rows (item, table ps, ngspice ps, difference ps, difference %) at the grid points of
    signoff's arcs check, where the table holds katrace's own run of the same point. signoff
    gives the fastest and the slowest side state, and the table holds the slowest."""
    path = Path(path)
    if not path.is_file():
        raise KatraceError(f"no signoff report at {path}")
    try:
        items = json.loads(path.read_text())["checks"]["arcs"]["items"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise KatraceError(f"{path} has no readable arcs section ({error})") from None
    rows = []
    for item in items:
        if "table_ps" not in item or item["name"].endswith("/between"):
            continue
        runs = item.get("ngspice_ps")
        if not runs or not all(isinstance(value, (int, float)) for value in runs):
            raise KatraceError(f"{path}: item {item['name']} has no ngspice figure")
        table = float(item["table_ps"])
        ngspice = max(runs)
        rows.append((item["name"], table, ngspice, table - ngspice, (table - ngspice) / abs(ngspice) * 100))
    if not rows:
        raise KatraceError(f"{path} holds no grid point of a delay or slew table")
    return rows


def worst(rows):
    """(largest difference in %, largest in ps), each by magnitude."""
    return max(rows, key=lambda row: abs(row[4])), max(rows, key=lambda row: abs(row[3]))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m katrace.report build/signoff/katrace/report.json", file=sys.stderr)
        return 2
    try:
        rows = run_to_run(argv[0])
    except KatraceError as error:
        print(f"katrace.report: error: {error}", file=sys.stderr)
        return 1
    print(f"{'item':<60} {'table ps':>10} {'ngspice ps':>11} {'diff ps':>8} {'diff %':>7}")
    for name, table, ngspice, difference, share in rows:
        print(f"{name:<60} {table:>10.4g} {ngspice:>11.4g} {difference:>8.3f} {share:>7.3f}")
    by_share, by_time = worst(rows)
    print(f"{len(rows)} grid points; largest {abs(by_share[4]):.3f}% ({by_share[0]}), "
          f"largest {abs(by_time[3]):.3f} ps ({by_time[0]})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
