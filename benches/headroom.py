# Stack headroom and collector current bench

import sys
from pathlib import Path

from benches import divider, drive, elements, spice
from benches.spice import BenchError

CELLS = ["ph_ecl_latch_static", "ph_ecl_tail_bias", "ph_ecl_latch_hlo", "ph_ecl_latch_sink"]
BLOCKS = ["ph_divider_static", "ph_divider_hlo", "ph_ecl_clock_buffer", "ph_ecl_output_buffer"]
CONDUCTING_A = 10e-6
# every sink unit on, the largest latch current (R19)
SEL = "1111"
# clock, data and the stored value that a held state starts from
STATES = {"read_1": (1, 1, None), "read_0": (1, 0, None), "hold_0": (0, 1, 0), "hold_1": (0, 0, 1)}
# A above or below VREF, and the value that the divider's slave starts from
BLOCK_STATES = {"clock_high_0": (1, 0), "clock_high_1": (1, 1), "clock_low_0": (0, 0), "clock_low_1": (0, 1)}


def probes(netlist, cells=CELLS):
    """(label, collector node, emitter node, current vector, Nx) for every npn13G2 of the cells."""
    found = []
    for cell in cells:
        circuit = spice.subcircuit(netlist, cell)
        instance = drive.INSTANCES[cell]
        if not circuit.npn():
            raise BenchError(f"{cell} has no npn13G2")
        for device in circuit.npn():
            try:
                emitters = device.emitters()
            except BenchError as error:
                raise BenchError(f"{cell}/{error}") from None
            collector, _, emitter = (drive.node(instance, circuit, name) for name in device.nodes[:3])
            current = f"@q.{instance}.{device.name.lower()}.qnpn13g2[ic]"
            found.append((f"{cell}/{device.name}", collector, emitter, current, emitters))
    return found


def tail_nodes(netlist):
    """Both ends of the latch's tail resistor, as the bench names them."""
    latch = spice.subcircuit(netlist, CELLS[0])
    resistor = elements.tail_resistor(latch)
    return [drive.node(drive.INSTANCES[CELLS[0]], latch, name) for name in resistor.nodes[:2]]


def nodes(netlist):
    wanted = {node for _, collector, emitter, _, _ in probes(netlist) for node in (collector, emitter)}
    return sorted((wanted | set(tail_nodes(netlist)) | {"q", "q_n", "hq", "hq_n"}) - {"0"})


def block_nodes(netlist):
    wanted = {node for _, collector, emitter, _, _ in probes(netlist, BLOCKS) for node in (collector, emitter)}
    return sorted(wanted - {"0"})


def reading(state):
    """The read state whose solution a held state starts from."""
    stored = STATES[state][2]
    return None if stored is None else f"read_{stored}"


