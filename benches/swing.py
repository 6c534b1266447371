# Output swing bench

import sys
from pathlib import Path

from benches import drive, elements, spice
from benches.spice import BenchError

LATCH, HLO = "ph_ecl_latch_static", "ph_ecl_latch_hlo"
# code 6, the default latch current
SEL = "1000"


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


def read_deck(conditions, data):
    """Both latches transparent, the HLO latch on its sink, as the start of a held state."""
    lines = [f"* HLO latch reading {data} at SEL {SEL}"]
    lines += drive.circuit(conditions, clock=1, data=data, sel=SEL)
    lines += [".control", "op", "set filetype=ascii", f"write read_{data}.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def held_deck(conditions, stored, start):
    """The clock swept into the latch phase from a read state, then the data turned against it."""
    lines = [f"* HLO latch holding {stored} at SEL {SEL}"]
    lines += drive.circuit(conditions, hold=stored, start=start, sel=SEL)
    lines += [".control", "save hq hq_n vil#branch", f"dc vsweep 0 2 {drive.SWEEP_STEP}",
              f"meas dc hq{stored} find v(hq) at=2", f"meas dc hqn{stored} find v(hq_n) at=2",
              f"meas dc il{stored} find vil#branch at=2", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def right_way(result, message):
    """Swings of both outputs, each of which must be positive."""
    for output, swing in result.items():
        if swing <= 0:
            raise BenchError(message.format(output=output, mv=swing * 1e3))
    return result


def held_swings(found):
    """Single-ended swing of each HLO output between holding 1 and holding 0."""
    result = {"Q": found["hq1"] - found["hq0"], "Q_N": found["hqn0"] - found["hqn1"]}
    return right_way(result, "the HLO latch's {output} held {mv:.1f} mV the wrong way")


def latched(conditions):
    """Held levels and latch currents of the HLO latch at code 6."""
    folder = Path(conditions["dir"])
    found = {}
    for stored in (0, 1):
        spice.run(read_deck(conditions, stored), folder, f"read_{stored}")
        start = spice.operating_point(folder / f"read_{stored}.raw")
        names = [f"hq{stored}", f"hqn{stored}", f"il{stored}"]
        found |= spice.values(spice.run(held_deck(conditions, stored, start), folder, f"held_{stored}"), names)
    return found


def swings(found):
    """Single-ended swing of each output, which must both have switched the right way."""
    result = {"Q": found["q_high"] - found["q_low"], "Q_N": found["qn_high"] - found["qn_low"]}
    return right_way(result, "{output} moved {mv:.1f} mV the wrong way when D switched")


def main():
    try:
        conditions = spice.environment()
        latch = spice.subcircuit(spice.read_netlist(conditions["netlist"]), LATCH)
        names = ["q_high", "qn_low", "iread_high", "q_low", "qn_high", "iread_low"]
        found = spice.values(spice.run(deck(conditions), conditions["dir"], "swing"), names)
        result = swings(found)
        loads = [elements.resistor(latch, "VCC", output) for output in result]
        ohms = dict(zip(result, elements.resistances(conditions, loads, conditions["dir"])))
        hlo = spice.subcircuit(spice.read_netlist(conditions["netlist"]), HLO)
        held = latched(conditions)
        kept = held_swings(held)
        hlo_loads = [elements.resistor(hlo, "VCC", output) for output in kept]
        hlo_ohms = dict(zip(kept, elements.resistances(conditions, hlo_loads, conditions["dir"])))
    except BenchError as error:
        return spice.fail(error)

    iread = (found["iread_high"] + found["iread_low"]) / 2
    for output, swing in result.items():
        hand = iread * ohms[output]
        print(f"  {output}: swing {swing * 1e3:.1f} mV, Iread {iread * 1e3:.3f} mA x RL {ohms[output]:.1f} ohm = {hand * 1e3:.1f} mV")
        spice.figure("static_mv", swing * 1e3)
        spice.figure("static_hand_ratio", swing / hand)
    ilatch = (held["il0"] + held["il1"]) / 2
    for output, swing in kept.items():
        hand = ilatch * hlo_ohms[output]
        print(f"  HLO {output} held at SEL {SEL}: swing {swing * 1e3:.1f} mV, Ilatch {ilatch * 1e3:.3f} mA x "
              f"RL {hlo_ohms[output]:.1f} ohm = {hand * 1e3:.1f} mV")
        spice.figure("hlo_latched_mv", swing * 1e3)
        spice.figure("hlo_hand_ratio", swing / hand)
    return 0


if __name__ == "__main__":
    sys.exit(main())
