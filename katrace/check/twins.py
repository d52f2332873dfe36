# ------------------------------------------------------------------------------
# twins.py  internal energy against the twins' tables of the kit
# ------------------------------------------------------------------------------
import argparse
import csv
import os
import statistics
import sys
from pathlib import Path

from katrace import KatraceError, corners, liberty
from katrace.characterise.grid import bilinear
from katrace.kit import Kit


def kit_scale(facts):
    """pJ in one energy unit of the kit's Liberty."""
    try:
        return liberty.energy_unit(facts["time_unit"], facts["voltage_unit"], facts["current_unit"])
    except KeyError as error:
        raise KatraceError(f"the kit's unit {error} is not one katrace reads") from None


def pairs(cell, groups, twin):
    """Each output pin and related pin of the cell, with its groups (one for each when) and the
    twin's one group, or each of the twin's groups with katrace's group of the same when."""
    found = {}
    for group in groups:
        if not group["related"] or "index_2" not in group.get("rise_power", {}):
            continue
        found.setdefault((group["pin"], group["related"]), []).append(group)
    if not found:
        raise KatraceError(f"{cell} has no output internal_power to compare with its twin")
    result = []
    for (pin, related), mine in found.items():
        theirs = [other for other in twin if other["pin"] == pin and other["related"] == related
                  and "index_2" in other.get("rise_power", {}) and "index_2" in other.get("fall_power", {})]
        if len(theirs) == 1:
            result.append((mine, theirs[0]))
            continue
        # A twin that writes a group for each when is matched group by group.
        whens = {other.get("when") for other in theirs}
        if not theirs or None in whens or len(whens) != len(theirs) or {group.get("when") for group in mine} != whens:
            raise KatraceError(f"the twin of {cell} has {len(theirs)} internal_power tables of {pin} from {related}, "
                               f"and their whens do not match katrace's "
                               f"({', '.join(sorted(str(group.get('when')) for group in mine))})")
        for other in theirs:
            result.append(([group for group in mine if group.get("when") == other["when"]], other))
    return result


def errors(mine, theirs, mine_scale, their_scale):
    """Rise plus fall energy against the twin's, at the twin's index points, as shares. Where the
    arc has a group for each side state, its energy is their mean, since the twin writes one
    group with no when."""
    rows = []
    table = theirs["rise_power"]
    for i, slew in enumerate(table["index_1"]):
        for j, load in enumerate(table["index_2"]):
            ours = sum(bilinear(group[kind]["index_1"], group[kind]["index_2"], group[kind]["values"], slew, load)
                       for group in mine for kind in ("rise_power", "fall_power")) / len(mine) * mine_scale
            kit = (theirs["rise_power"]["values"][i][j] + theirs["fall_power"]["values"][i][j]) * their_scale
            if kit == 0:
                raise KatraceError(f"the twin's rise plus fall energy is zero at slew {slew}, load {load}")
            rows.append({"slew": slew, "load": load, "ours_pj": ours, "kit_pj": kit, "error": (ours - kit) / abs(kit)})
    return rows


def compare(library_path, corner_name, kit=None):
    """Rows of every compared point, with the cell, pin and related pin."""
    corner = corners.corner(corner_name)
    if not corner.tables:
        raise KatraceError(f"the kit ships no tables at {corner_name}")
    library = liberty.read(library_path)
    kit = kit or Kit()
    names = [cell["name"] for cell in library["cells"]]
    facts = kit.facts(corner.tables, names, cache=Path("build") / "kit" / f"{corner.tables}.json")
    rows = []
    for cell in library["cells"]:
        twin = facts["power"].get(cell["name"])
        if not twin:
            raise KatraceError(f"the twin of {cell['name']} has no internal_power tables")
        for mine, theirs in pairs(cell["name"], cell["power"], twin):
            for row in errors(mine, theirs, library["scale"]["energy"], kit_scale(facts)):
                rows.append({"cell": cell["name"], "pin": mine[0]["pin"], "related": mine[0]["related"],
                             "groups": len(mine), **row})
    return rows


def median(rows):
    if not rows:
        raise KatraceError("no point was compared")
    return statistics.median(abs(row["error"]) for row in rows) * 100


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m katrace.check.twins",
                                     description="Rise plus fall internal energy against the twins' tables.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--lib", help="default: build/lib/CORNER/katrace__CORNER.lib")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or "build/check/twins")
    options = parser.parse_args(argv)
    try:
        if not options.corner:
            raise KatraceError("no corner (SIGNOFF_CORNER or --corner)")
        if not corners.corner(options.corner).tables:
            print(f"# {options.corner}: the kit ships no tables at this corner, so nothing is compared")
            return 0
        rows = compare(options.lib or f"build/lib/{options.corner}/katrace__{options.corner}.lib", options.corner)
    except KatraceError as error:
        print(f"katrace.check.twins: error: {error}", file=sys.stderr)
        return 1
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "twins.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for cell in sorted({row["cell"] for row in rows}):
        mine = [row for row in rows if row["cell"] == cell]
        print(f"# {cell}: median {median(mine):.1f}% over {len(mine)} points")
    print(f"energy_median_pct = {median(rows):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
