# Simulation cost from ngspice's rusage

from pathlib import Path

import pytest

from benches import cost, edges
from benches.spice import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
OUTPUT = (CASES / "rusage_hlo.out").read_text()


def test_cost_of_a_transient():
    found = cost.read(OUTPUT, 96.82)
    assert (found.equations, found.iterations, found.points) == (1179, 150061, 47980)
    assert (found.load_s, found.factor_s, found.analysis_s) == (44.8559, 39.999, 95.7962)
    assert found.per_point() == pytest.approx(3.1276, rel=1e-4)
    assert "3.13 a point" in found.describe()


def test_ratios_in_both_orders():
    hlo = cost.read(OUTPUT, 96.82)
    static = cost.Cost(36.38, 470, 144825, 46737, 18.36, 12.42, 35.9)
    wall, iterations, analysis = cost.ratios(hlo, static)
    assert wall == pytest.approx(2.6614, rel=1e-4)
    assert iterations == pytest.approx(3.1276 / 3.0987, rel=1e-3)
    assert analysis == pytest.approx(95.7962 / 35.9, rel=1e-6)
    back = cost.ratios(static, hlo)
    assert [a * b for a, b in zip(back, (wall, iterations, analysis))] == pytest.approx([1, 1, 1])


@pytest.mark.parametrize("label", list(cost.LINES.values()))
def test_missing_rusage_line_fails(label):
    text = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith(f"{label} ="))
    with pytest.raises(BenchError, match=f"'{label}' 0 times"):
        cost.read(text, 10.0)


def test_repeated_rusage_line_fails():
    with pytest.raises(BenchError, match="'Transient timepoints' 2 times"):
        cost.read(OUTPUT + "\nTransient timepoints = 47980\n", 10.0)


@pytest.mark.parametrize("old, new, words", [
    ("Transient load time = 44.8559", "Transient load time = 44.8.559", "unparsable rusage line"),
    ("Transient timepoints = 47980", "Transient timepoints = 0", "is no transient"),
    ("Transient iterations = 150061", "Transient iterations = 47979", "is no transient"),
    ("Transient analysis time = 95.7962", "Transient analysis time = 0", "analysis time of 0 s")])
def test_garbled_rusage_fails(old, new, words):
    with pytest.raises(BenchError, match=words):
        cost.read(OUTPUT.replace(old, new), 10.0)


def test_no_wall_time_fails():
    with pytest.raises(BenchError, match="wall time of 0 s"):
        cost.read(OUTPUT, 0.0)


def test_dividers_share_their_lowest_rate():
    assert edges.common_lowest({"edges.static_": {"static_1g": 1e9, "static_80g": 8e10}, "edges.hlo_": {"hlo_1g": 1e9}}) == 1e9
    for first, second in ((1e9, 2e9), (2e9, 1e9)):
        with pytest.raises(BenchError, match="lowest rates differ"):
            edges.common_lowest({"edges.static_": {"static": first}, "edges.hlo_": {"hlo": second}})
