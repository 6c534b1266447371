# Current-mode cells on npn13G2

import math

from draw import HEIGHT, PIN_PITCH, Cell, LayoutError, on_pin_grid, snap

RAIL = 1.2
MARGIN = 0.24
RPPD_SHEET = 260.0
RPPD_END = 35e-6
VT_27C = 0.02585
WIDE = 0.8

# npn13G2 outline (pSD) around the emitter origin, and its growth per extra emitter
NPN_LEFT, NPN_RIGHT, NPN_BOTTOM, NPN_TOP = -3.35, 3.35, -3.33, 3.78
NPN_PITCH = 1.85


def rppd_length(ohms, width):
    """Body length in um of an rppd of the given width, from the kit's sheet and head resistance."""
    body = ohms - 2 * RPPD_END / (width * 1e-6)
    if body <= 0:
        raise LayoutError(f"{ohms} ohm is below the head resistance of a {width} um rppd")
    return round(body * (width + 0.006) / RPPD_SHEET, 2)


def npn_width(emitters):
    return NPN_RIGHT - NPN_LEFT + NPN_PITCH * (emitters - 1)


def terminals(cell, name):
    """Collector and base bars (Metal1) and emitter plate (Metal2) of a placed npn13G2, in um."""
    bars = sorted(_pin_boxes(cell, name, "Metal1.pin"), key=lambda box: box.bottom)
    emitter = _pin_boxes(cell, name, "Metal2.pin")
    if len(bars) != 2 or len(emitter) != 1:
        raise LayoutError(f"{cell.name}: unexpected terminals on {name}")
    return {"c": bars[1], "b": bars[0], "e": emitter[0]}


def _pin_boxes(cell, name, layer):
    import klayout.db as db
    pcell, trans = cell.devices[name]
    region = db.Region(pcell.begin_shapes_rec(cell.layer(layer))).merged().transformed(trans)
    return [polygon.bbox().to_dtype(cell.layout.dbu) for polygon in region.each()]


def place_row(cell, devices, y):
    """npn13G2 devices side by side with shared pSD edges, from the left margin."""
    x = MARGIN
    for name, emitters in devices:
        origin = snap(x - NPN_LEFT)
        cell.device(name, "npn13G2", {"Nx": emitters}, origin, y)
        x = origin + NPN_RIGHT + NPN_PITCH * (emitters - 1)
    return x


def substrate_ties(cell, xs):
    """ptap1 ties under the VEE rail."""
    for index, x in enumerate(xs):
        cell.device(f"tie{index}", "ptap1", {}, x, 0.09)
        cell.via(1, x + 0.39, 0.48)


def rails(cell):
    cell.pin("VEE", "Metal2", 0, 0, cell.width, RAIL, use="GROUND", direction="INOUT")
    cell.pin("VCC", "Metal2", 0, HEIGHT - RAIL, cell.width, HEIGHT, use="POWER", direction="INOUT")


