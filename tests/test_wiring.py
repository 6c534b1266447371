# Wiring loads of the dividers and their AC second measure

import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import spice, wiring
from benches.spice import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
STATIC, HLO = wiring.CELLS
GOOD = (CASES / "wiring_good.spice").read_text()


def case(name):
    return (CASES / f"wiring_{name}").read_text()


# sums

def test_loads_of_the_good_case():
    print("summing the six nets of both small dividers")
    assert wiring.loads(GOOD, STATIC) == pytest.approx({"clk": 4, "clk_n": 5, "mq": 5, "mq_n": 2.5, "sq": 2, "sq_n": 2})
    assert wiring.loads(GOOD, HLO) == pytest.approx({"clk": 6, "clk_n": 5, "mq": 5, "mq_n": 2.5, "sq": 5, "sq_n": 2})


def test_capacitor_to_partner_counts_twice():
    print("checking the capacitor between MQ and MQ_N")
    found = wiring.wiring(GOOD, STATIC)
    assert wiring.load(found, "mq") * 1e15 == pytest.approx(4 + 2 * 0.5)
    assert wiring.load(found, "mq_n") * 1e15 == pytest.approx(1.5 + 2 * 0.5)


def test_capacitor_behind_wiring_resistor_counts():
    print("checking the capacitors on CLK's emitter node")
    found = wiring.wiring(GOOD, HLO)
    assert wiring.members(found, "clk") == {"clk", "clk__emitter1xt0"}
    assert wiring.load(found, "clk") * 1e15 == pytest.approx(4 + 2 * 1)


def test_capacitor_inside_the_net_is_left_out():
    print("checking that Cw9, from CLK to its own emitter node, adds nothing")
    found = wiring.wiring(GOOD, STATIC)
    assert any(name == "Cw9" for name, *_ in found.capacitors)
    assert wiring.load(found, "clk") * 1e15 == pytest.approx(2 + 2 * 1)


def test_device_resistor_does_not_join_nodes():
    print("checking that the rppd on MQ leaves VCC out of MQ")
    assert wiring.members(wiring.wiring(GOOD, STATIC), "mq") == {"mq"}


def test_node_names_are_read_in_lower_case():
    print("reading a netlist with upper-case nodes")
    upper = GOOD.replace(" clk ", " CLK ").replace(" sq_n ", " SQ_N ")
    assert wiring.loads(upper, STATIC) == pytest.approx(wiring.loads(GOOD, STATIC))


# ratios

def test_largest_ratio_in_both_orders():
    print("picking the larger of two unequal ratios, given in both orders")
    assert wiring.largest({"clk": 1.5, "sq": 2.5}) == ("sq", 2.5)
    assert wiring.largest({"sq": 2.5, "clk": 1.5}) == ("sq", 2.5)
    assert wiring.largest({"clk": 2.5, "sq": 1.5}) == ("clk", 2.5)
    assert wiring.largest({"sq": 1.5, "clk": 2.5}) == ("clk", 2.5)


def test_ratios_of_the_good_case():
    print("taking the HLO over static ratio of each net")
    found = wiring.ratios(wiring.loads(GOOD, STATIC), wiring.loads(GOOD, HLO))
    assert found["clk"] == pytest.approx(1.5)
    assert wiring.largest(found) == ("sq", pytest.approx(2.5))


def test_ratios_without_a_net_fail():
    print("taking ratios with a net left out")
    static = wiring.loads(GOOD, STATIC)
    with pytest.raises(BenchError, match="sq_n"):
        wiring.ratios(static, {net: 1.0 for net in wiring.NETS if net != "sq_n"})


# inputs that must fail

def test_net_missing_from_static_fails():
    print("reading a static divider without MQ")
    with pytest.raises(BenchError, match="no net mq$"):
        wiring.loads(case("missing.spice"), STATIC)


def test_net_missing_from_hlo_fails():
    print("reading an HLO divider without SQ_N")
    with pytest.raises(BenchError, match="no net sq_n"):
        wiring.loads(case("missing.spice"), HLO)


def test_zero_sum_fails():
    print("reading SQ with a capacitor of no value")
    with pytest.raises(BenchError, match="no wiring load on sq$"):
        wiring.loads(case("zero.spice"), STATIC)


def test_net_on_a_device_alone_fails():
    print("reading SQ_N with no wiring, on a device alone")
    text = case("zero.spice").replace("Cw2 sq VEE 0", "Cw2 sq VEE 1e-15")
    with pytest.raises(BenchError, match="no wiring load on sq_n"):
        wiring.loads(text, STATIC)


