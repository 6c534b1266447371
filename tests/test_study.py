# Rate sweep driver

import math
from pathlib import Path

import pytest

from benches import divider
from benches.spice import BenchError
from study import compare, rate

ROOT = Path(__file__).resolve().parents[1]
GRID = divider.log_grid(1e9, 64e9, 7)


def window(low, high, failed=()):
    """An evaluation that passes between low and high, and stops early at the rates in failed."""
    calls = []

    def evaluate(value):
        calls.append(value)
        if any(math.isclose(value, rate_failed) for rate_failed in failed):
            return rate.Point(value, reason="ngspice stopped: timestep too small")
        edges = divider.EXPECTED if low <= value <= high else divider.EXPECTED + 3
        return rate.Point(value, edges)
    evaluate.calls = calls
    return evaluate


def test_grid_is_logarithmic():
    print("a grid of 1 to 64 GHz in 7 points")
    assert GRID == pytest.approx([1e9 * 2 ** index for index in range(7)])


def test_grid_with_ends_swapped_fails():
    print("a grid from 64 down to 1 GHz")
    with pytest.raises(BenchError, match="0 < low < high"):
        divider.log_grid(64e9, 1e9, 7)


def test_steps_reach_one_percent():
    print("steps from a factor-2 bracket to 1 %")
    steps = rate.bisection_steps(1e9, 2e9)
    assert steps == 7
    assert 2 ** (1 / 2 ** steps) <= 1.01 < 2 ** (1 / 2 ** (steps - 1))


def test_steps_of_an_empty_bracket_fail():
    print("steps between one rate and itself")
    with pytest.raises(BenchError, match="no bracket"):
        rate.bisection_steps(1e9, 1e9)


@pytest.mark.parametrize("passing, failing", [(32e9, 64e9), (64e9, 32e9)])
def test_bisection_in_either_order(passing, failing):
    print(f"bisecting from {passing / 1e9:g} GHz passing to {failing / 1e9:g} GHz failing")
    edge = 45e9
    evaluate = window(0, edge) if passing < failing else window(edge, 1e12)
    found_passing, found_failing, run = rate.bisect(evaluate, passing, failing, rate.bisection_steps(passing, failing))
    assert found_passing == pytest.approx(edge, rel=0.01) and found_failing == pytest.approx(edge, rel=0.01)
    assert abs(math.log(found_failing / found_passing)) <= math.log(1.01)
    assert len(run) == 7


def test_bisection_without_a_bracket_fails():
    print("bisecting between a rate and itself")
    with pytest.raises(BenchError, match="no bracket"):
        rate.bisect(window(0, 1e12), 1e9, 1e9, 3)


def test_sweep_finds_both_boundaries():
    print("a window of 3 to 45 GHz on a 1 to 64 GHz grid")
    result = rate.sweep(window(3e9, 45e9), GRID)
    assert result.lowest.rate == pytest.approx(3e9, rel=0.01) and not result.lowest.beyond_grid
    assert result.highest.rate == pytest.approx(45e9, rel=0.01) and not result.highest.beyond_grid
    assert result.lowest.passing >= 3e9 and result.highest.passing <= 45e9


def test_lowest_grid_point_passing_is_beyond_the_grid():
    print("a divider that passes at the grid's lowest rate")
    result = rate.sweep(window(0, 45e9), GRID)
    assert result.lowest.beyond_grid and result.lowest.rate == GRID[0]
    assert rate.describe(result.lowest, "lowest") == "below 1.00 GHz (the grid's end)"


def test_highest_grid_point_passing_is_beyond_the_grid():
    print("a divider that still passes at the grid's highest rate")
    result = rate.sweep(window(3e9, 1e12), GRID)
    assert result.highest.beyond_grid and result.highest.rate == GRID[-1]
    assert rate.describe(result.highest, "highest") == "above 64.00 GHz (the grid's end)"


def test_nothing_passing_reports_no_boundary():
    print("a divider that fails at every grid point")
    result = rate.sweep(window(1e15, 2e15), GRID)
    assert result.lowest is None and result.highest is None
    assert rate.describe(result.lowest, "lowest") == "none"


def test_early_stop_is_a_failed_point_with_its_reason():
    print("a grid point whose transient stops early")
    result = rate.sweep(window(3e9, 45e9, failed=[GRID[6]]), GRID)
    failed = [point for point in result.points if point.edges is None]
    assert [point.rate for point in failed] == [GRID[6]]
    assert "timestep too small" in failed[0].reason and not failed[0].passes


def test_hole_inside_the_passing_range_is_listed():
    print("a failing grid point between passing ones")
    result = rate.sweep(window(3e9, 45e9, failed=[GRID[3]]), GRID)
    assert result.holes == [GRID[3]]


def test_count_just_past_the_expected_one_fails():
    print("33 edges where 32 are expected")
    assert not rate.Point(1e9, divider.EXPECTED + 1).passes
    assert rate.Point(1e9, divider.EXPECTED).passes


def test_smallest_peak_leaves_out_the_cut_half_cycles():
    print("peaks of a waveform whose first and last half-cycles are cut")
    wave = divider.Waveform([0, 1, 2, 3, 4, 5, 6, 7, 8], [0.5, 0.1, -0.3, -0.1, 0.2, 0.05, -0.25, -0.1, 0.4])
    assert rate.smallest_peak(wave, 0, 8) == pytest.approx(0.2)


def test_smallest_peak_without_crossings_fails():
    print("a waveform that never crosses zero")
    with pytest.raises(BenchError, match="fewer than twice"):
        rate.smallest_peak(divider.Waveform([0, 1, 2], [0.1, 0.2, 0.1]), 0, 2)


def test_delay_from_falling_clock_to_output():
    print("a 5 ps delay from the falling clock")
    times = [0, 10, 20, 25, 30, 40]
    clock = [0.2, 0.2, 0.1, -0.1, -0.2, -0.2]
    out = [-0.2, -0.2, -0.2, -0.2, 0.2, 0.2]
    wave = divider.Waveform(times, out, (out, clock, out))
    assert rate.delays(wave, 0, 40) == pytest.approx([27.5 - 22.5])


def test_delay_without_a_falling_clock_fails():
    print("a clock that never falls")
    wave = divider.Waveform([0, 1], [0, 0], ([0, 0], [0.1, 0.2], [0, 0]))
    with pytest.raises(BenchError, match="no falling clock edge"):
        rate.delays(wave, 0, 1)


