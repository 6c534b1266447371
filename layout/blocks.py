# Blocks from current-mode cells

import ecl
from draw import Cell, LayoutError

WIRE = 0.4


def pin_centre(cell, name, x0):
    """Centre and layer of a cell's pin, placed at x0."""
    for pin, layer, (x1, y1, x2, y2), _, _ in cell.pins:
        if pin == name:
            return round(x0 + (x1 + x2) / 2, 6), round((y1 + y2) / 2, 6), int(layer[-1])
    raise LayoutError(f"{cell.name} has no pin {name}")


def length(ends, y_trunk):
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

    def at(cell, name, x0):
        return pin_centre(cell, name, x0)

    nets = {
        "CLK": [at(buffer, "CLK", 0), at(latch, "CLK", x_master), at(latch, "CLK_N", x_slave)],
        "CLK_N": [at(buffer, "CLK_N", 0), at(latch, "CLK_N", x_master), at(latch, "CLK", x_slave)],
        "MQ": [at(latch, "Q", x_master), at(latch, "D", x_slave)],
        "MQ_N": [at(latch, "Q_N", x_master), at(latch, "D_N", x_slave)],
        "SQ": [at(latch, "Q", x_slave), at(latch, "D_N", x_master), at(output, "A", x_output)],
        "SQ_N": [at(latch, "Q_N", x_slave), at(latch, "D", x_master), at(output, "A_N", x_output)],
        "VBR": [at(buffer, "VBR", 0), at(latch, "VBR", x_master), at(latch, "VBR", x_slave)],
    }

    # Trunks are stacked so that each pair sees mirrored neighbours about VBR.
    trunks = dict(zip(["MQ", "SQ", "CLK", "VBR", "CLK_N", "SQ_N", "MQ_N"], [3.9, 5.1, 6.3, 7.5, 8.7, 9.9, 11.1]))

    # The clock pair is matched by running CLK_N on past its last pin, and the feedback pair by starting SQ early.
    extra = {}
    for first, second, end in (("CLK", "CLK_N", "right"), ("SQ_N", "SQ", "left")):
        extra[second] = {end: length(nets[first], trunks[first]) - length(nets[second], trunks[second])}
        if extra[second][end] < 0:
            raise LayoutError(f"{block.name}: {second} is already longer than {first}")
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
