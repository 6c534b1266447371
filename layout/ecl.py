# Current-mode cells on npn13G2

import math

from layout.draw import Cell, GRID, HEIGHT, LayoutError, MIN_PAD, PIN_PITCH, VIA_ENCLOSURE, VIA_SIZE, VIA_SPACE, on_pin_grid, pad_size, snap

RAIL = 1.2
MARGIN = 0.24
RPPD_SHEET = 260.0
RPPD_END = 35e-6
VT_27C = 0.02585
WIDE = 0.8
# units of 0.25 mA on SEL[0] to SEL[3]
SINK_WEIGHTS = [1, 2, 3, 6]
SINK_UNIT_MA = 0.25
MAX_EMITTER_MA = 3.5
# rppd width a unit, and the lengths that fit under the npn13G2
SINK_WIDTH = 0.5
SINK_LENGTHS = (1.0, 5.0)
# switch width a unit and the widest finger. A unit's switch and drain wiring at 1.08 V and 125 C: 115 ohm of switch
# as bench sink gave it at the slow corner, and 26 to 38 ohm a unit of extracted wiring from the resistor to the drains
SINK_SWITCH_W = 8.0
SINK_FINGER_W = 16.0
SWITCH_SLOW_OHM = 145.0
# emitter and base resistance of the npn13G2 (Nx = 2) seen at its emitter, 15 ohm from the sink currents at codes 3, 6
# and 12 at typ, and the 7 ohm of extracted wiring from the emitter plate to the resistors
SINK_EMITTER_OHM = 22.0
# each branch as (bit, code, bits already sized that are on with it), in sizing order
SINK_SIZING = [(2, 3, []), (3, 6, []), (0, 4, [2]), (1, 8, [3])]

# the sink's rows: the top of its switch taps, the gate join below the switches, the resistors' tops under the
# npn13G2, the emitter bus under the resistors and the drain bars over them, and the resistor columns. The drain bars
# are 0.4 um wide and their via pads wider, so they stand 0.24 um apart (M2.e).
SINK_TAP_TOP = 0.87
SINK_GATE_JOIN = 0.42
SINK_RESISTOR_TOP = 10.4
SINK_EMITTER_BUS = 5.2
SINK_DRAIN_BARS = [10.96, 11.6, 12.24, 12.88]
# where a block taps the sink's base bar from below, and the rows of Via1 into each switch's drains
SINK_BASE_TAP = (4.32, 12.9)
SINK_DRAIN_VIAS = 4
SINK_RESISTOR_LEFT, SINK_RESISTOR_GAP = 0.45, 0.82
# Via1 rows from each switch's tap up to the VEE rail
SINK_TAP_VIAS = (0.19, 0.6)
# contact columns of the nmos PCell
FINGER_PITCH, FIRST_COLUMN = 0.51, 0.15

# npn13G2 outline (pSD) around the emitter origin, and its growth per extra emitter
NPN_LEFT, NPN_RIGHT, NPN_BOTTOM, NPN_TOP = -3.35, 3.35, -3.33, 3.78
NPN_PITCH = 1.85
# the HLO latch's dummy base divider (the heights of its two resistors and RM1's offset from the dummies' edge),
# the top of its IL pin, and its tail and hold tracks over the row
HLO_DIVIDER_TOP, HLO_DIVIDER_BOTTOM, HLO_DIVIDER_HEAD = 13.3, 2.0, 4.58
HLO_IL_TOP = 15.0
HLO_HOLD_TRACK, HLO_TAIL_TRACK = 6.9, 4.2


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


def rails(cell, supply_x=None):
    """Supply rails over the whole width, their labels at supply_x or in the middle."""
    cell.pin("VEE", "Metal2", 0, 0, cell.width, RAIL, use="GROUND", direction="INOUT", text_x=supply_x)
    cell.pin("VCC", "Metal2", 0, HEIGHT - RAIL, cell.width, HEIGHT, use="POWER", direction="INOUT", text_x=supply_x)


