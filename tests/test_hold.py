# Hold bench

import math
import tomllib
from pathlib import Path

import pytest

from benches import elements, hold, spice
from benches.spice import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
FIXTURES = ROOT / "tests/fixtures"
TWO_VT_27C = 2 * elements.thermal_voltage(27.0)
# RL and RE of the three corners' runs at commit 1fbf59c
CORNERS = {"typ_3p30V_27C": (27.0, 99.75, 28.52), "slow_3p135V_125C": (125.0, 107.59, 32.17),
           "fast_3p465V_m40C": (-40.0, 92.42, 23.15)}
CONDITIONS = {"vdd": 3.3, "temp": 27.0, "vdd_cmos": 1.2, "header": "header.spice", "netlist": "cells.spice"}


def fake_latch(edges, runs=None, temp=27.0):
    """A probe whose latch holds each stored value from its own edge in A up, its margin rising 0.3 V/mA."""
    def probe(probes, title):
        if runs is not None:
            runs.append(title)
        return [2 * elements.thermal_voltage(temp) + 300.0 * (current - edges[stored]) for stored, current in probes]
    return probe


def wave(values, stop=None, write="rest"):
    """Samples every 0.1 ns from 0, and one at the window's end or at stop."""
    stop = hold.window(write)[1] if stop is None else stop
    times = [index * 1e-10 for index in range(int(stop / 1e-10) + 1)]
    times += [stop] if times[-1] < stop else []
    return times, [values(moment) for moment in times]


# hand figures

def test_hand_figures_from_loads_and_re():
    hand = hold.hand_figures(27.0, [99.0, 101.0], 28.52)
    assert hand["rl"] == pytest.approx(100.0)
    assert hand["bound"] == pytest.approx(elements.thermal_voltage(27.0) / 100.0)
    assert hand["degenerated"] == pytest.approx(TWO_VT_27C / 71.48)


def test_margin_estimate_against_the_hand_number():
    # 51.73 mV / (100 ohm x tanh(0.7148) = 61.37 ohm) = 0.8429 mA
    print("margin estimate at 27 C, RL 100 ohm, RE 28.52 ohm")
    assert hold.hand_figures(27.0, [100.0, 100.0], 28.52)["margin"] * 1e3 == pytest.approx(0.8429, abs=1e-4)
    assert hold.margin_hand_ma(27.0) == pytest.approx(0.8429, rel=2e-3)
    assert hold.margin_hand_ma(125.0) / hold.margin_hand_ma(27.0) == pytest.approx(398.15 / 300.15)