def test_conditions_missing_run_fails(tmp_path):
    print("reading a signoff sim run that was never made")
    with pytest.raises(BenchError, match="run signoff sim"):
        rate.conditions_from(tmp_path, "typ_3p30V_27C")


def sim_run(folder, corner, header):
    """A stand-in for the folders that signoff sim writes, with the given header."""
    run = folder / "spec/edges" / corner
    run.mkdir(parents=True)
    (run / "header.spice").write_text(header)
    (run / "cells.spice").write_text("* cells\n")
    (folder / "spice").mkdir()
    (folder / "spice/.spiceinit").write_text("")


def test_conditions_garbled_header_fails(tmp_path):
    print("reading a header without supply or temperature")
    sim_run(tmp_path, "typ", "* typ\n")
    with pytest.raises(BenchError, match="no supply, CMOS supply or temperature"):
        rate.conditions_from(tmp_path, "typ")


def test_conditions_without_cmos_supply_fail(tmp_path):
    print("reading a header without the CMOS supply that the HLO divider's SEL lines need")
    sim_run(tmp_path, "slow", "* slow\n.temp 125\n.param vdd=3.135\n")
    with pytest.raises(BenchError, match="no supply, CMOS supply or temperature"):
        rate.conditions_from(tmp_path, "slow")


def test_conditions_read_from_header(tmp_path):
    print("reading supply and temperature of a signoff header")
    sim_run(tmp_path, "slow", "* slow\n.temp 125\n.param vdd=3.135\n.param vdd_cmos=1.08\n")
    found = rate.conditions_from(tmp_path, "slow")
    assert (found["vdd"], found["temp"], found["vdd_cmos"]) == (3.135, 125.0, 1.08)


def test_swap_keeps_the_other_subcircuits():
    print("swapping the divider of a netlist for another extraction")
    cells = ".subckt ph_ecl_tail_bias VBR VCAS VCC VEE\nR1 VBR VEE 1\n.ends\n.subckt ph_divider_static A Y\nR1 A Y 1\n.ends\n"
    other = "* by another extractor\n.subckt ph_divider_static A Y\nR9 A Y 2\nC1 A 0 1f\n.ends\n"
    swapped = rate.swap_subcircuit(cells, other, "ph_divider_static")
    assert "R9 A Y 2" in swapped and "C1 A 0 1f" in swapped and "R1 A Y 1" not in swapped
    assert swapped.startswith(".subckt ph_ecl_tail_bias")


def test_swap_without_the_subcircuit_fails():
    print("swapping in a netlist that lacks the divider")
    with pytest.raises(BenchError, match="0 times in its replacement"):
        rate.swap_subcircuit(".subckt ph_divider_static A\n.ends\n", ".subckt other A\n.ends\n", "ph_divider_static")


def write_sweep(path, highest):
    import json
    path.write_text(json.dumps({"typ_3p30V_27C": {"sweep": {"highest": highest}, "commit": "abc1234"}}))
    return path


def test_highest_rate_read_from_a_sweep(tmp_path):
    print("reading the highest rate of a sweep")
    from study import extractions
    path = write_sweep(tmp_path / "sweep.json", {"rate": 8.5e10, "beyond_grid": False})
    assert extractions.highest(path) == (8.5e10, False, "abc1234")


def test_highest_rate_of_a_missing_sweep_fails(tmp_path):
    print("reading a sweep that was never written")
    from study import extractions
    with pytest.raises(extractions.pex.PexError, match="no sweep"):
        extractions.highest(tmp_path / "sweep.json")


def test_highest_rate_of_a_garbled_sweep_fails(tmp_path):
    print("reading a sweep that is not JSON")
    from study import extractions
    path = tmp_path / "sweep.json"
    path.write_text("{typ")
    with pytest.raises(extractions.pex.PexError, match="holds no highest rate and commit"):
        extractions.highest(path)


def test_highest_rate_where_nothing_passed_fails(tmp_path):
    print("reading a sweep in which no rate passed")
    from study import extractions
    with pytest.raises(extractions.pex.PexError, match="no rate passed"):
        extractions.highest(write_sweep(tmp_path / "sweep.json", None))


def test_ngspice_stopping_is_a_failed_point(tmp_path):
    print("running a grid point whose deck names a missing netlist")
    conditions = {"vdd": 3.3, "temp": 27.0, "header": str(tmp_path / "header.spice"),
                  "netlist": str(tmp_path / "missing.spice"), "corner": "typ_3p30V_27C"}
    (tmp_path / "header.spice").write_text("* empty header\n")
    point = rate.evaluator(conditions, tmp_path / "runs")(40e9)
    assert point.edges is None and not point.passes
    assert "ngspice" in point.reason