class Latch:
    """Routing of a latch drawn as one row of npn13G2 with tracks above and input pins below."""

    def __init__(self, name, row, yc=9.0, extra=0.0):
        width = sum(npn_width(emitters) for _, emitters in row) + 2 * MARGIN + extra
        self.cell = Cell(name, on_pin_grid(width + 0.24))
        self.yc = yc
        place_row(self.cell, row, yc)
        self.pins = {device: terminals(self.cell, device) for device, _ in row}
        self.y_bus, self.t_low, self.t_high = yc + 4.4, yc + 5.5, yc + 6.6
        self.y_jog = (yc + NPN_BOTTOM - 0.7, yc + NPN_BOTTOM - 1.5)
        self.y_stack = 3.4

    def left(self, device, offset=0.6):
        return snap(self.pins[device]["c"].left + offset)

    def right(self, device, offset=0.6):
        return snap(self.pins[device]["c"].right - offset)

    @staticmethod
    def centre(box):
        return snap((box.left + box.right) / 2)

    def collector_up(self, device, top, x):
        bar = self.pins[device]["c"]
        self.cell.vwire("Metal1", x, bar.bottom, top, WIDE)
        return x

    def collector_to_track(self, device, track, x):
        self.collector_up(device, track, x)
        self.cell.via(1, x, track, rows=2, columns=2)
        return x

    def emitter_to_track(self, device, track, x=None):
        plate = self.pins[device]["e"]
        x = self.centre(plate) if x is None else x
        self.cell.via(2, x, self.yc, rows=3, columns=2)
        self.cell.vwire("Metal3", x, self.yc, track, WIDE)
        self.cell.via(2, x, track, rows=2, columns=2)
        return x

    def base_down(self, device, y, x):
        bar = self.pins[device]["b"]
        self.cell.vwire("Metal1", x, y, bar.top, 0.4)

    def join_bases(self, first, second):
        """The base bars of two neighbouring devices joined on Metal1 across their edge; returns the bars."""
        left_bar, right_bar = self.pins[first]["b"], self.pins[second]["b"]
        self.cell.hwire("Metal1", left_bar.right - 0.1, right_bar.left + 0.1, snap((left_bar.bottom + left_bar.top) / 2),
                        left_bar.height())
        return left_bar, right_bar

    def base_x(self, device):
        """First pin-grid x over a base bar, where its input comes down."""
        bar = self.pins[device]["b"]
        return round(math.ceil((bar.left + 0.3) / PIN_PITCH) * PIN_PITCH, 6)

    def track(self, xs, track):
        self.cell.hwire("Metal2", min(xs) - 0.4, max(xs) + 0.4, track, WIDE)

    def core(self, load):
        """Loads, output buses and the cross-coupled latch pair over QR1 QL1 QL2 QR2."""
        cell, pins, centre = self.cell, self.pins, self.centre

        # loads on the Metal1 output buses
        for device, first, second in (("RL1", "QR1", "QL1"), ("RL2", "QL2", "QR2")):
            x = snap((centre(pins[first]["c"]) + centre(pins[second]["c"])) / 2)
            cell.device(device, "rppd", {"w": "3u", "l": f"{load}u", "b": "0"}, x - 1.5, 16.88)
        ends = {device: sorted(_pin_boxes(cell, device, "Metal1.pin"), key=lambda box: box.bottom) for device in ("RL1", "RL2")}
        buses = {}
        for output, device, first, second in (("Q_N", "RL1", "QR1", "QL1"), ("Q", "RL2", "QL2", "QR2")):
            xs = [self.collector_up(first, self.y_bus + 0.4, centre(pins[first]["c"])),
                  self.collector_up(second, self.y_bus + 0.4, centre(pins[second]["c"]))]
            bottom, top = ends[device]
            x = centre(bottom)
            cell.vwire("Metal1", x, self.y_bus, bottom.top, WIDE)
            cell.via(1, x, snap((top.bottom + top.top) / 2), columns=6)
            buses[output] = xs

        # cross-coupled bases and outputs
        cross = {"Q_N": snap(centre(pins["QL1"]["e"]) + 1.7), "Q": snap(centre(pins["QL2"]["e"]) + 1.7)}
        for (output, device), y in zip((("Q", "QL1"), ("Q_N", "QL2")), self.y_jog):
            x = cross[output]
            cell.stack(x, self.y_bus, 1, 3)
            cell.vwire("Metal3", x, y, self.y_bus, 0.4)
            cell.via(2, x, y)
            base = centre(pins[device]["b"])
            self.base_down(device, y, base)
            cell.via(1, base, y)
            cell.hwire("Metal2", base, x, y, 0.4)
            buses[output].append(x)
        for output, xs in buses.items():
            cell.hwire("Metal1", min(xs) - 0.4, max(xs) + 0.4, self.y_bus, WIDE)
        # Magic lumps the npn terminals at the port, so the output label sits where the load meets the bus.
        for output, device in (("Q_N", "RL1"), ("Q", "RL2")):
            x = on_pin_grid(centre(ends[device][0]))
            cell.pin(output, "Metal1", x - 0.24, self.y_bus - WIDE / 2, x + 0.24, self.y_bus + WIDE / 2, direction="OUTPUT")

    def tail(self, device, length):
        """The tail's emitter straight down to its resistor on VEE."""
        cell = self.cell
        x_emit = self.right(device, 0.9)
        cell.device("RE", "rppd", {"w": "2u", "l": f"{length}u", "b": "0"}, x_emit - 1.0, 1.0)
        bottom, top = sorted(_pin_boxes(cell, "RE", "Metal1.pin"), key=lambda box: box.bottom)
        y_top = snap((top.bottom + top.top) / 2)
        cell.box("Metal1", top.left, top.bottom, top.right, top.top + 0.45)
        cell.vwire("Metal2", x_emit, y_top - 0.2, self.pins[device]["e"].top, 1.4)
        cell.via(1, x_emit, y_top + 0.2, rows=2, columns=4)
        cell.via(1, x_emit, snap((bottom.bottom + bottom.top) / 2), columns=4)

    def inputs(self, pins):
        """Metal3 input pins under the bases, from pin name to device; returns their x."""
        found = {}
        for pin, device in pins:
            x = self.base_x(device)
            self.base_down(device, self.y_stack, x)
            self.cell.stack(x, self.y_stack, 1, 3)
            self.cell.pin(pin, "Metal3", x - 0.24, 2.0, x + 0.24, self.y_stack + 0.3)
            found[pin] = x
        return found


def tail_resistor(current_ma):
    """Emitter resistor length of a tail, with 0.6 V plus the VBE deficit against 1.5 mA a side."""
    deficit = VT_27C * math.log(1.5 / (current_ma / 2))
    return rppd_length((0.6 + deficit) / (current_ma * 1e-3), 2.0)


def latch_static(current_ma=3.0):
    """Series-gated D latch: read and latch pairs on a clock pair, one tail."""
    if not 0.3 <= current_ma <= 3.0:
        raise LayoutError(f"tail current {current_ma} mA is outside 0.3 to 3.0 mA")
    name = "ph_ecl_latch_static" + ("" if current_ma == 3.0 else "_i" + f"{current_ma:g}".replace(".", "p"))

    # Collectors that share a load sit side by side, so each output is one Metal1 bus with no via.
    row = [("QR1", 1), ("QL1", 1), ("QL2", 1), ("QR2", 1), ("QC1", 2), ("QT", 2), ("QC2", 2)]
    latch = Latch(name, row)
    cell, left, right = latch.cell, latch.left, latch.right
    latch.core(rppd_length(0.3 / (current_ma * 1e-3), 3.0))

    # read, tail and hold nodes
    read = [latch.emitter_to_track("QR1", latch.t_low), latch.emitter_to_track("QR2", latch.t_low),
            latch.collector_to_track("QC1", latch.t_low, left("QC1"))]
    tail = [latch.emitter_to_track("QC1", latch.t_low, right("QC1")),
            latch.collector_to_track("QT", latch.t_low, latch.centre(latch.pins["QT"]["c"])),
            latch.emitter_to_track("QC2", latch.t_low, right("QC2"))]
    hold = [latch.emitter_to_track("QL1", latch.t_high), latch.emitter_to_track("QL2", latch.t_high),
            latch.collector_to_track("QC2", latch.t_high, left("QC2"))]
    for xs, track in ((read, latch.t_low), (tail, latch.t_low), (hold, latch.t_high)):
        latch.track(xs, track)

    latch.tail("QT", tail_resistor(current_ma))
    latch.inputs([("D", "QR1"), ("D_N", "QR2"), ("CLK", "QC1"), ("CLK_N", "QC2"), ("VBR", "QT")])
    substrate_ties(cell, [1.0, cell.width - 1.8])
    rails(cell)
    return cell


