# klayout-pex conversion and parasitic readers

import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from study import pex
from study.pex import PexError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
def pieces():
    return pex.load_netlist(CASES / "pex_pieces.spice")


def converted():
    ports = pex.schematic_ports(CASES / "pex_kpex_schematic.spice", "tiny_latch")
    return pex.convert((CASES / "pex_kpex.spice").read_text(), "tiny_latch", ports)


# capacitance

def test_capacitance_sums_pieces_of_a_net():
    print("summing the capacitance on Q and its pieces")
    assert pex.net_capacitance(pieces(), "Q") == pytest.approx(3.75e-15)
    assert pex.net_capacitance(pieces(), "A") == pytest.approx(3.25e-15)


def test_capacitor_between_pieces_counts_once():
    print("counting Cw3 between Q__t1 and Q__t2 once")
    without = pex.read_netlist((CASES / "pex_pieces.spice").read_text().replace("Cw3 Q__t1 Q__t2 0.5f\n", ""))
    assert pex.net_capacitance(pieces(), "Q") - pex.net_capacitance(without, "Q") == pytest.approx(0.5e-15)


def test_missing_net_fails():
    print("asking for a net that is not there")
    with pytest.raises(PexError, match="no net QX"):
        pex.net_capacitance(pieces(), "QX")


def test_garbled_capacitor_fails():
    print("reading a capacitor line without its value")
    with pytest.raises(PexError, match=r"pex_garbled.spice:4: garbled capacitor line: Cw1 Q__t1 VEE"):
        pex.load_netlist(CASES / "pex_garbled.spice")


def test_netlist_without_the_subcircuit_fails():
    print("looking for a subcircuit the netlist lacks")
    with pytest.raises(PexError, match="no subcircuit other_cell"):
        pex.load_netlist(CASES / "pex_pieces.spice", "other_cell")


# load resistance

def test_load_adds_wiring_of_both_nets():
    print("adding the Q and VCC wiring to a 100 ohm device")
    load = pex.load_resistance(pieces(), "VCC", "Q", lambda devices: [100.0] * len(devices))
    assert load.devices == ["X0"]
    assert load.device_ohms == 100.0
    assert load.wiring_ohms == pytest.approx(0.5 + 1 / (1 / 2 + 1 / 10))


def test_load_between_nets_without_resistor_fails():
    print("asking for a resistor between A and Q")
    with pytest.raises(PexError, match="no resistor between A and Q"):
        pex.load_resistance(pieces(), "A", "Q", lambda devices: [100.0] * len(devices))


# conversion

def test_conversion_of_device_lines():
    print("converting the klayout-pex devices to the kit's subcircuits")
    lines = converted().split("\n")
    assert lines[0] == ".subckt tiny_latch D Q VCC VEE"
    assert "XR3 VEE _5 VEE rppd w=2u l=1.27u b=0" in lines
    assert "XR4 Q VCC VEE rppd w=3u l=0.89u b=0" in lines
    assert "XQ6 Q D _5 VEE npn13G2 Nx=2" in lines
    assert "Cext_2 Q VEE 3.14253e-15" in lines
    assert not any("ptap1" in line or "sub!" in line or "$" in line or "Cext_3" in line for line in lines)


def test_converted_netlist_reads_back():
    print("reading the converted netlist with the readers")
    netlist = pex.read_netlist(converted(), "converted", "tiny_latch")
    assert pex.net_capacitance(netlist, "Q") == pytest.approx(0.670785e-15 + 3.14253e-15)


def test_conversion_keeps_bends_and_sets_postsim_on_wired_heads():
    print("converting a bent resistor whose heads have wiring resistance")
    text = (CASES / "pex_kpex.spice").read_text()
    text = text.replace("ps=0 b=0 m=1\nX$6", "ps=2e-07 b=1 m=1\nRext_1 Q Q.1 1.5\nRext_2 VCC VCC.1 2\nX$6")
    text = text.replace("X$4 Q VCC", "X$4 Q.1 VCC.1")
    ports = pex.schematic_ports(CASES / "pex_kpex_schematic.spice", "tiny_latch")
    lines = pex.convert(text, "tiny_latch", ports).split("\n")
    assert "XR4 Q.1 VCC.1 VEE rppd w=3u l=0.89u b=1 ps=0.2u postsim=1" in lines
    assert "Rext_1 Q Q.1 1.5" in lines


