# Characteriser: measurements, tables, Liberty and bad input

import shutil
import subprocess
from pathlib import Path

import pytest

from benches import liberty
from characterize import characterize, config, deck, libread, libwrite, measure, verilog
from characterize.waves import CharacterisationError, Waves, charge, read_waves, stored, transition

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
LIBS = [ROOT / "lib/ph_ecl_typ_3p30V_27C.lib", ROOT / "lib/ph_ecl_slow_3p135V_125C.lib"]
LEVELS = (3.1, 3.2)


def ramp_waves(start_value, end_value, start, stop, current=None):
    """Q moving linearly from start_value to end_value between start and stop, over 0 to 100 ps."""
    times = [index * 0.5e-12 for index in range(201)]

    def value(time):
        if time <= start:
            return start_value
        if time >= stop:
            return end_value
        return start_value + (end_value - start_value) * (time - start) / (stop - start)

    columns = {"Q": [value(time) for time in times], "Q_N": [6.3 - value(time) for time in times]}
    if current:
        columns["i:D"] = [current(time) for time in times]
    return Waves(times, columns, "synthetic")


# waveform files

def test_read_waves_reads_columns():
    waves = read_waves(CASES / "waves_good.txt", ["D", "Q"])
    assert waves.times == [0.0, 1e-12, 2e-12]
    assert waves.column("Q") == [3.0, 3.1, 3.3]


def test_read_waves_missing_file_says_ngspice_stopped(tmp_path):
    with pytest.raises(CharacterisationError, match="ngspice stopped before this run"):
        read_waves(tmp_path / "run_7.txt", ["D", "Q"])


def test_read_waves_garbled_line_fails():
    with pytest.raises(CharacterisationError, match="unparsable"):
        read_waves(CASES / "waves_garbled.txt", ["D", "Q"])


def test_read_waves_short_run_fails():
    with pytest.raises(CharacterisationError, match="stopped early"):
        read_waves(CASES / "waves_short.txt", ["D", "Q"])


def test_read_waves_wrong_column_count_fails():
    with pytest.raises(CharacterisationError, match="3 columns, expected 4"):
        read_waves(CASES / "waves_good.txt", ["D", "Q", "Q_N"])


# output transitions

def test_transition_of_a_linear_fall_is_exact():
    waves = ramp_waves(3.3, 3.0, 20e-12, 30e-12)
    middle, slew = transition(waves, "Q", 10e-12, 90e-12, LEVELS, rising=False)
    assert middle == pytest.approx(25e-12, abs=1e-15)
    assert slew == pytest.approx(6e-12, abs=1e-15)


@pytest.mark.parametrize("before, after", [(3.3, 3.101), (3.199, 3.0), (3.0, 3.3)],
                         ids=["ends just short of the low level", "starts just below the high level", "rises"])
def test_fall_that_misses_a_level_fails(before, after):
    waves = ramp_waves(before, after, 20e-12, 30e-12)
    with pytest.raises(CharacterisationError, match="did not fall"):
        transition(waves, "Q", 10e-12, 90e-12, LEVELS, rising=False)


def test_transition_just_past_the_low_level_passes():
    waves = ramp_waves(3.3, 3.099, 20e-12, 30e-12)
    transition(waves, "Q", 10e-12, 90e-12, LEVELS, rising=False)


def test_transition_window_past_the_run_fails():
    waves = ramp_waves(3.0, 3.3, 20e-12, 30e-12)
    with pytest.raises(CharacterisationError, match="outside the run"):
        transition(waves, "Q", 10e-12, 100.5e-12, LEVELS, rising=True)


def test_stored_value_needs_both_outputs_beyond_their_levels():
    assert stored(ramp_waves(3.3, 3.3, 0, 1e-12), "Q", "Q_N", 50e-12, LEVELS) == 1
    assert stored(ramp_waves(3.0, 3.0, 0, 1e-12), "Q", "Q_N", 50e-12, LEVELS) == 0
    assert stored(ramp_waves(3.15, 3.15, 0, 1e-12), "Q", "Q_N", 50e-12, LEVELS) is None


# input charge