def latch_hlo():
    """HLO D latch: the read and latch pairs as in the static latch, then the tail and both clock pairs."""
    # The data pins sit at one edge as in the static latch, so a divider joins them as briefly. The clock
    # pairs stand side by side with each clock's two bases on neighbouring devices, and IL leaves the latch
    # clock pair past QC2 and the dummies only, on its way to the sink.
    row = [("QR1", 1), ("QL1", 1), ("QL2", 1), ("QR2", 1), ("QT", 2), ("QC1", 2), ("QC4", 1), ("QC3", 1), ("QC2", 2),
           ("QD2", 1), ("QD1", 2)]
    latch = Latch("ph_ecl_latch_hlo", row)
    cell, pins, left, right, centre = latch.cell, latch.pins, latch.left, latch.right, latch.centre
    # The tail and hold tracks sit further from the read track than in the static latch, because their
    # runs beside it are longer here.
    t_low, t_high, t_tail = latch.t_low, latch.yc + HLO_HOLD_TRACK, latch.yc + HLO_TAIL_TRACK
    # Size the loads to 100 ohm as extracted, because the head estimate gives 97 ohm at 0.89 um.
    latch.core(0.92)

    # read and idle nodes on the lower track
    read = [latch.emitter_to_track("QR1", t_low), latch.emitter_to_track("QR2", t_low),
            latch.collector_to_track("QC1", t_low, left("QC1"))]
    idle = [latch.collector_to_track("QC4", t_low, left("QC4")), latch.emitter_to_track("QD2", t_low)]

    # hold and spill nodes on the upper track
    hold = [latch.emitter_to_track("QL1", t_high), latch.emitter_to_track("QL2", t_high),
            latch.collector_to_track("QC3", t_high, left("QC3"))]
    spill = [latch.collector_to_track("QC2", t_high, left("QC2")), latch.emitter_to_track("QD1", t_high)]

    # tail node under both, beside the output buses
    tail = [latch.collector_to_track("QT", t_tail, centre(pins["QT"]["c"])),
            latch.emitter_to_track("QC1", t_tail, right("QC1")), latch.emitter_to_track("QC2", t_tail, right("QC2"))]
    for xs, track in ((read, t_low), (idle, t_low), (hold, t_high), (spill, t_high), (tail, t_tail)):
        latch.track(xs, track)

    # dummy collectors up to VCC
    for device in ("QD1", "QD2"):
        x = latch.collector_up(device, 18.3, right(device))
        cell.via(1, x, 18.3, rows=2, columns=2)

    latch.tail("QT", tail_resistor(3.0))
    latch.inputs([("D", "QR1"), ("D_N", "QR2"), ("VBR", "QT")])

    # Each clock joins its two base bars straight across the devices' edge on Metal1, and is pinned there,
    # so that a clock brings no wire down to the input row.
    for pin, first, second in (("CLK", "QC1", "QC4"), ("CLK_N", "QC3", "QC2")):
        left_bar, right_bar = latch.join_bases(first, second)
        x = on_pin_grid((left_bar.right + right_bar.left) / 2)
        cell.pin(pin, "Metal1", x - 0.24, left_bar.bottom, x + 0.24, left_bar.top)

    # latch current node across the two emitter plates, and up to its pin over the tracks
    x_current = [centre(pins[device]["e"]) for device in ("QC4", "QC3")]
    cell.hwire("Metal2", *x_current, latch.yc, WIDE)
    cell.via(2, x_current[1], latch.yc, rows=3, columns=2)
    x_pin = on_pin_grid(x_current[1])
    cell.vwire("Metal3", x_current[1], latch.yc, HLO_IL_TOP - 1.0, WIDE)
    cell.vwire("Metal3", x_pin, latch.yc, HLO_IL_TOP, 0.48)
    cell.pin("IL", "Metal3", x_pin - 0.24, HLO_IL_TOP - 1.0, x_pin + 0.24, HLO_IL_TOP)

    # Bias both dummy bases about 0.15 V below VCC from a divider laid flat over and under them: RM1 above QD1
    # from its collector, RM2 below QC2 and QD2 to VEE, and the middle node on a Metal1 column between the dummies.
    latch.join_bases("QD2", "QD1")
    x_mid = snap(cell.device_box("QD1", "pSD").left)
    cell.device("RM1", "rppd", {"w": "1u", "l": "4.3u", "b": "0"}, snap(x_mid + HLO_DIVIDER_HEAD), HLO_DIVIDER_TOP, 1)
    cell.device("RM2", "rhigh", {"w": "0.5u", "l": "8u", "b": "0"}, snap(x_mid - 0.28), HLO_DIVIDER_BOTTOM, 1)
    upper = sorted(_pin_boxes(cell, "RM1", "Metal1.pin"), key=lambda box: box.left)
    lower = sorted(_pin_boxes(cell, "RM2", "Metal1.pin"), key=lambda box: box.left)
    cell.vwire("Metal1", x_mid, snap((lower[1].bottom + lower[1].top) / 2), snap((upper[0].bottom + upper[0].top) / 2), 0.3)
    collector = right("QD1")
    cell.hwire("Metal1", upper[1].left, collector, snap((upper[1].bottom + upper[1].top) / 2), upper[1].height())
    x_vee = snap((lower[0].left + lower[0].right) / 2)
    y_vee = snap((lower[0].bottom + lower[0].top) / 2)
    cell.via(1, x_vee, y_vee)
    cell.vwire("Metal2", x_vee, 0.6, y_vee, 0.4)
    edge = cell.device_box("QD1", "pSD").right

    substrate_ties(cell, [1.0, 19.0, 40.0, 55.0, 69.0, edge - 2.0])
    # Label the supplies between the loads. A cell-level run feeds each supply at its label, and from the
    # middle of the cell 34 um of rail took 5 mV off the output's high level at the slow corner, which a
    # divider's straps, with a stack every 4 um, do not.
    loads = [cell.device_box(device, "pSD") for device in ("RL1", "RL2")]
    rails(cell, supply_x=snap((loads[0].left + loads[1].right) / 2))
    return cell


