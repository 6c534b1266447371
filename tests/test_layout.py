# Layout generator

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import blocks, draw, ecl, wide_space


ROOT = Path(__file__).resolve().parents[1]
CELLS = ["ph_ecl_latch_static", "ph_ecl_tail_bias", "ph_ecl_latch_static_pair", "ph_ecl_latch_hlo", "ph_ecl_latch_sink",
         "ph_ecl_clock_buffer", "ph_ecl_output_buffer", "ph_divider_static", "ph_divider_hlo"]
# blocks fed from TopMetal1 straps of this width along their edges
STRAPPED = {"ph_divider_static": 1.64, "ph_divider_hlo": 1.64}
def build(tmp_path, *cells, environment=None):
    print("building", " ".join(cells))
    return subprocess.run([sys.executable, "-m", "layout.build", *cells, "--gds", str(tmp_path / "gds"),
                           "--lef", str(tmp_path / "lef")], cwd=ROOT, capture_output=True, text=True,
                          env=environment or os.environ.copy())


def written(tmp_path):
    return sorted(path.name for path in tmp_path.rglob("*") if path.is_file())


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    done = build(folder, *CELLS)
    assert done.returncode == 0, done.stderr
    return folder


# bad input

def test_unknown_cell_fails_and_writes_nothing(tmp_path):
    done = build(tmp_path, "ph_ecl_latch_static", "ph_nokit_latch")
    assert done.returncode == 1
    assert done.stderr.strip().splitlines() == [done.stderr.strip()]
    assert "unknown cell ph_nokit_latch" in done.stderr
    assert written(tmp_path) == []


def test_garbled_current_fails_and_writes_nothing(tmp_path):
    done = build(tmp_path, "ph_ecl_latch_static_i0pX")
    assert done.returncode == 1
    assert "_i0pX" in done.stderr and len(done.stderr.strip().splitlines()) == 1
    assert written(tmp_path) == []


def test_current_just_past_range_fails(tmp_path):
    done = build(tmp_path, "ph_ecl_latch_static_i3p01")
    assert done.returncode == 1
    assert "outside 0.3 to 3.0 mA" in done.stderr
    assert written(tmp_path) == []


@pytest.mark.parametrize("cell, words", [("ph_ecl_latch_sink_i0p59", "7.08 mA at code 12 through two emitters, outside 0 to 7.0 mA"),
                                         ("ph_ecl_latch_sink_i0p57", "rppd lengths of 1.29, 0.97, 1.52, 1.34 um, outside 1.0 to 5.0 um"),
                                         ("ph_ecl_latch_sink_i0p21", "rppd lengths of 4.9, 4.44, 5.28, 4.98 um, outside 1.0 to 5.0 um")])
def test_sink_unit_it_cannot_draw_fails_and_writes_nothing(tmp_path, cell, words):
    done = build(tmp_path, cell)
    assert done.returncode == 1
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("layout: ") and words in lines[0]
    assert written(tmp_path) == []


@pytest.mark.parametrize("cell", ["ph_ecl_latch_sink_i0p56", "ph_ecl_latch_sink_i0p22"])
def test_sink_unit_just_inside_its_range_draws(tmp_path, cell):
    done = build(tmp_path, cell)
    assert done.returncode == 0, done.stderr
    assert written(tmp_path) == [f"{cell}.gds", f"{cell}.lef"]


@pytest.mark.parametrize("finger, words", [("24", "a 24 um switch finger reaches 25.54 um, above the VCC strip at 17.7 um"),
                                           ("7", "a 16 um switch in 3 fingers gives 5.33333 um fingers, off the 0.005 um grid"),
                                           ("0", "a switch finger of 0 um")])
def test_sink_fingers_it_cannot_draw_fail_and_write_nothing(tmp_path, finger, words):
    done = build(tmp_path, "ph_ecl_latch_sink", "--finger", finger)
    assert done.returncode == 1
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("layout: ") and words in lines[0]
    assert written(tmp_path) == []


