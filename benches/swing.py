# Output swing bench

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import drive  # noqa: E402
import elements  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

LATCH = "ph_ecl_latch_static"


def deck(conditions):
    """Both outputs with the latch transparent, D high and then D low."""
    lines = [f"* swing at {conditions['vdd']} V and {conditions['temp']} C"]
    lines += drive.circuit(conditions, clock=1, data=1)
    high = conditions["vdd"]
    low = high - drive.SWING
    lines += [".control", "op",
              'echo "q_high = $&v(q)"', 'echo "qn_low = $&v(q_n)"', 'echo "iread_high = $&vlatch#branch"',
              f"alter vd dc = {low:.4f}", f"alter vdn dc = {high:.4f}", "op",
              'echo "q_low = $&v(q)"', 'echo "qn_high = $&v(q_n)"', 'echo "iread_low = $&vlatch#branch"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def swings(found):
    """Single-ended swing of each output, which must both have switched the right way."""
    result = {"Q": found["q_high"] - found["q_low"], "Q_N": found["qn_high"] - found["qn_low"]}
    for output, swing in result.items():
        if swing <= 0:
            raise BenchError(f"{output} moved {swing * 1e3:.1f} mV the wrong way when D switched")
    return result


def main():
    try:
        conditions = spice.environment()
        latch = spice.subcircuit(spice.read_netlist(conditions["netlist"]), LATCH)
        names = ["q_high", "qn_low", "iread_high", "q_low", "qn_high", "iread_low"]
        found = spice.values(spice.run(deck(conditions), conditions["dir"], "swing"), names)
        result = swings(found)
        loads = [elements.resistor(latch, "VCC", output) for output in result]
        ohms = dict(zip(result, elements.resistances(conditions, loads, conditions["dir"])))
    except BenchError as error:
        return spice.fail(error)

    iread = (found["iread_high"] + found["iread_low"]) / 2
    for output, swing in result.items():
        hand = iread * ohms[output]
        print(f"  {output}: swing {swing * 1e3:.1f} mV, Iread {iread * 1e3:.3f} mA x RL {ohms[output]:.1f} ohm = {hand * 1e3:.1f} mV")
        spice.figure("static_mv", swing * 1e3)
        spice.figure("static_hand_ratio", swing / hand)
    return 0


if __name__ == "__main__":
    sys.exit(main())
