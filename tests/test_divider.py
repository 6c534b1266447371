# Sine source, edge counter and clock transitions of the divider benches

import math
from pathlib import Path

import pytest

from benches import clock, divider, edges
from benches.spice import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
CONDITIONS = {"vdd": 3.3, "temp": 27.0, "header": "header.spice", "netlist": "cells.spice", "dir": "."}
LIMITS = (ROOT / "signoff/ecl.limits.toml").read_text()


def square(levels, step=1e-12):
    """A waveform that holds each level for 10 ps and jumps between them."""
    times, values = [], []
    for index, level in enumerate(levels):
        times += [index * 10 * step, (index * 10 + 9) * step]
        values += [level, level]
    return divider.Waveform(times, values)


# sine source

def test_sine_is_400_mv_peak_to_peak_about_vref():
    print("checking the sine source line")
    deck = divider.deck(CONDITIONS, 80e9, "run")
    source = next(line for line in deck.splitlines() if line.startswith("va "))
    assert "sin(2.2500 0.2000 8e+10 0 0 90)" in source
    assert "vref vref 0 2.2500" in deck


def test_sine_runs_eighty_cycles():
    print("checking the transient length")
    deck = divider.deck(CONDITIONS, 1e9, "run")
    tran = next(line for line in deck.splitlines() if line.startswith("tran "))
    assert tran.split()[2] == "8e-08"


def test_step_is_capped_at_low_rates():
    print("checking the step at 1 GHz and 80 GHz")
    slow = next(line for line in divider.deck(CONDITIONS, 1e9, "run").splitlines() if line.startswith("tran "))
    fast = next(line for line in divider.deck(CONDITIONS, 80e9, "run").splitlines() if line.startswith("tran "))
    assert float(slow.split()[1]) == pytest.approx(2e-12)
    assert float(fast.split()[1]) == pytest.approx(12.5e-12 / 100)


def test_zero_rate_fails():
    print("asking for a deck at 0 Hz")
    with pytest.raises(BenchError, match="input rate"):
        divider.deck(CONDITIONS, 0, "run")


@pytest.mark.parametrize("name, rate", [("static_80g", 80e9), ("static_1g", 1e9), ("hlo_0p5g", 0.5e9)])
def test_rate_from_figure_name(name, rate):
    print(f"reading the rate of {name}")
    assert divider.rate_of_figure(name) == rate


def test_figure_without_rate_fails():
    print("reading a figure that names no rate")
    with pytest.raises(BenchError, match="does not name a rate"):
        divider.rate_of_figure("static_core_ma")


# edge counter

def test_count_of_clean_edges():
    print("counting three clean edges")
    wave = square([-0.3, 0.3] * 3)
    assert len(divider.rising_edges(wave, 0, 1)) == 3


def test_count_just_past_the_expected_one():
    print("counting 33 edges where 32 are expected")
    wave = square([-0.3, 0.3] * (divider.EXPECTED + 1))
    assert len(divider.rising_edges(wave, 0, 1)) == divider.EXPECTED + 1


def test_wiggle_under_hysteresis_does_not_count():
    print("a wiggle of 49 mV between two edges")
    wave = square([-0.3, 0.3, 0.02, 0.049, -0.049, 0.049, -0.3, 0.3])
    assert len(divider.rising_edges(wave, 0, 1)) == 2


def test_dip_that_misses_the_low_threshold_does_not_rearm():
    print("a dip to -49 mV after a high")
    wave = square([-0.3, 0.3, -0.049, 0.3])
    assert len(divider.rising_edges(wave, 0, 1)) == 1


def test_edge_just_after_the_window_is_not_counted():
    print("an edge that reaches +50 mV just after the window")
    wave = divider.Waveform([0.0, 1.0, 2.0, 3.0], [-0.1, -0.1, 0.0, 0.1])
    stop = 2.5
    assert divider.rising_edges(wave, 0.0, stop) == []
    assert len(divider.rising_edges(wave, 0.0, stop + 1e-9)) == 1


def test_edge_before_the_window_is_not_counted():
    print("an edge inside the settling time")
    wave = square([-0.3, 0.3, -0.3, 0.3])
    start = wave.times[2] + 1e-13
    assert len(divider.rising_edges(wave, start, 1)) == 1