def test_settled_levels_leave_out_the_overshoot():
    print("levels of a square wave with a 50 mV overshoot at each edge")
    times = [index * 1e-12 for index in range(41)]
    values = []
    for index in range(41):
        high = (index // 10) % 2 == 1
        level = 2.4 if high else 2.1
        if index % 10 == 0:
            level += 0.05 if high else -0.05
        values.append(level)
    high, low = rate.settled_levels(times, values, 0, 40e-12)
    assert high == pytest.approx(2.4) and low == pytest.approx(2.1)


def test_settled_levels_of_a_flat_wave_fail():
    print("levels of a waveform that does not move")
    with pytest.raises(BenchError, match="does not move"):
        rate.settled_levels([0, 1, 2, 3], [1.0, 1.0, 1.0, 1.0], 0, 3)


def test_report_without_reference_figures(tmp_path):
    print("writing a report of a sweep with no reference figures")
    result = rate.sweep(window(3e9, 45e9, failed=[GRID[6]]), GRID)
    rate.report({"typ_3p30V_27C": {"sweep": result, "reference": None}}, "make study", tmp_path, "Rates", "rates", GRID, "abc1234")
    text = (tmp_path / "rates.md").read_text()
    assert "The sweep ran at commit abc1234." in text and "not run | not run | not run" in text
    assert "the run at 64.00 GHz failed: ngspice stopped" in text
    assert "Itail x RL" not in text and (tmp_path / "rates.png").stat().st_size > 0


def test_follower_base_found_from_the_output_port():
    print("finding the net that follows into Y")
    from study import extractions
    netlist = extractions.pex.read_netlist(".subckt cell Y VCC VEE\nXQ30 VCC _56 Y VEE npn13G2 Nx=1\n"
                                           "XQ1 _56 _2 _3 VEE npn13G2 Nx=1\n.ends\n", "case", "cell")
    assert extractions.follower_base(netlist) == "_56"


def test_follower_base_missing_fails():
    print("finding a follower into Y where there is none")
    from study import extractions
    netlist = extractions.pex.read_netlist(".subckt cell Y VCC VEE\nXQ1 VCC _2 _3 VEE npn13G2 Nx=1\n.ends\n", "case", "cell")
    with pytest.raises(extractions.pex.PexError, match="0 npn13G2 bases follow into Y"):
        extractions.follower_base(netlist)


# ideal clock in place of the clock buffer's followers

CASES = ROOT / "tests/cases"
CLOCK_CASE = (CASES / "rate_ideal_clock.spice").read_text()
LEVELS = {"clk": (2.25, 2.02), "clk_n": (2.26, 2.01)}
THIRD_FOLLOWER = "XBUF_XQF5 VCC xbuf_p3 clk VEE npn13g2 nx=1\n"


def test_ideal_clock_replaces_both_followers():
    print("the static divider's clock nets driven by sines at 60 GHz")
    text = rate.ideal_clock_netlist(CLOCK_CASE, "ph_divider_static", 60e9, LEVELS)
    divider_text, bias_text = text.split(".ends ph_divider_static")
    assert "XBUF_XQF3" not in divider_text and "XBUF_XQF4" not in divider_text
    assert "clk__emitter55xt0 VEE__label6xt10" not in divider_text and "+ postsim=1" not in divider_text
    assert "VEE__label6xt14 clk_n__emitter54xt0" not in divider_text
    assert "XBUF_XQF1 VCC xbuf_p1 xbuf_f1" in divider_text and "X12 VCC__label7xt9 xbuf_p2" in divider_text
    assert "vclk_ideal clk_ideal 0 dc 2.25000 sin(2.13500 0.11500 6e+10 0 0 90)\nrclk_ideal clk_ideal clk 10\n" in divider_text
    assert "vclk_n_ideal clk_n_ideal 0 dc 2.01000 sin(2.13500 0.12500 6e+10 0 0 270)\n" in divider_text
    assert divider_text.rstrip().endswith("rclk_n_ideal clk_n_ideal clk_n 10")
    assert "XQF3 VCC xbuf_p2 clk VEE npn13g2" in bias_text


@pytest.mark.parametrize("change, count", [
    (lambda text: text.replace("XBUF_XQF3 VCC xbuf_p2 clk VEE npn13g2 nx=1\n", "")
                      .replace("XBUF_XQF4 VCC xbuf_p2_n clk_n VEE npn13g2 nx=1\n", ""), 0),
    (lambda text: text.replace("XBUF_XQF4 VCC xbuf_p2_n clk_n VEE npn13g2 nx=1\n", ""), 1),
    (lambda text: text.replace("Rw119", THIRD_FOLLOWER + "Rw119"), 3),
    (lambda text: text.replace("XBUF_XQF4 VCC xbuf_p2_n clk_n", "XBUF_XQF4 VCC xbuf_p2_n clk"), 2),
])
def test_ideal_clock_without_one_follower_a_net_fails(change, count):
    print(f"a clock buffer with {count} followers onto clk and clk_n, not one onto each")
    with pytest.raises(BenchError, match=f"has {count} followers from VCC onto clk and clk_n"):
        rate.ideal_clock_netlist(change(CLOCK_CASE), "ph_divider_static", 60e9, LEVELS)


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace("X0 VEE__label6xt14 clk_n__emitter54xt0 VEE__label6xt13 rppd l=4.08u w=1u b=0 postsim=1\n", ""),
     "0 rppd pull-downs from clk_n to VEE"),
    (lambda text: text.replace("Rw119", "X99 VEE__label6xt3 clk VEE__label6xt3 rppd l=4.08u w=1u b=0\nRw119"),
     "2 rppd pull-downs from clk to VEE"),
])
def test_ideal_clock_without_one_pull_down_a_net_fails(change, reason):
    print(f"a clock buffer with {reason}, not one")
    with pytest.raises(BenchError, match=reason):
        rate.ideal_clock_netlist(change(CLOCK_CASE), "ph_divider_static", 60e9, LEVELS)


def test_ideal_clock_of_a_missing_cell_fails():
    print("the HLO divider's clock in a netlist of the static divider")
    with pytest.raises(BenchError, match="defined 0 times"):
        rate.ideal_clock_netlist(CLOCK_CASE, "ph_divider_hlo", 60e9, LEVELS)


def test_clock_levels_read_from_the_reference_run():
    print("settled levels of clk and clk_n, overshoot left out")
    levels = rate.clock_levels(CASES / "rate_clock_levels.txt", 0, 23e-12)
    assert levels["clk"] == pytest.approx((2.25, 2.02)) and levels["clk_n"] == pytest.approx((2.25, 2.02))


def test_clock_levels_with_a_missing_column_fail():
    print("a clock file whose line lacks clk_n")
    with pytest.raises(BenchError, match="unparsable line"):
        rate.clock_levels(CASES / "rate_clock_levels_missing.txt", 0, 23e-12)


def test_ideal_bracket_finds_the_edge_in_nine_runs():
    print("an ideal clock that divides up to 61 GHz, from 55 GHz")
    evaluate = window(0, 61e9)
    boundary, points = rate.ideal_bracket(evaluate, 55e9)
    assert boundary.rate == pytest.approx(61e9, rel=0.01) and boundary.passing <= 61e9 < boundary.failing
    assert not boundary.beyond_grid and len(points) == 9
    assert evaluate.calls[:2] == [55e9, 110e9]


def test_ideal_bracket_whose_lower_end_fails_fails():
    print("an ideal clock that fails just below the buffered highest rate")
    evaluate = window(0, 55e9 * 0.999)
    with pytest.raises(BenchError, match="fails at the buffered highest rate, 55 GHz: 35 edges"):
        rate.ideal_bracket(evaluate, 55e9)
    assert evaluate.calls == [55e9]


def test_ideal_bracket_whose_lower_end_stops_fails():
    print("an ideal clock whose run at the buffered highest rate stops early")
    with pytest.raises(BenchError, match="timestep too small"):
        rate.ideal_bracket(window(0, 1e12, failed=[55e9]), 55e9)