def test_charge_takes_off_the_static_current_before_and_after():
    # 2 uA flows before the edge and 7 uA after; a 10 ps pulse of 1 mA on top carries 5 fC
    def current(time):
        static = 2e-6 if time < 40e-12 else 7e-6
        pulse = 1e-3 * max(0.0, 1 - abs(time - 40e-12) / 5e-12)
        return -(static + pulse)
    waves = ramp_waves(3.0, 3.0, 0, 1e-12, current)
    assert charge(waves, "i:D", 10e-12, 40e-12, 90e-12) == pytest.approx(5e-15, rel=1e-3)


# tables and the worst of the side states

def arcs(first, second):
    """Two side states of every table point, the first state's delay first, then the second."""
    found = {}
    for slew in (5e-12, 15e-12):
        for load in (2e-15, 8e-15):
            found[("CLK", "Q", True, slew, load, 0.0)] = (first, first / 2)
            found[("CLK", "Q", True, slew, load, load)] = (second, second / 2)
    return found


def test_tables_take_the_slowest_side_state_in_either_order():
    for first, second in ((4e-12, 5e-12), (5e-12, 4e-12)):
        delays, slews = measure.tables(arcs(first, second), "CLK", "Q", True, [5e-12, 15e-12], [2e-15, 8e-15])
        assert delays == [[5e-12, 5e-12], [5e-12, 5e-12]]
        assert slews == [[2.5e-12, 2.5e-12], [2.5e-12, 2.5e-12]]


def test_tables_missing_the_last_point_fails():
    found = arcs(4e-12, 5e-12)
    for key in [key for key in found if key[3] == 15e-12 and key[4] == 8e-15]:
        del found[key]
    with pytest.raises(CharacterisationError, match="slew 15 ps, load 8 fF"):
        measure.tables(found, "CLK", "Q", True, [5e-12, 15e-12], [2e-15, 8e-15])


def test_load_pairs_hold_every_side_load_and_no_empty_pair():
    pairs = measure.load_pairs([2e-15, 8e-15])
    assert (0.0, 0.0) not in pairs
    assert {(2e-15, 0.0), (2e-15, 2e-15), (2e-15, 8e-15), (0.0, 8e-15)} <= set(pairs)
    assert len(pairs) == 8


# bisection of setup and hold

def test_bracket_that_works_at_its_lower_bound_fails():
    with pytest.raises(CharacterisationError, match="works at the lower bound -20 ps"):
        measure.check_bracket("setup", True, True, -20e-12, 20e-12)


def test_bracket_that_fails_at_its_upper_bound_fails():
    with pytest.raises(CharacterisationError, match="fails at the upper bound 20 ps"):
        measure.check_bracket("hold", False, False, -20e-12, 20e-12)


def test_bisection_closes_on_the_change_in_a_fixed_step_count():
    low, high = -20e-12, 20e-12
    for _ in range(6):
        low, high = measure.bisect(low, high, (low + high) / 2 >= 3.1e-12)
    assert high - low == pytest.approx(40e-12 / 64)
    assert low < 3.1e-12 <= high


# corners, netlists and Liberty text

def test_level_reads_sums_with_vdd():
    assert config.level("vdd - 0.3", 3.3) == pytest.approx(3.0)
    assert config.level(1.5, 3.3) == 1.5
    with pytest.raises(CharacterisationError, match="not a number"):
        config.level("vcc - 0.3", 3.3)


def test_corner_with_no_model_section_fails():
    corner = config.Corner("bad", "nokit", 3.3, 27, "typ", "typ", "typ", {}, "lib/bad.lib")
    with pytest.raises(CharacterisationError, match="has no model section mos_nokit"):
        config.header(corner)


def test_header_of_the_slow_corner_names_its_sections():
    corner = config.Corner("slow", "ss", 3.135, 125, "wcs", "wcs", "wcs", {"vdd_cmos": 1.08}, "")
    text = "\n".join(config.header(corner))
    for section in ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss"):
        assert section in text
    assert ".temp 125" in text and ".param vdd=3.135" in text