def sink_lengths(current_ma):
    """rppd length of each branch's resistor, sized for the emitter voltage at the code that first switches the branch on.

    The emitter falls as the total current grows, by the VBE step and the device's own emitter resistance, so code 12,
    where every branch is on, comes out short. Every branch is then raised by half that shortfall."""
    unit = current_ma * 1e-3
    nominal = 6 * unit
    drop = 0.6 + VT_27C * math.log(1.5e-3 / (nominal / 2))

    def emitter(current):
        return drop + VT_27C * math.log(nominal / current) + SINK_EMITTER_OHM * (nominal - current)

    def conductances(scale):
        found = {}
        for bit, code, with_bits in SINK_SIZING:
            current = scale * code * unit
            found[bit] = current / emitter(current) - sum(found[other] for other in with_bits)
        return [found[bit] for bit in range(len(SINK_WEIGHTS))]

    def shortfall(scale):
        full = sum(SINK_WEIGHTS) * unit
        total, current = sum(conductances(scale)), full
        for _ in range(50):
            current = emitter(current) * total
        return 1 - current / full

    low, high = 1.0, 1.2
    for _ in range(40):
        scale = (low + high) / 2
        low, high = (scale, high) if scale - 1 < shortfall(scale) else (low, scale)
    lengths = []
    for weight, conductance in zip(SINK_WEIGHTS, conductances((low + high) / 2)):
        if conductance <= 0:
            raise LayoutError(f"a {current_ma} mA unit leaves a branch of the sink with no conductance")
        lengths.append(rppd_length(1 / conductance - SWITCH_SLOW_OHM / weight, SINK_WIDTH * weight))
    return lengths


def via_columns(width):
    """Via cuts that fit side by side, with their enclosure, on a metal strip of the given width."""
    return max(1, int((width - 2 * VIA_ENCLOSURE + VIA_SPACE) / (VIA_SIZE + VIA_SPACE)))


def sink_pad_clear(x0, width, y_top, base):
    """Whether a pad over a resistor reaching y_top keeps its spacing to the base bar and to a block's base tap."""
    under_tap = abs(x0 + width / 2 - SINK_BASE_TAP[0]) < width / 2 + MIN_PAD / 2 + 0.21
    under_bar = x0 < base.right and x0 + width > base.left
    return not under_tap and not (under_bar and y_top > base.bottom - 0.21)


def sink_fingers(width, finger_w):
    """Finger count and finger width of a switch of the given width whose fingers are at most finger_w wide."""
    if finger_w <= 0:
        raise LayoutError(f"a switch finger of {finger_w:g} um")
    count = math.ceil(width / finger_w - 1e-9)
    finger = width / count
    if abs(finger - snap(finger)) > 1e-9:
        raise LayoutError(f"a {width:g} um switch in {count} fingers gives {finger:g} um fingers, off the {GRID} um grid")
    return count, finger


