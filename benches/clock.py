# Clock-buffer bench: output transition at 1 GHz against the hand value

import math
import sys
from pathlib import Path

from benches import divider, spice
from benches.spice import BenchError

BUFFER, LATCH = "ph_ecl_clock_buffer", "ph_ecl_latch_static"
RATE = 1e9
SETTLE_CYCLES = 4
MEASURE_CYCLES = 4
LOW, HIGH = 0.2, 0.8
SWEEP_SPAN = 0.04
SWEEP_STEP = 0.0002


def load_lines(vdd):
    """Master and slave clock pairs of a divider on the buffer's outputs, their data held."""
    return [f"vd d 0 {vdd:.4f}", f"vdn d_n 0 {vdd - 0.3:.4f}",
            f"xmaster d d_n clk clk_n q q_n vbr vcc 0 {LATCH}",
            f"xslave q q_n clk_n clk sq sq_n vbr vcc 0 {LATCH}"]


def head(conditions, title):
    return [*divider.supplies(conditions, title), f"xbuf a vref clk clk_n vbr vcas vcc 0 {BUFFER}",
            *load_lines(conditions["vdd"])]


def transient_deck(conditions):
    """A sine of 400 mV peak to peak at A, the differential clock written to clock.txt."""
    vref = conditions["vdd"] - divider.VREF_DROP
    period = 1 / RATE
    step = min(period / divider.STEPS_PER_CYCLE, divider.MAX_STEP_PS * 1e-12)
    lines = head(conditions, f"{BUFFER} at {RATE / 1e9:g} GHz")
    lines += [f"va a 0 dc {vref + divider.SWING_PP / 2:.4f} sin({vref:.4f} {divider.SWING_PP / 2:.4f} {RATE:.6g} 0 0 90)",
              f".option {divider.OPTIONS}", ".control", "save v(clk) v(clk_n)",
              f"tran {step:.4g} {(SETTLE_CYCLES + MEASURE_CYCLES) * period:.10g} 0 {step:.4g}",
              "let clock = v(clk) - v(clk_n)", "wrdata clock.txt clock", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_deck(conditions):
    """A DC sweep of A across VREF, the differential clock written to gain.txt."""
    vref = conditions["vdd"] - divider.VREF_DROP
    lines = head(conditions, f"{BUFFER} transfer")
    lines += [f"va a 0 {vref:.4f}", ".control", "save v(clk) v(clk_n)",
              f"dc va {vref - SWEEP_SPAN:.4f} {vref + SWEEP_SPAN:.4f} {SWEEP_STEP}",
              "let clock = v(clk) - v(clk_n)", "wrdata gain.txt clock", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dc_gain(wave):
    """DC gain, the steepest slope of the DC transfer where the output crosses."""
    slopes = [(v2 - v1) / (x2 - x1) for x1, x2, v1, v2 in zip(wave.times, wave.times[1:], wave.values, wave.values[1:])
              if x2 > x1]
    if not slopes:
        raise BenchError("the transfer has fewer than two points")
    gain = max(slopes)
    if gain <= 0:
        raise BenchError(f"the clock does not rise with A (steepest slope {gain:.3g})")
    return gain


def transitions(wave, start, stop, low=LOW, high=HIGH):
    """Rising and falling 20 to 80 % times inside the window, between the waveform's settled extremes
    there, and those extremes."""
    top, bottom = divider.peaks(wave, start, stop)
    if top - bottom <= 0:
        raise BenchError("the clock does not move")
    first, second = bottom + low * (top - bottom), bottom + high * (top - bottom)
    times, values = wave.times, wave.values
    rising, falling = [], []
    begun = {"rise": None, "fall": None}
    for index in range(1, len(times)):
        if times[index] < start or times[index - 1] > stop:
            continue
        v1, v2 = values[index - 1], values[index]
        if v1 < first <= v2:
            begun["rise"] = divider.crossing(times, values, index, first)
        if v1 < second <= v2 and begun["rise"] is not None:
            rising.append(divider.crossing(times, values, index, second) - begun["rise"])
            begun["rise"] = None
        if v1 > second >= v2:
            begun["fall"] = divider.crossing(times, values, index, second)
        if v1 > first >= v2 and begun["fall"] is not None:
            falling.append(divider.crossing(times, values, index, first) - begun["fall"])
            begun["fall"] = None
    if not rising or not falling:
        raise BenchError(f"the window holds {len(rising)} rising and {len(falling)} falling transitions")
    return rising, falling, top, bottom


def hand_transition(swing, gain, rate=RATE, amplitude=divider.SWING_PP / 2):
    """20 to 80 % time of a linear amplifier of this gain on the sine's slope where it crosses VREF."""
    if gain <= 0 or swing <= 0:
        raise BenchError(f"gain {gain:.3g} and swing {swing:.3g} V must be positive")
    slope = 2 * math.pi * rate * amplitude
    return (HIGH - LOW) * swing / (gain * slope)


def main():
    try:
        conditions = spice.environment()
        folder = Path(conditions["dir"])
        period = 1 / RATE
        start, stop = SETTLE_CYCLES * period, (SETTLE_CYCLES + MEASURE_CYCLES) * period
        spice.run(transient_deck(conditions), folder, "clock")
        rising, falling, top, bottom = transitions(divider.read_waveform(folder / "clock.txt", stop), start, stop)
        spice.run(sweep_deck(conditions), folder, "gain")
        vref = conditions["vdd"] - divider.VREF_DROP
        gain = dc_gain(divider.read_waveform(folder / "gain.txt", vref + SWEEP_SPAN))
        worst = max(rising + falling)
        hand = hand_transition(top - bottom, gain)
    except BenchError as error:
        return spice.fail(error)

    print(f"  clock {bottom * 1e3:.1f} to {top * 1e3:.1f} mV; rising {max(rising) * 1e12:.2f} ps, "
          f"falling {max(falling) * 1e12:.2f} ps (20 to 80 %)")
    print(f"  DC gain {gain:.2f}; hand 0.6 x {(top - bottom) * 1e3:.0f} mV / ({gain:.2f} x "
          f"{2 * math.pi * RATE * divider.SWING_PP / 2 * 1e-9:.3f} mV/ps) = {hand * 1e12:.2f} ps")
    spice.figure("transition_ps", worst * 1e12)
    spice.figure("transition_hand_ratio", worst / hand)
    return 0


if __name__ == "__main__":
    sys.exit(main())
