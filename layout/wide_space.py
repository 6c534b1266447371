# Wide-line spacing check

import argparse
import json
import os
import sys
from pathlib import Path

import klayout.db as db

from layout.draw import KIT_KLAYOUT, LAYERS, METALS

# The kit's deck measures M1.e, M1.f, Mn.e and Mn.f from the wide part of a line to the other shapes of the layer,
# and reports nothing where both lines are wide. These rules are measured here between any two facing edges, of
# which at least one is on a wide part.
LETTERS = ("e", "f")
TECH_VALUES = KIT_KLAYOUT / "python/sg13g2_pycell_lib/sg13g2_tech_mod.json"


class WideSpaceError(Exception):
    pass


def kit_rules(pdk_root=None):
    """The rules as (name, layer, width, space, run) in um, from the kit's DRC values."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise WideSpaceError("PDK_ROOT is not set")
    path = Path(root, TECH_VALUES)
    try:
        values = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise WideSpaceError(f"cannot read the kit's DRC values from {path}: {error}") from error

    rules = []
    for metal in METALS:
        number = metal.removeprefix("Metal")
        prefix = "M1" if number == "1" else "Mn"
        for letter in LETTERS:
            keys = [f"{prefix}_{letter}", f"{prefix}_{letter}_w", f"{prefix}_{letter}_cr"]
            try:
                space, width, run = (float(values[key]) for key in keys)
            except (KeyError, TypeError, ValueError) as error:
                raise WideSpaceError(f"{path}: no number for {error}") from error
            rules.append((f"M{number}.{letter}", metal, width, space, run))
    return rules


def violations(layout, cell, rules):
    """Every (rule, x, y, space) of the cell where a wide line stands closer than its rule to another edge."""
    found = []
    dbu = layout.dbu
    for name, metal, width, space, run in rules:
        layer = layout.find_layer(*LAYERS[metal])
        if layer is None:
            continue
        metal_region = db.Region(cell.begin_shapes_rec(layer))
        metal_region.merge()

        # wide parts, as the kit takes them
        half = round(width / 2 / dbu)
        wide_edges = metal_region.sized(-half).sized(half).edges()
        if wide_edges.is_empty():
            continue

        # facing edges under the space over more than the run, one of them on a wide part
        pairs = metal_region.space_check(round(space / dbu), False, db.Metrics.Euclidian, None, round(run / dbu) + 1)
        for pair in pairs.each():
            on_wide = any(not (db.Edges([edge]) & wide_edges).is_empty() for edge in (pair.first, pair.second))
            if on_wide:
                centre = pair.bbox().center()
                found.append((name, round(centre.x * dbu, 3), round(centre.y * dbu, 3), round(pair.distance() * dbu, 3)))
    return sorted(found)


def check_gds(path, rules):
    """The violations of a GDS file's one top cell."""
    if not Path(path).is_file():
        raise WideSpaceError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise WideSpaceError(f"cannot read {path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise WideSpaceError(f"{path} has {len(tops)} top cells, not one")
    return violations(layout, tops[0], rules)


def main():
    parser = argparse.ArgumentParser(description="Check the kit's wide-line spacing rules between any two lines.")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args()
    try:
        rules = kit_rules()
        failed = 0
        for path in args.gds:
            found = check_gds(path, rules)
            print(f"{Path(path).stem}: {len(found)} wide-line spacing violations")
            for name, x, y, space in found:
                print(f"  {name} {space:.3f} um at ({x:.3f}, {y:.3f})")
            failed += len(found)
    except WideSpaceError as error:
        print(f"wide_space: {error}", file=sys.stderr)
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
