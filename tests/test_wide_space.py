# Wide-line spacing check

import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import wide_space
from layout.draw import LAYERS

ROOT = Path(__file__).resolve().parents[1]
RULES = wide_space.kit_rules()


def layout_of(*shapes):
    """A layout of one top cell holding (metal, x1, y1, x2, y2) boxes or (metal, [points]) polygons in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    for metal, *geometry in shapes:
        layer = layout.layer(*LAYERS[metal])
        if len(geometry) == 1:
            cell.shapes(layer).insert(db.DPolygon([db.DPoint(x, y) for x, y in geometry[0]]))
        else:
            cell.shapes(layer).insert(db.DBox(*geometry))
    return layout, cell


def found(*shapes):
    layout, cell = layout_of(*shapes)
    return [(name, space) for name, _, _, space in wide_space.violations(layout, cell, RULES)]


def two_lines(metal, width_low, width_high, space, run=3.0):
    """Two horizontal lines, the lower one first, space apart over the run."""
    return [(metal, 0, 0, run, width_low), (metal, 0, width_low + space, run, width_low + space + width_high)]


def cli(*args, environment=None):
    print("running wide_space", *args)
    return subprocess.run([sys.executable, "-m", "layout.wide_space", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, env=environment or os.environ.copy())


# the kit's values

def test_rules_are_the_kits():
    rules = {name: (metal, width, space, run) for name, metal, width, space, run in RULES}
    assert rules["M1.e"] == ("Metal1", 0.3, 0.22, 1.0)
    assert rules["M2.e"] == ("Metal2", 0.39, 0.24, 1.0)
    assert rules["M5.f"] == ("Metal5", 10.0, 0.6, 10.0)
    assert len(rules) == 10


# space

def test_two_wide_lines_just_under_the_space_fail():
    assert found(*two_lines("Metal2", 0.5, 0.5, 0.235)) == [("M2.e", 0.235)]


def test_two_wide_lines_at_the_space_pass():
    assert found(*two_lines("Metal2", 0.5, 0.5, 0.24)) == []


@pytest.mark.parametrize("low, high", [(0.5, 0.3), (0.3, 0.5)])
def test_wide_beside_narrow_fails_in_both_orders(low, high):
    assert found(*two_lines("Metal2", low, high, 0.23)) == [("M2.e", 0.23)]


def test_two_narrow_lines_pass():
    assert found(*two_lines("Metal2", 0.3, 0.3, 0.21)) == []


# width

def test_lines_at_the_width_pass():
    assert found(*two_lines("Metal2", 0.39, 0.39, 0.23)) == []


def test_line_just_over_the_width_fails():
    assert found(*two_lines("Metal2", 0.39, 0.395, 0.23)) == [("M2.e", 0.23)]


# parallel run

def test_run_at_the_limit_passes():
    assert found(*two_lines("Metal2", 0.5, 0.5, 0.23, run=1.0)) == []


def test_run_just_over_the_limit_fails():
    assert found(*two_lines("Metal2", 0.5, 0.5, 0.23, run=1.005)) == [("M2.e", 0.23)]


# notch of one line

def test_notch_between_wide_arms_fails():
    # a U whose two 1 um arms face each other 0.23 um apart over 2 um
    arms = [(0, 0), (0, 2.5), (2.23, 2.5), (2.23, 0), (1.23, 0), (1.23, 2.0), (1.0, 2.0), (1.0, 0)]
    assert found(("Metal3", arms)) == [("M3.e", 0.23)]


# layers and rules

def test_metal1_uses_its_own_rule():
    assert found(*two_lines("Metal1", 0.31, 0.31, 0.215)) == [("M1.e", 0.215)]
    assert found(*two_lines("Metal1", 0.31, 0.31, 0.22)) == []


@pytest.mark.parametrize("metal, name", [("Metal3", "M3.e"), ("Metal4", "M4.e"), ("Metal5", "M5.e")])
def test_upper_metals_are_checked(metal, name):
    assert found(*two_lines(metal, 0.5, 0.5, 0.23)) == [(name, 0.23)]


def test_very_wide_lines_use_rule_f():
    assert found(*two_lines("Metal2", 10.5, 10.5, 0.55, run=11.0)) == [("M2.f", 0.55)]
    assert found(*two_lines("Metal2", 10.5, 10.5, 0.6, run=11.0)) == []


def test_pin_shapes_are_not_metal():
    layout, cell = layout_of(*two_lines("Metal2.pin", 0.5, 0.5, 0.23))
    assert wide_space.violations(layout, cell, RULES) == []


# command line and bad input

def test_command_reports_each_violation(tmp_path):
    layout, _ = layout_of(*two_lines("Metal2", 0.5, 0.5, 0.23), *[("Metal4", x + 10, y, u + 10, v)
                                                                 for _, x, y, u, v in two_lines("Metal4", 0.5, 0.5, 0.22)])
    layout.write(str(tmp_path / "probe.gds"))
    done = cli(tmp_path / "probe.gds")
    assert done.returncode == 1
    assert done.stdout.splitlines() == ["probe: 2 wide-line spacing violations",
                                        "  M2.e 0.230 um at (1.500, 0.615)",
                                        "  M4.e 0.220 um at (11.500, 0.610)"]


def test_command_passes_a_clean_file(tmp_path):
    layout, _ = layout_of(*two_lines("Metal2", 0.5, 0.5, 0.24))
    layout.write(str(tmp_path / "probe.gds"))
    done = cli(tmp_path / "probe.gds")
    assert done.returncode == 0 and done.stdout == "probe: 0 wide-line spacing violations\n"


def test_missing_file_fails(tmp_path):
    done = cli(tmp_path / "nothing.gds")
    assert done.returncode == 2 and "no GDS file" in done.stderr


def test_garbled_file_fails(tmp_path):
    (tmp_path / "garbled.gds").write_bytes(b"not a stream file\n")
    done = cli(tmp_path / "garbled.gds")
    assert done.returncode == 2 and "cannot read" in done.stderr


def test_two_top_cells_fail(tmp_path):
    layout, _ = layout_of(*two_lines("Metal2", 0.5, 0.5, 0.24))
    layout.create_cell("other")
    layout.write(str(tmp_path / "two.gds"))
    done = cli(tmp_path / "two.gds")
    assert done.returncode == 2 and "2 top cells" in done.stderr


def test_missing_kit_fails(tmp_path):
    layout, _ = layout_of(*two_lines("Metal2", 0.5, 0.5, 0.24))
    layout.write(str(tmp_path / "probe.gds"))
    done = cli(tmp_path / "probe.gds", environment=os.environ | {"PDK_ROOT": str(tmp_path / "nokit")})
    assert done.returncode == 2 and "cannot read the kit's DRC values" in done.stderr


def test_kit_values_without_a_rule_fail(tmp_path):
    source = Path(os.environ["PDK_ROOT"], wide_space.TECH_VALUES)
    values = json.loads(source.read_text())
    del values["drc_rules"]["Mn_e_cr"]
    copy = tmp_path / "nokit" / wide_space.TECH_VALUES
    copy.parent.mkdir(parents=True)
    copy.write_text(json.dumps(values))
    with pytest.raises(wide_space.WideSpaceError, match="Mn_e_cr"):
        wide_space.kit_rules(tmp_path / "nokit")
