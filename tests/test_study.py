# Rate sweep driver

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study"))
sys.path.insert(0, str(ROOT / "benches"))

import compare  # noqa: E402
import divider  # noqa: E402
import rate  # noqa: E402
from spice import BenchError  # noqa: E402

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
    assert rate.describe(result.lowest, "lowest") == "below 1 GHz (the grid's end)"


def test_highest_grid_point_passing_is_beyond_the_grid():
    print("a divider that still passes at the grid's highest rate")
    result = rate.sweep(window(3e9, 1e12), GRID)
    assert result.highest.beyond_grid and result.highest.rate == GRID[-1]
    assert rate.describe(result.highest, "highest") == "above 64 GHz (the grid's end)"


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
    import extractions
    path = write_sweep(tmp_path / "sweep.json", {"rate": 8.5e10, "beyond_grid": False})
    assert extractions.highest(path) == (8.5e10, False, "abc1234")


def test_highest_rate_of_a_missing_sweep_fails(tmp_path):
    print("reading a sweep that was never written")
    import extractions
    with pytest.raises(extractions.pex.PexError, match="no sweep"):
        extractions.highest(tmp_path / "sweep.json")


def test_highest_rate_of_a_garbled_sweep_fails(tmp_path):
    print("reading a sweep that is not JSON")
    import extractions
    path = tmp_path / "sweep.json"
    path.write_text("{typ")
    with pytest.raises(extractions.pex.PexError, match="holds no highest rate and commit"):
        extractions.highest(path)


def test_highest_rate_where_nothing_passed_fails(tmp_path):
    print("reading a sweep in which no rate passed")
    import extractions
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
    assert "at commit abc1234" in text and "not run | not run | not run" in text
    assert "the run at 64 GHz failed: ngspice stopped" in text
    assert "Itail x RL" not in text and (tmp_path / "rates.png").stat().st_size > 0


def test_follower_base_found_from_the_output_port():
    print("finding the net that follows into Y")
    import extractions
    netlist = extractions.pex.read_netlist(".subckt cell Y VCC VEE\nXQ30 VCC _56 Y VEE npn13G2 Nx=1\n"
                                           "XQ1 _56 _2 _3 VEE npn13G2 Nx=1\n.ends\n", "case", "cell")
    assert extractions.follower_base(netlist) == "_56"


def test_follower_base_missing_fails():
    print("finding a follower into Y where there is none")
    import extractions
    netlist = extractions.pex.read_netlist(".subckt cell Y VCC VEE\nXQ1 VCC _2 _3 VEE npn13G2 Nx=1\n.ends\n", "case", "cell")
    with pytest.raises(extractions.pex.PexError, match="0 npn13G2 bases follow into Y"):
        extractions.follower_base(netlist)


# side-by-side table of both dividers

def hold_log(folder, corner, text):
    """A stand-in for the command log of a signoff sim run of the hold bench."""
    run = folder / "spec/hold" / corner
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)


HOLD_LOG = "edge_ma = 1.0636\nedge_over_bound = 4.10184\nedge_over_estimate = 1.46453\nedge_estimate_ma = 0.518597\n"


def test_hold_figures_read_from_the_log(tmp_path):
    print("hold figures of one corner")
    hold_log(tmp_path, "typ", "  progress line\n" + HOLD_LOG)
    found = compare.hold_figures(tmp_path, "typ")
    assert found["edge_ma"] / found["edge_over_bound"] == pytest.approx(0.2593, abs=1e-4)
    assert found["edge_ma"] / found["edge_over_estimate"] == pytest.approx(0.7262, abs=1e-4)


@pytest.mark.parametrize("text, reason", [
    (HOLD_LOG.replace("edge_over_estimate = 1.46453\n", ""), "0 lines 'edge_over_estimate"),
    (HOLD_LOG + "edge_ma = 1.1\n", "2 lines 'edge_ma"),
    (HOLD_LOG.replace("= 4.10184", "= four"), "not a number"),
    (HOLD_LOG.replace("= 4.10184", "= -4.1"), "not positive"),
])
def test_garbled_hold_log_fails(tmp_path, text, reason):
    print(f"hold log that fails with {reason!r}")
    hold_log(tmp_path, "typ", text)
    with pytest.raises(BenchError, match=reason):
        compare.hold_figures(tmp_path, "typ")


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
