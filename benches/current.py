# Core current of both dividers

import sys

from benches import divider, elements, spice
from benches.spice import BenchError

INSTANCE = "xdiv"
# each divider's figure and the tail devices of its core, the HLO divider's latch currents from its sinks
CORES = {
    divider.STATIC: ("static_core_ma", ["XMASTER_XQT", "XSLAVE_XQT"]),
    divider.HLO: ("hlo_core_ma", ["XMASTER_XQT", "XSLAVE_XQT", "XSINKM_XQ0", "XSINKS_XQ0"]),
}


def tails(circuit, names):
    """Each tail device, with the rppd resistors from its emitter to VEE or to a sink switch's drain."""
    found = []
    for name in names:
        devices = [device for device in circuit.npn() if device.name.upper() == name]
        if len(devices) != 1:
            raise BenchError(f"{circuit.name} has {len(devices)} devices {name}, not one")
        tail = devices[0]
        emitter = spice.net(tail.nodes[2])
        resistors = [device for device in circuit.devices if device.model.lower() == "rppd"
                     and emitter in {spice.net(node) for node in device.nodes[:2]}]
        if not resistors:
            raise BenchError(f"{circuit.name}: no rppd resistor on the emitter of {name}")
        found.append((name, tail, resistors))
    return found


def node(circuit, name):
    """The deck's name of a node of the divider's extracted netlist, whose VEE is ground."""
    if name == "VEE":
        return "0"
    if name in circuit.ports:
        raise BenchError(f"{circuit.name}: a tail resistor ends on port {name}")
    return f"{INSTANCE}.{name.lower()}"


def deck(conditions, cell, circuit, found):
    """The divider at an operating point with A above VREF, each tail's emitter current and the drop across
    each of its resistors echoed."""
    vref = conditions["vdd"] - divider.VREF_DROP
    lines = [*divider.supplies(conditions, f"core current of {cell}"),
             f"va a 0 {vref + divider.SWING_PP / 2:.4f}", *divider.instance(conditions, cell, supply="vcc"),
             f"cy y 0 {divider.LOAD_FF}f", f"cyn y_n 0 {divider.LOAD_FF}f", ".control", "op"]
    for index, (_, tail, resistors) in enumerate(found):
        probe = f"@q.{INSTANCE}.{tail.name.lower()}.qnpn13g2"
        lines += [f'echo "collector{index} = $&{probe}[ic]"', f'echo "base{index} = $&{probe}[ib]"']
        for number, resistor in enumerate(resistors):
            top, bottom = (node(circuit, name) for name in resistor.nodes[:2])
            across = f"v({top}) - v({bottom})" if bottom != "0" else f"v({top})"
            lines += [f"let across{index}_{number} = {across}", f'echo "drop{index}_{number} = $&across{index}_{number}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def names(found):
    """The values that the deck echoes."""
    return [name for index, (_, _, resistors) in enumerate(found)
            for name in (f"collector{index}", f"base{index}", *(f"drop{index}_{number}" for number in range(len(resistors))))]


def core(measured, found, ohms):
    """Each tail's emitter current and its hand value, the sum of drop over resistance of every resistor on
    its emitter, in A."""
    results, remaining = [], iter(ohms)
    for index, (name, _, resistors) in enumerate(found):
        current = measured[f"collector{index}"] + measured[f"base{index}"]
        hand = sum(abs(measured[f"drop{index}_{number}"]) / next(remaining) for number in range(len(resistors)))
        if current <= 0 or hand <= 0:
            raise BenchError(f"{name} carries {current * 1e3:.4f} mA, hand {hand * 1e3:.4f} mA")
        results.append((name, current, hand))
    return results


def main():
    try:
        conditions = spice.environment()
        netlist = spice.read_netlist(conditions["netlist"])
        figures = []
        for cell, (figure, devices) in CORES.items():
            circuit = spice.subcircuit(netlist, cell)
            found = tails(circuit, devices)
            measured = spice.values(spice.run(deck(conditions, cell, circuit, found), conditions["dir"], f"current_{cell}"),
                                    names(found))
            ohms = elements.resistances(conditions, [resistor for _, _, resistors in found for resistor in resistors],
                                        conditions["dir"])
            results = core(measured, found, ohms)
            for name, current, hand in results:
                print(f"  {cell} {name}: emitter {current * 1e3:.4f} mA; drop over its resistors {hand * 1e3:.4f} mA")
            total, hand = sum(current for _, current, _ in results), sum(hand for _, _, hand in results)
            print(f"  {cell}: core {total * 1e3:.4f} mA")
            figures += [(figure, total * 1e3), ("core_hand_ratio", total / hand)]
    except BenchError as error:
        return spice.fail(error)

    for name, value in figures:
        spice.figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
