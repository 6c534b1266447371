# Core current and sink mismatch of the dividers

from pathlib import Path

import pytest

from benches import current, sink, spice
from benches.spice import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
HLO = spice.subcircuit(spice.read_netlist(CASES / "divider_hlo_tails.spice"), "ph_divider_hlo")


# tails of the core

def test_hlo_core_counts_read_tails_and_sinks():
    print("tail devices of the HLO divider's core and their resistors")
    found = current.tails(HLO, current.CORES["ph_divider_hlo"][1])
    assert [name for name, _, _ in found] == ["XMASTER_XQT", "XSLAVE_XQT", "XSINKM_XQ0", "XSINKS_XQ0"]
    assert [len(resistors) for _, _, resistors in found] == [1, 1, 3, 2]


def test_missing_tail_device_fails():
    print("a core device that the netlist lacks")
    with pytest.raises(BenchError, match="0 devices XSINKX_XQ0"):
        current.tails(HLO, ["XSINKX_XQ0"])


def test_tail_without_resistor_fails():
    print("a tail device with no resistor on its emitter")
    with pytest.raises(BenchError, match="no rppd resistor on the emitter of XLONE_XQ0"):
        current.tails(HLO, ["XLONE_XQ0"])


def test_resistor_on_a_port_other_than_vee_fails():
    print("a tail resistor that ends on VCC")
    with pytest.raises(BenchError, match="ends on port VCC"):
        current.node(HLO, "VCC")
    assert current.node(HLO, "VEE") == "0"
    assert current.node(HLO, "xsinkm_e__emitter1xt0") == "xdiv.xsinkm_e__emitter1xt0"


def test_core_current_and_its_hand_value():
    print("core current from two tails, one with two resistors")
    found = [("XA", None, ["r"]), ("XB", None, ["r", "r"])]
    measured = {"collector0": 2.9e-3, "base0": 0.1e-3, "drop0_0": 0.6,
                "collector1": 1.49e-3, "base1": 0.01e-3, "drop1_0": 0.3, "drop1_1": 0.0}
    results = current.core(measured, found, [200.0, 200.0, 1000.0])
    assert [(name, round(emitter * 1e3, 6), round(hand * 1e3, 6)) for name, emitter, hand in results] == \
        [("XA", 3.0, 3.0), ("XB", 1.5, 1.5)]


def test_core_current_of_a_dead_tail_fails():
    print("a tail that carries no current")
    with pytest.raises(BenchError, match="XA carries 0.0000 mA"):
        current.core({"collector0": 0.0, "base0": 0.0, "drop0_0": 0.6}, [("XA", None, ["r"])], [200.0])


# the two sinks of one divider

@pytest.mark.parametrize("first, second", [(1.50e-3, 1.56e-3), (1.56e-3, 1.50e-3)])
def test_mismatch_in_either_order(first, second):
    print(f"mismatch of {first * 1e3:.2f} and {second * 1e3:.2f} mA")
    assert sink.mismatch({"xsinkm": first, "xsinks": second}) == pytest.approx(3.922, abs=1e-3)


def test_mismatch_just_past_the_limit():
    print("two latch currents 5.1 % apart")
    assert sink.mismatch({"xsinkm": 1.5e-3, "xsinks": 1.5785e-3}) > 5.0


def test_mismatch_of_a_dead_sink_fails():
    print("a sink that carries nothing")
    with pytest.raises(BenchError, match="carry 0.0000 and 1.5000 mA"):
        sink.mismatch({"xsinkm": 0.0, "xsinks": 1.5e-3})


def test_mismatch_of_a_missing_sink_fails():
    print("a sink current that was not printed")
    with pytest.raises(BenchError, match="no latch current for xsinks"):
        sink.mismatch({"xsinkm": 1.5e-3})


def test_block_deck_reads_both_sinks_at_code_6():
    print("deck of the block's latch currents")
    text = sink.block_deck({"vdd": 3.3, "temp": 27.0, "header": "h", "netlist": "n", "vdd_cmos": 1.2})
    assert "vsel3 sel3 0 1.2000" in text and "vsel0 sel0 0 0.0000" in text
    assert 'echo "xsinkm = $&@q.xdiv.xsinkm_xq0.qnpn13g2[ic]"' in text
    assert 'echo "xsinks = $&@q.xdiv.xsinks_xq0.qnpn13g2[ic]"' in text
