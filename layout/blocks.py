# Blocks from current-mode cells

import ecl
from draw import Cell, LayoutError

WIRE = 0.4


def pin_point(cell, name, x0):
    """Centre and metal number of a cell's pin, with the cell placed at x0."""
    for pin, layer, (x1, y1, x2, y2), _, _ in cell.pins:
        if pin == name:
            return round(x0 + (x1 + x2) / 2, 6), round((y1 + y2) / 2, 6), int(layer[-1])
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
        block.vwire("Metal4", x, y, y_trunk, WIRE)
        block.via(4, x, y_trunk)
    xs = [x for x, _, _ in ends]
    block.hwire("Metal5", min(xs) - WIRE / 2 - left, max(xs) + WIRE / 2 + right, y_trunk, WIRE)


def divider_static():
    """Clock buffer, master and slave static latches and output buffer abutted, routed over them on Metal4 and Metal5."""
    latch = ecl.latch_static()
    buffer = ecl.clock_buffer(layout=latch.layout)
    output = ecl.output_buffer(layout=latch.layout)
    x_master = buffer.width
    x_slave = x_master + latch.width
    x_output = x_slave + latch.width
    block = Cell.around(latch, "ph_divider_static", x_output + output.width)

    # place the cells
    for cell, x in ((buffer, 0), (latch, x_master), (latch, x_slave), (output, x_output)):
        block.place(cell, x, 0)

    # list the pins of each net, the slave clocked in antiphase and feeding the master back crossed
    nets = {
        "CLK": [pin_point(buffer, "CLK", 0), pin_point(latch, "CLK", x_master), pin_point(latch, "CLK_N", x_slave)],
        "CLK_N": [pin_point(buffer, "CLK_N", 0), pin_point(latch, "CLK_N", x_master), pin_point(latch, "CLK", x_slave)],
        "MQ": [pin_point(latch, "Q", x_master), pin_point(latch, "D", x_slave)],
        "MQ_N": [pin_point(latch, "Q_N", x_master), pin_point(latch, "D_N", x_slave)],
        "SQ": [pin_point(latch, "Q", x_slave), pin_point(latch, "D_N", x_master), pin_point(output, "A", x_output)],
        "SQ_N": [pin_point(latch, "Q_N", x_slave), pin_point(latch, "D", x_master), pin_point(output, "A_N", x_output)],
        "VBR": [pin_point(buffer, "VBR", 0), pin_point(latch, "VBR", x_master), pin_point(latch, "VBR", x_slave)],
    }

    # Trunks are spread over the cell height, clocks low beside VBR and the widest gap between clocks and data.
    trunks = {"VBR": 1.9, "CLK": 4.4, "CLK_N": 6.6, "SQ": 9.8, "SQ_N": 12.0, "MQ": 14.4, "MQ_N": 16.6}

    # The clock pair is matched by running CLK_N on past its last pin, and the feedback pair by starting SQ early.
    extra = {}
    for first, second, end in (("CLK", "CLK_N", "right"), ("SQ_N", "SQ", "left")):
        extra[second] = {end: length(nets[first], trunks[first]) - length(nets[second], trunks[second])}
        if extra[second][end] < 0:
            raise LayoutError(f"{block.name}: {second} is already longer than {first}")

    # route each net
    for net, ends in nets.items():
        route(block, ends, trunks[net], **extra.get(net, {}))

    # label the ports
    for cell, x0, names in ((buffer, 0, ("A", "VREF", "VBR", "VCAS")), (output, x_output, ("Y", "Y_N"))):
        for name, layer, (x1, y1, x2, y2), use, direction in cell.pins:
            if name in names:
                block.label(name, layer, x0 + x1, y1, x0 + x2, y2, use, direction)
    ecl.rails(block)
    return block


CELLS = {
    "ph_divider_static": divider_static,
}
