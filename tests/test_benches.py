# Bench measurement and parsing

import subprocess
import sys
from pathlib import Path

import pytest

from benches import bias, drive, elements, headroom, hold, sink, spice, swing
from benches.spice import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
# ngspice output

def test_values_read_measure_lines():
    found = spice.values((CASES / "ngspice_good.out").read_text(), ["vce0_read_1", "ic0_read_1", "r0"])
    assert found == {"vce0_read_1": 0.6615, "ic0_read_1": 2.8946e-3, "r0": 10.5}


def test_values_missing_measurement_fails():
    with pytest.raises(BenchError, match="no measurement vce9"):
        spice.values((CASES / "ngspice_good.out").read_text(), ["vce9"])


def test_values_garbled_line_fails():
    with pytest.raises(BenchError, match="unparsable"):
        spice.values((CASES / "ngspice_garbled.out").read_text(), ["vce0_read_1"])


def test_values_failed_measure_fails():
    with pytest.raises(BenchError, match="failed"):
        spice.values((CASES / "ngspice_failed.out").read_text(), ["vce0_read_1"])


def test_values_vector_is_not_a_number():
    with pytest.raises(BenchError, match="unparsable"):
        spice.values((CASES / "ngspice_vector.out").read_text(), ["vbr"])


def test_values_printed_twice_fails():
    with pytest.raises(BenchError, match="2 times"):
        spice.values("r0 = 1\nr0 = 2\n", ["r0"])


def test_run_stops_on_ngspice_error(tmp_path):
    with pytest.raises(BenchError, match="ngspice"):
        spice.run((CASES / "broken.sp").read_text(), tmp_path, "broken")


def test_first_error_is_the_whole_line():
    output = (CASES / "headroom_hold_1_no_data.out").read_text()
    assert spice.first_error(output) == "Error: Transient op failed, timestep too small"


def test_run_without_data_names_deck_and_first_error(tmp_path, fake_ngspice):
    # stand-in ngspice that replays the output of a sweep that ended without data
    fake_ngspice(f"cat {CASES / 'headroom_hold_1_no_data.out'}\nexit 1")
    with pytest.raises(BenchError, match=r"headroom_hold_1\.sp: Error: Transient op failed, timestep too small"):
        spice.run("* deck\n.end\n", tmp_path / "run", "headroom_hold_1")


# operating points

def test_operating_point_keeps_node_voltages():
    found = spice.operating_point(CASES / "operating_point.raw")
    assert found == {"vcc": 3.135, "q": 3.13262, "q_n": 2.79656, "xbias.sense": 0.832}


def test_operating_point_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no operating point"):
        spice.operating_point(tmp_path / "none.raw")


def test_operating_point_garbled_value_fails():
    with pytest.raises(BenchError, match="v\\(q_n\\) has the value"):
        spice.operating_point(CASES / "operating_point_garbled.raw")


def test_operating_point_value_missing_fails():
    with pytest.raises(BenchError, match="6 variables but 5 values"):
        spice.operating_point(CASES / "operating_point_short.raw")


def test_operating_point_garbled_variable_line_fails(tmp_path):
    path = tmp_path / "names.raw"
    path.write_text((CASES / "operating_point.raw").read_text().replace("\t2\tv(q_n)\tvoltage", "\t2\tv(q_n)"))
    with pytest.raises(BenchError, match="unparsable variable line '2 v\\(q_n\\)'"):
        spice.operating_point(path)


def test_operating_point_not_a_raw_file_fails():
    with pytest.raises(BenchError, match="not an ASCII raw file"):
        spice.operating_point(CASES / "ngspice_good.out")


