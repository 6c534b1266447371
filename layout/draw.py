# Drawing helpers for SG13G2 cells

import os
import sys
from pathlib import Path

import klayout.db as db

DBU = 0.001
GRID = 0.005
PIN_PITCH = 0.48
HEIGHT = 18.90
KIT_KLAYOUT = Path("ihp-sg13g2/libs.tech/klayout")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "SalBlock": (28, 0), "EXTBlock": (111, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0), "Metal5.pin": (67, 2), "Metal5.text": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopMetal1.pin": (126, 2), "TopMetal1.text": (126, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
LEF_METALS = METALS + ["TopMetal1"]
VIA_SIZE = 0.19
VIA_SPACE = 0.22
VIA_ENCLOSURE = 0.05
# smallest square pad that meets the Metal2 to Metal5 area rule
MIN_PAD = 0.40


class LayoutError(Exception):
    pass


def pad_size(count):
    """Side of the landing pad of a row or column of count vias, with 0.05 um of enclosure or MIN_PAD."""
    return max(count * VIA_SIZE + (count - 1) * VIA_SPACE + 2 * VIA_ENCLOSURE, MIN_PAD)


def load_pdk():
    """The SG13_dev PCell library, registered once."""
    root = os.environ.get("PDK_ROOT", "")
    klayout_dir = Path(root, KIT_KLAYOUT)
    if not root or not (klayout_dir / "python/sg13g2_pycell_lib").is_dir():
        raise LayoutError(f"no IHP SG13G2 kit under PDK_ROOT={root or '(unset)'}")
    for folder in (klayout_dir / "python", klayout_dir / "python/pycell4klayout-api/source/python"):
        if str(folder) not in sys.path:
            sys.path.append(str(folder))

    # silence the kit's start-up messages
    stdout, sys.stdout = sys.stdout, open(os.devnull, "w")
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        sys.stdout.close()
        sys.stdout = stdout
    if db.Library.library_by_name("SG13_dev") is None:
        raise LayoutError("the kit's PCell library SG13_dev did not register")


def um(value):
    return int(round(value / DBU))


def snap(value, grid=GRID):
    return round(round(value / grid) * grid, 6)


def on_pin_grid(value):
    return round(round(value / PIN_PITCH) * PIN_PITCH, 6)