def test_waveform_that_starts_high_needs_a_low_first():
    print("a waveform that starts above +50 mV")
    wave = square([0.3, -0.3, 0.3])
    assert len(divider.rising_edges(wave, 0, 1)) == 1


def test_empty_window_fails():
    print("a window that ends where it starts")
    with pytest.raises(BenchError, match="empty window"):
        divider.rising_edges(square([-0.3, 0.3]), 1, 1)


# waveform files

def test_waveform_file_read(tmp_path):
    print("reading a wrdata file")
    path = tmp_path / "out.txt"
    path.write_text(" 0.000000e+00  -1.0e-01\n 1.0e-12  2.0e-01\n")
    wave = divider.read_waveform(path, 1e-12)
    assert wave.times == [0.0, 1e-12] and wave.values == [-0.1, 0.2]


def test_waveform_file_missing_fails(tmp_path):
    print("reading a waveform that was never written")
    with pytest.raises(BenchError, match="no waveform"):
        divider.read_waveform(tmp_path / "out.txt", 1e-9)


@pytest.mark.parametrize("text, message", [("", "empty"), ("0 0\n2e-12 0\n1e-12 0\n", "runs back")])
def test_waveform_empty_or_running_back_fails(tmp_path, text, message):
    print(f"reading a waveform that is {message}")
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        divider.read_waveform(path, 1e-12)


def test_waveform_cut_short_fails():
    print("reading a waveform that stops at 40 of 80 ns")
    with pytest.raises(BenchError, match="short of 80.0000 ns"):
        divider.read_waveform(CASES / "divider_short.txt", 80e-9)


def test_waveform_garbled_line_fails():
    print("reading a waveform with a garbled line")
    with pytest.raises(BenchError, match="unparsable line"):
        divider.read_waveform(CASES / "divider_garbled.txt", 2e-12)


def test_written_divider_output_counts_its_edges():
    print("counting a written 4 ns divider output")
    wave = divider.read_waveform(CASES / "divider_good.txt", 4e-9)
    assert len(divider.rising_edges(wave, 0, 4e-9)) == 2


# rows of the edge bench

def test_rates_of_the_typical_corner():
    print("rates that the locked rows ask at typical")
    assert edges.rates(LIMITS, "typ_3p30V_27C") == {"static_1g": 1e9, "static_80g": 80e9, "static_115g": 115e9}


def test_rates_of_the_slow_corner():
    print("rates that the locked rows ask at slow")
    assert edges.rates(LIMITS, "slow_3p135V_125C") == {"static_1g": 1e9, "static_60g": 60e9}


def test_hlo_rates_of_each_corner():
    print("HLO divider rates that the locked rows ask at typical and slow")
    assert edges.rates(LIMITS, "typ_3p30V_27C", "edges.hlo_") == {"hlo_1g": 1e9, "hlo_100g": 100e9, "hlo_150g": 150e9}
    assert edges.rates(LIMITS, "slow_3p135V_125C", "edges.hlo_") == {"hlo_1g": 1e9, "hlo_75g": 75e9}


def test_hlo_divider_runs_at_code_6_on_the_cmos_supply():
    print("SEL lines of the HLO divider's instance")
    lines = divider.instance(CONDITIONS | {"vdd_cmos": 1.2}, divider.HLO)
    assert lines[:4] == ["vsel0 sel0 0 0.0000", "vsel1 sel1 0 0.0000", "vsel2 sel2 0 0.0000", "vsel3 sel3 0 1.2000"]
    vdd = CONDITIONS["vdd"]
    assert lines[4] == (f".nodeset v(xdiv.xmaster_mid)={vdd - 0.11:g} v(xdiv.xsinkm_e)=0.6 v(xdiv.xsinks_e)=0.6 "
                        f"v(xdiv.xslave_mid)={vdd - 0.11:g}")
    assert lines[5] == "xdiv a vref y y_n sel3 sel2 sel1 sel0 vbr vcas vcc_div 0 ph_divider_hlo"


def test_hlo_divider_at_another_code():
    print("SEL 1111 on the HLO divider")
    lines = divider.instance(CONDITIONS | {"vdd_cmos": 1.08}, divider.HLO, "1111")
    assert lines[:4] == [f"vsel{bit} sel{bit} 0 1.0800" for bit in range(4)]