def latch_static(current_ma=3.0):
    """Series-gated D latch: read and latch pairs on a clock pair, one tail."""
    if not 0.3 <= current_ma <= 3.0:
        raise LayoutError(f"tail current {current_ma} mA is outside 0.3 to 3.0 mA")
    name = "ph_ecl_latch_static" + ("" if current_ma == 3.0 else "_i" + f"{current_ma:g}".replace(".", "p"))
    load = rppd_length(0.3 / (current_ma * 1e-3), 3.0)
    deficit = VT_27C * math.log(1.5 / (current_ma / 2))
    emitter = rppd_length((0.6 + deficit) / (current_ma * 1e-3), 2.0)

    # Collectors that share a load sit side by side, so each output is one Metal1 bus with no via.
    row = [("QR1", 1), ("QL1", 1), ("QL2", 1), ("QR2", 1), ("QC1", 2), ("QT", 2), ("QC2", 2)]
    width = sum(npn_width(emitters) for _, emitters in row) + 2 * MARGIN
    cell = Cell(name, on_pin_grid(width + 0.24))
    yc = 9.0
    place_row(cell, row, yc)
    pins = {device: terminals(cell, device) for device, _ in row}

    # tracks
    y_bus, t_low, t_high = yc + 4.4, yc + 5.5, yc + 6.6
    y_jog = (yc + NPN_BOTTOM - 0.7, yc + NPN_BOTTOM - 1.5)
    y_stack = 3.4

    def left(device, offset=0.6):
        return snap(pins[device]["c"].left + offset)

    def right(device, offset=0.6):
        return snap(pins[device]["c"].right - offset)

    def centre(box):
        return snap((box.left + box.right) / 2)

    def collector_up(device, top, x):
        bar = pins[device]["c"]
        cell.vwire("Metal1", x, bar.bottom, top, WIDE)
        return x

    def collector_to_track(device, track, x):
        collector_up(device, track, x)
        cell.via(1, x, track, rows=2, columns=2)
        return x

    def emitter_to_track(device, track, x=None):
        plate = pins[device]["e"]
        x = centre(plate) if x is None else x
        cell.via(2, x, yc, rows=3, columns=2)
        cell.vwire("Metal3", x, yc, track, WIDE)
        cell.via(2, x, track, rows=2, columns=2)
        return x

    def base_down(device, y, x):
        bar = pins[device]["b"]
        cell.vwire("Metal1", x, y, bar.top, 0.4)

    # loads on the Metal1 output buses
    for device, first, second in (("RL1", "QR1", "QL1"), ("RL2", "QL2", "QR2")):
        x = snap((centre(pins[first]["c"]) + centre(pins[second]["c"])) / 2)
        cell.device(device, "rppd", {"w": "3u", "l": f"{load}u", "b": "0"}, x - 1.5, 16.88)
    ends = {device: sorted(_pin_boxes(cell, device, "Metal1.pin"), key=lambda box: box.bottom) for device in ("RL1", "RL2")}
    buses = {}
    for output, device, first, second in (("Q_N", "RL1", "QR1", "QL1"), ("Q", "RL2", "QL2", "QR2")):
        xs = [collector_up(first, y_bus + 0.4, centre(pins[first]["c"])), collector_up(second, y_bus + 0.4, centre(pins[second]["c"]))]
        bottom, top = ends[device]
        x = centre(bottom)
        cell.vwire("Metal1", x, y_bus, bottom.top, WIDE)
        cell.via(1, x, snap((top.bottom + top.top) / 2), columns=6)
        buses[output] = xs

    # cross-coupled bases and outputs
    cross = {"Q_N": snap(centre(pins["QL1"]["e"]) + 1.7), "Q": snap(centre(pins["QL2"]["e"]) + 1.7)}
    for (output, device), y in zip((("Q", "QL1"), ("Q_N", "QL2")), y_jog):
        x = cross[output]
        cell.stack(x, y_bus, 1, 3)
        cell.vwire("Metal3", x, y, y_bus, 0.4)
        cell.via(2, x, y)
        base = centre(pins[device]["b"])
        base_down(device, y, base)
        cell.via(1, base, y)
        cell.hwire("Metal2", base, x, y, 0.4)
        buses[output].append(x)
    for output, xs in buses.items():
        cell.hwire("Metal1", min(xs) - 0.4, max(xs) + 0.4, y_bus, WIDE)
    # Magic lumps the npn terminals at the port, so the output label sits where the load meets the bus.
    for output, device in (("Q_N", "RL1"), ("Q", "RL2")):
        x = on_pin_grid(centre(ends[device][0]))
        cell.pin(output, "Metal1", x - 0.24, y_bus - WIDE / 2, x + 0.24, y_bus + WIDE / 2, direction="OUTPUT")

    # read, tail and hold nodes
    read = [emitter_to_track("QR1", t_low), emitter_to_track("QR2", t_low), collector_to_track("QC1", t_low, left("QC1"))]
    tail = [emitter_to_track("QC1", t_low, right("QC1")), collector_to_track("QT", t_low, centre(pins["QT"]["c"])),
            emitter_to_track("QC2", t_low, right("QC2"))]
    hold = [emitter_to_track("QL1", t_high), emitter_to_track("QL2", t_high), collector_to_track("QC2", t_high, left("QC2"))]
    for xs, track in ((read, t_low), (tail, t_low), (hold, t_high)):
        cell.hwire("Metal2", min(xs) - 0.4, max(xs) + 0.4, track, WIDE)

    # tail emitter straight down to its resistor
    x_emit = right("QT", 0.9)
    cell.device("RE", "rppd", {"w": "2u", "l": f"{emitter}u", "b": "0"}, x_emit - 1.0, 1.0)
    bottom, top = sorted(_pin_boxes(cell, "RE", "Metal1.pin"), key=lambda box: box.bottom)
    y_top = snap((top.bottom + top.top) / 2)
    cell.box("Metal1", top.left, top.bottom, top.right, top.top + 0.45)
    cell.vwire("Metal2", x_emit, y_top - 0.2, pins["QT"]["e"].top, 1.4)
    cell.via(1, x_emit, y_top + 0.2, rows=2, columns=4)
    cell.via(1, x_emit, snap((bottom.bottom + bottom.top) / 2), columns=4)

    # inputs
    for pin, device in (("D", "QR1"), ("D_N", "QR2"), ("CLK", "QC1"), ("CLK_N", "QC2"), ("VBR", "QT")):
        bar = pins[device]["b"]
        x = round(math.ceil((bar.left + 0.3) / PIN_PITCH) * PIN_PITCH, 6)
        base_down(device, y_stack, x)
        cell.stack(x, y_stack, 1, 3)
        cell.pin(pin, "Metal3", x - 0.24, 2.0, x + 0.24, y_stack + 0.3)

    substrate_ties(cell, [1.0, cell.width - 1.8])
    rails(cell)
    return cell