def latch_sink(current_ma=SINK_UNIT_MA, layout=None, finger_w=SINK_FINGER_W):
    """Latch current from one npn13G2 (Nx = 2) whose emitter feeds four switched rppd branches of 1, 2, 3 and 6 units."""
    units = sum(SINK_WEIGHTS)
    if not 0 < current_ma * units <= 2 * MAX_EMITTER_MA:
        raise LayoutError(f"a {current_ma} mA unit puts {current_ma * units:g} mA at code {units} through two emitters, "
                          f"outside 0 to {2 * MAX_EMITTER_MA} mA")
    lengths = sink_lengths(current_ma)
    if not all(SINK_LENGTHS[0] <= length <= SINK_LENGTHS[1] for length in lengths):
        raise LayoutError(f"a {current_ma} mA unit needs rppd lengths of {', '.join(f'{length:g}' for length in lengths)} um, "
                          f"outside {SINK_LENGTHS[0]} to {SINK_LENGTHS[1]} um")
    switches = [sink_fingers(SINK_SWITCH_W * weight, finger_w) for weight in SINK_WEIGHTS]
    # The channel starts above the tap, the poly space to it (0.07 um) and the gate join, which overlaps by 0.18 um.
    y_switch = snap(SINK_TAP_TOP + 0.07 + SINK_GATE_JOIN + 0.18)
    tallest = max(finger for _, finger in switches)
    if y_switch + tallest > HEIGHT - RAIL:
        raise LayoutError(f"a {tallest:g} um switch finger reaches {y_switch + tallest:g} um, above the VCC strip at "
                          f"{HEIGHT - RAIL:g} um of the {HEIGHT:.2f} um cell")
    name = "ph_ecl_latch_sink" + ("" if current_ma == SINK_UNIT_MA else "_i" + f"{current_ma:g}".replace(".", "p"))

    # set the resistors under the npn13G2, and the switches beside it
    x_device = snap(MARGIN - NPN_LEFT)
    widths = [SINK_WIDTH * weight for weight in SINK_WEIGHTS]
    x_resistors, x = [], SINK_RESISTOR_LEFT
    for width in widths:
        x_resistors.append(x)
        x = snap(x + width + SINK_RESISTOR_GAP)
    x_branch, starts = snap(max(x_device + NPN_RIGHT + NPN_PITCH, x - SINK_RESISTOR_GAP + 0.2) + 1.3), []
    for count, _ in switches:
        starts.append(x_branch)
        x_branch = snap(x_branch + FINGER_PITCH * count + 0.3 + 1.6)
    cell = Cell(name, on_pin_grid(x_branch - 1.3), layout=layout)

    yc = HEIGHT - NPN_TOP - 0.4
    cell.device("Q0", "npn13G2", {"Nx": 2}, x_device, yc)
    pins = terminals(cell, "Q0")

    # Each resistor's drain end is at the top, where its drain bar on Metal2 runs over the switches.
    # The bars keep clear of the base tap that a block makes at SINK_BASE_TAP.
    y_select = [1.9 + 0.8 * bit for bit in range(len(SINK_WEIGHTS))]
    drains = []
    for bit, (width, x0, length) in enumerate(zip(widths, x_resistors, lengths)):
        device = f"R{bit}"
        cell.device(device, "rppd", {"w": f"{width:g}u", "l": f"{length}u", "b": "0"}, x0, snap(SINK_RESISTOR_TOP - length))
        bottom, top = sorted(_pin_boxes(cell, device, "Metal1.pin"), key=lambda box: box.bottom)
        x_middle = snap(x0 + width / 2)
        columns = via_columns(top.width())
        # The bars rise from left to right, so no other bar passes over a resistor above its own bar.
        y_bar = SINK_DRAIN_BARS[bit]
        rows = 2 if sink_pad_clear(x0, width, y_bar - 0.2 + pad_size(2), pins["b"]) else 1
        y_pad = snap(y_bar - 0.2 + pad_size(rows) / 2)
        cell.vwire("Metal1", x_middle, snap((top.bottom + top.top) / 2), y_pad, top.width())
        cell.via(1, x_middle, y_pad, rows=rows, columns=columns)
        drains.append((x_middle, y_bar))

        # emitter end down to the emitter bus
        cell.vwire("Metal1", x_middle, SINK_EMITTER_BUS, snap((bottom.bottom + bottom.top) / 2), bottom.width())
        cell.via(1, x_middle, SINK_EMITTER_BUS, rows=2, columns=columns)
    cell.hwire("Metal2", x_resistors[0], x_resistors[-1] + widths[-1], SINK_EMITTER_BUS, WIDE)

    # emitter bus up to the plate on Metal3
    plate = pins["e"]
    x_riser = snap(plate.right - 0.5)
    cell.via(2, x_riser, SINK_EMITTER_BUS, rows=2, columns=2)
    y_plate = snap((plate.bottom + plate.top) / 2)
    cell.vwire("Metal3", x_riser, SINK_EMITTER_BUS, y_plate, WIDE)
    cell.via(2, x_riser, y_plate, rows=2, columns=2)

    for bit, ((count, finger), x0, (x_drain, y_bar)) in enumerate(zip(switches, starts, drains)):
        columns = [snap(x0 + FIRST_COLUMN + FINGER_PITCH * column) for column in range(count + 1)]

        # The nmos PCell has no gate contact, so the fingers are joined below the channel and contacted at the left end.
        cell.device(f"M{bit}", "nmos", {"w": f"{SINK_SWITCH_W * SINK_WEIGHTS[bit]:g}u", "l": "0.13u", "ng": count}, x0, y_switch)
        join_top = snap(y_switch - 0.18)
        cell.box("GatPoly", x0 - 0.68, join_top - SINK_GATE_JOIN, snap(columns[-1] - 0.19), join_top)
        x_gate = snap(x0 - 0.5)
        y_contact = snap(join_top - SINK_GATE_JOIN / 2)
        cell.box("Cont", x_gate - 0.08, y_contact - 0.08, x_gate + 0.08, y_contact + 0.08)
        cell.vwire("Metal1", x_gate, y_contact - 0.15, y_select[bit], 0.3)
        cell.via(1, x_gate, y_select[bit])
        cell.hwire("Metal2", MARGIN, x_gate + 0.2, y_select[bit], 0.4)
        cell.pin(f"SEL[{bit}]", "Metal2", MARGIN, y_select[bit] - 0.2, MARGIN + 0.48, y_select[bit] + 0.2)

        # Tie the switch's body under its sources, so that every finger has a substrate tie at its foot.
        cell.device(f"tap{bit}", "ptap1", {"w": f"{snap(columns[-1] - columns[0] + 0.3):g}u", "l": "0.78u"},
                    columns[0] - 0.15, SINK_TAP_TOP - 0.78)

        # sources down to the tap and VEE, drains up to the drain bar
        for x_source in columns[0::2]:
            cell.vwire("Metal1", x_source, RAIL / 2 - 0.2, y_switch + finger, 0.3)
        cell.box("Metal1", columns[0] - 0.15, SINK_TAP_VIAS[0] - 0.1, columns[-1] + 0.15, SINK_TAP_VIAS[1] + VIA_SIZE + 0.1)
        for x_column in columns:
            cell.box("Via1", x_column - VIA_SIZE / 2, SINK_TAP_VIAS[0], x_column + VIA_SIZE / 2, SINK_TAP_VIAS[0] + VIA_SIZE)
            cell.box("Via1", x_column - VIA_SIZE / 2, SINK_TAP_VIAS[1], x_column + VIA_SIZE / 2, SINK_TAP_VIAS[1] + VIA_SIZE)
        # No other bar passes over a switch below its own bar, so the drain vias hang below it.
        y_top = snap(y_bar + 0.2)
        for x_column in columns[1::2]:
            cell.vwire("Metal1", x_column, y_switch, max(y_switch + finger, y_top), 0.3)
            for row in range(SINK_DRAIN_VIAS):
                y_via = snap(y_top - VIA_ENCLOSURE - VIA_SIZE - row * (VIA_SIZE + VIA_SPACE))
                cell.box("Via1", x_column - VIA_SIZE / 2, y_via, x_column + VIA_SIZE / 2, y_via + VIA_SIZE)
        x_last = columns[-1 if count % 2 else -2]
        cell.hwire("Metal2", x_drain - 0.2, x_last + 0.2, y_bar, 0.4)
        cell.box("Metal2", columns[1] - 0.2, snap(y_top - pad_size(SINK_DRAIN_VIAS)), x_last + 0.2, y_top)

    # ports on the collector and base bars
    for port, bar, direction in (("IL", pins["c"], "INOUT"), ("VBR", pins["b"], "INPUT")):
        x = on_pin_grid(Latch.centre(bar))
        cell.label(port, "Metal1", x - 0.24, bar.bottom, x + 0.24, bar.top, direction=direction)

    substrate_ties(cell, [1.0, 4.0, 7.0])
    cell.pin("VEE", "Metal2", 0, 0, cell.width, RAIL, use="GROUND", direction="INOUT")

    # The top strip is left unconnected and unlabelled, so the VCC rail of the cells abutted on either side runs through.
    cell.box("Metal2", 0, cell.height - RAIL, cell.width, cell.height)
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