def test_ideal_bracket_passing_at_its_top_is_beyond_it():
    print("an ideal clock that still divides at twice the buffered highest rate")
    boundary, points = rate.ideal_bracket(window(0, 1e12), 55e9)
    assert boundary.beyond_grid and boundary.rate == 110e9 and len(points) == 2
    assert rate.describe(boundary, "highest", end="the bracket's end") == "above 110.00 GHz (the bracket's end)"


def test_ideal_run_writes_its_own_netlist(tmp_path, fake_ngspice):
    print("a point of the ideal clock whose ngspice stops")
    fake_ngspice("echo 'Error: no such subcircuit'; exit 1")
    conditions = {"vdd": 3.3, "temp": 27.0, "header": str(tmp_path / "header.spice"),
                  "netlist": str(tmp_path / "cells.spice"), "corner": "typ_3p30V_27C"}
    point = rate.ideal_evaluator(conditions, tmp_path / "ideal", "ph_divider_static", None, CLOCK_CASE, LEVELS)(60e9)
    assert point.edges is None and "ngspice" in point.reason
    netlist = tmp_path / "ideal/rate_60g" / rate.IDEAL_NETLIST
    assert "vclk_ideal" in netlist.read_text()
    assert f".include {netlist.resolve()}" in (tmp_path / "ideal/rate_60g/rate_60g.sp").read_text()


def test_ideal_run_without_the_buffered_sweep_fails(tmp_path):
    print("the ideal clock before the buffered sweep was written")
    import argparse
    args = argparse.Namespace(work=str(tmp_path), name="hlo_code6", jobs=1, corners=["slow"])
    with pytest.raises(BenchError, match="no buffered sweep"):
        rate.ideal_sweeps(args, "abc1234", "python3 -m study.rate --ideal-clock")


def test_ideal_run_of_another_code_fails(tmp_path):
    print("the ideal clock at code 6 after a sweep at code 4")
    import json
    (tmp_path / "hlo_code6.json").write_text(json.dumps(
        {"slow": {"sweep": {"highest": {"rate": 5e10}}, "cell": "ph_divider_hlo", "sel": "0101"}}))
    import argparse
    args = argparse.Namespace(work=str(tmp_path), name="hlo_code6", jobs=1, corners=["slow"], sim=str(tmp_path),
                              cell="ph_divider_hlo", sel="1000", netlist=None)
    with pytest.raises(BenchError, match="not ph_divider_hlo at SEL 1000"):
        rate.ideal_sweeps(args, "abc1234", "python3 -m study.rate --ideal-clock")


# side-by-side table of both dividers

def hold_log(folder, corner, text):
    """A stand-in for the command log of a signoff sim run of the hold bench."""
    run = folder / "spec/hold" / corner
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)


HOLD_LOG = """bound_ma = 0.259298
degenerated_ma = 0.726241
margin_estimate_ma = 0.845679
edge_ma = 0.884782
edge_over_bound = 3.41221
edge_over_degenerated = 1.2183
edge_over_margin_estimate = 1.04624
stressed_edge_ma = 1.0636
stressed_edge_over_bound = 4.10184
stressed_edge_over_degenerated = 1.46453
stressed_edge_over_margin_estimate = 1.25769
"""
# the figures of a CI run, and those of the bench before the edge from rest
HOLD_LOG_CI = HOLD_LOG.split("stressed_")[0]
HOLD_LOG_OLD = ("edge_ma = 1.0636\nedge_over_bound = 4.10184\nedge_over_estimate = 1.46453\n"
                "edge_estimate_ma = 0.518597\n")


def test_hold_figures_read_from_the_log(tmp_path):
    print("hold figures of one corner")
    hold_log(tmp_path, "typ", "  progress line\n" + HOLD_LOG)
    found = compare.hold_figures(tmp_path, "typ")
    assert found["edge_ma"] / found["edge_over_bound"] == pytest.approx(found["bound_ma"], rel=1e-5)
    assert found["stressed_edge_ma"] / found["stressed_edge_over_degenerated"] == pytest.approx(0.7262, abs=1e-4)
    assert found["stressed_edge_ma"] / found["stressed_edge_over_margin_estimate"] == pytest.approx(0.8457, abs=1e-4)


@pytest.mark.parametrize("text, reason", [
    (HOLD_LOG.replace("edge_over_degenerated = 1.2183\n", ""), "0 lines 'edge_over_degenerated"),
    (HOLD_LOG + "edge_ma = 1.1\n", "2 lines 'edge_ma"),
    (HOLD_LOG.replace("= 3.41221", "= four"), "not a number"),
    (HOLD_LOG.replace("= 3.41221", "= -3.4"), "edge_over_bound not positive"),
    (HOLD_LOG.replace("= 0.845679", "= nan"), "margin_estimate_ma not positive"),
    (HOLD_LOG.replace("= 1.0636", "= inf"), "stressed_edge_ma not positive"),
    (HOLD_LOG_CI, "0 lines 'stressed_edge_ma"),
    (HOLD_LOG_OLD, "0 lines 'bound_ma"),
    ("", "0 lines"),
])
def test_garbled_hold_log_fails(tmp_path, text, reason):
    print(f"hold log that fails with {reason!r}")
    hold_log(tmp_path, "typ", text)
    with pytest.raises(BenchError, match=reason):
        compare.hold_figures(tmp_path, "typ")


def hold_table(tmp_path, logs):
    """The hold part of the report for codes 12, 6 and 4, from one log a corner."""
    for corner, text in logs.items():
        hold_log(tmp_path, corner, text)
    hold = {corner: compare.hold_figures(tmp_path, corner) for corner in logs}
    return "\n".join(compare.hold_lines(hold, list(logs), ["1111", "1000", "0101"], "abc1234"))


def test_hold_table_names_code_4_as_held_from_rest_only(tmp_path):
    print("hold table at the typical corner, edges 0.885 mA from rest and 1.064 mA after the stressed write")
    text = hold_table(tmp_path, {"typ": HOLD_LOG})
    print(text)
    assert "Codes 12, 6 and 4 give 3.00, 1.50 and 1.00 mA" in text
    assert "| typ | 0.259 | 0.726 | 0.846 |" in text
    assert "| typ | from rest | 0.885 | 3.41 | 1.22 | 1.05 | 12, 6, 4 |" in text
    assert "| typ | after the stressed write | 1.064 | 4.10 | 1.46 | 1.26 | 12, 6 |" in text
    assert "At typ, code 4 holds from rest but not after the stressed write." in text