def bad_project(tmp_path, netlist=None, process="tt"):
    """A project root with the ECL configuration and a netlist folder of its own."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / "characterize").mkdir()
    shutil.copy(ROOT / "signoff/ecl.toml", tmp_path / "signoff/ecl.toml")
    limits = (ROOT / "signoff/ecl.limits.toml").read_text().replace('process = "tt"', f'process = "{process}"')
    (tmp_path / "signoff/ecl.limits.toml").write_text(limits)
    settings = (ROOT / "characterize/ecl.toml").read_text().replace("build/extracted/{cell}.spice", "netlists/{cell}.spice")
    (tmp_path / "characterize/ecl.toml").write_text(settings)
    shutil.copytree(ROOT / "lef", tmp_path / "lef")
    (tmp_path / "netlists").mkdir()
    for cell in ("ph_ecl_latch_static", "ph_ecl_latch_static_pair", "ph_ecl_latch_hlo", "ph_ecl_tail_bias"):
        shutil.copy(netlist or CASES / "latch_extracted.spice", tmp_path / f"netlists/{cell}.spice")
    return tmp_path


def run_main(project, capsys, *corner):
    arguments = ["--root", str(project), "--out", "out", "--work", "work"]
    for name in corner:
        arguments += ["--corner", name]
    code = characterize.main(arguments)
    return code, capsys.readouterr().err


def test_netlist_without_the_cell_fails_with_one_line_and_no_liberty(tmp_path, capsys):
    project = bad_project(tmp_path, CASES / "netlist_no_latch.spice")
    code, error = run_main(project, capsys, "typ_3p30V_27C")
    print(error)
    assert code == 1
    assert error.count("\n") == 1
    assert "no Liberty written" in error and "has no subcircuit ph_ecl_latch_" in error
    assert not list((project / "out").glob("*.lib"))


def test_corner_with_no_model_section_fails_with_one_line_and_no_liberty(tmp_path, capsys):
    project = bad_project(tmp_path, process="nokit")
    code, error = run_main(project, capsys, "typ_3p30V_27C")
    print(error)
    assert code == 1
    assert error.count("\n") == 1
    assert "typ_3p30V_27C: failed, no Liberty written" in error and "mos_nokit" in error
    assert not list((project / "out").glob("*.lib"))


@pytest.mark.parametrize("inside", [True, False])
def test_liberty_written_inside_or_outside_the_project(tmp_path, capsys, monkeypatch, inside):
    (tmp_path / "project").mkdir()
    project = bad_project(tmp_path / "project")
    out = project / "out" if inside else tmp_path / "elsewhere"
    print(f"writing Liberty to {out}")
    monkeypatch.setattr(characterize, "characterise", lambda runner, settings, corners, work, jobs:
                        ({corner.name: {} for corner in corners}, {}))
    monkeypatch.setattr(libwrite, "library", lambda settings, corner, cells: f"library ({corner.name}) {{ }}\n")
    code = characterize.main(["--root", str(project), "--out", str(out), "--work", "work", "--corner", "typ_3p30V_27C"])
    printed = capsys.readouterr().out
    assert code == 0
    assert (out / "ph_ecl_typ_3p30V_27C.lib").read_text() == "library (typ_3p30V_27C) { }\n"
    assert f"wrote {'out/' if inside else str(out) + '/'}ph_ecl_typ_3p30V_27C.lib" in printed


def test_ngspice_stopping_early_fails_with_the_missing_run(tmp_path):
    class Stopping:
        count = 0

        def run(self, text, folder, name):
            (Path(folder) / "first.txt").write_text("0 1 2\n1e-12 1 2\n")
            return ""

    class Bench:
        cell = type("Cell", (), {"name": "cell"})
        latch = type("Latch", (), {"d": "D"})
        corner = type("Corner", (), {"name": "typ"})

        def text(self, runs, idle, title):
            return ""

        def names(self):
            return ["D", "Q"]

    runs = [type("Run", (), {"name": "first"}), type("Run", (), {"name": "second"})]
    (tmp_path / "batch").mkdir()
    with pytest.raises(CharacterisationError, match="no waveform file second.txt: ngspice stopped before this run"):
        characterize.batch(Stopping(), Bench(), runs, {}, tmp_path / "batch", "batch")


def hlo_bench():
    settings = config.settings(ROOT, "characterize/ecl.toml")
    cell = next(cell for cell in settings.cells if cell.name == "ph_ecl_latch_hlo")
    corner = settings.corners["typ_3p30V_27C"]
    return deck.Bench(settings, cell, corner, cell.latches[0])


def test_current_source_on_a_bias_port_is_found():
    bench = hlo_bench()
    assert bench.probed() == ["VBR", "IL"]
    assert bench.current_held("IL") and not bench.current_held("VBR")


def test_port_on_a_current_source_takes_an_injected_current():
    text = deck.static_deck(hlo_bench(), [], {}, "static", 1e9)
    assert "i_inject_il 0 il_cell dc 0 ac 0" in text
    assert "let c_il = imag(1 / v(il_cell)) / (2 * pi * 1e+09)" in text
    assert "let c_vbr = imag(i(v_probe_vbr) / v(vbr_cell)) / (2 * pi * 1e+09)" in text
    assert "i_inject_vbr" not in text


def test_hlo_latch_starts_its_dummy_bases_below_vcc():
    text = deck.static_deck(hlo_bench(), [], {}, "static", 1e9)
    assert ".nodeset v(xdut.mid)=3.1900" in text
    assert text.index(".nodeset") < text.index(".control")


@pytest.mark.parametrize("table, message", [
    ({"ph_ecl_latch_nokit": {"mid": "vdd"}}, "not characterised"),
    ({"ph_ecl_latch_hlo": {"MID": "vdd"}}, "not a lower-case node name"),
    ({"ph_ecl_latch_hlo": {"mid": "vcc - 0.1"}}, "not a number or a sum with vdd"),
    ({"ph_ecl_latch_hlo": {}}, "not a table"),
])
def test_garbled_nodeset_fails(table, message):
    with pytest.raises(CharacterisationError, match=message):
        config.nodesets(table, ["ph_ecl_latch_hlo"])


def test_nodeset_on_a_node_that_the_netlist_lacks_fails():
    bench = hlo_bench()
    bench.settings.nodesets = {"ph_ecl_latch_hlo": {"midpoint": "vdd - 0.11"}}
    with pytest.raises(CharacterisationError, match="has no node midpoint for its nodeset"):
        deck.static_deck(bench, [], {}, "static", 1e9)


def test_leakage_without_a_state_fails():
    result = characterize.LatchResult(config.Latch("D", "D_N", "CLK", "CLK_N", "Q", "Q_N"), static={(1, 1): 1e-3})
    with pytest.raises(CharacterisationError, match="no static power with D 1 and CLK 0"):
        libwrite.leakage(type("Cell", (), {"name": "cell"}), [result])


# the committed Liberty files

@pytest.mark.parametrize("path", LIBS, ids=lambda path: path.name)
def test_opensta_reads_the_liberty_without_a_warning(path, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"CELLS [llength [get_lib_cells */*]]\"\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    output = done.stdout + done.stderr
    print(output)
    assert done.returncode == 0
    assert "CELLS 3" in output
    assert "Warning" not in output and "Error" not in output


@pytest.mark.parametrize("path", LIBS, ids=lambda path: path.name)
def test_liberty_holds_both_latches_with_every_pin(path):
    library = libread.parse(path.read_text())
    settings = config.settings(ROOT, "characterize/ecl.toml")
    for cell in settings.cells:
        group = library.one("cell", cell.name)
        pins = {pin.names[0] for pin in group.all("pin")}
        assert pins == set(cell.ports) - {"VCC", "VEE"}
        assert len(group.all("latch")) == len(cell.latches)
        assert float(group.attribute("cell_leakage_power")) > 0


def test_liberty_reader_rejects_garbled_text():
    with pytest.raises(CharacterisationError, match="Liberty"):
        libread.parse("library (x) { cell (a) { area : 1; }")


def test_committed_models_are_written_from_the_typical_liberty():
    library = libread.parse(LIBS[0].read_text())
    for cell in library.all("cell"):
        path = ROOT / f"cells/ecl/{cell.names[0]}.v"
        expected = verilog.model(cell, verilog.port_order(path), "lib/ph_ecl_typ_3p30V_27C.lib")
        assert path.read_text() == expected


def test_model_constraint_takes_the_larger_edge_in_either_order():
    for rise, fall in ((1.5, -0.5), (-0.5, 1.5)):
        text = f"""library (l) {{ cell (c) {{ pin (D) {{ timing () {{ related_pin : "CLK"; timing_type : setup_falling;
            rise_constraint (t) {{ values ("0, 0, 0", "0, {rise}, 0", "0, 0, 0"); }}
            fall_constraint (t) {{ values ("0, 0, 0", "0, {fall}, 0", "0, 0, 0"); }} }} }} }} }}"""
        pin = libread.parse(text).one("cell").one("pin", "D")
        assert verilog.constraint(pin, "CLK", "setup_falling") == 1.5



# the liberty bench's reading of the files

def test_bench_reads_the_middle_entries_of_the_typical_file():
    table = liberty.read_lib(LIBS[0])
    parsed = libread.parse(LIBS[0].read_text())
    arc = next(group for group in parsed.one("cell", "ph_ecl_latch_static").one("pin", "Q").all("timing")
               if group.attributes.get("timing_type") == "rising_edge")
    assert table["delay"] == pytest.approx(arc.one("cell_rise").values()[1][1] * 1e-12)
    assert table["delay_low"] < table["delay"] < table["delay_high"]


def test_bench_refuses_a_file_without_its_table_point(tmp_path):
    path = tmp_path / "coarse.lib"
    path.write_text(LIBS[0].read_text().replace('index_1 ("5, 15, 30");', 'index_1 ("5, 16, 30");'))
    with pytest.raises(liberty.BenchError, match="no point at 15 ps"):
        liberty.read_lib(path)


def test_simpson_mean_needs_five_samples():
    assert liberty.simpson([2.0] * 5) == pytest.approx(2.0)
    assert liberty.simpson([0, 1, 2, 3, 4]) == pytest.approx(2.0)
    with pytest.raises(liberty.BenchError, match="4 samples"):
        liberty.simpson([1, 2, 3, 4])


def test_constraint_table_missing_a_point_fails():
    settings = type("Settings", (), {"slews": [5e-12, 15e-12]})
    latch = config.Latch("D", "D_N", "CLK", "CLK_N", "Q", "Q_N")
    constraints = {((clock, data), kind): 1e-12 for clock in settings.slews for data in settings.slews for kind in measure.KINDS}
    del constraints[((15e-12, 15e-12), ("hold", 0))]
    result = characterize.LatchResult(latch, constraints=constraints)
    with pytest.raises(CharacterisationError, match="hold of D is not a full table"):
        libwrite.constraint_groups(settings, result)


def test_bench_reads_the_hlo_latch_il_capacitance():
    assert 1 < liberty.read_il(LIBS[0]) * 1e15 < 10


def test_bench_refuses_a_file_without_the_hlo_latch(tmp_path):
    path = tmp_path / "static_only.lib"
    text = LIBS[0].read_text()
    path.write_text(text.replace("cell (ph_ecl_latch_hlo)", "cell (ph_ecl_latch_other)"))
    with pytest.raises(CharacterisationError, match="ph_ecl_latch_hlo"):
        liberty.read_il(path)


def test_il_decks_hold_the_fixture_current_then_the_voltage_it_gave():
    conditions = {"vdd": 3.3, "temp": 27, "header": "h", "netlist": "n"}
    fixture = liberty.fixture("ph_ecl_latch_hlo")
    on_il = [line for line in fixture if "IL" in line.split()[1:]]
    assert on_il and len(on_il) < len(fixture)
    first = liberty.il_deck(conditions)
    assert all(line in first for line in fixture) and "vil " not in first
    second = liberty.il_deck(conditions, 1.3877)
    assert "vil IL VEE dc 1.387700 ac 1" in second
    assert not any(line in second for line in on_il)
    assert all(line in second for line in fixture if line not in on_il)


def test_hlo_clock_deck_sweeps_clk_on_the_fixture_with_d_at_the_latch_swing():
    conditions = {"vdd": 3.3, "temp": 27, "header": "h", "netlist": "n"}
    text = liberty.hlo_clock_deck(conditions)
    assert all(line in text for line in liberty.fixture("ph_ecl_latch_hlo"))
    assert "vd d 0 3.3000" in text and "vdn d_n 0 3.1500" in text
    levels = [line.split("= ")[1] for line in text.split("\n") if line.startswith("alter vclk dc")]
    assert levels == ["2.4000", "2.3250", "2.2500", "2.1750", "2.1000", "2.4000"]
    assert text.count("ac lin 1") == len(liberty.SIMPSON)


def test_bench_refuses_an_hlo_latch_without_clk_capacitance(tmp_path):
    path = tmp_path / "no_clk.lib"
    text = LIBS[0].read_text()
    start = text.index("cell (ph_ecl_latch_hlo)")
    clk = text.index("pin (CLK)", start)
    path.write_text(text[:clk] + "pin (CLK_OTHER)" + text[clk + len("pin (CLK)"):])
    with pytest.raises(CharacterisationError, match="CLK"):
        liberty.read_hlo(path)


def test_il_deck_of_a_cell_without_fixture_fails():
    with pytest.raises(liberty.BenchError, match="ph_ecl_latch_sink no fixture"):
        liberty.fixture("ph_ecl_latch_sink")
