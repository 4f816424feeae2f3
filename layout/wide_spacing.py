#!/usr/bin/env python3
"""The space beside wide metal lines in built GDS files: the kit's rules M1.e, M1.f, Mn.e and Mn.f.

signoff's DRC runs the kit's KLayout deck, whose checks of these four rules measure each metal against its own wide
part (a two-layer separation), which reports a narrow line beside a wide one but not two lines that are both wide.
This check measures the space between all shapes of the metal over the rule's run and keeps each pair with an edge on
a wide part, with the rule's values read from the kit's deck. It runs in the tools' own python, which has the klayout
module, and exits 1 on any space under its rule, 2 where it can't run.

    python3 layout/wide_spacing.py build/layout/NAME.gds ...    each file's top cell
"""
import json
import os
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError as error:
    sys.exit(f"wide_spacing: no klayout module in {sys.executable} ({error})")

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
VALUES = KIT / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
# the drawing layer of each metal whose rule table holds a space beside wide lines, as in draw.METAL, which this
# python can't import (it has no gdstk)
METALS = {"M1": 8, "M2": 10, "M3": 30, "M4": 50, "M5": 67}


def rules(values):
    """(metal, rule, space, width, run) in um: the space beside a line wider than width over a run longer than run."""
    found = []
    for metal in METALS:
        table = "M1" if metal == "M1" else "Mn"
        for letter in "ef":
            key = f"{table}_{letter}"
            found.append((metal, f"{metal}.{letter}", values[key], values[f"{key}_w"], values[f"{key}_cr"]))
    return found


def nm(value):
    return round(value * 1000)


def check(path, values):
    """Each space under its rule in the file's top cell, as (rule, space, width, run, x, y) in um."""
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, not one")
    top = tops[0]
    misses = []
    for metal, rule, space, width, run in rules(values):
        region = db.Region(top.begin_shapes_rec(layout.layer(METALS[metal], 0))).merged()
        # the parts wider than width, as the kit's deck takes them
        wide = region.sized(-nm(width / 2)).sized(nm(width / 2)).edges()
        pairs = region.space_check(nm(space), False, db.Metrics.Euclidian, None, nm(run) + 1, None)
        for pair in pairs.each():
            if all((db.Edges([edge]) & wide).is_empty() for edge in (pair.first, pair.second)):
                continue
            x, y = pair.bbox().center().x / 1000, pair.bbox().center().y / 1000
            misses.append((rule, pair.distance() / 1000, width, run, space, x, y))
    return top.name, misses


def main(paths):
    if not paths:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        values = json.loads(VALUES.read_text())["drc_rules"]
        results = [check(Path(path), values) for path in paths]
    except (OSError, KeyError, ValueError, RuntimeError) as error:
        print(f"wide_spacing: {error}", file=sys.stderr)
        return 2
    status = 0
    for name, misses in results:
        for rule, found, width, run, space, x, y in misses:
            print(f"{name}: {rule}: space {found:.3f} um beside a line wider than {width} um over more than {run} um, "
                  f"under {space} um, at ({x:.3f}, {y:.3f})")
            status = 1
        if not misses:
            print(f"{name}: space beside wide metal lines within M1.e, M1.f, Mn.e and Mn.f")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