def test_sink_fingers_just_under_the_cell_height_draw(tmp_path):
    done = build(tmp_path, "ph_ecl_latch_sink", "--finger", "23.99")
    assert done.returncode == 0, done.stderr
    assert written(tmp_path) == ["ph_ecl_latch_sink.gds", "ph_ecl_latch_sink.lef"]


def test_sink_fingers_count_by_the_widest_finger():
    assert [ecl.sink_fingers(8.0 * weight, 16.0) for weight in ecl.SINK_WEIGHTS] == [(1, 8.0), (1, 16.0), (2, 12.0), (3, 16.0)]
    assert [ecl.sink_fingers(8.0 * weight, 8.0)[0] for weight in ecl.SINK_WEIGHTS] == [1, 2, 3, 6]


def test_finger_option_without_a_sink_fails(tmp_path):
    done = build(tmp_path, "ph_ecl_latch_static", "--finger", "16")
    assert done.returncode == 1
    assert "no sink is listed" in done.stderr
    assert written(tmp_path) == []


def test_missing_kit_fails_and_writes_nothing(tmp_path):
    environment = os.environ | {"PDK_ROOT": str(tmp_path / "nokit")}
    done = build(tmp_path, "ph_ecl_latch_static", environment=environment)
    assert done.returncode == 1
    assert "no IHP SG13G2 kit" in done.stderr
    assert written(tmp_path) == []


# sizes

def test_load_and_tail_resistor_lengths():
    # 100 ohm at 3 um and 200 ohm at 2 um, from 260 ohm/sq and 35 ohm.um heads
    assert ecl.rppd_length(100, 3.0) == 0.89
    assert ecl.rppd_length(200, 2.0) == 1.27


def test_resistor_below_its_heads_fails():
    with pytest.raises(draw.LayoutError, match="head resistance"):
        ecl.rppd_length(30, 2.0)


def test_sink_branches_are_sized_at_the_code_that_switches_them_on():
    lengths = ecl.sink_lengths(0.25)
    # SEL[2] alone at code 3 sees the highest emitter, SEL[1] joins SEL[3] at code 8 near the lowest
    assert lengths.index(max(lengths)) == 2 and lengths.index(min(lengths)) == 1
    assert all(3.0 < length < 4.5 for length in lengths)


def test_sink_sizing_by_hand_at_code_6():
    # SEL[3] alone: (0.6 V + VT ln 2 less the scale's VBE and RE shift) over its six-unit rppd and switch
    width = 6 * ecl.SINK_WIDTH
    branch_ohm = ecl.RPPD_SHEET * ecl.sink_lengths(0.25)[3] / (width + 0.006) + 2 * ecl.RPPD_END / (width * 1e-6)
    current = (0.6 + ecl.VT_27C * math.log(2)) / (branch_ohm + ecl.SWITCH_SLOW_OHM / 6)
    assert current * 1e3 == pytest.approx(1.5 * 1.03, rel=0.02)


# views

