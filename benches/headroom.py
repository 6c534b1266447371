# Stack headroom bench

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import drive  # noqa: E402
import elements  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

CELLS = ["ph_ecl_latch_static", "ph_ecl_tail_bias"]
CONDUCTING_A = 10e-6
# clock, data and the stored value that a held state starts from
STATES = {"read_1": (1, 1, None), "read_0": (1, 0, None), "hold_0": (0, 1, 0), "hold_1": (0, 0, 1)}


def probes(netlist):
    """(label, collector node, emitter node, current vector) for every npn13G2 of the bench's cells."""
    found = []
    for cell in CELLS:
        circuit = spice.subcircuit(netlist, cell)
        instance = drive.INSTANCES[cell]
        if not circuit.npn():
            raise BenchError(f"{cell} has no npn13G2")
        for device in circuit.npn():
            collector, _, emitter = (drive.node(instance, circuit, name) for name in device.nodes[:3])
            current = f"@q.{instance}.{device.name.lower()}.qnpn13g2[ic]"
            found.append((f"{cell}/{device.name}", collector, emitter, current))
    return found


def nodes(netlist):
    return sorted({node for _, collector, emitter, _ in probes(netlist) for node in (collector, emitter) if node != "0"} | {"q", "q_n"})


def deck(conditions, netlist, state):
    """One operating point. A held state is reached by a DC sweep from reading its value, because a
    bistable operating point found from scratch lands on either side."""
    clock, data, stored = STATES[state]
    vdd = conditions["vdd"]
    lines = [f"* headroom of {' and '.join(CELLS)}, {state}, at {vdd} V and {conditions['temp']} C"]
    lines += drive.circuit(conditions, clock=clock, data=data, hold=stored)
    if stored is None:
        analysis, measure = ["op"], 'echo "{name} = $&{vector}"'
    else:
        analysis = [f"save {' '.join([*nodes(netlist), *(current for _, _, _, current in probes(netlist))])}",
                    f"dc vsweep 0 2 {drive.SWEEP_STEP}"]
        measure = "meas dc {name} find {vector} at=2"
    reads = [measure.format(name=f"v{index}", vector=f"v({name})") for index, name in enumerate(nodes(netlist))]
    reads += [measure.format(name=f"ic{index}", vector=current) for index, (_, _, _, current) in enumerate(probes(netlist))]
    lines += [".control", *analysis, *reads, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def samples(output, netlist, state):
    """(label, state, vce, ic) read from the ngspice output of one state."""
    names = nodes(netlist)
    found = spice.values(output, [f"v{index}" for index in range(len(names))] + [f"ic{index}" for index in range(len(probes(netlist)))])

    def volts(node):
        return 0.0 if node == "0" else found[f"v{names.index(node)}"]

    stored = STATES[state][1] if STATES[state][0] else STATES[state][2]
    if (volts("q") > volts("q_n")) != bool(stored):
        raise BenchError(f"the latch shows {int(not stored)} in state {state}, not {stored}")
    return [(label, state, volts(collector) - volts(emitter), found[f"ic{index}"])
            for index, (label, collector, emitter, _) in enumerate(probes(netlist))]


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


def clock_on(points):
    """VCE of the latch's conducting clock transistor while it reads a 1."""
    for label, state, vce, _ in points:
        if label == f"{CELLS[0]}/XQC1" and state == "read_1":
            return vce
    raise BenchError(f"{CELLS[0]}/XQC1 was not measured")


def main():
    try:
        conditions = spice.environment()
        netlist = spice.read_netlist(conditions["netlist"])
        points = []
        for state in STATES:
            output = spice.run(deck(conditions, netlist, state), conditions["dir"], f"headroom_{state}")
            points += samples(output, netlist, state)
        highest, lowest = evaluate(points)
        clock_on_error = clock_on(points) - elements.vbe_hand(conditions["temp"])
    except BenchError as error:
        return spice.fail(error)
    for label, state, vce, current in points:
        print(f"  {label} {state}: vce {vce:.4f} V, ic {current * 1e3:.4f} mA")
    print(f"  highest: {highest[0]} {highest[1]}; lowest conducting: {lowest[0]} {lowest[1]}")
    spice.figure("clock_on_error_v", clock_on_error)
    spice.figure("vce_max", highest[2])
    spice.figure("vce_min_on", lowest[2])
    return 0


if __name__ == "__main__":
    sys.exit(main())
