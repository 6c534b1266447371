# Cell layout and LEF build

import argparse
import re
import sys
from pathlib import Path

from layout import blocks, ecl
from layout.draw import LayoutError, load_pdk

FAMILIES = [ecl.CELLS, blocks.CELLS]


def generator(name):
    """The generator and its arguments for a cell name, with an optional current suffix (_i0p75)."""
    for family in FAMILIES:
        if name in family:
            return family[name], {}
        match = re.fullmatch(r"(.+)_i(.*)", name)
        if match and match[1] in family:
            if not re.fullmatch(r"\d+(p\d+)?", match[2]):
                raise LayoutError(f"{name}: the current suffix '_i{match[2]}' is not of the form _i0p75")
            return family[match[1]], {"current_ma": float(match[2].replace("p", "."))}
    known = sorted(cell for family in FAMILIES for cell in family)
    raise LayoutError(f"unknown cell {name} (known: {', '.join(known)})")


def main():
    parser = argparse.ArgumentParser(description="Draw cells and write their GDS and LEF.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds", help="folder for GDS")
    parser.add_argument("--lef", default="build/lef", help="folder for LEF")
    parser.add_argument("--finger", type=float, help="widest switch finger of a latch-current sink, in um")
    args = parser.parse_args()
    try:
        jobs = [(name, *generator(name)) for name in args.cells]
        if args.finger is not None:
            sinks = [options for _, draw, options in jobs if draw is ecl.latch_sink]
            if not sinks:
                raise LayoutError("--finger sets the switch fingers of a latch-current sink, and no sink is listed")
            for options in sinks:
                options["finger_w"] = args.finger
        load_pdk()
        for name, draw, options in jobs:
            cell = draw(**options)
            if cell.name != name:
                raise LayoutError(f"{name}: the generator drew {cell.name}")
            cell.write_gds(Path(args.gds, f"{name}.gds"))
            cell.write_lef(Path(args.lef, f"{name}.lef"))
            print(f"drew {name}: {cell.width:.2f} x {cell.height:.2f} um")
    except LayoutError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