def test_value_not_a_number_fails():
    print("reading a capacitor of 1e-15x")
    with pytest.raises(BenchError, match="not a number"):
        wiring.loads(case("not_number.spice"), STATIC)


def test_negative_capacitor_fails():
    print("reading a negative capacitor")
    with pytest.raises(BenchError, match="negative"):
        wiring.loads(GOOD.replace("Cw6 sq VEE 2e-15", "Cw6 sq VEE -2e-15"), STATIC)


@pytest.mark.parametrize("name, message", [("no_ends.spice", "no .ends"), ("short_line.spice", "two nodes and a value"),
                                           ("unknown.spice", "unparsed line")])
def test_netlist_that_does_not_parse_fails(name, message):
    print(f"reading {name}")
    with pytest.raises(BenchError, match=message):
        wiring.loads(case(name), STATIC)


def test_missing_subcircuit_fails():
    print("asking for a cell that the netlist lacks")
    with pytest.raises(BenchError, match="0 subcircuits ph_ecl_latch_static"):
        wiring.loads(GOOD, "ph_ecl_latch_static")


def test_net_shorted_to_its_partner_fails():
    print("reading CLK joined to CLK_N through a wiring resistor")
    with pytest.raises(BenchError, match="join clk to clk_n"):
        wiring.loads(case("shorted.spice"), STATIC)


# AC second measure

def test_ac_deck_drives_the_pair_in_opposite_phase():
    print("checking the sources and grounds of the AC deck")
    lines = wiring.ac_deck(wiring.wiring(GOOD, STATIC), "clk").splitlines()
    assert "vnet clk 0 dc 0 ac 1" in lines
    assert "vpartner clk_n 0 dc 0 ac 1 180" in lines
    assert "Cw1 clk 0 2e-15" in lines
    assert "Cw0 clk__emitter1xt0 clk_n__emitter2xt0 1e-15" in lines
    assert {line.split()[0] for line in lines if line.startswith("Rw")} == {"Rw0", "Rw1"}
    assert not any(line.startswith(("Cw2 ", "Cw3 ")) for line in lines)


def test_ac_output_is_read():
    print("reading the AC run's capacitance")
    assert wiring.ac_capacitance(case("ac_good.out")) == pytest.approx(17.96776)


@pytest.mark.parametrize("name, message", [("ac_missing.out", "no measurement wiring_ac"), ("ac_garbled.out", "unparsable")])
def test_ac_output_missing_or_garbled_fails(name, message):
    print(f"reading {name}")
    with pytest.raises(BenchError, match=message):
        wiring.ac_capacitance(case(name))


def test_ac_output_of_no_capacitance_fails():
    print("reading an AC run of 0 F")
    with pytest.raises(BenchError, match="capacitance of 0"):
        wiring.ac_capacitance("wiring_ac = 0.0000000000e+00\n")


def test_ac_run_agrees_with_the_sum(tmp_path):
    print("running the AC deck of CLK in ngspice")
    found = wiring.wiring(GOOD, STATIC)
    output = spice.run(wiring.ac_deck(found, "clk"), tmp_path, "clk")
    assert wiring.ac_capacitance(output) == pytest.approx(wiring.load(found, "clk") * 1e15, rel=1e-6)


# whole bench

def environment(tmp_path, netlist):
    path = tmp_path / "cells.spice"
    path.write_text(netlist)
    return os.environ | {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": str(path), "SIGNOFF_DIR": str(tmp_path),
                         "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "typ_3p30V_27C",
                         "SIGNOFF_VDD_CMOS": "1.2"}


def test_bench_prints_its_figures(tmp_path):
    print("running the bench on the good case")
    done = subprocess.run([sys.executable, "-m", "benches.wiring"], cwd=ROOT, capture_output=True, text=True,
                          env=environment(tmp_path, GOOD))
    assert done.returncode == 0, done.stderr
    assert "hlo_over_static_max = 2.5\n" in done.stdout
    assert "static_max_ff = 5\n" in done.stdout
    assert "ac_second_ratio = 1\n" in done.stdout


def test_bench_fails_on_a_missing_net(tmp_path):
    print("running the bench on a netlist without MQ")
    done = subprocess.run([sys.executable, "-m", "benches.wiring"], cwd=ROOT, capture_output=True, text=True,
                          env=environment(tmp_path, case("missing.spice")))
    assert done.returncode == 1
    assert "bench failed" in done.stderr and "no net mq" in done.stderr
    assert " = " not in done.stdout