def hand_row():
    rows = tomllib.loads((ROOT / "signoff/ecl.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == "hold_estimate_hand")


@pytest.mark.parametrize("corner", CORNERS)
def test_hand_row_passes_the_estimate_at_each_corner(corner):
    temp, load_ohm, re_ohm = CORNERS[corner]
    row = hand_row()
    ratio = hold.hand_figures(temp, [load_ohm] * 2, re_ohm)["margin"] * 1e3 / hold.margin_hand_ma(temp)
    print(f"  {corner}: margin estimate over the hand value {ratio:.4f}")
    assert row["min"] <= ratio <= row["max"]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("mistake", ["twice", "half", "no tanh", "no RE"])
def test_hand_row_rejects_a_wrong_estimate(corner, mistake):
    temp, load_ohm, re_ohm = CORNERS[corner]
    row, two_vt = hand_row(), 2 * elements.thermal_voltage(temp)
    estimate = {"twice": 2 * two_vt / (load_ohm * math.tanh(1 - re_ohm / load_ohm)),
                "half": two_vt / (2 * load_ohm * math.tanh(1 - re_ohm / load_ohm)),
                "no tanh": two_vt / (load_ohm * (1 - re_ohm / load_ohm)),
                "no RE": two_vt / (load_ohm * math.tanh(1))}[mistake]
    ratio = estimate * 1e3 / hold.margin_hand_ma(temp)
    print(f"  {corner}, {mistake}: {ratio:.4f}")
    assert not row["min"] <= ratio <= row["max"]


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
    start, stop = hold.window("rest")
    times, diffs = wave(lambda moment: 0.3 if moment < start else 0.04)
    margin = hold.held_margin(times, diffs, 1, start, stop)
    assert margin == pytest.approx(0.04)
    assert not hold.holds(margin, 27.0)


@pytest.mark.parametrize("factor, held", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_margin_just_past_two_vt_each_way(factor, held):
    start, stop = hold.window("rest")
    times, diffs = wave(lambda moment: -0.3 if moment < start else -factor * TWO_VT_27C)
    assert hold.holds(hold.held_margin(times, diffs, 0, start, stop), 27.0) is held


def test_two_vt_follows_the_temperature():
    margin = 0.06
    assert not hold.holds(margin, 125.0)
    assert hold.holds(margin, -40.0)


def test_window_starts_between_two_samples():
    start, stop = hold.window("rest")
    times = [0.0, start - 1e-12, start + 1e-12, stop]
    diffs = [-0.1, -0.1, 0.3, 0.3]
    assert hold.held_margin(times, diffs, 1, start, stop) == pytest.approx(0.1)


def test_wrong_sign_is_lost():
    start, stop = hold.window("rest")
    times, diffs = wave(lambda moment: 0.1)
    assert hold.held_margin(times, diffs, 0, start, stop) == pytest.approx(-0.1)


def test_waveform_short_of_the_window_fails():
    start, stop = hold.window("rest")
    times, diffs = wave(lambda moment: 0.1, stop=stop - 1e-10)
    with pytest.raises(BenchError, match="short of the window end"):
        hold.held_margin(times, diffs, 1, start, stop)


def test_read_waves_of_a_run_that_ended_early_fails():
    with pytest.raises(BenchError, match="ngspice ended early"):
        hold.read_waves(CASES / "hold_waves_short.txt", 2, hold.window("rest")[1])


def test_read_waves_garbled_line_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" 0.0 0.1 0.0 0.2\n 1e-12 0.1 1e-12 nan\n")
    with pytest.raises(BenchError, match="not finite"):
        hold.read_waves(path, 2, 1e-12)


def write_waves(path, write, *diffs):
    """A waveform file as wrdata writes it, one column a probe after its own time column."""
    times, _ = wave(lambda moment: 0.0, write=write)
    path.write_text("".join(" ".join(f"{moment:.6e} {diff(moment):.6e}" for diff in diffs) + "\n" for moment in times))
    return path


def runner(tmp_path, fake_ngspice, write, script, limit=hold.RUN_LIMIT):
    fake_ngspice(script)
    return hold.Runner(CONDITIONS | {"dir": str(tmp_path / "run")}, write, limit)


def copy_script(path):
    return f"cp {path} \"$(basename \"$2\" .sp).txt\"\necho done"


def test_run_that_ends_early_fails(tmp_path, fake_ngspice):
    print("a run whose waveform stops short of the window")
    run = runner(tmp_path, fake_ngspice, "rest", copy_script(CASES / "hold_waves_short.txt"))
    with pytest.raises(BenchError, match="ngspice ended early"):
        run([(0, 1e-3), (1, 1e-3)], "hold_step0")


def test_run_without_a_waveform_fails(tmp_path, fake_ngspice):
    print("a run that writes no waveform")
    run = runner(tmp_path, fake_ngspice, "rest", "echo done")
    with pytest.raises(BenchError, match="no waveform at"):
        run([(0, 1e-3), (1, 1e-3)], "hold_step0")


def test_run_with_a_garbled_waveform_fails(tmp_path, fake_ngspice):
    print("a run whose waveform has a line of one column")
    path = write_waves(tmp_path / "waves.txt", "rest", lambda moment: -0.3, lambda moment: 0.3)
    path.write_text(path.read_text() + " 3e-09 0.3\n")
    run = runner(tmp_path, fake_ngspice, "rest", copy_script(path))
    with pytest.raises(BenchError, match="unparsable line"):
        run([(0, 1e-3), (1, 1e-3)], "hold_step0")


def test_run_whose_log_names_an_error_fails(tmp_path, fake_ngspice):
    print("a run whose log names an error")
    path = write_waves(tmp_path / "waves.txt", "rest", lambda moment: -0.3, lambda moment: 0.3)
    run = runner(tmp_path, fake_ngspice, "rest", f"cp {path} \"$(basename \"$2\" .sp).txt\"\n"
                 "echo 'Error: no such vector diff1'")
    with pytest.raises(BenchError, match="no such vector diff1"):
        run([(0, 1e-3), (1, 1e-3)], "hold_step0")


def test_run_from_rest_gives_each_margin(tmp_path, fake_ngspice):
    print("margins of a run from rest")
    path = write_waves(tmp_path / "waves.txt", "rest", lambda moment: -0.3,
                       lambda moment: 0.3 if moment < 1e-9 else 0.04)
    run = runner(tmp_path, fake_ngspice, "rest", copy_script(path))
    margins, sinks = run([(0, 1e-3), (1, 0.5e-3)], "hold_step0")
    assert margins == pytest.approx([0.3, 0.04]) and sinks == []
    assert (tmp_path / "run/hold_step0_rest.sp").is_file()


def test_run_from_rest_that_did_not_read_the_value_fails(tmp_path, fake_ngspice):
    print("a run from rest whose latch did not read D before the clock fell")
    path = write_waves(tmp_path / "waves.txt", "rest", lambda moment: -0.3, lambda moment: 0.01)
    run = runner(tmp_path, fake_ngspice, "rest", copy_script(path))
    with pytest.raises(BenchError, match="on 2.0000 mA did not read 1 before the clock fell"):
        run([(0, 1e-3), (1, 2e-3)], "hold_step0")


def test_stressed_run_that_held_the_value_before_its_write_fails(tmp_path, fake_ngspice):
    print("a stressed write whose latch held the stored value before it was written")
    path = write_waves(tmp_path / "waves.txt", "stressed", lambda moment: -0.3, lambda moment: -0.3)
    run = runner(tmp_path, fake_ngspice, "stressed", copy_script(path))
    with pytest.raises(BenchError, match="on 1.0000 mA already held 0 before it was written"):
        run([(0, 1e-3), (1, 1e-3)], "hold_step0")


def test_runner_stops_at_its_limit(tmp_path, fake_ngspice):
    print("a runner past its count of runs")
    path = write_waves(tmp_path / "waves.txt", "rest", lambda moment: -0.3, lambda moment: 0.3)
    run = runner(tmp_path, fake_ngspice, "rest", copy_script(path), limit=1)
    run([(0, 1e-3), (1, 1e-3)], "hold_ends")
    with pytest.raises(BenchError, match="more than 1 ngspice runs for the rest write"):
        run([(0, 1e-3), (1, 1e-3)], "hold_step0")


def test_sink_current_is_the_window_mean():
    start, stop = hold.window("rest")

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


@pytest.mark.parametrize("factor, inside", [(1 - 1e-4, False), (1 + 1e-4, True)])
def test_edge_just_past_the_lower_end(factor, inside):
    low, high = hold.bracket(hold.hand_figures(27.0, [100.0, 100.0], 28.52))
    probe = fake_latch({0: 0.85e-3, 1: factor * low})
    print(f"  edge {factor * low * 1e3:.5f} mA against the lower end {low * 1e3:.5f} mA")
    if not inside:
        with pytest.raises(BenchError, match="edge lies below the bracket"):
            hold.bisect(probe, low, high, 27.0)
        return
    assert hold.bisect(probe, low, high, 27.0)[1] == pytest.approx(low, rel=hold.RESOLUTION)


@pytest.mark.parametrize("factor, inside", [(1 + 1e-4, False), (1 - 1e-4, True)])
def test_edge_just_past_the_upper_end(factor, inside):
    low, high = hold.bracket(hold.hand_figures(27.0, [100.0, 100.0], 28.52))
    probe = fake_latch({0: factor * high, 1: 0.9e-3})
    print(f"  edge {factor * high * 1e3:.5f} mA against the upper end {high * 1e3:.5f} mA")
    if not inside:
        with pytest.raises(BenchError, match="bracket has no edge"):
            hold.bisect(probe, low, high, 27.0)
        return
    assert hold.bisect(probe, low, high, 27.0)[0] == pytest.approx(high, rel=hold.RESOLUTION)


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


# writes

def test_study_mode_from_the_environment():
    assert not hold.study_mode({})
    assert not hold.study_mode({hold.STUDY_VARIABLE: ""})
    assert hold.study_mode({hold.STUDY_VARIABLE: "1"})


@pytest.mark.parametrize("value", ["0", "yes", " 1"])
def test_garbled_study_variable_fails(value):
    with pytest.raises(BenchError, match=f"{hold.STUDY_VARIABLE}="):
        hold.study_mode({hold.STUDY_VARIABLE: value})


def test_unknown_write_fails():
    with pytest.raises(BenchError, match="not 'cold'"):
        hold.window("cold")
    with pytest.raises(BenchError, match="not 'cold'"):
        hold.Runner(CONDITIONS | {"dir": "run"}, "cold")


# decks

def test_deck_from_rest_keeps_d_at_the_stored_value():
    text, columns = hold.deck(CONDITIONS, [(1, 1e-3), (0, 2e-3)], "hold_ends_rest", "rest")
    assert columns == ["diff0", "diff1"] and "xsink" not in text and "vsel" not in text
    start, stop = hold.window("rest")
    assert start == pytest.approx(hold.LATCH_AT + hold.EDGE) and stop - start == pytest.approx(2e-9)
    assert [volts for _, volts in hold.data_points(3.3, 1, "rest")] == pytest.approx([3.3, 3.3])
    assert [volts for _, volts in hold.data_points(3.3, 0, "rest")] == pytest.approx([3.0, 3.0])
    clock = hold.clock_points(3.3, "rest")
    assert [moment for moment, _ in clock] == pytest.approx([0, hold.LATCH_AT, start])
    assert [volts for _, volts in clock] == pytest.approx([3.3, 3.3, 3.0])
    assert f"tran 1p {stop + hold.SETTLE:.6g} " in text
    assert "vd0 d0 0 pwl(0 3.3000 " in text and "vd1 d1 0 pwl(0 3.0000 " in text


def test_deck_writes_after_the_opposite_value_was_held():
    conditions = CONDITIONS | {"header": "h.spice", "netlist": "n.spice"}
    text, columns = hold.deck(conditions, [(0, 1e-3), (1, None)], "hold_nominal_stressed", "stressed")
    assert columns == ["diff0", "diff1", "sink1"]
    assert "iil0 il0 0 dc 0.001" in text and "xsink1 sink1 sel3 sel2 sel1 sel0 vbr1 0 ph_ecl_latch_sink" in text
    assert "vsel3 sel3 0 1.2000" in text and "vsel0 sel0 0 0.0000" in text
    assert " m=" not in text
    write, (start, stop) = hold.write_time(), hold.window("stressed")
    assert write - hold.LATCH_AT - hold.EDGE >= 20e-9
    data = dict(hold.data_points(3.3, 0, "stressed"))
    assert data[0] == pytest.approx(3.3) and data[write - hold.DATA_LEAD + hold.EDGE] == pytest.approx(3.0)
    assert data[start + hold.EDGE] == pytest.approx(3.3)
    clock = dict(hold.clock_points(3.3, "stressed"))
    assert clock[0] == pytest.approx(3.3) and clock[write] == pytest.approx(3.0) and clock[start] == pytest.approx(3.0)
    assert f"tran 1p {stop + hold.SETTLE:.6g} " in text


def test_deck_refuses_a_third_stored_value():
    with pytest.raises(BenchError, match="stores 0 or 1"):
        hold.deck({"vdd": 3.3, "header": "h", "netlist": "n"}, [(2, 1e-3)], "hold_ends", "rest")