def lef_rects(path, pin):
    text = path.read_text()
    block = re.search(rf"PIN {re.escape(pin)}\n(.*?)END {re.escape(pin)}\n", text, re.S)
    assert block, f"no pin {pin} in {path.name}"
    return [tuple(map(float, rect)) for rect in re.findall(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", block[1])]


def pin_layers(path, pin):
    block = re.search(rf"PIN {re.escape(pin)}\n(.*?)END {re.escape(pin)}\n", path.read_text(), re.S)
    return set(re.findall(r"LAYER (\S+) ;", block[1]))


@pytest.mark.parametrize("cell", CELLS)
def test_height_width_and_rails(built, cell):
    text = (built / "lef" / f"{cell}.lef").read_text()
    width, height = map(float, re.search(r"SIZE ([\d.]+) BY ([\d.]+)", text).groups())
    assert height == 18.9
    assert round(width / 0.48, 6) == round(width / 0.48)
    if cell in STRAPPED:
        # fed from TopMetal1 straps, with the Metal2 rails below them as obstructions
        strap = STRAPPED[cell]
        assert lef_rects(built / "lef" / f"{cell}.lef", "VCC") == [(0.0, round(18.9 - strap, 3), width, 18.9)]
        assert lef_rects(built / "lef" / f"{cell}.lef", "VEE") == [(0.0, 0.0, width, strap)]
        assert pin_layers(built / "lef" / f"{cell}.lef", "VCC") == pin_layers(built / "lef" / f"{cell}.lef", "VEE") == {"TopMetal1"}
        return
    if cell == "ph_ecl_latch_sink":
        # no VCC port: the top strip is an obstruction that joins its neighbours' rails
        assert "PIN VCC" not in text
        assert "RECT 0.000 17.700 %.3f 18.900 ;" % width in text.split("  OBS")[1]
    else:
        assert lef_rects(built / "lef" / f"{cell}.lef", "VCC") == [(0.0, 17.7, width, 18.9)]
    assert lef_rects(built / "lef" / f"{cell}.lef", "VEE") == [(0.0, 0.0, width, 1.2)]


@pytest.mark.parametrize("cell", CELLS)
def test_signal_pins_on_grid(built, cell):
    text = (built / "lef" / f"{cell}.lef").read_text()
    pins = [pin for pin in re.findall(r"PIN (\S+)", text) if pin not in ("VCC", "VEE")]
    assert pins
    for pin in pins:
        for x1, _, x2, _ in lef_rects(built / "lef" / f"{cell}.lef", pin):
            centre = (x1 + x2) / 2 / 0.48
            assert abs(centre - round(centre)) < 1e-6, f"{cell} {pin} at x {(x1 + x2) / 2}"


@pytest.mark.parametrize("cell", STRAPPED)
def test_divider_top_vias_stand_apart(built, cell):
    # Magic makes one contact, with one node, of TopVia1 cuts that are 0.42 um apart or closer.
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{cell}.gds"))
    cuts = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(125, 0)))
    groups = list(cuts.sized(210).merged().each())
    for rail, (y1, y2) in (("VEE", (0, 1200)), ("VCC", (17700, 18900))):
        found = [group for group in groups if y1 <= group.bbox().center().y <= y2]
        print(f"{rail}: {len(found)} TopVia1 groups")
        assert len(found) >= 20
    assert all((cuts & db.Region(group)).count() == blocks.TOP_VIA_GROUP for group in groups)


@pytest.mark.parametrize("cell", CELLS)
def test_wide_lines_keep_their_space(built, cell):
    # signoff's DRC deck misses two wide lines closer than M1.e, M1.f, Mn.e or Mn.f, so they are measured here
    found = wide_space.check_gds(built / "gds" / f"{cell}.gds", wide_space.kit_rules())
    print(f"{cell}: {len(found)} wide-line spacing violations")
    assert found == []


def test_sink_weights_agree_with_the_benches():
    from benches import drive
    assert ecl.SINK_WEIGHTS == drive.WEIGHTS == [1, 2, 3, 6]


def test_hlo_latch_clocks_join_neighbouring_bases(built):
    text = (built / "lef" / "ph_ecl_latch_hlo.lef").read_text()
    assert "SIZE 81.600 BY 18.900" in text
    # each clock is pinned on its Metal1 join between two neighbouring devices, above the input row
    for pin in ("CLK", "CLK_N"):
        assert pin_layers(built / "lef" / "ph_ecl_latch_hlo.lef", pin) == {"Metal1"}
        (_, y1, _, _), = lef_rects(built / "lef" / "ph_ecl_latch_hlo.lef", pin)
        assert y1 > 5.67


def test_hlo_divider_pins_and_size(built):
    text = (built / "lef" / "ph_divider_hlo.lef").read_text()
    assert "SIZE 299.040 BY 18.900" in text
    pins = set(re.findall(r"PIN (\S+)", text))
    assert pins == {"A", "VREF", "Y", "Y_N", "SEL[3]", "SEL[2]", "SEL[1]", "SEL[0]", "VBR", "VCAS", "VCC", "VEE"}
    # SEL sits on the master sink's own Metal2 pins, 0.8 um apart
    rows = sorted(lef_rects(built / "lef" / "ph_divider_hlo.lef", f"SEL[{bit}]")[0][1] for bit in range(4))
    assert [round(b - a, 3) for a, b in zip(rows, rows[1:])] == [0.8, 0.8, 0.8]