class Cell:
    """One top cell under construction, in um."""

    def __init__(self, name, width, height=HEIGHT, layout=None):
        if layout is None:
            layout = db.Layout()
            layout.dbu = DBU
            layout.technology_name = "sg13g2"
        self.layout = layout
        self.name = name
        self.top = self.layout.create_cell(name)
        self.width = width
        self.height = height
        self.pins = []
        self.devices = {}

    @classmethod
    def around(cls, inner, name, width, height=HEIGHT):
        """A new top cell in the layout of a cell already drawn, to hold instances of it."""
        return cls(name, width, height, inner.layout)

    def place(self, inner, x, y, mirrored=False):
        """An instance of a cell of the same layout with its lower left corner at x, y, flipped in x if mirrored."""
        if mirrored:
            trans = db.Trans(db.Trans.M90, um(x + inner.width), um(y))
        else:
            trans = db.Trans(um(x), um(y))
        self.top.insert(db.CellInstArray(inner.top.cell_index(), trans))

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, layer, x1, y1, x2, y2):
        if x2 - x1 <= 0 or y2 - y1 <= 0:
            raise LayoutError(f"{self.name}: empty {layer} box {x1} {y1} {x2} {y2}")
        self.top.shapes(self.layer(layer)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))

    def hwire(self, layer, x1, x2, y, width):
        x1, x2 = min(x1, x2), max(x1, x2)
        self.box(layer, x1, snap(y - width / 2), x2, snap(y + width / 2))

    def vwire(self, layer, x, y1, y2, width):
        y1, y2 = min(y1, y2), max(y1, y2)
        self.box(layer, snap(x - width / 2), y1, snap(x + width / 2), y2)

    def via(self, number, x, y, rows=1, columns=1):
        """Vias between Metal(number) and Metal(number + 1), with their landing pads."""
        pitch = VIA_SIZE + VIA_SPACE
        lower, upper = METALS[number - 1], METALS[number]
        width = columns * VIA_SIZE + (columns - 1) * VIA_SPACE
        height = rows * VIA_SIZE + (rows - 1) * VIA_SPACE
        x0, y0 = snap(x - width / 2), snap(y - height / 2)
        for row in range(rows):
            for column in range(columns):
                vx, vy = x0 + column * pitch, y0 + row * pitch
                self.box(f"Via{number}", vx, vy, snap(vx + VIA_SIZE), snap(vy + VIA_SIZE))
        grow_x = (pad_size(columns) - width) / 2
        grow_y = (pad_size(rows) - height) / 2
        pad = (snap(x0 - grow_x), snap(y0 - grow_y), snap(x0 + width + grow_x), snap(y0 + height + grow_y))
        self.box(lower, *pad)
        self.box(upper, *pad)
        return pad

    def stack(self, x, y, lowest, highest, rows=1, columns=1):
        """A via at each level from Metal(lowest) up to Metal(highest)."""
        for number in range(lowest, highest):
            self.via(number, x, y, rows, columns)

    def pin(self, name, layer, x1, y1, x2, y2, use="SIGNAL", direction="INPUT", text_x=None):
        """A labelled port: pin shape, drawing and text in the top cell."""
        self.box(layer, x1, y1, x2, y2)
        self.label(name, layer, x1, y1, x2, y2, use, direction, text_x)

    def label(self, name, layer, x1, y1, x2, y2, use="SIGNAL", direction="INPUT", text_x=None):
        """Pin shape and text over metal that is already drawn, the text at text_x or the shape's middle."""
        self.box(f"{layer}.pin", x1, y1, x2, y2)
        if text_x is None:
            text_x = (x1 + x2) / 2
        elif not x1 <= text_x <= x2:
            raise LayoutError(f"{self.name}: the {name} text at x {text_x} lies off its pin")
        text = db.Text(name, db.Trans(db.Point(um(text_x), um((y1 + y2) / 2))))
        self.top.shapes(self.layer(f"{layer}.text")).insert(text)
        self.pins.append((name, layer, (x1, y1, x2, y2), use, direction))

    def device(self, name, pcell, params, x, y, rotation=0):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise LayoutError(f"{self.name}: the kit has no PCell {pcell}")
        trans = db.Trans(rotation, False, um(x), um(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        self.devices[name] = (cell, trans)
        return cell

    def device_box(self, name, layer):
        """Bounding box in um of one layer of a placed device."""
        cell, trans = self.devices[name]
        region = db.Region(cell.begin_shapes_rec(self.layer(layer))).transformed(trans)
        return region.bbox().to_dtype(DBU)

    def write_gds(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_suffix(".gds.part")
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.select_cell(self.top.cell_index())
        self.layout.write(str(partial), options)
        partial.replace(path)

    def lef_text(self):
        """LEF abstract: pins as drawn, every other metal as obstruction."""
        lines = [
            "VERSION 5.8 ;",
            'BUSBITCHARS "[]" ;',
            'DIVIDERCHAR "/" ;',
            "",
            f"MACRO {self.name}",
            "  CLASS BLOCK ;",
            "  ORIGIN 0 0 ;",
            f"  FOREIGN {self.name} 0 0 ;",
            f"  SIZE {self.width:.3f} BY {self.height:.3f} ;",
            "  SYMMETRY X Y ;",
        ]
        pin_regions = {metal: db.Region() for metal in LEF_METALS}
        for name in sorted({pin[0] for pin in self.pins}):
            shapes = [pin for pin in self.pins if pin[0] == name]
            use, direction = shapes[0][3], shapes[0][4]
            lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
            if use in ("POWER", "GROUND"):
                lines.append("    SHAPE ABUTMENT ;")
            lines.append("    PORT")
            for _, layer, (x1, y1, x2, y2), _, _ in shapes:
                lines += [f"      LAYER {layer} ;", f"        RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;"]
                pin_regions[layer].insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
            lines += ["    END", f"  END {name}"]
        lines.append("  OBS")
        for metal in LEF_METALS:
            region = db.Region(self.top.begin_shapes_rec(self.layer(metal))).merged() - pin_regions[metal]
            rectangles = sorted(region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each(), key=lambda p: (p.bbox().bottom, p.bbox().left))
            if not rectangles:
                continue
            lines.append(f"    LAYER {metal} ;")
            for polygon in rectangles:
                box = polygon.bbox().to_dtype(DBU)
                lines.append(f"      RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;")
        lines += ["  END", f"END {self.name}", "", "END LIBRARY", ""]
        return "\n".join(lines)

    def write_lef(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_suffix(".lef.part")
        partial.write_text(self.lef_text())
        partial.replace(path)