def deck(conditions, netlist, state, start=None):
    """One operating point. A held state is reached by a DC sweep from reading its value, starting from
    that read state's solved nodes, because a bistable point solved from scratch lands on either side
    and, at some corners, does not converge at all."""
    clock, data, stored = STATES[state]
    if stored is not None and not start:
        raise BenchError(f"state {state} needs the solution of {reading(state)} to start from")
    vdd = conditions["vdd"]
    lines = [f"* headroom of {' and '.join(CELLS)}, {state}, at {vdd} V and {conditions['temp']} C"]
    lines += drive.circuit(conditions, clock=clock, data=data, hold=stored, start=start, sel=SEL)
    probed = [current for _, _, _, current, _ in probes(netlist)]
    if stored is None:
        analysis = ["op", "set filetype=ascii", f"write headroom_{state}.raw"]
        measure = 'echo "{name} = $&{vector}"'
    else:
        analysis = [f"save {' '.join([*nodes(netlist), *probed])}", f"dc vsweep 0 2 {drive.SWEEP_STEP}"]
        measure = "meas dc {name} find {vector} at=2"
    reads = [measure.format(name=f"v{index}", vector=f"v({name})") for index, name in enumerate(nodes(netlist))]
    reads += [measure.format(name=f"ic{index}", vector=current) for index, current in enumerate(probed)]
    lines += [".control", *analysis, *reads, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def block_deck(conditions, netlist, state):
    """One operating point of both dividers, a lone clock buffer and a lone output buffer, with A above or
    below VREF and the dividers' latches started from a stored value. The HLO divider runs at SEL 1111."""
    clock, stored = BLOCK_STATES[state]
    vdd = conditions["vdd"]
    vref, peak = vdd - divider.VREF_DROP, divider.SWING_PP / 2
    high, low = vdd, vdd - drive.SWING
    # the master reads the slave's inverse while A is high, and the slave follows the master while it is low
    master = 1 - stored if clock else stored
    levels = {"sq": stored, "sq_n": 1 - stored, "mq": master, "mq_n": 1 - master}
    starts = {f"{drive.INSTANCES[cell]}.{net}": high if value else low for cell in BLOCKS[:2] for net, value in levels.items()}
    # start each sink's emitter one VBE under VBR, as drive.circuit does for the lone sink
    hlo = drive.INSTANCES[BLOCKS[1]]
    starts |= {f"{hlo}.{sink}_e": drive.VBR - drive.VBE for sink in ("xsinkm", "xsinks")}
    lines = [*divider.supplies(conditions, f"headroom of {' and '.join(BLOCKS)}, {state}"),
             f"va a 0 {vref + (peak if clock else -peak):.4f}",
             f"voa ob_a 0 {high if stored else low:.4f}", f"voan ob_a_n 0 {low if stored else high:.4f}",
             *drive.sink_sources(SEL, conditions["vdd_cmos"]),
             *(drive.instance_line(cell) for cell in BLOCKS), *drive.nodeset(starts)]
    probed = [current for _, _, _, current, _ in probes(netlist, BLOCKS)]
    reads = [f'echo "v{index} = $&v({name})"' for index, name in enumerate(block_nodes(netlist))]
    reads += [f'echo "ic{index} = $&{current}"' for index, current in enumerate(probed)]
    lines += [".control", "op", *reads, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def block_samples(output, netlist, state):
    """(label, state, vce, ic, Nx) of every device of the blocks in one state."""
    names = block_nodes(netlist)
    found = spice.values(output, [f"v{index}" for index in range(len(names))] + [f"ic{index}" for index in range(len(probes(netlist, BLOCKS)))])

    def volts(node):
        return 0.0 if node == "0" else found[f"v{names.index(node)}"]

    return [(label, state, volts(collector) - volts(emitter), found[f"ic{index}"], emitters)
            for index, (label, collector, emitter, _, emitters) in enumerate(probes(netlist, BLOCKS))]


def samples(output, netlist, state):
    """(label, state, vce, ic, Nx) of every device, and the drop across the tail resistor, from one state."""
    names = nodes(netlist)
    found = spice.values(output, [f"v{index}" for index in range(len(names))] + [f"ic{index}" for index in range(len(probes(netlist)))])

    def volts(node):
        return 0.0 if node == "0" else found[f"v{names.index(node)}"]

    stored = STATES[state][1] if STATES[state][0] else STATES[state][2]
    for cell, (q, q_n) in ((CELLS[0], ("q", "q_n")), ("ph_ecl_latch_hlo", ("hq", "hq_n"))):
        if (volts(q) > volts(q_n)) != bool(stored):
            raise BenchError(f"{cell} shows {int(not stored)} in state {state}, not {stored}")
    top, bottom = tail_nodes(netlist)
    points = [(label, state, volts(collector) - volts(emitter), found[f"ic{index}"], emitters)
              for index, (label, collector, emitter, _, emitters) in enumerate(probes(netlist))]
    return points, volts(top) - volts(bottom)


def evaluate(points, conducting=CONDUCTING_A):
    """Largest VCE of any device, and smallest VCE of a conducting one, each with where it was seen."""
    if not points:
        raise BenchError("no device was measured")
    highest = max(points, key=lambda point: point[2])
    on = [point for point in points if point[3] > conducting]
    if not on:
        raise BenchError("no device conducts")
    lowest = min(on, key=lambda point: point[2])
    return highest, lowest


def densest(points, cell=None):
    """The device with the largest collector current per emitter, of one cell if named, and that current."""
    if cell is not None:
        points = [point for point in points if point[0].startswith(f"{cell}/")]
    if not points:
        raise BenchError(f"no device {'of ' + cell + ' ' if cell else ''}was measured")
    point = max(points, key=lambda point: point[3] / point[4])
    return point, point[3] / point[4]


def clock_on(points):
    """VCE of the latch's conducting clock transistor while it reads a 1."""
    for label, state, vce, _, _ in points:
        if label == f"{CELLS[0]}/XQC1" and state == "read_1":
            return vce
    raise BenchError(f"{CELLS[0]}/XQC1 was not measured")


def main():
    try:
        conditions = spice.environment()
        netlist = spice.read_netlist(conditions["netlist"])
        folder = Path(conditions["dir"])
        points, drops, solved = [], {}, {}
        for state in STATES:
            start = solved[reading(state)] if reading(state) else None
            output = spice.run(deck(conditions, netlist, state, start), folder, f"headroom_{state}")
            if not reading(state):
                solved[state] = spice.operating_point(folder / f"headroom_{state}.raw")
            found, drops[state] = samples(output, netlist, state)
            points += found
        for state in BLOCK_STATES:
            output = spice.run(block_deck(conditions, netlist, state), folder, f"headroom_{state}")
            points += block_samples(output, netlist, state)
        highest, lowest = evaluate(points)
        dense, per_emitter = densest(points)
        static, static_per_emitter = densest(points, CELLS[0])
        (tail_ohm,) = elements.resistances(conditions, [elements.tail_resistor(spice.subcircuit(netlist, CELLS[0]))], folder)
        clock_on_error = clock_on(points) - elements.vbe_hand(conditions["temp"])
    except BenchError as error:
        return spice.fail(error)

    hand = drops[static[1]] / tail_ohm
    for label, state, vce, current, emitters in points:
        print(f"  {label} {state}: vce {vce:.4f} V, ic {current * 1e3:.4f} mA, Nx {emitters}")
    print(f"  highest: {highest[0]} {highest[1]}; lowest conducting: {lowest[0]} {lowest[1]}")
    print(f"  densest: {dense[0]} {dense[1]}, {per_emitter * 1e3:.4f} mA per emitter, SEL {SEL}")
    print(f"  densest of {CELLS[0]}: {static[0]} {static[1]}, {static_per_emitter * 1e3:.4f} mA per emitter; "
          f"tail drop {drops[static[1]]:.4f} V over RE {tail_ohm:.1f} ohm = {hand * 1e3:.4f} mA")
    spice.figure("clock_on_error_v", clock_on_error)
    spice.figure("vce_max", highest[2])
    spice.figure("vce_min_on", lowest[2])
    spice.figure("ic_per_nx_max_ma", per_emitter * 1e3)
    spice.figure("ic_per_nx_hand_ratio", static_per_emitter / hand)
    return 0


if __name__ == "__main__":
    sys.exit(main())