@pytest.mark.parametrize("old, new, message", [
    ("Nx=2 m=1", "Nx=2 m=2", "multiplier m=2"),
    ("X$6 Q D \\$5 sub! npn13G2", "X$6 Q D \\$5 sub! npn13G2v", r"cannot convert X\$6 \(npn13G2v\)"),
    ("Cext_1", "M1 Q D VEE VEE sg13_lv_nmos w=1u l=0.13u\nCext_1", "cannot convert M1 on line"),
    ("X$1 VEE sub! ptap1\n", "", "port sub! of tiny_latch is not on the schematic"),
    ("VEE D Q VCC sub!", "VEE D VCC sub!", "no port Q on tiny_latch"),
    (".SUBCKT tiny_latch", ".SUBCKT other_latch", "no subcircuit tiny_latch"),
])
def test_conversion_fails_on_what_it_cannot_convert(old, new, message):
    print(f"converting with {new.split(chr(10))[0]!r} in place of {old!r}")
    text = (CASES / "pex_kpex.spice").read_text()
    assert old in text
    ports = pex.schematic_ports(CASES / "pex_kpex_schematic.spice", "tiny_latch")
    with pytest.raises(PexError, match=message):
        pex.convert(text.replace(old, new), "tiny_latch", ports)


# extraction

def test_flat_layout_keeps_only_top_labels(tmp_path):
    print("flattening two placed blocks whose labels would name their nets alike")
    layout = kdb.Layout()
    layout.dbu = 0.001
    label, metal, substrate = (layout.layer(number, kind) for number, kind in ((8, 25), (8, 0), (40, 0)))
    device = layout.create_cell("ptap1")
    device.shapes(substrate).insert(kdb.Text("sub!", 0, 0))
    block = layout.create_cell("block")
    block.shapes(metal).insert(kdb.Box(0, 0, 1000, 200))
    block.shapes(label).insert(kdb.Text("Q", 100, 100))
    block.insert(kdb.CellInstArray(device.cell_index(), kdb.Trans()))
    top = layout.create_cell("pair")
    top.insert(kdb.CellInstArray(block.cell_index(), kdb.Trans(0, 0)))
    top.insert(kdb.CellInstArray(block.cell_index(), kdb.Trans(0, 5000)))
    top.shapes(label).insert(kdb.Text("Q0", 100, 100))
    layout.write(str(tmp_path / "pair.gds"))

    pex.flat_layout(tmp_path / "pair.gds", "pair", tmp_path / "flat.gds")
    flat = kdb.Layout()
    flat.read(str(tmp_path / "flat.gds"))
    texts = sorted(shape.text_string for shape in flat.top_cell().each_shape(flat.find_layer(8, 25)))
    texts += sorted(shape.text_string for shape in flat.top_cell().each_shape(flat.find_layer(40, 0)))
    assert [cell.name for cell in flat.each_cell()] == ["pair"]
    assert texts == ["Q0", "sub!", "sub!"]
    assert flat.top_cell().shapes(flat.find_layer(8, 0)).size() == 2



def fake_kpex(tmp_path, body):
    script = tmp_path / "kpex"
    script.write_text(f"#!{sys.executable}\nimport sys\n{body}\n")
    script.chmod(0o755)
    return str(script)


def extract_with(tmp_path, monkeypatch, body):
    monkeypatch.setattr(pex, "kpex_command", lambda: fake_kpex(tmp_path, body))
    output = tmp_path / "pex" / "tiny_latch.spice"
    output.parent.mkdir()
    output.write_text("* a stale netlist\n")
    gds = tmp_path / "tiny_latch.gds"
    layout = kdb.Layout()
    layout.create_cell("tiny_latch")
    layout.write(str(gds))
    with pytest.raises(PexError) as raised:
        pex.extract("tiny_latch", gds, CASES / "pex_kpex_schematic.spice", output)
    assert not output.exists()
    return str(raised.value)


def test_extract_fails_when_kpex_crashes(tmp_path, monkeypatch):
    print("running a kpex that stops with an error")
    message = extract_with(tmp_path, monkeypatch, "print('[04:00:00] ERROR    no tech info    kpex_cli.py:1440')\n"
                                                  "print('                      - emwind_drw')\nsys.exit(1)")
    assert "klayout-pex failed on tiny_latch (exit 1): no tech info - emwind_drw" in message
    assert "\n" not in message


def test_extract_fails_on_a_netlist_without_the_subcircuit(tmp_path, monkeypatch):
    print("running a kpex that writes a netlist without the cell")
    body = "path = sys.argv[sys.argv.index('--out-netlist') + 1]\nopen(path, 'w').write('* empty\\n.end\\n')"
    assert "no subcircuit tiny_latch" in extract_with(tmp_path, monkeypatch, body)


def test_extract_fails_on_a_file_that_is_no_gds(tmp_path):
    print("flattening a GDS that is garbage")
    (tmp_path / "tiny_latch.gds").write_text("not a layout")
    with pytest.raises(PexError, match="cannot read"):
        pex.flat_layout(tmp_path / "tiny_latch.gds", "tiny_latch", tmp_path / "flat.gds")


def test_command_line_fails_in_one_line_without_gds(tmp_path):
    print("extracting from a GDS that is not there")
    done = subprocess.run([sys.executable, "-m", "study.pex", "tiny_latch",
                           "--gds", str(tmp_path / "none.gds"), "--output", str(tmp_path / "tiny_latch.spice")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr.strip().count("\n") == 0 and "no GDS of tiny_latch" in done.stderr
    assert not (tmp_path / "tiny_latch.spice").exists()