def test_hold_table_of_edges_that_no_code_tells_apart(tmp_path):
    print("hold table where both edges lie under code 4")
    text = hold_table(tmp_path, {"fast": HOLD_LOG.replace("= 1.0636", "= 0.95")})
    assert "| fast | after the stressed write | 0.950 | 4.10 | 1.46 | 1.26 | 12, 6, 4 |" in text
    assert "Every code holds after both writes alike at every corner." in text


@pytest.mark.parametrize("edges, expected", [
    ((0.9, 1.6), "At slow, codes 6 and 4 hold from rest but not after the stressed write."),
    ((1.6, 0.9), "At slow, codes 6 and 4 hold after the stressed write but not from rest."),
    ((3.1, 3.2), "| slow | from rest | 3.100 | 3.41 | 1.22 | 1.05 | none |"),
])
def test_hold_table_in_both_orders_of_the_edges(tmp_path, edges, expected):
    print(f"hold table with edges {edges[0]} mA from rest and {edges[1]} mA after the stressed write")
    text = HOLD_LOG.replace("\nedge_ma = 0.884782", f"\nedge_ma = {edges[0]}").replace("= 1.0636", f"= {edges[1]}")
    assert expected in hold_table(tmp_path, {"slow": text})


@pytest.mark.parametrize("factor, held", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_code_just_past_its_hold_edge(factor, held):
    print(f"code 4 at 1.00 mA against an edge of {factor:.6f} mA")
    assert (compare.held_codes(factor * 1.0, ["1111", "0101"]) == ["1111", "0101"]) is held


def test_missing_hold_run_fails(tmp_path):
    print("hold figures of a corner that was not run")
    with pytest.raises(BenchError, match="no hold run"):
        compare.hold_figures(tmp_path, "slow")


def test_gain_at_equal_core_current():
    print("highest rate per mA of core current over the static divider's")
    static = {"sweep": {"highest": {"rate": 90e9}}, "reference": {"core_ma": 6.0}}
    hlo = {"sweep": {"highest": {"rate": 80e9}}, "reference": {"core_ma": 8.0}}
    assert compare.gain(hlo, static) == pytest.approx((80 / 8) / (90 / 6))
    assert compare.gain({"sweep": {"highest": None}, "reference": {"core_ma": 8.0}}, static) is None


def test_ratio_of_each_code():
    print("Ilatch / Iread at codes 12, 6 and 4")
    assert [round(compare.ratio(sel), 3) for sel in ("1111", "1000", "0101")] == [1.0, 0.5, 0.333]


def test_sweep_without_reference_fails(tmp_path):
    print("a sweep written with --no-reference")
    import json
    path = tmp_path / "sweep.json"
    path.write_text(json.dumps({"typ": {"sweep": {"highest": None}, "reference": None}}))
    with pytest.raises(BenchError, match="no sweep or no reference"):
        compare.load_sweep(path)
    with pytest.raises(BenchError, match="run make study first"):
        compare.load_sweep(tmp_path / "missing.json")


# ideal clock and net loads in the table

def table_entry(cell, sel, highest=5e10, ideal=6e10):
    """A sweep at one corner as compare reads it, with its ideal-clock run attached."""
    entry = {"cell": cell, "sel": sel, "reference": {"swing_mv": 300.0, "core_ma": 6.0, "delay_ps": 12.0},
             "sweep": {"grid": [1e9, 128e9], "lowest": {"rate": 1e9, "beyond_grid": True},
                       "highest": {"rate": highest, "beyond_grid": False}}}
    if ideal is not None:
        entry["ideal"] = {"highest": {"rate": ideal, "beyond_grid": False}, "buffered": highest}
    return entry


def test_table_gives_the_ideal_clock_rate():
    print("a table row of the static divider with its ideal-clock highest rate")
    (line,) = compare.rows({"slow": table_entry("ph_divider_static", None)}, {})
    assert line == "| static | slow | 1.00 | 300.0 | 6.00 | 12.0 | below 1.00 GHz (the grid's end) | 50.00 GHz | 60.00 GHz |  |"


def test_table_without_an_ideal_clock_rate_fails():
    print("a table whose HLO row at code 6 has no ideal-clock run")
    static = {"slow": table_entry("ph_divider_static", None)}
    hlos = {"1000": {"slow": table_entry("ph_divider_hlo", "1000", ideal=None)}}
    with pytest.raises(BenchError, match="no ideal-clock highest rate of HLO, code 6 at slow"):
        compare.rows(static, hlos)


def test_table_of_a_sweep_that_divides_at_no_rate_has_no_ideal_rate():
    print("a code that divides at no rate on the buffered clock, and so has no ideal-clock bracket")
    entry = table_entry("ph_divider_hlo", "0101", ideal=None)
    entry["sweep"]["highest"] = None
    entry["ideal"] = {"highest": None, "buffered": None}
    (line,) = compare.rows({"slow": table_entry("ph_divider_static", None)}, {"0101": {"slow": entry}})[1:]
    assert "| none (no buffered rate to start from) |" in line


def test_table_with_an_ideal_rate_but_no_buffered_rate_fails():
    print("an ideal-clock rate beside a sweep that divides at no rate")
    entry = table_entry("ph_divider_static", None)
    entry["sweep"]["highest"] = None
    with pytest.raises(BenchError, match="did not start from its sweep's highest rate"):
        compare.rows({"slow": entry}, {})


def test_ideal_run_of_a_sweep_without_a_highest_rate_runs_nothing(tmp_path, monkeypatch):
    print("the ideal clock after a sweep that divides at no rate at one corner")
    import argparse
    import json
    (tmp_path / "hlo_code4.json").write_text(json.dumps(
        {"slow": {"sweep": {"highest": None}, "cell": "ph_divider_hlo", "sel": "0101", "netlist": "n.spice"}}))
    monkeypatch.setattr(rate, "conditions_from", lambda *args: {"netlist": "n.spice"})
    args = argparse.Namespace(work=str(tmp_path), name="hlo_code4", jobs=1, corners=["slow"], sim=str(tmp_path),
                              cell="ph_divider_hlo", sel="0101", netlist=None)
    rate.ideal_sweeps(args, "abc1234", "python3 -m study.rate --ideal-clock")
    written = json.loads((tmp_path / "hlo_code4_ideal.json").read_text())["slow"]
    assert written["highest"] is None and written["buffered"] is None and written["runs"] == 0
    assert (written["commit"], written["command"]) == ("abc1234", "python3 -m study.rate --ideal-clock")
    assert compare.load_ideal(tmp_path / "hlo_code4_ideal.json")[0] == ("ph_divider_hlo", "0101")


def test_ideal_run_of_a_sweep_without_its_highest_entry_fails(tmp_path, monkeypatch):
    print("the ideal clock after a sweep whose record lacks its highest rate")
    import argparse
    import json
    (tmp_path / "hlo_code4.json").write_text(json.dumps(
        {"slow": {"sweep": {}, "cell": "ph_divider_hlo", "sel": "0101", "netlist": "n.spice"}}))
    monkeypatch.setattr(rate, "conditions_from", lambda *args: {"netlist": "n.spice"})
    args = argparse.Namespace(work=str(tmp_path), name="hlo_code4", jobs=1, corners=["slow"], sim=str(tmp_path),
                              cell="ph_divider_hlo", sel="0101", netlist=None)
    with pytest.raises(BenchError, match="no highest rate at slow"):
        rate.ideal_sweeps(args, "abc1234", "python3 -m study.rate --ideal-clock")


def test_table_with_an_ideal_run_of_another_sweep_fails():
    print("an ideal-clock run that started from another sweep's highest rate")
    entry = table_entry("ph_divider_static", None)
    entry["ideal"]["buffered"] = 4.9e10
    with pytest.raises(BenchError, match="did not start from its sweep's highest rate"):
        compare.rows({"slow": entry}, {})


def ideal_file(path, cell, sel, corners=("typ", "slow")):
    import json
    path.write_text(json.dumps({corner: {"highest": {"rate": 6e10, "beyond_grid": False}, "buffered": 5e10,
                                         "cell": cell, "sel": sel} for corner in corners}))
    return path


def test_ideal_runs_attach_to_their_own_sweeps(tmp_path):
    print("ideal-clock runs of the static divider and of code 6, attached by divider and code")
    static = {"typ": table_entry("ph_divider_static", None, ideal=None)}
    hlo = {"typ": table_entry("ph_divider_hlo", "1000", ideal=None), "slow": table_entry("ph_divider_hlo", "1000", ideal=None)}
    runs = [compare.load_ideal(ideal_file(tmp_path / "hlo.json", "ph_divider_hlo", "1000")),
            compare.load_ideal(ideal_file(tmp_path / "static.json", "ph_divider_static", None, ("slow",)))]
    compare.attach_ideal([static, hlo], runs)
    assert hlo["slow"]["ideal"]["cell"] == "ph_divider_hlo" and static["typ"]["ideal"] is None


def test_two_ideal_runs_of_one_code_fail(tmp_path):
    print("two ideal-clock runs of code 6")
    run = compare.load_ideal(ideal_file(tmp_path / "hlo.json", "ph_divider_hlo", "1000"))
    with pytest.raises(BenchError, match="two ideal-clock runs"):
        compare.attach_ideal([], [run, run])


@pytest.mark.parametrize("text, reason", [(None, "run make study first"), ("{typ", "does not parse"),
                                          ('{"typ": {"buffered": 5e10}}', "no ideal-clock highest rate"), ("{}", "no corner")])
def test_garbled_ideal_run_fails(tmp_path, text, reason):
    print(f"an ideal-clock file that fails with {reason!r}")
    path = tmp_path / "ideal.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError, match=reason):
        compare.load_ideal(path)


def wiring_stub(monkeypatch, loads):
    """A stand-in for benches/wiring.py whose loads come from the netlist's first line."""
    import types
    stub = types.ModuleType("wiring")
    stub.NETS = ("clk", "clk_n", "mq", "mq_n", "sq", "sq_n")
    stub.loads = lambda text, cell: loads[text.split("\n")[0]]
    monkeypatch.setattr(compare, "wiring", stub)
    return stub


LOADS = {"clk": 21.5, "clk_n": 20.25, "mq": 8.0, "mq_n": 7.5, "sq": 12.0, "sq_n": 11.0}


def swept(tmp_path, cell, names):
    """Sweeps of one divider, one corner a netlist named by its first line."""
    found = {}
    for name in names:
        path = tmp_path / f"{cell}_{name}.spice"
        path.write_text(f"{name}\n")
        found[name] = {"cell": cell, "netlist": str(path)}
    return found


def test_net_loads_of_each_block(tmp_path, monkeypatch):
    print("the wiring loads of the static divider, one netlist a corner")
    wiring_stub(monkeypatch, {"typ": LOADS, "slow": dict(LOADS)})
    nets, blocks = compare.block_loads([swept(tmp_path, "ph_divider_static", ["typ", "slow"])])
    lines = compare.load_lines(nets, blocks)
    assert lines[2] == "| divider | CLK (fF) | CLK_N (fF) | MQ (fF) | MQ_N (fF) | SQ (fF) | SQ_N (fF) |"
    assert lines[4] == "| static | 21.50 | 20.25 | 8.00 | 7.50 | 12.00 | 11.00 |" and len(lines) == 5


def test_net_loads_that_differ_between_sweeps_fail(tmp_path, monkeypatch):
    print("two corners of one divider whose netlists give different loads")
    wiring_stub(monkeypatch, {"typ": LOADS, "slow": LOADS | {"clk": 21.6}})
    with pytest.raises(BenchError, match="different wiring loads"):
        compare.block_loads([swept(tmp_path, "ph_divider_static", ["typ", "slow"])])


def test_net_loads_missing_a_net_fail(tmp_path, monkeypatch):
    print("wiring loads without SQ_N")
    wiring_stub(monkeypatch, {"typ": {net: value for net, value in LOADS.items() if net != "sq_n"}})
    with pytest.raises(BenchError, match="not clk, clk_n"):
        compare.block_loads([swept(tmp_path, "ph_divider_static", ["typ"])])


def test_net_loads_without_a_netlist_fail(tmp_path, monkeypatch):
    print("a sweep whose netlist is gone")
    wiring_stub(monkeypatch, {})
    with pytest.raises(BenchError, match="names no netlist that exists"):
        compare.block_loads([{"typ": {"cell": "ph_divider_static", "netlist": str(tmp_path / "gone.spice")}}])


# result pages written again from stored runs

def stored_sweep(tmp_path, commits=("abc1234", "abc1234"), title=None):
    """A sweep of two corners stored as main stores it, and the results it was made from."""
    import json
    from dataclasses import asdict
    results = {corner: {"sweep": rate.sweep(window(low, high), GRID), "reference": None}
               for corner, low, high in (("typ", 3e9, 45e9), ("slow", 2e9, 30.87e9))}
    record = {corner: {"sweep": asdict(result["sweep"]), "reference": None, "commit": made_at}
              for (corner, result), made_at in zip(results.items(), commits)}
    if title:
        record = {corner: entry | {"title": title} for corner, entry in record.items()}
    path = tmp_path / "rates.json"
    path.write_text(json.dumps(record))
    return path, results


def test_rates_carry_two_decimals():
    print("rates of 0.3088, 83.0 and 100.32 GHz as the pages show them")
    assert [rate.ghz(value) for value in (0.308787e9, 82.9977e9, 100.3201e9)] == ["0.31 GHz", "83.00 GHz", "100.32 GHz"]
    assert rate.describe(None, "highest", [1e9, 128e9]) == "none from 1.00 to 128.00 GHz (the grid's ends)"


def test_passing_rule_takes_the_swing_from_the_bench(monkeypatch):
    print("the sine's peak-to-peak at A read from benches/divider.py")
    assert "with a 400 mV peak-to-peak sine at A." in rate.passing_rule()
    monkeypatch.setattr(divider, "SWING_PP", 0.5)
    assert "with a 500 mV peak-to-peak sine at A." in rate.passing_rule()


@pytest.mark.parametrize("made, expected", [(("abc1234", "abc1234"), "abc1234"),
                                            (("abc1234", "def5678"), "abc1234 and def5678"),
                                            (("def5678", "abc1234"), "abc1234 and def5678")])
def test_commits_of_stored_runs(made, expected):
    print(f"corners stored at commits {made}")
    assert rate.commits({"commit": made_at} for made_at in made) == expected


@pytest.mark.parametrize("entries", [[{"commit": "abc1234"}, {}], [{"commit": ""}], [], ["abc1234"]])
def test_stored_run_without_a_commit_fails(entries):
    print(f"corners stored as {entries}")
    with pytest.raises(BenchError, match="records no commit"):
        rate.commits(entries)


def test_command_is_quoted_as_the_makefile_writes_it():
    print("the command of an HLO sweep with a title of several words")
    assert (rate.command_line("study.rate", ["--name", "hlo_code6", "--title", "HLO divider rates at code 6"])
            == "python3 -m study.rate --name hlo_code6 --title 'HLO divider rates at code 6'")


def test_page_written_again_equals_the_page_of_the_run(tmp_path):
    print("a stored sweep written again, against the page written from the sweep in memory")
    path, results = stored_sweep(tmp_path)
    rate.report(results, "python3 -m study.rate", tmp_path / "run", rate.TITLE, "rates", GRID, "abc1234")
    page = rate.render(path, tmp_path / "again", "python3 -m study.rate")
    assert page.read_text() == (tmp_path / "run/rates.md").read_text()
    assert (tmp_path / "again/rates.png").stat().st_size > 0


def test_page_written_again_opens_with_the_result(tmp_path):
    print("the page of a stored sweep of typ and slow")
    path, _ = stored_sweep(tmp_path, title="HLO divider rates at code 6")
    text = rate.render(path, tmp_path, "python3 -m study.rate --render rates.json").read_text()
    print(text)
    lines = text.splitlines()
    assert lines[0] == "# HLO divider rates at code 6"
    assert lines[2] == "The highest rate is 44.77 GHz at typ and 30.81 GHz at slow."
    assert "| typ | not run | not run | not run | 3.00 GHz | 44.77 GHz | none |" in lines
    assert text.count("The sweep ran at commit abc1234.") == 1 and "Written by" not in text
    assert text.endswith("```\npython3 -m study.rate --render rates.json\n```\n")


def test_page_of_runs_at_two_commits_names_both(tmp_path):
    print("a stored sweep whose corners ran at two commits")
    path, _ = stored_sweep(tmp_path, ("def5678", "abc1234"))
    assert "The sweep ran at commit abc1234 and def5678." in rate.render(path, tmp_path, "command").read_text()


def test_page_of_a_sweep_where_no_rate_passes(tmp_path):
    print("the opening sentence where one corner divides at no rate")
    results = {"typ": {"sweep": rate.sweep(window(3e9, 45e9), GRID), "reference": None},
               "slow": {"sweep": rate.sweep(window(1e15, 2e15), GRID), "reference": None}}
    assert rate.highest_rates(results) == "The highest rate is 44.77 GHz at typ. No rate passes at slow."


@pytest.mark.parametrize("change, reason", [
    (lambda record: record["typ"]["sweep"].pop("points"), "typ holds no whole sweep"),
    (lambda record: record["slow"].pop("commit"), "records no commit"),
    (lambda record: record["slow"]["sweep"].update(grid=[1e9, 2e9]), "2 grids, not one"),
    (lambda record: record.clear(), "holds no corner"),
])
def test_garbled_stored_sweep_fails(tmp_path, change, reason):
    print(f"a stored sweep that fails with {reason!r}")
    import json
    path, _ = stored_sweep(tmp_path)
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))
    with pytest.raises(BenchError, match=reason):
        rate.render(path, tmp_path, "command")


