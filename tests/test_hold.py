# Hold bench

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
FIXTURES = ROOT / "tests/fixtures"
sys.path.insert(0, str(ROOT / "benches"))

import elements  # noqa: E402
import hold  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

TWO_VT_27C = 2 * elements.thermal_voltage(27.0)


def fake_latch(edges, runs=None, temp=27.0):
    """A probe whose latch holds each stored value from its own edge in A up, its margin rising 0.3 V/mA."""
    def probe(probes, title):
        if runs is not None:
            runs.append(title)
        return [2 * elements.thermal_voltage(temp) + 300.0 * (current - edges[stored]) for stored, current in probes]
    return probe


def wave(values, stop=None):
    """Samples every 0.1 ns from 0, and one at the window's end or at stop."""
    stop = hold.window()[1] if stop is None else stop
    times = [index * 1e-10 for index in range(int(stop / 1e-10) + 1)]
    times += [stop] if times[-1] < stop else []
    return times, [values(moment) for moment in times]


# hand figures

def test_hand_figures_from_loads_and_re():
    hand = hold.hand_figures(27.0, [99.0, 101.0], 28.52)
    assert hand["rl"] == pytest.approx(100.0)
    assert hand["bound"] == pytest.approx(elements.thermal_voltage(27.0) / 100.0)
    assert hand["estimate"] == pytest.approx(TWO_VT_27C / 71.48)


@pytest.mark.parametrize("factor, above", [(0.98, False), (1.02, True)])
def test_edge_just_below_and_above_the_bound(factor, above):
    hand = hold.hand_figures(27.0, [100.0, 100.0], 28.5)
    edge = factor * hand["bound"]
    found = hold.bisect(fake_latch({0: edge, 1: edge}), *hold.bracket(hand), 27.0)
    ratio = hold.edge_figures(hold.worse(found)[1], hand)["edge_over_bound"]
    assert (ratio >= 1.0) is above
    assert ratio == pytest.approx(factor, rel=hold.RESOLUTION)


@pytest.mark.parametrize("loads, re_ohm, message", [
    ([], 28.0, "no load"),
    ([100.0, "abc"], 28.0, "not a number"),
    ([100.0, math.nan], 28.0, "RL of nan"),
    ([100.0, 100.0], None, "not a number"),
    ([100.0, 100.0], "x", "not a number"),
    ([100.0, 100.0], -3.0, "RE of -3"),
    ([30.0, 30.0], 40.0, "not under RL"),
])
def test_missing_or_garbled_rl_or_re_fails(loads, re_ohm, message):
    with pytest.raises(BenchError, match=message):
        hold.hand_figures(27.0, loads, re_ohm)


def test_latch_without_its_load_fails():
    latch = spice.subcircuit(spice.read_netlist(CASES / "hold_latch_one_load.spice"), hold.LATCH)
    elements.resistor(latch, "VCC", "Q_N")
    with pytest.raises(BenchError, match="0 rppd resistors between VCC and Q"):
        elements.resistor(latch, "VCC", "Q")


# RE from the model

def test_re_from_the_corner_and_model_files():
    expected = 7.13 * 4 * 1.27 * (398.15 / 300.15) ** -0.42
    assert hold.model_re(CASES / "hold_header.spice", 125.0) == pytest.approx(expected)


def test_re_at_tnom_of_the_typical_section():
    text = (FIXTURES / "hold_cornerHBT.lib").read_text()
    params = hold.npn_parameters((FIXTURES / "hold_hbt_mod.lib").read_text())
    corner = hold.section_parameter(text, "hbt_typ", "vbic_re")
    assert hold.emitter_resistance(params, corner, 27.0) == pytest.approx(28.52)


def test_garbled_re_line_fails():
    with pytest.raises(BenchError, match="re = .* is not of the form"):
        hold.npn_parameters((CASES / "hold_hbt_mod_garbled.lib").read_text())


def test_model_without_re_fails():
    text = "\n".join(line for line in (FIXTURES / "hold_hbt_mod.lib").read_text().splitlines()
                     if not line.startswith("+ re ="))
    with pytest.raises(BenchError, match="sets re 0 times"):
        hold.npn_parameters(text)


def test_model_with_garbled_xre_fails():
    text = (FIXTURES / "hold_hbt_mod.lib").read_text().replace("+ xre = -0.42\n", "+ xre = -O.42\n", 1)
    with pytest.raises(BenchError, match="xre = '-O.42' is not a number"):
        hold.npn_parameters(text)