# Clock buffer rows, the gap between them and the tracks that run through it
ROW_LOW, ROW_HIGH = 4.6, 14.9
GAP_RESISTORS = 9.93
TRACK_F, TRACK_F_N, TRACK_VCAS = 11.5, 12.9, 17.2
STACK_INPUT, STACK_VBR = 2.35, 1.7
STAGE = 2 * npn_width(6) + npn_width(2)
FOLLOWER_LOAD = 4.08


def _mirror_box(centre, box):
    x1, y1, x2, y2 = box
    return (snap(2 * centre - x2), y1, snap(2 * centre - x1), y2)


def _gain_stage(cell, x0, names, load, emitter, emitters=6):
    """One cascoded pair with its followers, inputs and tail below, the right side drawn as the left mirrored."""
    centre = snap(x0 + STAGE / 2)

    def mirror(x):
        return snap(2 * centre - x)

    # place the bottom row, centred under the top row
    x_row = snap(x0 + (STAGE - 2 * npn_width(emitters) - npn_width(2)) / 2)
    cell.device(names["left"]["input"], "npn13G2", {"Nx": emitters}, snap(x_row - NPN_LEFT), ROW_LOW)
    cell.device(names["tail"], "npn13G2", {"Nx": 2}, snap(x_row + npn_width(emitters) - NPN_LEFT), ROW_LOW)
    cell.device(names["right"]["input"], "npn13G2", {"Nx": emitters},
                snap(x_row + npn_width(emitters) + npn_width(2) - NPN_LEFT), ROW_LOW)

    # The rppd EXTBlock reaches 0.02 um past its pSD, so the load columns stand 0.33 um clear of the npn rings (EXTB.c).
    load_left = snap(x0 + npn_width(2) + 0.33)
    follower_left = snap(load_left + 3.36 + 0.33)
    follower_origin = snap(follower_left - NPN_LEFT)
    placed = {"left": (snap(x0 - NPN_LEFT), snap(load_left + 0.18), follower_origin),
              "right": (snap(mirror(x0 + npn_width(2)) - NPN_LEFT), snap(mirror(load_left + 3.36) + 0.18),
                        mirror(follower_origin))}
    # set the loads so that their far ends sit under the VCC rail
    y_load = snap(17.62 - load)
    for side, (cascode, resistor, follower) in placed.items():
        cell.device(names[side]["cascode"], "npn13G2", {"Nx": 2}, cascode, ROW_HIGH)
        cell.device(names[side]["load"], "rppd", {"w": "3u", "l": f"{load}u", "b": "0"}, resistor, y_load)
        cell.device(names[side]["follower"], "npn13G2", {"Nx": 1}, follower, ROW_HIGH)

    pins = {device: terminals(cell, device) for side in ("left", "right")
            for device in (names[side]["input"], names[side]["cascode"], names[side]["follower"])}
    pins[names["tail"]] = terminals(cell, names["tail"])
    result = {"centre": centre, "follower": {}, "vcas": []}

    for side in ("left", "right"):
        devices = names[side]

        def box(layer, x1, y1, x2, y2):
            if side == "right":
                x1, y1, x2, y2 = _mirror_box(centre, (x1, y1, x2, y2))
            cell.box(layer, x1, y1, x2, y2)

        def at(x):
            return x if side == "left" else mirror(x)

        cascode = pins[devices["cascode"]]
        follower = pins[devices["follower"]]
        follower_x = Latch.centre(follower["e"])

        # strap the input collector up to the cascode emitter, with a jog where the pair is narrower than its cascodes
        x_strap = Latch.centre(cascode["e"])
        collector = pins[devices["input"]]["c"]
        x_via = min(max(x_strap, snap(collector.left + 0.6)), snap(collector.right - 0.6))
        cell.via(1, x_via, ROW_LOW + 1.24, columns=3)
        cell.vwire("Metal2", x_strap, ROW_LOW + 1.04, ROW_HIGH, 1.6)
        if x_via != x_strap:
            cell.hwire("Metal2", x_strap, x_via, ROW_LOW + 1.84, 1.6)

        # join cascode collector, load and follower base beside the cascode
        reference = pins[names["left"]["cascode"]]
        bar_end = reference["c"].right
        x_turn = snap(bar_end + 0.95)
        bottom, top = sorted(_pin_boxes(cell, devices["load"], "Metal1.pin"), key=lambda b: b.bottom)
        y_head = snap((bottom.bottom + bottom.top) / 2)
        base = pins[names["left"]["follower"]]["b"]
        y_low, y_high = snap(base.bottom - 0.08), snap(base.top + 0.08)
        box("Metal1", bar_end - 0.1, reference["c"].bottom, x_turn + 0.3, reference["c"].top)
        box("Metal1", x_turn - 0.3, y_low, x_turn + 0.3, reference["c"].top)
        box("Metal1", x_turn, y_head - 0.15, snap(x_turn + 2.3), y_head + 0.15)
        box("Metal1", x_turn, y_low, base.left + 0.1, y_high)

        # tie the load and the follower collector to VCC
        cell.via(1, Latch.centre(top), snap((top.bottom + top.top) / 2), columns=6)
        x_collector = Latch.centre(follower["c"])
        cell.vwire("Metal1", x_collector, follower["c"].bottom, 18.3, WIDE)
        cell.via(1, x_collector, 18.3, rows=2, columns=2)

        # take the cascode base up to the VCAS track under VCC, on the side away from the load
        bar = reference["b"]
        box("Metal1", x0 + 1.3, bar.bottom, bar.left + 0.1, bar.top)
        box("Metal1", x0 + 1.3, bar.bottom, x0 + 1.7, TRACK_VCAS + 0.2)
        cell.stack(at(snap(x0 + 1.5)), TRACK_VCAS, 1, 3)
        result["vcas"].append(at(snap(x0 + 1.5)))

        # hang the follower sink in the gap under its emitter
        x_follower = on_pin_grid(follower_x)
        rotation = 1 if side == "left" else 3
        offset = -0.28 if side == "left" else 0.28
        cell.device(devices["sink"], "rppd", {"w": "1u", "l": f"{FOLLOWER_LOAD}u", "b": "0"},
                    snap(x_follower + offset), snap(GAP_RESISTORS + (-0.5 if side == "left" else 0.5)), rotation)
        near, far = sorted(_pin_boxes(cell, devices["sink"], "Metal1.pin"), key=lambda b: abs(Latch.centre(b) - x_follower))
        _head(cell, devices["sink"], near, 2, 2)
        cell.vwire("Metal2", x_follower, GAP_RESISTORS - 0.4, follower["e"].top - 0.1, 0.6)
        _to_vee(cell, devices["sink"], far, 2)
        result["follower"][side] = x_follower

    # join both emitters over the tail collector
    left, tail, right = pins[names["left"]["input"]], pins[names["tail"]], pins[names["right"]["input"]]
    # The band is made wide, because its resistance degenerates the pair, and so it is kept 0.24 um clear of the
    # tail emitter plate (M2.e).
    y_band = snap(ROW_LOW + 1.24)
    band_bottom, band_top = snap(tail["e"].top + 0.24), snap(y_band + 0.46)
    cell.via(1, Latch.centre(tail["c"]), y_band, columns=4)
    cell.box("Metal2", snap(left["e"].right - 0.8), band_bottom, snap(right["e"].left + 0.8), band_top)
    cell.box("Metal2", snap(left["e"].right - 0.8), left["e"].top - 0.2, left["e"].right, band_top)
    cell.box("Metal2", right["e"].left, right["e"].top - 0.2, snap(right["e"].left + 0.8), band_top)

    # stand the tail resistor in the gap above the tail, its tail end over the right of the tail emitter
    x_emitter = snap(Latch.centre(tail["e"]) + 1.1)
    cell.device(names["emitter"], "rppd", {"w": "2u", "l": f"{emitter}u", "b": "0"},
                snap(x_emitter - 0.28), snap(GAP_RESISTORS - 1.0), 1)
    ground, tail_end = sorted(_pin_boxes(cell, names["emitter"], "Metal1.pin"), key=lambda b: b.left)
    cell.via(2, x_emitter, ROW_LOW, rows=3, columns=3)
    x_head, _ = _head(cell, names["emitter"], tail_end, 4, 3)
    cell.box("Metal3", x_emitter - 0.4, ROW_LOW, x_head + 0.35, GAP_RESISTORS)
    _to_vee(cell, names["emitter"], ground, 4)

    # bring the tail base down to the VBR bus
    x_vbr = on_pin_grid(tail["b"].right - 0.6)
    cell.vwire("Metal1", x_vbr, STACK_VBR - 0.2, tail["b"].top, 0.4)
    cell.stack(x_vbr, STACK_VBR, 1, 3)
    result["vbr"] = x_vbr
    result["bases"] = {"left": left["b"], "right": right["b"]}
    return result