def test_render_of_a_missing_sweep_fails(tmp_path, capsys):
    print("writing the page of a sweep that was never stored")
    assert rate.main(["--render", str(tmp_path / "rates.json"), "--out", str(tmp_path)]) == 1
    assert "no sweep at" in capsys.readouterr().err


def test_sweep_without_its_simulation_folder_is_refused():
    print("a sweep asked for without --sim")
    with pytest.raises(SystemExit):
        rate.main(["--corners", "typ"])


# pages of both dividers and of both extractions

def highest_entry(value):
    return {"sweep": {"highest": None if value is None else {"rate": value, "beyond_grid": False}}}


@pytest.mark.parametrize("rates, best, codes", [
    ({"1111": 80e9, "1000": 90e9}, 90e9, [6]),
    ({"1111": 90e9, "1000": 80e9}, 90e9, [12]),
    ({"1111": 61.6e9, "1000": 61.6e9, "0101": None}, 61.6e9, [12, 6]),
    ({"1111": None, "0101": None}, None, []),
])
def test_fastest_code_at_a_corner(rates, best, codes):
    print(f"highest rates {rates} at slow")
    found, reached = compare.fastest({sel: {"slow": highest_entry(value)} for sel, value in rates.items()}, "slow")
    assert (found.rate if found else None) == best and reached == codes


