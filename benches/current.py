# Core current of the static divider: the two latch tails

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import divider  # noqa: E402
import drive  # noqa: E402
import elements  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

LATCHES = ("XMASTER", "XSLAVE")
TAIL = "XQT"
INSTANCE = drive.INSTANCES[divider.DIVIDER]


def tails(circuit):
    """Each latch's tail transistor and its emitter resistor to VEE, from the flat netlist."""
    found = []
    for latch in LATCHES:
        devices = [device for device in circuit.npn() if device.name.upper() == f"{latch}_{TAIL}"]
        if len(devices) != 1:
            raise BenchError(f"{circuit.name} has {len(devices)} devices {latch}_{TAIL}, not one")
        tail = devices[0]
        found.append((latch, tail, elements.resistor(circuit, spice.net(tail.nodes[2]), "VEE")))
    return found


def deck(conditions, circuit, found):
    """The divider at an operating point with A above VREF, each tail's emitter current and resistor drop echoed."""
    vref = conditions["vdd"] - divider.VREF_DROP
    lines = [*divider.supplies(conditions, f"core current of {divider.DIVIDER}"),
             f"va a 0 {vref + divider.SWING_PP / 2:.4f}", drive.instance_line(divider.DIVIDER),
             f"cy y 0 {divider.LOAD_FF}f", f"cyn y_n 0 {divider.LOAD_FF}f", ".control", "op"]
    for index, (_, tail, resistor) in enumerate(found):
        probe = f"@q.{INSTANCE}.{tail.name.lower()}.qnpn13g2"
        top, bottom = (drive.node(INSTANCE, circuit, name) for name in resistor.nodes[:2])
        across = f"v({top}) - v({bottom})" if bottom != "0" else f"v({top})"
        lines += [f'echo "collector{index} = $&{probe}[ic]"', f'echo "base{index} = $&{probe}[ib]"',
                  f"let across{index} = {across}", f'echo "drop{index} = $&across{index}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    try:
        conditions = spice.environment()
        circuit = spice.subcircuit(spice.read_netlist(conditions["netlist"]), divider.DIVIDER)
        found = tails(circuit)
        names = [f"{kind}{index}" for index in range(len(found)) for kind in ("collector", "base", "drop")]
        measured = spice.values(spice.run(deck(conditions, circuit, found), conditions["dir"], "current"), names)
        ohms = elements.resistances(conditions, [resistor for _, _, resistor in found], conditions["dir"])
    except BenchError as error:
        return spice.fail(error)

    core, hand = 0.0, 0.0
    for index, (latch, _, _) in enumerate(found):
        current = measured[f"collector{index}"] + measured[f"base{index}"]
        drop = measured[f"drop{index}"]
        print(f"  {latch}: tail emitter {current * 1e3:.4f} mA; drop {drop:.4f} V over RE {ohms[index]:.1f} ohm "
              f"= {drop / ohms[index] * 1e3:.4f} mA")
        core += current
        hand += drop / ohms[index]
    spice.figure("static_core_ma", core * 1e3)
    spice.figure("core_hand_ratio", core / hand)
    return 0


if __name__ == "__main__":
    sys.exit(main())