# Magic gives each via about 9 ohm, so a resistor end in the gap is grown outwards to take two columns of them.
def _head(cell, device, end, rows, highest):
    """Vias from a resistor end in the gap up to Metal(highest); returns their centre."""
    body = cell.device_box(device, "GatPoly")
    if Latch.centre(end) > Latch.centre(body):
        x1, x2 = end.left, snap(end.right + 0.45)
    else:
        x1, x2 = snap(end.left - 0.45), end.right
    cell.box("Metal1", x1, end.bottom, x2, end.top)
    x, y = snap((x1 + x2) / 2), snap((end.bottom + end.top) / 2)
    cell.stack(x, y, 1, highest, rows=rows, columns=2)
    return x, y


def _to_vee(cell, device, end, rows):
    """A resistor end in the gap down to the VEE rail on Metal3."""
    x, y = _head(cell, device, end, rows, 3)
    cell.vwire("Metal3", x, 0.6, y, 1.2)
    cell.via(2, x, 0.6, rows=2, columns=3)


def _base_input(cell, bar, x):
    """An input pair base down to a Metal3 stack under the bottom row."""
    cell.vwire("Metal1", x, STACK_INPUT - 0.2, bar.top, 0.4)
    cell.stack(x, STACK_INPUT, 1, 3)