def test_headline_gives_both_dividers_at_each_corner():
    print("the opening sentence of the divider page at one corner")
    static = {"slow": highest_entry(65.048e9)}
    hlos = {"1111": {"slow": highest_entry(61.619e9)}, "1000": {"slow": highest_entry(61.619e9)},
            "0101": {"slow": highest_entry(None)}}
    assert compare.headline(static, hlos) == ("At slow the highest rate is 65.05 GHz for the static divider and "
                                              "61.62 GHz at codes 12 and 6 for the HLO divider.")
    assert "and none at any code for the HLO divider." in compare.headline(static, {"0101": {"slow": highest_entry(None)}})


@pytest.mark.parametrize("hlo, expected", [("abc1234", "Both sweeps ran at commit abc1234"),
                                           ("def5678", "The static divider's sweep ran at commit abc1234, "
                                                       "and the HLO divider's at commit def5678")])
def test_sweeps_named_by_their_commits(hlo, expected):
    print(f"static sweeps at abc1234 and HLO sweeps at {hlo}")
    assert compare.sweeps_ran({"static": "abc1234", "hlo": hlo}) == expected


def test_divider_page_names_each_run_once(tmp_path):
    print("the divider page of one static and one HLO sweep")
    static = {"typ": table_entry("ph_divider_static", None)}
    hlos = {"1000": {"typ": table_entry("ph_divider_hlo", "1000", highest=5.5e10)}}
    hold_log(tmp_path, "typ", HOLD_LOG)
    hold = {"typ": compare.hold_figures(tmp_path, "typ")}
    loads = (("clk",), {"ph_divider_static": {"clk": 21.5}})
    made_by = {"static": "abc1234", "hlo": "abc1234", "ideal": "def5678", "hold": "0123abc"}
    compare.report(static, hlos, hold, ["typ"], tmp_path / "out", "python3 -m study.compare --static s.json", made_by, loads)
    text = (tmp_path / "out/divider_rate.md").read_text()
    print(text)
    assert text.splitlines()[2] == ("At typ the highest rate is 50.00 GHz for the static divider and 55.00 GHz at "
                                    "code 6 for the HLO divider.")
    assert text.count("abc1234") == 1 and "Both sweeps ran at commit abc1234," in text
    assert "These runs were made at commit def5678." in text and "from bench hold at commit 0123abc" in text
    assert "with a 400 mV peak-to-peak sine at A." in text and "make study" not in text
    assert text.endswith("```\npython3 -m study.compare --static s.json\n```\n")
    assert (tmp_path / "out/divider_rate.png").stat().st_size > 0