def test_operating_point_of_a_sweep_fails(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_text((CASES / "operating_point.raw").read_text().replace("No. Points: 1", "No. Points: 2"))
    with pytest.raises(BenchError, match="2 points"):
        spice.operating_point(path)


def test_operating_point_without_node_voltage_fails(tmp_path):
    path = tmp_path / "currents.raw"
    path.write_text("No. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ti(vcc)\tcurrent\nValues:\n 0\t-1e-3\n")
    with pytest.raises(BenchError, match="no node voltage"):
        spice.operating_point(path)


# extracted netlists

def test_netlist_devices_and_continuation():
    latch = spice.subcircuit(spice.read_netlist(CASES / "latch_extracted.spice"), "ph_ecl_latch_static")
    assert latch.ports == ["D", "D_N", "CLK", "CLK_N", "Q", "Q_N", "VBR", "VCC", "VEE"]
    assert [device.name for device in latch.npn()] == ["XQR2", "XQT", "XQC1"]
    assert latch.find("xqc1").params == {"nx": "2"}
    assert latch.find("XQT").nodes == ["tail", "VBR", "emit", "VEE"]


def test_netlist_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no netlist"):
        spice.read_netlist(tmp_path / "none.spice")


def test_netlist_missing_cell_fails():
    with pytest.raises(BenchError, match="no subcircuit ph_ecl_latch_hlo"):
        spice.subcircuit(spice.read_netlist(CASES / "latch_extracted.spice"), "ph_ecl_latch_hlo")


def test_netlist_device_without_nodes_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt a x y\nX1 npn13g2\n.ends\n")
    with pytest.raises(BenchError, match="without nodes"):
        spice.read_netlist(path)


def test_resistor_found_in_either_order():
    latch = spice.subcircuit(spice.read_netlist(CASES / "latch_extracted.spice"), "ph_ecl_latch_static")
    assert elements.resistor(latch, "VCC", "Q").name == "X0"
    assert elements.resistor(latch, "Q", "VCC").name == "X0"
    assert elements.resistor(latch, "VEE", "emit").name == "X1"


def test_resistor_missing_fails():
    latch = spice.subcircuit(spice.read_netlist(CASES / "latch_extracted.spice"), "ph_ecl_latch_static")
    with pytest.raises(BenchError, match="0 rppd"):
        elements.resistor(latch, "VCC", "D")


def test_resistor_value_from_model(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    models = Path(spice.os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    header.write_text(f".lib {models}/cornerRES.lib res_typ\n.temp 27\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    (tmp_path / ".spiceinit").write_text(
        f"osdi {Path(spice.os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi')}\n")
    latch = spice.subcircuit(spice.read_netlist(CASES / "latch_extracted.spice"), "ph_ecl_latch_static")
    load = elements.resistor(latch, "VCC", "Q")
    # hand value: 260 ohm/sq x 0.89 / 3.006 plus two heads of (35 - 4.5) um.ohm / 3 um
    hand = 260 * 0.89 / 3.006 + 2 * 30.5 / 3
    (ohms,) = elements.resistances({"temp": 27, "header": header}, [load], tmp_path)
    assert ohms == pytest.approx(hand, rel=0.02)


# conditions

def test_environment_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_NETLIST"):
        spice.environment()


def test_environment_garbled_vdd_fails(monkeypatch):
    for name in ("HEADER", "NETLIST", "DIR", "TEMP", "CORNER", "VDD_CMOS"):
        monkeypatch.setenv(f"SIGNOFF_{name}", "27" if name == "TEMP" else "1.2" if name == "VDD_CMOS" else "x")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3V")
    with pytest.raises(BenchError, match="garbled"):
        spice.environment()


def test_environment_without_cmos_supply_fails(monkeypatch):
    for name in ("HEADER", "NETLIST", "DIR", "VDD", "TEMP", "CORNER"):
        monkeypatch.setenv(f"SIGNOFF_{name}", "3.3" if name in ("VDD", "TEMP") else "x")
    monkeypatch.delenv("SIGNOFF_VDD_CMOS", raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_VDD_CMOS"):
        spice.environment()


def test_environment_garbled_cmos_supply_fails(monkeypatch):
    for name in ("HEADER", "NETLIST", "DIR", "VDD", "TEMP", "CORNER"):
        monkeypatch.setenv(f"SIGNOFF_{name}", "3.3" if name in ("VDD", "TEMP") else "x")
    monkeypatch.setenv("SIGNOFF_VDD_CMOS", "1.2V")
    with pytest.raises(BenchError, match="vdd_cmos '1.2V'"):
        spice.environment()


def test_supply_just_above_floor_is_drawn():
    lines = drive.circuit({"vdd": 1.01, "header": "h", "netlist": "n"})
    assert "vcc vcc 0 1.0100" in lines


def test_supply_at_floor_fails():
    with pytest.raises(BenchError, match="too low"):
        drive.circuit({"vdd": 1.0, "header": "h", "netlist": "n"})


def test_hold_turns_data_against_stored_value():
    sources = "\n".join(drive.hold_sources(3.3, 1))
    assert "bd d 0 v = 3.3000 - 0.3*max(v(sweep)-1, 0)" in sources
    assert "bdn d_n 0 v = 3.0000 + 0.3*max(v(sweep)-1, 0)" in sources


def test_start_is_a_nodeset_over_continuation_lines():
    voltages = {f"n{index}": 0.1 * index for index in range(10)}
    lines = drive.nodeset(voltages, per_line=4)
    assert len(lines) == 3
    assert lines[0].startswith(".nodeset v(n0)=0 ")
    assert all(line.startswith("+ ") for line in lines[1:])
    assert sum(line.count("=") for line in lines) == 10


def test_circuit_with_start_uses_every_node():
    lines = drive.circuit({"vdd": 3.3, "header": "h", "netlist": "n"}, start={"q": 3.29, "q_n": 2.99})
    assert ".nodeset v(q)=3.29 v(q_n)=2.99" in lines
    assert not any("v(vbr)=1.50" in line for line in lines)


def test_start_without_voltages_fails():
    with pytest.raises(BenchError, match="node voltages"):
        drive.nodeset({})


def test_hold_of_other_value_fails():
    with pytest.raises(BenchError, match="holds 0 or 1"):
        drive.circuit({"vdd": 3.3, "header": "h", "netlist": "n"}, hold=2)


# headroom

POINTS = [("a/XQ1", "read_1", 0.60, 3e-3, 1), ("a/XQ2", "read_1", 1.30, 1e-8, 1), ("a/XQ3", "hold_0", 0.95, 2e-3, 1)]
BIAS_CELL = ".subckt ph_ecl_tail_bias VBR VCAS VCC VEE\nXQ3 SHUNT SENSE VEE VEE npn13G2 {nx}\n.ends\n"


@pytest.mark.parametrize("points", [POINTS, POINTS[::-1]])
def test_headroom_worst_in_either_order(points):
    highest, lowest = headroom.evaluate(points)
    assert highest[0] == "a/XQ2" and lowest[0] == "a/XQ1"


def test_headroom_off_device_never_sets_the_floor():
    points = [("a/XQ1", "read_1", 0.30, headroom.CONDUCTING_A * 0.99, 1), ("a/XQ2", "read_1", 0.70, 1e-3, 1)]
    assert headroom.evaluate(points)[1][2] == 0.70


def test_headroom_device_just_conducting_sets_the_floor():
    points = [("a/XQ1", "read_1", 0.30, headroom.CONDUCTING_A * 1.01, 1), ("a/XQ2", "read_1", 0.70, 1e-3, 1)]
    assert headroom.evaluate(points)[1][2] == 0.30


def test_headroom_nothing_measured_fails():
    with pytest.raises(BenchError, match="no device"):
        headroom.evaluate([])


def test_headroom_nothing_conducting_fails():
    with pytest.raises(BenchError, match="no device conducts"):
        headroom.evaluate([("a/XQ1", "read_1", 0.6, 0.0, 1)])


def test_headroom_clock_device_missing_fails():
    with pytest.raises(BenchError, match="XQC1"):
        headroom.clock_on(POINTS)


DENSE = [("a/XQR1", "read_1", 0.60, 3.0e-3, 1), ("a/XQC1", "read_1", 0.90, 3.2e-3, 2)]


@pytest.mark.parametrize("points", [DENSE, DENSE[::-1]])
def test_densest_is_per_emitter_in_either_order(points):
    point, per_emitter = headroom.densest(points)
    assert point[0] == "a/XQR1" and per_emitter == pytest.approx(3.0e-3)


def test_densest_of_nothing_fails():
    with pytest.raises(BenchError, match="no device"):
        headroom.densest([])


@pytest.mark.parametrize("params, message", [({}, "XQ1: npn13G2 without Nx"), ({"nx": "0"}, "XQ1: Nx=0 is not"),
                                             ({"nx": "1.5"}, "XQ1: Nx=1.5 is not"), ({"nx": "-2"}, "XQ1: Nx=-2 is not")])
def test_emitters_not_a_positive_integer_fails(params, message):
    with pytest.raises(BenchError, match=message):
        spice.Device("XQ1", ["c", "b", "e", "s"], "npn13G2", params).emitters()


def test_emitters_read():
    assert spice.Device("XQ1", ["c", "b", "e", "s"], "npn13G2", {"nx": "8"}).emitters() == 8


@pytest.mark.parametrize("nx", ["", "Nx=0.5"])
def test_headroom_names_the_instance_with_bad_nx(tmp_path, nx):
    path = tmp_path / "cells.spice"
    path.write_text((CASES / "latch_extracted.spice").read_text() + BIAS_CELL.format(nx=nx) + HLO_CELLS)
    with pytest.raises(BenchError, match="ph_ecl_tail_bias/XQ3: "):
        headroom.probes(spice.read_netlist(path))


HLO_CELLS = """.subckt ph_ecl_latch_hlo D D_N CLK CLK_N Q Q_N VBR IL VCC VEE
XQD1 VCC mid spill VEE npn13g2 nx=2
.ends
.subckt ph_ecl_latch_sink IL SEL[3] SEL[2] SEL[1] SEL[0] VBR VEE
XQ0 IL VBR e VEE npn13g2 nx=2
.ends
"""


def test_headroom_probes_carry_nx(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((CASES / "latch_extracted.spice").read_text() + BIAS_CELL.format(nx="Nx=8") + HLO_CELLS)
    probes = headroom.probes(spice.read_netlist(path))
    found = {label: emitters for label, _, _, _, emitters in probes}
    assert found == {"ph_ecl_latch_static/XQR2": 1, "ph_ecl_latch_static/XQT": 2, "ph_ecl_latch_static/XQC1": 2,
                     "ph_ecl_tail_bias/XQ3": 8, "ph_ecl_latch_hlo/XQD1": 2, "ph_ecl_latch_sink/XQ0": 2}
    nodes = {label: (collector, emitter) for label, collector, emitter, _, _ in probes}
    assert nodes["ph_ecl_latch_hlo/XQD1"] == ("vcc", "xhlo.spill")
    assert nodes["ph_ecl_latch_sink/XQ0"] == ("il_sink", "xsink.e")


def test_held_state_without_its_start_fails():
    with pytest.raises(BenchError, match="hold_1 needs the solution of read_1"):
        headroom.deck({"vdd": 3.3, "temp": 27}, {}, "hold_1")


def test_headroom_at_the_fast_point_that_once_failed(tmp_path, monkeypatch, capsys):
    # fast corner, 125 C, 3.135 V: the hold_1 sweep used to end without data here
    extracted = [ROOT / f"build/extracted/{cell}.spice" for cell in headroom.CELLS + headroom.BLOCKS]
    missing = [str(path) for path in extracted if not path.is_file()]
    assert not missing, f"run make extract first: {', '.join(missing)} missing"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(path.read_text() for path in extracted))
    root = spice.os.environ["PDK_ROOT"]
    header = tmp_path / "header.spice"
    header.write_text((CASES / "header_fast_125C_3p135V.spice").read_text().replace("$PDK_ROOT", root))
    osdi = sorted(Path(root, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    (tmp_path / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    conditions = {"HEADER": header, "NETLIST": netlist, "DIR": tmp_path / "run", "VDD": "3.135", "TEMP": "125",
                  "CORNER": "fast_3p465V_m40C", "VDD_CMOS": "1.32"}
    for name, value in conditions.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    assert headroom.main() == 0
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.splitlines() if line.count(" = ") == 1 and not line.startswith(" "))
    assert set(figures) >= {"vce_max", "vce_min_on", "ic_per_nx_max_ma", "ic_per_nx_hand_ratio"}
    assert 0.9 < float(figures["ic_per_nx_hand_ratio"]) < 1.1


def test_vbe_table_points_and_between():
    assert elements.vbe_hand(27) == pytest.approx(0.90)
    assert elements.vbe_hand(125) == pytest.approx(0.82)
    assert elements.vbe_hand(-40) == pytest.approx(0.95)
    assert elements.vbe_hand(76) == pytest.approx(0.86)


def test_vbe_table_just_outside_fails():
    with pytest.raises(BenchError, match="outside"):
        elements.vbe_hand(125.1)
    with pytest.raises(BenchError, match="outside"):
        elements.vbe_hand(-40.1)


# bias and swing

SWEEP = [(1.0, 200e9), (3.0, 330e9), (5.0, 341e9), (7.0, 320e9)]


@pytest.mark.parametrize("sweep", [SWEEP, SWEEP[::-1]])
def test_ft_peak_in_either_order(sweep):
    assert bias.peak(sweep) == (5.0, 341e9)


def test_ft_peak_at_sweep_edge_fails():
    with pytest.raises(BenchError, match="edge"):
        bias.peak([(1.0, 200e9), (2.0, 250e9), (3.0, 300e9)])


def test_ft_sweep_too_short_fails():
    with pytest.raises(BenchError, match="three points"):
        bias.peak([(1.0, 200e9), (2.0, 250e9)])


def test_ft_sweep_scales_with_emitters():
    assert bias.sweep_currents(2)[-1] == pytest.approx(2 * bias.sweep_currents(1)[-1])


def test_swing_of_each_output():
    found = {"q_high": 3.29, "q_low": 2.99, "qn_high": 3.30, "qn_low": 3.01}
    assert swing.swings(found) == pytest.approx({"Q": 0.30, "Q_N": 0.29})


def test_swing_the_wrong_way_fails():
    found = {"q_high": 2.99, "q_low": 3.29, "qn_high": 3.30, "qn_low": 3.01}
    with pytest.raises(BenchError, match="wrong way"):
        swing.swings(found)


def test_swing_that_does_not_move_fails():
    found = {"q_high": 3.29, "q_low": 3.29, "qn_high": 3.30, "qn_low": 3.01}
    with pytest.raises(BenchError, match="wrong way"):
        swing.swings(found)


def test_follower_current_hand_value():
    # 1.5 V on the base, 1.2 kohm: about 0.6 V less the lower VBE of about half a milliamp
    current = elements.follower_current(1.5, 1200.0, 27.0)
    assert 0.50e-3 < current < 0.54e-3


def test_follower_current_at_table_current_keeps_table_vbe():
    current = elements.follower_current(0.90 + 0.3, 200.0, 27.0)
    assert current == pytest.approx(1.5e-3, rel=1e-6)


def test_follower_with_no_headroom_fails():
    with pytest.raises(BenchError, match="no current"):
        elements.follower_current(0.80, 1200.0, 27.0)


# HLO latch and its sink

@pytest.mark.parametrize("sel, code", [("0000", 0), ("0100", 3), ("0101", 4), ("1000", 6), ("1010", 8), ("1111", 12), ("0001", 1)])
def test_sel_codes_are_weighted_1_2_3_6(sel, code):
    assert drive.code(sel) == code


@pytest.mark.parametrize("sel", ["10000", "100", "1002", "", "1 00", 1000, None])
def test_sel_outside_four_bits_fails(sel):
    with pytest.raises(BenchError, match="not four bits from 0000 to 1111"):
        drive.code(sel)


def test_sel_lines_at_cmos_supply():
    assert drive.sink_sources("1000", 1.08) == ["vsel0 sel0 0 0.0000", "vsel1 sel1 0 0.0000", "vsel2 sel2 0 0.0000",
                                                "vsel3 sel3 0 1.0800"]


def test_hlo_circuit_needs_the_cmos_supply():
    with pytest.raises(BenchError, match="CMOS supply"):
        drive.circuit({"vdd": 3.3, "header": "h", "netlist": "n"}, sel="1000")


def test_sink_bench_refuses_bad_sel_in_one_line():
    done = subprocess.run([sys.executable, "-m", "benches.sink", "--sel", "1000", "10000"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr.strip().splitlines() == ["bench failed: SEL '10000' is not four bits from 0000 to 1111"]


def test_sink_currents_of_both_latches():
    found = {"first0": 0.0, "second0": 1e-12, "first1": 1.51e-3, "second1": 1.49e-3}
    assert sink.currents(found, ["0000", "1000"]) == {"0000": pytest.approx([0.0, 1e-9]),
                                                       "1000": pytest.approx([1.51, 1.49])}


def test_sink_current_out_of_the_sink_fails():
    with pytest.raises(BenchError, match="SEL 1000: a latch current of -0.0020 mA"):
        sink.currents({"first0": 1.5e-3, "second0": -2e-6}, ["1000"])


@pytest.mark.parametrize("current, word", [(0.5331, "above"), (0.5329, "below"), (0.0, "below")])
def test_code_holds_only_above_the_edge(current, word):
    assert sink.holds(current, 0.533).startswith(word)


def sink_netlist(tmp_path, drop=(), extra="", case="sink_extracted.spice", replace=()):
    """The extracted sink with the device lines that contain any of drop taken out, the pairs in replace
    swapped in, and extra lines put in."""
    text = (CASES / case).read_text()
    for old, new in replace:
        assert old in text
        text = text.replace(old, new)
    lines = [line for line in text.splitlines() if not any(word in line for word in drop)]
    lines.insert(lines.index(".ends ph_ecl_latch_sink"), extra)
    path = tmp_path / "sink.spice"
    path.write_text("\n".join(lines) + "\n")
    return spice.subcircuit(spice.read_netlist(path), "ph_ecl_latch_sink")


def test_sink_branches_of_the_extracted_cell(tmp_path):
    device, parts = sink.branches(sink_netlist(tmp_path))
    assert device.name == "XQ0" and device.emitters() == 2
    assert [len(resistors) for _, resistors in parts] == [1, 2, 3, 6]
    assert [len(fingers) for fingers, _ in parts] == [2, 4, 6, 12]
    deck = sink.switch_deck({"temp": 27, "header": "h", "vdd_cmos": 1.2}, [fingers for fingers, _ in parts])
    assert deck.count("vd3 d3 0 0.05") == 1 and deck.count(" g d3 0 sg13_lv_nmos") + deck.count("xm3_0 d3 g 0") >= 1
    assert sum(line.startswith("xm3_") for line in deck.splitlines()) == 12


def test_sink_with_a_branch_switch_missing_fails(tmp_path):
    with pytest.raises(BenchError, match=r"the switch on SEL\[1\] has 0 fingers"):
        sink.branches(sink_netlist(tmp_path, drop=["SEL[1]__"]))


def test_sink_with_a_unit_resistor_missing_fails(tmp_path):
    with pytest.raises(BenchError, match=r"SEL\[3\] has 2.5 um of rppd width for 6 units, where the other branches give 0.5 um"):
        sink.branches(sink_netlist(tmp_path, drop=["X0 e__emitter0xt6"]))


def test_sink_branches_of_one_resistor_each(tmp_path):
    device, parts = sink.branches(sink_netlist(tmp_path, case="sink_branch_extracted.spice"))
    assert [[resistor.width_um() for resistor in resistors] for _, resistors in parts] == [[0.5], [1.0], [1.5], [3.0]]
    assert [[finger.width_um() for finger, _ in fingers] for fingers, _ in parts] == [[8], [16], [12, 12], [16, 16, 16]]


@pytest.mark.parametrize("old, new, words", [
    ("l=3.97u w=0.5u", "l=3.97u w=0.506u", r"SEL\[0\] has 0.506 um of rppd width for 1 units"),
    ("l=3.97u w=0.5u", "l=3.97u w=0.494u", r"SEL\[0\] has 0.494 um of rppd width for 1 units"),
    ("l=4.04u w=3u", "l=4.04u w=2.5u", r"SEL\[3\] has 2.5 um of rppd width for 6 units"),
    ("pd=32.68u as=5.44p ps=32.68u w=16u", "pd=32.68u as=5.44p ps=32.68u w=20u", r"SEL\[1\] has 20 um of switch width for 2 units"),
    ("ps=16.68u w=8u", "ps=16.68u w=6u", r"SEL\[0\] has 6 um of switch width for 1 units")])
def test_sink_branch_off_its_weight_fails(tmp_path, old, new, words):
    with pytest.raises(BenchError, match=words):
        sink.branches(sink_netlist(tmp_path, case="sink_branch_extracted.spice", replace=[(old, new)]))


def test_sink_branch_just_inside_its_weight_passes(tmp_path):
    sink.branches(sink_netlist(tmp_path, case="sink_branch_extracted.spice", replace=[("l=3.97u w=0.5u", "l=3.97u w=0.504u")]))


@pytest.mark.parametrize("old, new, words", [("l=4.04u w=3u", "l=4.04u w=3x", "w=3x is not a positive width"),
                                             ("l=4.04u w=3u", "l=4.04u", "rppd without w")])
def test_sink_resistor_without_a_readable_width_fails(tmp_path, old, new, words):
    with pytest.raises(BenchError, match=words):
        sink.branches(sink_netlist(tmp_path, case="sink_branch_extracted.spice", replace=[(old, new)]))


def test_sink_with_two_devices_on_il_fails(tmp_path):
    extra = "XQ1 IL VBR e VEE npn13g2 nx=1"
    with pytest.raises(BenchError, match="2 devices on IL and 2 npn13G2"):
        sink.branches(sink_netlist(tmp_path, extra=extra))


def test_sink_with_a_resistor_on_il_fails(tmp_path):
    with pytest.raises(BenchError, match="2 devices on IL and 1 npn13G2"):
        sink.branches(sink_netlist(tmp_path, extra="XR9 IL s0 VEE rppd l=3.78u w=0.5u b=0"))


def test_sink_device_on_the_wrong_base_fails(tmp_path):
    text = (CASES / "sink_extracted.spice").read_text().replace("XQ0 IL VBR e VEE", "XQ0 IL VEE e VEE")
    path = tmp_path / "sink.spice"
    path.write_text(text)
    with pytest.raises(BenchError, match="base on VEE, not IL and VBR"):
        sink.branches(spice.subcircuit(spice.read_netlist(path), "ph_ecl_latch_sink"))


@pytest.mark.parametrize("drop, extra, words", [(["SEL[2]__"], "", "the switch on SEL[2] has 0 fingers"),
                                                 ([], "XQ1 IL VBR e VEE npn13g2 nx=2", "2 devices on IL")])
def test_sink_bench_with_a_broken_sink_fails_in_one_line(tmp_path, drop, extra, words):
    sink_netlist(tmp_path, drop, extra)
    netlist = tmp_path / "cells.spice"
    netlist.write_text((tmp_path / "sink.spice").read_text() + ".subckt ph_ecl_latch_hlo D D_N CLK CLK_N Q Q_N VBR IL VCC VEE\n.ends\n")
    environment = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3",
                   "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "typ_3p30V_27C", "SIGNOFF_VDD_CMOS": "1.2", "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, "-m", "benches.sink"], cwd=ROOT, capture_output=True, text=True, env=environment)
    print(done.stderr)
    assert done.returncode == 1
    assert len(done.stderr.strip().splitlines()) == 1 and words in done.stderr
    assert "code6_ma" not in done.stdout


def test_switch_ohms_from_drain_current():
    assert sink.switch_ohms({"switch0": -2.9e-4, "switch1": -5.8e-4}, 2) == pytest.approx([172.4, 86.2], rel=1e-3)
    with pytest.raises(BenchError, match=r"SEL\[1\] switch conducts nothing"):
        sink.switch_ohms({"switch0": -2.9e-4, "switch1": 0.0}, 2)


def test_hand_current_takes_the_branches_on_in_parallel():
    branch = [2400.0, 1200.0, 800.0, 400.0]
    # code 6 alone and code 12 through all four branches (200 ohm), VBE moved to each current in Nx = 2
    six, twelve = (sink.hand_current(sel, branch, 1.47, 27.0, 2) for sel in ("1000", "1111"))
    assert six == pytest.approx(elements.follower_current(1.47, 400.0, 27.0, 2))
    assert twelve == pytest.approx(elements.follower_current(1.47, 200.0, 27.0, 2))
    # the VBE step of a doubled current holds code 12 under twice code 6
    assert 1.9 < twelve / six < 2.0
    with pytest.raises(BenchError, match="switches no branch on"):
        sink.hand_current("0000", branch, 1.47, 27.0, 2)


def test_il_capacitance_from_ac_and_triangle():
    slope = sink.RAMP_V / sink.RAMP_S
    found = {"il_ac": 6.2e-15, "il_rising": -1.5e-3 - 6.0e-15 * slope, "il_falling": -1.5e-3 + 6.0e-15 * slope}
    assert sink.il_capacitance(found) == pytest.approx((6.2, 6.0))


def test_il_capacitance_with_the_slopes_swapped_fails():
    slope = sink.RAMP_V / sink.RAMP_S
    found = {"il_ac": 6.2e-15, "il_rising": -1.5e-3 + 6.0e-15 * slope, "il_falling": -1.5e-3 - 6.0e-15 * slope}
    with pytest.raises(BenchError, match="triangle gives an IL capacitance of -6 fF"):
        sink.il_capacitance(found)


@pytest.mark.parametrize("text", ["il_ac = 6.2E-15,1e-16\nil_rising = -1.5e-3\nil_falling = -1.49e-3\n",
                                  "il_ac = nan\nil_rising = -1.5e-3\nil_falling = -1.49e-3\n",
                                  "il_rising = -1.5e-3\nil_falling = -1.49e-3\n"])
def test_garbled_ac_output_fails(text):
    with pytest.raises(BenchError):
        sink.il_capacitance(spice.values(text, ["il_ac", "il_falling", "il_rising"]))


def test_il_deck_ramps_through_the_operating_point():
    deck = sink.il_deck({"temp": 27, "header": "h", "netlist": "n", "vdd_cmos": 1.2}, 1.47, 1.5)
    assert "vil il 0 dc 1.500000 ac 1 pwl(0 1.500000 2e-11 1.520000 6e-11 1.480000 1e-10 1.520000 1.4e-10 1.480000)" in deck
    # rising through 1.5 V at 80 ps and falling through it at 120 ps
    assert "meas tran il_rising find vil#branch at=8e-11" in deck
    assert "meas tran il_falling find vil#branch at=1.2e-10" in deck
    assert "vsel3 sel3 0 1.2000" in deck and "vsel0 sel0 0 0.0000" in deck


LIMITS = (ROOT / "signoff/ecl.limits.toml").read_text()


@pytest.mark.parametrize("code", sink.ROWS)
@pytest.mark.parametrize("side", ["min", "max"])
def test_code_current_just_past_its_limit_is_printed_past_it(code, side, capsys):
    import tomllib
    row = next(row for row in tomllib.loads(LIMITS)["spec"] if row["figure"] == f"sink.code{code}_ma")
    value = row[side] * (1 - 1e-5 if side == "min" else 1 + 1e-5)
    spice.figure(f"code{code}_ma", value)
    printed = float(capsys.readouterr().out.split("=")[1])
    assert printed < row["min"] if side == "min" else printed > row["max"]


def test_hold_edge_estimate_by_hand():
    # 2 x 25.86 mV / 100 ohm at 27 C
    assert elements.hold_edge(27.0, 100.0) * 1e3 == pytest.approx(0.5172, rel=1e-3)
    assert elements.hold_edge(27.0, 100.0) * 1e3 / hold.hand_ma(27.0) == pytest.approx(1.0, abs=0.01)


def test_hold_edge_scales_with_kelvin_not_celsius():
    assert elements.hold_edge(125.0, 100.0) / elements.hold_edge(27.0, 100.0) == pytest.approx(398.15 / 300.15)
    assert elements.hold_edge(125.0, 100.0) * 1e3 / hold.hand_ma(125.0) == pytest.approx(1.0, abs=0.01)


def test_hold_edge_without_load_fails():
    with pytest.raises(BenchError, match="load resistance"):
        elements.hold_edge(27.0, 0.0)


def test_hlo_held_swing_of_each_output():
    found = {"hq1": 3.29, "hq0": 3.15, "hqn0": 3.30, "hqn1": 3.14}
    assert swing.held_swings(found) == pytest.approx({"Q": 0.14, "Q_N": 0.16})


def test_hlo_held_swing_the_wrong_way_fails():
    found = {"hq1": 3.15, "hq0": 3.29, "hqn0": 3.30, "hqn1": 3.14}
    with pytest.raises(BenchError, match="Q held -140.0 mV the wrong way"):
        swing.held_swings(found)


HLO_POINTS = [("ph_ecl_latch_hlo/XQL1", "hold_1", 0.6, 3.1e-3, 1), ("ph_ecl_latch_static/XQR1", "read_1", 0.6, 2.8e-3, 1),
              ("ph_ecl_latch_static/XQC1", "read_1", 0.9, 2.9e-3, 2)]


@pytest.mark.parametrize("points", [HLO_POINTS, HLO_POINTS[::-1]])
def test_densest_of_one_cell_in_either_order(points):
    assert headroom.densest(points)[0][0] == "ph_ecl_latch_hlo/XQL1"
    assert headroom.densest(points, "ph_ecl_latch_static")[0][0] == "ph_ecl_latch_static/XQR1"


def test_densest_of_a_cell_not_measured_fails():
    with pytest.raises(BenchError, match="no device of ph_ecl_latch_sink"):
        headroom.densest(HLO_POINTS, "ph_ecl_latch_sink")


def test_listed_measure_may_fail_without_voiding_the_run():
    output = "Error: measure  output_periods  trig(TRIG) : out of interval\n meas tran output_periods trig out val=0 rise=10 failed!\n"
    assert spice.first_error(output, ["output_periods"]) == ""
    assert "output_periods" in spice.first_error(output)
    with pytest.raises(BenchError, match="failed"):
        spice.values(output, ["output_periods"])


def test_other_errors_still_void_the_run():
    output = "Error: measure  output_periods  trig(TRIG) : out of interval\nError: no such vector out\n"
    assert spice.first_error(output, ["output_periods"]) == "Error: no such vector out"