def clock_buffer(layout=None):
    """Two cascoded gain stages with emitter followers, 3 mA into 133 ohm and then 3 mA into 100 ohm."""
    cell = Cell("ph_ecl_clock_buffer", on_pin_grid(2 * STAGE + 2 * MARGIN + 0.24), layout=layout)
    first = _gain_stage(cell, MARGIN, {
        "left": {"input": "Q2", "cascode": "Q4", "load": "RL2", "follower": "QF1", "sink": "RF1"},
        "right": {"input": "Q1", "cascode": "Q3", "load": "RL1", "follower": "QF2", "sink": "RF2"},
        "tail": "QT1", "emitter": "RE1"}, rppd_length(0.4 / 3e-3, 3.0), tail_resistor(3.0), emitters=4)
    second = _gain_stage(cell, snap(MARGIN + STAGE), {
        "left": {"input": "Q5", "cascode": "Q7", "load": "RL3", "follower": "QF4", "sink": "RF4"},
        "right": {"input": "Q6", "cascode": "Q8", "load": "RL4", "follower": "QF3", "sink": "RF3"},
        "tail": "QT2", "emitter": "RE2"}, rppd_length(0.3 / 3e-3, 3.0), tail_resistor(3.0))

    # bring the inputs down to pins under the first pair
    for pin, side, x in (("VREF", "left", first["bases"]["left"].left + 0.5),
                         ("A", "right", first["bases"]["right"].right - 0.5)):
        x = on_pin_grid(x)
        _base_input(cell, first["bases"][side], x)
        cell.pin(pin, "Metal3", x - 0.24, 1.45, x + 0.24, 2.65)

    # The F1 and F1_N routes are the same shape moved along, and F1 runs on past its own follower to match F1_N's length.
    taps = {"left": snap(second["bases"]["left"].right - 0.45), "right": snap(second["bases"]["right"].left + 0.45)}
    runs = {side: taps[side] - first["follower"][side] for side in taps}
    start = snap(first["follower"]["left"] - (runs["right"] - runs["left"]) - (TRACK_F_N - TRACK_F))
    for side, track, x_start in (("left", TRACK_F, start), ("right", TRACK_F_N, first["follower"]["right"])):
        x_follower, x_tap = first["follower"][side], taps[side]
        cell.via(2, x_follower, track)
        cell.hwire("Metal3", x_start - 0.2, x_tap + 0.2, track, 0.4)
        cell.vwire("Metal3", x_tap, STACK_INPUT, track, 0.4)
        _base_input(cell, second["bases"][side], x_tap)

    # pin the clock outputs on the follower emitters
    for pin, side in (("CLK_N", "left"), ("CLK", "right")):
        x = second["follower"][side]
        cell.via(2, x, 10.7, rows=2)
        cell.pin(pin, "Metal3", x - 0.24, 10.3, x + 0.24, 11.1, direction="OUTPUT")

    # run the VCAS and VBR buses
    xs = first["vcas"] + second["vcas"]
    cell.hwire("Metal3", min(xs) - 0.2, max(xs) + 0.2, TRACK_VCAS, 0.4)
    x_vcas = on_pin_grid(second["centre"])
    cell.label("VCAS", "Metal3", x_vcas - 0.24, TRACK_VCAS - 0.2, x_vcas + 0.24, TRACK_VCAS + 0.2)
    cell.hwire("Metal2", first["vbr"] - 0.2, second["vbr"] + 0.2, STACK_VBR, 0.4)
    cell.pin("VBR", "Metal3", second["vbr"] - 0.24, 1.45, second["vbr"] + 0.24, 2.1)

    substrate_ties(cell, [1.0, 20.0, 40.0, 60.0, cell.width - 1.8])
    rails(cell)
    return cell


def output_buffer(layout=None):
    """Emitter followers from level 1 to level 2, each with an rppd load to VEE."""
    cell = Cell("ph_ecl_output_buffer", on_pin_grid(2 * npn_width(1) + 2 * MARGIN + 0.24), layout=layout)
    yc = 9.6
    place_row(cell, [("QF2", 1), ("QF1", 1)], yc)

    for device, sink, pin, output, step in (("QF2", "RF2", "A_N", "Y_N", 1), ("QF1", "RF1", "A", "Y", -1)):
        pins = terminals(cell, device)
        origin = Latch.centre(pins["e"])

        # tie the collector to VCC
        cell.vwire("Metal1", origin, pins["c"].bottom, 18.3, WIDE)
        cell.via(1, origin, 18.3, rows=2, columns=2)

        # hang the sink under the emitter, its far end on VEE
        x_output = on_pin_grid(origin - step * 0.2)
        cell.device(sink, "rppd", {"w": "1u", "l": f"{FOLLOWER_LOAD}u", "b": "0"}, snap(x_output - 0.5), 1.0)
        bottom, top = sorted(_pin_boxes(cell, sink, "Metal1.pin"), key=lambda b: b.bottom)
        cell.via(1, x_output, snap((bottom.bottom + bottom.top) / 2), columns=2)
        cell.via(1, x_output, snap((top.bottom + top.top) / 2), columns=2)
        cell.vwire("Metal2", x_output, top.bottom, pins["e"].top - 0.1, 0.6)
        cell.label(output, "Metal2", x_output - 0.2, 6.2, x_output + 0.2, 7.6, direction="OUTPUT")

        # bring the input down beside the output, on the pin grid
        x_input = snap(x_output + step * 0.96)
        cell.vwire("Metal1", x_input, 7.2, pins["b"].top, 0.4)
        cell.stack(x_input, 7.4, 1, 3)
        cell.pin(pin, "Metal3", x_input - 0.24, 6.2, x_input + 0.24, 7.6)

    substrate_ties(cell, [0.6, 6.5, cell.width - 1.4])
    rails(cell)
    return cell


CELLS = {
    "ph_ecl_latch_static": latch_static,
    "ph_ecl_tail_bias": tail_bias,
    "ph_ecl_latch_static_pair": latch_static_pair,
    "ph_ecl_latch_hlo": latch_hlo,
    "ph_ecl_latch_sink": latch_sink,
    "ph_ecl_clock_buffer": clock_buffer,
    "ph_ecl_output_buffer": output_buffer,
}