def hold_run(folder, age):
    """A hold run whose logs are age seconds old."""
    import os
    import time
    hold_log(folder, "typ", HOLD_LOG)
    log = folder / "spec/hold/typ/command.log"
    os.utime(log, (time.time() - age, time.time() - age))
    return log.stat().st_mtime


def record_at(folder, text, when):
    import os
    record = folder / compare.HOLD_RECORD
    record.write_text(text)
    os.utime(record, (when, when))


@pytest.mark.parametrize("offset", [0, 10])
def test_hold_commit_read_from_its_record(tmp_path, offset):
    print(f"a hold run whose record is {offset} s newer than its logs")
    made = hold_run(tmp_path, 1000)
    record_at(tmp_path, "9944bba\n", made + offset)
    assert compare.hold_commit(tmp_path) == "9944bba"


@pytest.mark.parametrize("record, offset, reason", [("9944bba\n", -1, "older than the hold run"),
                                                    (None, 0, "is missing"), ("\n", 1, "names no commit")])
def test_hold_commit_without_a_current_record_fails(tmp_path, record, offset, reason):
    print(f"a hold run whose record fails with {reason!r}")
    made = hold_run(tmp_path, 1000)
    if record is not None:
        record_at(tmp_path, record, made + offset)
    with pytest.raises(BenchError, match=reason):
        compare.hold_commit(tmp_path)


def test_hold_commit_without_a_run_fails(tmp_path):
    print("a record with no hold run beside it")
    record_at(tmp_path, "9944bba\n", 0)
    with pytest.raises(BenchError, match="no hold run"):
        compare.hold_commit(tmp_path)


STORED_FIGURES = {"signoff": {"rl": 104.2715, "device": 100.16, "wiring": 4.1115, "c": 13.53785, "net": "sq"},
                  "klayout-pex": {"rl": 100.16, "device": 100.16, "wiring": 0.0, "c": 12.36538, "net": "_55"}}


def test_extraction_page_opens_with_the_rates():
    print("the page of both extractions, the klayout-pex sweep beyond its grid")
    from study import extractions
    lines = extractions.page(STORED_FIGURES, "cc7f556", {"signoff": (89.5347e9, False, "2a85c1b"), "klayout-pex": (128e9, True, "2a85c1b")},
                             "python3 -m study.extractions")
    print("\n".join(lines))
    assert lines[2] == ("At typ_3p30V_27C the highest rate is above 128.00 GHz (the grid's end) with the klayout-pex "
                        "netlist and 89.53 GHz with the signoff netlist (+43.0 %).")
    assert "| highest rate (GHz) | 89.53 | above 128.00 (the grid's end) | +43.0 % |" in lines
    assert "| of which wiring in series (ohm) | 4.112 | 0.000 | -100.0 % |" in lines
    text = "\n".join(lines)
    assert "Both sweeps ran at commit 2a85c1b, and RL and the capacitance were measured at commit cc7f556." in text
    assert lines[-3] == "python3 -m study.extractions" and lines[-1] == ""


def test_extraction_page_of_sweeps_at_two_commits():
    print("the signoff and klayout-pex sweeps at different commits")
    from study import extractions
    lines = extractions.page(STORED_FIGURES, "cc7f556", {"signoff": (90e9, False, "abc1234"), "klayout-pex": (90e9, False, "def5678")}, "c")
    assert "The signoff sweep ran at commit abc1234 and the klayout-pex sweep at commit def5678," in "\n".join(lines)