def tail_bias():
    """Bandgap shunt regulator for VBR, and the cascode reference VCAS below VCC."""
    row = [("Q1", 1), ("Q2", 8), ("Q3", 2), ("QD", 2), ("QS", 1), ("QK2", 1), ("QK1", 1)]
    width = sum(npn_width(emitters) for _, emitters in row) + 2 * MARGIN
    cell = Cell("ph_ecl_tail_bias", on_pin_grid(width + 0.24))
    yc = 11.0
    place_row(cell, row, yc)
    pins = {device: terminals(cell, device) for device, _ in row}

    def middle(box):
        return snap((box.left + box.right) / 2), snap((box.bottom + box.top) / 2)

    def resistor(device, length, x, y, rotation=0):
        cell.device(device, "rppd", {"w": "1u", "l": f"{length}u", "b": "0"}, x, y, rotation)
        return sorted(_pin_boxes(cell, device, "Metal1.pin"), key=lambda box: (box.left, box.bottom))

    def strap(device):
        collector, base = pins[device]["c"], pins[device]["b"]
        x = snap(base.right + 0.5)
        for bar in (collector, base):
            cell.hwire("Metal1", bar.right - 0.1, x + 0.2, middle(bar)[1], bar.height())
        cell.vwire("Metal1", x, base.bottom, collector.top, 0.4)
        return x

    def collector_aside(device):
        collector = pins[device]["c"]
        x = snap(pins[device]["b"].right + 0.5)
        cell.hwire("Metal1", collector.right - 0.1, x + 0.2, middle(collector)[1], collector.height())
        cell.vwire("Metal1", x, yc, collector.top, 0.4)
        return x

    def to_emitter(x, device):
        cell.via(1, x, yc, rows=2)
        cell.hwire("Metal2", x, pins[device]["e"].left + 0.1, yc, WIDE)

    # Grow via arrays off the 0.3 um resistor ends; Magic gives each Via1 about 9 ohm.
    def emitter_down(device, x, end):
        y = snap(end.bottom + 0.555)
        cell.via(1, x, y, rows=3, columns=3)
        cell.vwire("Metal2", x, y, yc, WIDE)

    def to_rail(end):
        cell.via(1, middle(end)[0], snap(end.top - 0.35), rows=2, columns=3)

    # tie diodes and link collectors to the next emitter
    strap("Q1")
    to_emitter(collector_aside("Q3"), "QD")
    strap("QD")
    to_emitter(collector_aside("QS"), "QK2")
    to_emitter(strap("QK2"), "QK1")
    strap("QK1")

    # join the base bars
    for first, second in (("Q1", "Q2"), ("QD", "QS")):
        base = pins[first]["b"]
        cell.hwire("Metal1", base.right - 0.1, pins[second]["b"].left + 0.1, middle(base)[1], base.height())

    # stack the core resistors, core ends on the right
    row_low, row_high = 1.58, 3.44
    x_core = 23.92
    r1 = resistor("R1", 7.31, x_core, row_high, 1)
    r2 = resistor("R2", 4.1, x_core, row_low, 1)
    x_next = x_core + 0.61 + 0.31 + 0.61
    ra = resistor("RA", 4.78, x_next + 4.78, row_high, 1)
    rb = resistor("RB", 16.19, x_next + 16.19, row_low, 1)
    cell.box("Metal1", r2[1].left, r2[1].bottom, rb[0].right, r1[1].top)

    # run base and sense from the left ends
    x_base, y_r1 = middle(r1[0])
    cell.vwire("Metal1", x_base, y_r1, pins["Q2"]["b"].top, 0.4)
    x_sense, y_r2 = middle(r2[0])
    y_sense, x_turn = 6.0, 25.0
    cell.via(1, x_sense, y_r2)
    cell.vwire("Metal2", x_sense, y_r2, y_sense + 0.2, 0.4)
    cell.hwire("Metal2", x_sense - 0.2, x_turn, y_sense, 0.4)
    cell.via(1, x_turn, y_sense)
    collector = pins["Q2"]["c"]
    cell.vwire("Metal1", x_turn, y_sense, collector.top, 0.4)
    cell.hwire("Metal1", collector.right - 0.1, x_turn + 0.2, middle(collector)[1], collector.height())
    base = pins["Q3"]["b"]
    cell.hwire("Metal1", x_turn - 0.2, base.left + 0.1, middle(base)[1], base.height())

    # stand the emitter resistors on VEE
    r3 = resistor("R3", 2.75, 10.2, 1.0)
    emitter_down("Q2", middle(r3[1])[0], r3[1])
    x_qs = middle(pins["QS"]["e"])[0]
    re = resistor("RE", 4.37, x_qs - 0.5, 1.0)
    emitter_down("QS", x_qs, re[1])
    for end in (r3[0], re[0]):
        to_rail(end)
    for device in ("Q1", "Q3"):
        cell.vwire("Metal2", middle(pins[device]["e"])[0], 0.6, yc, 1.4)
    y_rb = middle(rb[1])[1]
    x_rb = snap(rb[1].left + 0.35)
    cell.via(1, x_rb, y_rb, rows=3, columns=2)
    cell.vwire("Metal2", x_rb, 0.6, y_rb, 0.7)

    # Magic lumps the npn terminals at the label, so VBR sits where RS, RA and the shunt diode meet.
    x_vbr = on_pin_grid(middle(pins["QD"]["c"])[0])
    y_join = 13.2
    rs = resistor("RS", 3.24, snap(x_vbr - WIDE / 2), 17.2, 1)
    cell.via(1, snap(rs[0].right - 0.555), 18.0, rows=2, columns=3)
    cell.vwire("Metal1", x_vbr, pins["QD"]["c"].bottom, rs[1].top, WIDE)
    x_rise = snap(pins["QD"]["c"].left - 1.4)
    _, y_ra = middle(ra[1])
    cell.hwire("Metal1", ra[1].left, x_rise + 0.6, y_ra, 1.2)
    cell.vwire("Metal1", x_rise, y_ra - 0.6, y_join + WIDE / 2, 1.2)
    cell.hwire("Metal1", x_rise, x_vbr, y_join, WIDE)
    cell.pin("VBR", "Metal1", x_vbr - 0.24, y_join - WIDE / 2, x_vbr + 0.24, y_join + WIDE / 2, direction="OUTPUT")

    # hang the cascode load on VCAS
    collector = pins["QK1"]["c"]
    x_vcas = on_pin_grid(middle(collector)[0])
    rc = resistor("RC", 0.81, x_vcas - 0.5, 16.88)
    cell.vwire("Metal1", x_vcas, collector.bottom, rc[0].top, WIDE)
    cell.via(1, x_vcas, snap(rc[1].bottom + 0.35), rows=2, columns=3)
    cell.pin("VCAS", "Metal1", x_vcas - 0.24, collector.top, x_vcas + 0.24, collector.top + 0.8, direction="OUTPUT")

    substrate_ties(cell, [1.0, 20.0, 38.0, cell.width - 1.8])
    rails(cell)
    return cell


def latch_static_pair():
    """Two static latches abutted with their rails joined, as a divider places them."""
    latch = latch_static()
    cell = Cell.around(latch, "ph_ecl_latch_static_pair", 2 * latch.width)
    for index in range(2):
        cell.place(latch, index * latch.width, 0)
        for name, layer, (x1, y1, x2, y2), use, direction in latch.pins:
            if use == "SIGNAL":
                x = index * latch.width
                cell.label(f"{name}{index}", layer, x + x1, y1, x + x2, y2, direction=direction)
    rails(cell)
    return cell


CELLS = {
    "ph_ecl_latch_static": latch_static,
    "ph_ecl_tail_bias": tail_bias,
    "ph_ecl_latch_static_pair": latch_static_pair,
}