def test_corner_without_vbic_re_fails():
    text = (FIXTURES / "hold_cornerHBT.lib").read_text().replace(".param vbic_re = 1.27\n", "")
    with pytest.raises(BenchError, match="sets vbic_re 0 times"):
        hold.section_parameter(text, "hbt_wcs", "vbic_re")


def test_non_numeric_vbic_re_fails():
    text = (FIXTURES / "hold_cornerHBT.lib").read_text().replace("vbic_re = 1.27", "vbic_re = high")
    with pytest.raises(BenchError, match="'high' is not a number"):
        hold.section_parameter(text, "hbt_wcs", "vbic_re")


def test_header_without_hbt_library_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typ\n.lib cornerMOSlv.lib mos_tt\n.temp 27\n")
    with pytest.raises(BenchError, match="0 .lib lines of cornerHBT.lib"):
        hold.model_re(header, 27.0)


def test_missing_section_fails():
    with pytest.raises(BenchError, match="no section hbt_bcs"):
        hold.section_parameter((FIXTURES / "hold_cornerHBT.lib").read_text(), "hbt_bcs", "vbic_re")


def test_open_collector_slope_over_the_emitter_current():
    found = {}
    for index, current in enumerate((0.4e-3, 1.0e-3, 1.6e-3)):
        found[f"ie{index}"], found[f"vce{index}"] = current, 0.008 + 29.0 * current
    assert hold.open_collector_re(found) == pytest.approx(29.0)


def test_open_collector_without_a_slope_fails():
    found = {"ie0": 1e-3, "vce0": 0.03, "ie1": 1e-3, "vce1": 0.03, "ie2": 1e-3, "vce2": 0.03}
    with pytest.raises(BenchError, match="did not change"):
        hold.open_collector_re(found)


# held or lost

def test_output_that_keeps_its_sign_under_two_vt_is_not_held():
    start, stop = hold.window()
    times, diffs = wave(lambda moment: 0.3 if moment < start else 0.04)
    margin = hold.held_margin(times, diffs, 1, start, stop)
    assert margin == pytest.approx(0.04)
    assert not hold.holds(margin, 27.0)


@pytest.mark.parametrize("factor, held", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_margin_just_past_two_vt_each_way(factor, held):
    start, stop = hold.window()
    times, diffs = wave(lambda moment: -0.3 if moment < start else -factor * TWO_VT_27C)
    assert hold.holds(hold.held_margin(times, diffs, 0, start, stop), 27.0) is held


def test_two_vt_follows_the_temperature():
    margin = 0.06
    assert not hold.holds(margin, 125.0)
    assert hold.holds(margin, -40.0)


def test_window_starts_between_two_samples():
    start, stop = hold.window()
    times = [0.0, start - 1e-12, start + 1e-12, stop]
    diffs = [-0.1, -0.1, 0.3, 0.3]
    assert hold.held_margin(times, diffs, 1, start, stop) == pytest.approx(0.1)


def test_wrong_sign_is_lost():
    start, stop = hold.window()
    times, diffs = wave(lambda moment: 0.1)
    assert hold.held_margin(times, diffs, 0, start, stop) == pytest.approx(-0.1)


def test_waveform_short_of_the_window_fails():
    start, stop = hold.window()
    times, diffs = wave(lambda moment: 0.1, stop=stop - 1e-10)
    with pytest.raises(BenchError, match="short of the window end"):
        hold.held_margin(times, diffs, 1, start, stop)


def test_read_waves_of_a_run_that_ended_early_fails():
    with pytest.raises(BenchError, match="ngspice ended early"):
        hold.read_waves(CASES / "hold_waves_short.txt", 2, hold.window()[1])


def test_read_waves_garbled_line_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" 0.0 0.1 0.0 0.2\n 1e-12 0.1 1e-12 nan\n")
    with pytest.raises(BenchError, match="not finite"):
        hold.read_waves(path, 2, 1e-12)


def test_run_that_ends_early_fails(tmp_path, fake_ngspice):
    fake_ngspice(f"cp {CASES / 'hold_waves_short.txt'} \"$(basename \"$2\" .sp).txt\"\necho done")
    conditions = {"vdd": 3.3, "temp": 27.0, "vdd_cmos": 1.2, "header": "header.spice", "netlist": "cells.spice",
                  "dir": str(tmp_path / "run")}
    with pytest.raises(BenchError, match="ngspice ended early"):
        hold.Runner(conditions)([(0, 1e-3), (1, 1e-3)], "hold_step0")


