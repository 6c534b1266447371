# Hold-edge estimate of the HLO latch

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import elements  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

LATCH = "ph_ecl_latch_hlo"
# hand value of 2 VT / RL at 27 C for 100 ohm
HAND_EDGE_MA = 0.52
HAND_KELVIN = 300.15


def hand_ma(temp):
    """The hand value, scaled from 27 C to the run's temperature, for the nominal 100 ohm."""
    return HAND_EDGE_MA * (temp + 273.15) / HAND_KELVIN


def main():
    try:
        conditions = spice.environment()
        latch = spice.subcircuit(spice.read_netlist(conditions["netlist"]), LATCH)
        loads = [elements.resistor(latch, "VCC", output) for output in ("Q", "Q_N")]
        ohms = elements.resistances(conditions, loads, conditions["dir"])
    except BenchError as error:
        return spice.fail(error)

    load_ohm = sum(ohms) / len(ohms)
    estimate = elements.hold_edge(conditions["temp"], load_ohm) * 1e3
    print(f"  RL {ohms[0]:.2f} and {ohms[1]:.2f} ohm at {conditions['temp']:g} C; "
          f"2 VT / RL = {estimate:.4f} mA against {hand_ma(conditions['temp']):.4f} mA for 100 ohm")
    spice.figure("edge_estimate_ma", estimate)
    spice.figure("edge_estimate_hand_ratio", estimate / hand_ma(conditions["temp"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