def test_static_divider_has_no_sel_lines():
    print("a SEL code on the static divider")
    assert divider.instance(CONDITIONS, divider.STATIC) == ["xdiv a vref y y_n vbr vcas vcc_div 0 ph_divider_static"]
    with pytest.raises(BenchError, match="no SEL lines"):
        divider.instance(CONDITIONS, divider.STATIC, "1000")


def test_hlo_divider_with_a_code_out_of_range_fails():
    print("SEL codes that are not four bits")
    for sel in ("10000", "2000", 6):
        with pytest.raises(BenchError, match="not four bits"):
            divider.instance(CONDITIONS | {"vdd_cmos": 1.2}, divider.HLO, sel)


def test_rates_of_an_unknown_corner_fail():
    print("rates at a corner the limits do not name")
    with pytest.raises(BenchError, match="not in the limits"):
        edges.rates(LIMITS, "nokit_tt")


def test_rates_of_garbled_limits_fail():
    print("rates from limits that do not parse")
    with pytest.raises(BenchError, match="do not parse"):
        edges.rates("[[corner]\nname = ", "typ_3p30V_27C")


def test_rates_without_rows_fail():
    print("rates from limits with no edge rows")
    with pytest.raises(BenchError, match="no row"):
        edges.rates('[[corner]]\nname = "typ"\n', "typ")


# clock transitions

def ramp_wave(rise, fall, period=1e-9, cycles=3, swing=0.5):
    """A trapezoid between -swing/2 and +swing/2 with straight edges of the given 0 to 100 % times."""
    times, values = [], []
    low, high = -swing / 2, swing / 2
    for cycle in range(cycles):
        base = cycle * period
        times += [base, base + 0.25 * period, base + 0.25 * period + rise, base + 0.75 * period,
                  base + 0.75 * period + fall]
        values += [low, low, high, high, low]
    return divider.Waveform(times, values)


def test_transitions_of_a_trapezoid():
    print("20 to 80 % times of 50 ps and 20 ps straight edges")
    rising, falling, top, bottom = clock.transitions(ramp_wave(50e-12, 20e-12), 0, 3e-9)
    assert rising == pytest.approx([30e-12] * 3) and falling == pytest.approx([12e-12] * 3)
    assert (top, bottom) == (0.25, -0.25)


@pytest.mark.parametrize("rise, fall", [(50e-12, 20e-12), (20e-12, 50e-12)])
def test_slowest_transition_in_either_order(rise, fall):
    print(f"slowest edge with rise {rise * 1e12:g} ps and fall {fall * 1e12:g} ps")
    rising, falling, _, _ = clock.transitions(ramp_wave(rise, fall), 0, 3e-9)
    assert max(rising + falling) == pytest.approx(0.6 * 50e-12)


def test_transition_without_a_falling_edge_fails():
    print("a window with a rise and no fall")
    wave = divider.Waveform([0, 1e-12, 2e-12], [-0.2, 0.2, 0.2])
    with pytest.raises(BenchError, match="0 falling"):
        clock.transitions(wave, 0, 2e-12)


def test_transition_of_a_flat_clock_fails():
    print("a clock that does not move")
    with pytest.raises(BenchError, match="does not move"):
        clock.transitions(divider.Waveform([0, 1e-12], [0.1, 0.1]), 0, 1e-12)


def test_hand_transition_by_hand():
    print("hand value for gain 12 and 600 mV")
    slope = 2 * math.pi * 1e9 * 0.2
    assert clock.hand_transition(0.6, 12) == pytest.approx(0.6 * 0.6 / (12 * slope))
    assert clock.hand_transition(0.6, 12) == pytest.approx(23.87e-12, rel=1e-3)


def test_hand_transition_without_gain_fails():
    print("hand value with no gain")
    with pytest.raises(BenchError, match="must be positive"):
        clock.hand_transition(0.6, 0)


def test_gain_is_the_steepest_slope():
    print("gain of a transfer with slopes 2, 10 and 3")
    wave = divider.Waveform([0.0, 0.01, 0.02, 0.03], [0.0, 0.02, 0.12, 0.15])
    assert clock.dc_gain(wave) == pytest.approx(10)


def test_gain_of_an_inverting_transfer_fails():
    print("a transfer that falls")
    with pytest.raises(BenchError, match="does not rise"):
        clock.dc_gain(divider.Waveform([0.0, 0.01], [0.1, 0.0]))
