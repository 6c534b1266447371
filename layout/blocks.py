# Blocks from current-mode cells

import klayout.db as db

from layout import ecl
from layout.draw import Cell, DBU, HEIGHT, LayoutError, VIA_SIZE, VIA_SPACE, snap, um

WIRE = 0.4

# TopVia1 cut and space, its enclosure by Metal5 and by TopMetal1, and the least TopMetal1 width
TOP_VIA, TOP_VIA_SPACE, TOP_VIA_METAL5, TOP_VIA_TOP = 0.42, 0.42, 0.10, 0.42
TOP_METAL = 1.64
TOP_VIA_GROUP = 3
# clearance of the supply strips from other metal, and their shortest piece
CLEAR, SHORTEST = 0.3, 1.0
# Three rows of cuts fit in a 1.2 um rail, and three rows never call for the wider space of a larger array.
STACK_ROWS, STACK_COLUMNS, STACK_PITCH = 3, 8, 4.0
# Beside a signal trunk closer than QUIET to a rail, the rail gets stacks at QUIET_PITCH and no strips.
QUIET, QUIET_PITCH = 2.0, 8.0
# The straps are held to the least TopMetal1 width, because each um more of the VEE strap adds about 0.6 fF to CLK.
SUPPLIES = {
    "VEE": {"rail": (0.0, ecl.RAIL), "strap": (0.0, TOP_METAL), "top_via": 0.65, "use": "GROUND"},
    "VCC": {"rail": (HEIGHT - ecl.RAIL, HEIGHT), "strap": (HEIGHT - TOP_METAL, HEIGHT), "top_via": 18.25, "use": "POWER"},
}


def pin_point(cell, name, x0, mirrored=False):
    """Centre and metal number of a cell's pin, with the cell placed at x0 and flipped if mirrored."""
    for pin, layer, (x1, y1, x2, y2), _, _ in cell.pins:
        if pin == name:
            x = cell.width - (x1 + x2) / 2 if mirrored else (x1 + x2) / 2
            return round(x0 + x, 6), round((y1 + y2) / 2, 6), int(layer[-1])
    raise LayoutError(f"{cell.name} has no pin {name}")


def length(ends, y_trunk):
    """Wire length of a net routed by route, before any extension."""
    xs = [x for x, _, _ in ends]
    return max(xs) - min(xs) + sum(abs(y - y_trunk) for _, y, _ in ends)


def route(block, ends, y_trunk, left=0.0, right=0.0):
    """Pins up to Metal4, down or up to a Metal5 trunk, and along it."""
    for x, y, metal in ends:
        if metal < 4:
            block.stack(x, y, metal, 4)
        if y != y_trunk:
            block.vwire("Metal4", x, y, y_trunk, WIRE)
        block.via(4, x, y_trunk)
    xs = [x for x, _, _ in ends]
    span = (min(xs) - WIRE / 2 - left, max(xs) + WIRE / 2 + right)
    block.hwire("Metal5", *span, y_trunk, WIRE)
    return span


def free_spans(block, layer, y1, y2):
    """Spans in x over the band y1 to y2 that keep CLEAR from every shape already on a layer."""
    shapes = db.Region(block.top.begin_shapes_rec(block.layer(layer))).merged()
    near = shapes & db.Region(db.Box(0, um(y1 - CLEAR), um(block.width), um(y2 + CLEAR)))
    spans, x = [], 0.0
    boxes = [polygon.bbox().to_dtype(DBU) for polygon in near.each()]
    for left, right in sorted((box.left - CLEAR, box.right + CLEAR) for box in boxes):
        if left > x:
            spans.append((x, snap(left)))
        x = max(x, snap(right))
    if x < block.width:
        spans.append((x, block.width))
    return spans


def overlap(first, second):
    """Spans common to two sorted lists of spans."""
    return [(max(a, c), min(b, d)) for a, b in first for c, d in second if min(b, d) > max(a, c)]