def test_sink_current_is_the_window_mean():
    start, stop = hold.window()

    def ramp(moment):
        return 1e-3 + 1e-3 * (moment - start) / (stop - start) if moment > start - 1e-9 else 0.0

    times, values = wave(ramp)
    assert hold.window_mean(times, values, start, stop) == pytest.approx(1.5e-3)


# bisection

def test_bisection_ends_in_either_order_give_the_same_edge():
    probe = fake_latch({0: 0.85e-3, 1: 0.9e-3})
    forward = hold.bisect(probe, 0.13e-3, 3e-3, 27.0)
    backward = hold.bisect(probe, 3e-3, 0.13e-3, 27.0)
    assert forward == backward
    assert forward[1] == pytest.approx(0.9e-3, rel=hold.RESOLUTION)
    assert forward[1] >= 0.9e-3


def test_lower_end_that_holds_fails():
    with pytest.raises(BenchError, match="lower end 0.1300 mA holds the stored 1"):
        hold.bisect(fake_latch({0: 0.85e-3, 1: 0.1e-3}), 0.13e-3, 3e-3, 27.0)


def test_upper_end_that_does_not_hold_fails():
    with pytest.raises(BenchError, match="upper end 3.0000 mA does not hold the stored 0"):
        hold.bisect(fake_latch({0: 3.2e-3, 1: 0.9e-3}), 0.13e-3, 3e-3, 27.0)


@pytest.mark.parametrize("edges, expected", [({0: 0.85e-3, 1: 0.9e-3}, 1), ({0: 0.9e-3, 1: 0.85e-3}, 0)])
def test_worse_of_the_two_stored_values(edges, expected):
    found = hold.bisect(fake_latch(edges), 0.13e-3, 3e-3, 27.0)
    stored, edge = hold.worse(found)
    assert stored == expected
    assert edge == pytest.approx(edges[expected], rel=hold.RESOLUTION)
    assert hold.worse(dict(reversed(list(found.items())))) == (stored, edge)


def test_bisection_meets_its_run_budget_at_the_widest_bracket():
    # -40 C and 120 ohm give the lowest bound and so the widest bracket
    hand = hold.hand_figures(-40.0, [120.0, 120.0], 20.0)
    runs = []
    found = hold.bisect(fake_latch({0: 0.6e-3, 1: 0.65e-3}, runs, -40.0), *hold.bracket(hand), -40.0)
    print(f"  {len(runs)} runs, edges {found[0] * 1e3:.4f} and {found[1] * 1e3:.4f} mA")
    assert len(runs) + 1 <= hold.RUN_LIMIT
    assert found[1] == pytest.approx(0.65e-3, rel=hold.RESOLUTION)


# decks

def test_deck_writes_after_the_opposite_value_was_held():
    conditions = {"vdd": 3.3, "temp": 27.0, "vdd_cmos": 1.2, "header": "h.spice", "netlist": "n.spice"}
    text, columns = hold.deck(conditions, [(0, 1e-3), (1, None)], "hold_nominal")
    assert columns == ["diff0", "diff1", "sink1"]
    assert "iil0 il0 0 dc 0.001" in text and "xsink1 sink1 sel3 sel2 sel1 sel0 vbr1 0 ph_ecl_latch_sink" in text
    assert "vsel3 sel3 0 1.2000" in text and "vsel0 sel0 0 0.0000" in text
    assert " m=" not in text
    write, (start, stop) = hold.write_time(), hold.window()
    assert write - hold.LATCH_AT - hold.EDGE >= 20e-9
    data = dict(hold.data_points(3.3, 0))
    assert data[0] == pytest.approx(3.3) and data[write - hold.DATA_LEAD + hold.EDGE] == pytest.approx(3.0)
    assert data[start + hold.EDGE] == pytest.approx(3.3)
    clock = dict(hold.clock_points(3.3))
    assert clock[0] == pytest.approx(3.3) and clock[write] == pytest.approx(3.0) and clock[start] == pytest.approx(3.0)
    assert f"tran 1p {stop + hold.SETTLE:.6g} " in text


def test_deck_refuses_a_third_stored_value():
    with pytest.raises(BenchError, match="stores 0 or 1"):
        hold.deck({"vdd": 3.3, "header": "h", "netlist": "n"}, [(2, 1e-3)], "hold_ends")