def subtract(spans, holes):
    """Spans less every hole, pieces shorter than SHORTEST dropped."""
    spans = [(a, b) for a, b in spans if b - a >= SHORTEST]
    for left, right in holes:
        spans = [piece for a, b in spans for piece in ((a, min(b, left)), (max(a, right), b)) if piece[1] - piece[0] >= SHORTEST]
    return spans


def merge(spans):
    """Overlapping spans joined, in order."""
    joined = []
    for a, b in sorted(spans):
        if joined and a <= joined[-1][1]:
            joined[-1] = (joined[-1][0], max(b, joined[-1][1]))
        else:
            joined.append((a, b))
    return joined


def array(count):
    """Length of a line of via cuts."""
    return count * VIA_SIZE + (count - 1) * VIA_SPACE


def stacks(block, spans, pitch, y_rail, top_via):
    """Via2 to Via4 stacks down to the rail at a pitch along spans, each under a group of TopVia1."""
    pad = array(STACK_COLUMNS) + 0.1
    step = TOP_VIA + TOP_VIA_SPACE
    for a, b in spans:
        if b - a < pad:
            continue
        count = int((b - a - pad) // pitch) + 1
        start = a + (b - a - (count - 1) * pitch) / 2
        for index in range(count):
            x = snap(start + index * pitch)
            block.stack(x, y_rail, 2, 5, rows=STACK_ROWS, columns=STACK_COLUMNS)
            for cut in range(TOP_VIA_GROUP):
                x1 = snap(x - (TOP_VIA_GROUP * step - TOP_VIA_SPACE) / 2 + cut * step)
                block.box("TopVia1", x1, snap(top_via - TOP_VIA / 2), snap(x1 + TOP_VIA), snap(top_via + TOP_VIA / 2))


def supply(block, net, rail, strap, top_via, use, quiet=()):
    """A supply fed from a TopMetal1 strap through via stacks on its Metal2 rail, with Metal3 to Metal5 strips along the rail."""
    y1, y2 = rail
    y_rail = snap((y1 + y2) / 2)
    quiet = merge(quiet)

    # check the TopVia1 groups inside the stack pads and the strap
    low, high = top_via - TOP_VIA / 2, top_via + TOP_VIA / 2
    half = (array(STACK_ROWS) + 0.1) / 2
    fits = (y_rail - half + TOP_VIA_METAL5 <= low and high + TOP_VIA_METAL5 <= y_rail + half
            and strap[0] + TOP_VIA_TOP <= low and high + TOP_VIA_TOP <= strap[1]
            and TOP_VIA_GROUP * (TOP_VIA + TOP_VIA_SPACE) - TOP_VIA_SPACE + 2 * TOP_VIA_METAL5 <= array(STACK_COLUMNS) + 0.1)
    if not fits:
        raise LayoutError(f"{block.name}: the {net} TopVia1 row at y {top_via} is not enclosed by its pads and strap")

    # lay the strips wherever the cells leave room, except beside a quiet trunk
    free = {metal: free_spans(block, metal, y1, y2) for metal in ("Metal3", "Metal4", "Metal5")}
    for metal, pieces in free.items():
        for a, b in subtract(pieces, quiet):
            block.box(metal, a, y1, b, y2)

    # Stack down to the rail along the strips, and more sparsely beside a quiet trunk.
    # Magic merges cuts closer than 0.42 um into one contact with one node, so each stack has its own
    # TopVia1 group, and a row along the whole strap would reach the strap at a single point.
    common = overlap(overlap(free["Metal3"], free["Metal4"]), free["Metal5"])
    stacks(block, subtract(common, quiet), STACK_PITCH, y_rail, top_via)
    stacks(block, overlap(common, quiet), QUIET_PITCH, y_rail, top_via)

    # pin the supply on its strap
    block.pin(net, "TopMetal1", 0, strap[0], block.width, strap[1], use=use, direction="INOUT")


def place_row(name, row, template):
    """Abut a row of cells, {key: (cell, mirrored)}, left to right into a block of the template's height. Returns
    the block, each key's (cell, x, mirrored), and a function of a key and a pin that gives the pin's point."""
    placed, x = {}, 0.0
    for key, (cell, mirrored) in row.items():
        placed[key] = (cell, x, mirrored)
        x = snap(x + cell.width)
    block = Cell.around(template, name, x)

    # place the cells
    for cell, x0, mirrored in placed.values():
        block.place(cell, x0, 0, mirrored)

    def at(key, pin):
        cell, x0, mirrored = placed[key]
        return pin_point(cell, pin, x0, mirrored)

    return block, placed, at


def label_ports(block, placed, ports):
    """Label the block's ports on the pins of its placed cells, {key: pin names}."""
    for key, names in ports.items():
        cell, x0, mirrored = placed[key]
        for pin, layer, (x1, y1, x2, y2), use, direction in cell.pins:
            if pin in names:
                if mirrored:
                    x1, x2 = cell.width - x2, cell.width - x1
                block.label(pin, layer, x0 + x1, y1, x0 + x2, y2, use, direction)


def feed_supplies(block, spans, trunks, static):
    """Feed the supplies from TopMetal1, keeping the stacks clear of every trunk near a rail but the static ones."""
    for net, settings in SUPPLIES.items():
        y1, y2 = settings["rail"]
        quiet = [spans[name] for name, y in trunks.items() if name not in static and y1 - QUIET < y < y2 + QUIET]
        supply(block, net, quiet=quiet, **settings)


def latch_nets(at):
    """Pins of the clock and data nets of a divider, the slave clocked in antiphase and feeding the master back
    crossed, from a function of a placed cell's name and a pin."""
    return {
        "CLK": [at("buffer", "CLK"), at("master", "CLK"), at("slave", "CLK_N")],
        "CLK_N": [at("buffer", "CLK_N"), at("master", "CLK_N"), at("slave", "CLK")],
        "MQ": [at("master", "Q"), at("slave", "D")],
        "MQ_N": [at("master", "Q_N"), at("slave", "D_N")],
        "SQ": [at("slave", "Q"), at("master", "D_N"), at("output", "A")],
        "SQ_N": [at("slave", "Q_N"), at("master", "D"), at("output", "A_N")],
    }


def divider_static():
    """Clock buffer, master latch, output buffer and slave latch abutted, routed over them on Metal4 and Metal5."""
    latch = ecl.latch_static()
    buffer = ecl.clock_buffer(layout=latch.layout)
    output = ecl.output_buffer(layout=latch.layout)

    # The master is mirrored, so its data pins face the slave's across the output buffer.
    row = {"buffer": (buffer, False), "master": (latch, True), "output": (output, False), "slave": (latch, False)}
    block, placed, at = place_row("ph_divider_static", row, latch)

    nets = latch_nets(at) | {"VBR": [at("buffer", "VBR"), at("master", "VBR"), at("slave", "VBR")]}

    # Clocks run low beside VBR. The data trunks alternate between the pairs and keep 2 um from the VCC rail.
    trunks = {"VBR": 1.9, "CLK": 4.4, "CLK_N": 6.8, "SQ": 9.0, "MQ": 11.0, "SQ_N": 13.0, "MQ_N": 15.0}

    # Match each pair by running its shorter net on past its last pin.
    extra = {}
    for first, second, end in (("CLK", "CLK_N", "right"), ("MQ_N", "MQ", "left"), ("SQ", "SQ_N", "left")):
        extra[second] = {end: length(nets[first], trunks[first]) - length(nets[second], trunks[second])}
        if extra[second][end] < 0:
            raise LayoutError(f"{block.name}: {second} is already longer than {first}")

    # route each net
    spans = {net: route(block, ends, trunks[net], **extra.get(net, {})) for net, ends in nets.items()}

    # label the ports
    label_ports(block, placed, {"buffer": ("A", "VREF", "VBR", "VCAS"), "output": ("Y", "Y_N")})

    # VBR is a bias, so the supply stacks may run beside it at the VEE strips.
    feed_supplies(block, spans, trunks, static={"VBR"})
    return block


# the sinks' base taps, clear of their emitter plates
SINK_VBR = ecl.SINK_BASE_TAP
# HLO block trunks over the SEL trunks, which sit level with the sinks' pins. The clock trunks run 5.4 um apart
# with two data trunks between them, because beside each other they carried twice their coupling.
HLO_TRUNKS = {"VBR": 5.1, "CLK": 7.4, "MQ": 9.3, "SQ": 10.9, "CLK_N": 12.8, "MQ_N": 14.8, "SQ_N": 16.4}


def divider_hlo():
    """Clock buffer, two HLO latches each beside its own sink, and the output buffer, routed over them."""
    latch = ecl.latch_hlo()
    sink = ecl.latch_sink(layout=latch.layout)
    buffer = ecl.clock_buffer(layout=latch.layout)
    output = ecl.output_buffer(layout=latch.layout)

    # Each sink sits on the IL side of its latch, so IL stays short. The master and its sink are mirrored.
    row = {"buffer": (buffer, False), "master_sink": (sink, True), "master": (latch, True), "output": (output, False),
           "slave": (latch, False), "slave_sink": (sink, False)}
    block, placed, at = place_row("ph_divider_hlo", row, latch)

    def local(name, point):
        cell, x0, mirrored = placed[name]
        x, y = point
        return round(x0 + (cell.width - x if mirrored else x), 6), y

    # tap each sink's base bar from below, clear of its emitter plate
    def sink_base(name):
        x_bar, y_bar, _ = at(name, "VBR")
        x, y = local(name, SINK_VBR)
        block.vwire("Metal1", x, y - 0.2, y_bar, 0.4)
        return x, y, 1

    nets = latch_nets(at) | {"VBR": [at("buffer", "VBR"), at("master", "VBR"), at("slave", "VBR"),
                                     sink_base("master_sink"), sink_base("slave_sink")]}
    for bit in range(len(ecl.SINK_WEIGHTS)):
        nets[f"SEL[{bit}]"] = [at("master_sink", f"SEL[{bit}]"), at("slave_sink", f"SEL[{bit}]")]

    # SEL trunks sit at their pins' heights
    trunks = {f"SEL[{bit}]": nets[f"SEL[{bit}]"][0][1] for bit in range(len(ecl.SINK_WEIGHTS))} | HLO_TRUNKS
    if any(y != trunks[f"SEL[{bit}]"] for bit in range(len(ecl.SINK_WEIGHTS)) for _, y, _ in nets[f"SEL[{bit}]"]):
        raise LayoutError(f"{block.name}: the two sinks' SEL pins are not level")

    # match each pair by running its shorter net on past its last pin
    extra = {}
    for first, second in (("CLK", "CLK_N"), ("MQ", "MQ_N"), ("SQ", "SQ_N")):
        difference = length(nets[first], trunks[first]) - length(nets[second], trunks[second])
        shorter = second if difference > 0 else first
        extra[shorter] = {"right": abs(difference)}

    # route each net
    spans = {net: route(block, ends, trunks[net], **extra.get(net, {})) for net, ends in nets.items()}
    if max(right for _, right in spans.values()) > block.width:
        raise LayoutError(f"{block.name}: a trunk runs past the right edge")

    # join each latch's IL to its sink's collector on Metal4, level with the latch's pin
    for name in ("master", "slave"):
        x_latch, y_latch, _ = at(name, "IL")
        x_sink, y_sink, _ = at(f"{name}_sink", "IL")
        block.via(3, x_latch, y_latch)
        block.stack(x_sink, y_sink, 1, 4)
        block.hwire("Metal4", min(x_latch, x_sink) - 0.2, max(x_latch, x_sink) + 0.2, y_latch, WIRE)
        block.vwire("Metal4", x_sink, y_latch, y_sink, WIRE)

    # label the ports
    sel = tuple(f"SEL[{bit}]" for bit in range(len(ecl.SINK_WEIGHTS)))
    label_ports(block, placed, {"buffer": ("A", "VREF", "VBR", "VCAS"), "output": ("Y", "Y_N"), "master_sink": sel})

    # VBR and SEL are static, so the supply stacks may run beside them at the VEE strips.
    feed_supplies(block, spans, trunks, static={"VBR", *sel})
    return block


CELLS = {
    "ph_divider_static": divider_static,
    "ph_divider_hlo": divider_hlo,
}
