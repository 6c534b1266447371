# Liberty bench: the latch's tables against a second simulation and a hand value

import math
import sys
import tomllib
from pathlib import Path

from benches import elements, spice
from benches.spice import BenchError
from characterize import libread
from characterize.waves import CharacterisationError

ROOT = Path(__file__).resolve().parents[1]

LATCH, HLO = "ph_ecl_latch_static", "ph_ecl_latch_hlo"
LIMITS = ROOT / "signoff/ecl.limits.toml"
CONFIGURATION = ROOT / "signoff/ecl.toml"
SLEW, LOAD = 15e-12, 8e-15
FIXED_RAMP = 10e-12
AC_FREQUENCY = 1e9
SIMPSON = [1, 4, 2, 4, 1]


def corner_lib(name):
    """The Liberty file that the limits name for a corner, or None."""
    limits = tomllib.loads(LIMITS.read_text())
    for corner in limits.get("corner", []):
        if corner.get("name") == name:
            return ROOT / corner["lib"] if corner.get("lib") else None
    raise BenchError(f"corner {name} is not in the limits")


def entry(group, row, column):
    values = group.values()
    return values[row][column]


def read_lib(path):
    """The latch's CLK to Q rise delays and slews at the middle slew, and its capacitances and static power."""
    library = libread.parse(path.read_text())
    cell = library.one("cell", LATCH)
    template = library.one("lu_table_template", "delay_3x3")
    slews = [float(value) * 1e-12 for value in template.complex["index_1"][0].split(",")]
    loads = [float(value) * 1e-15 for value in template.complex["index_2"][0].split(",")]
    if SLEW not in slews or LOAD not in loads:
        raise BenchError(f"{path.name}: the delay template has no point at {SLEW * 1e12:g} ps and {LOAD * 1e15:g} fF")
    row, column = slews.index(SLEW), loads.index(LOAD)
    arc = next((group for group in cell.one("pin", "Q").all("timing")
                if group.attributes.get("related_pin") == "CLK" and group.attributes.get("timing_type") == "rising_edge"), None)
    if arc is None:
        raise BenchError(f"{path.name}: Q has no rising_edge arc from CLK")
    rise = arc.one("cell_rise")
    power = next((group for group in cell.one("pin", "Q").all("internal_power") if group.attributes.get("related_pin") == "CLK"), None)
    if power is None:
        raise BenchError(f"{path.name}: Q has no internal_power from CLK")
    return {
        "energy": entry(power.one("rise_power"), row, column) * 1e-15,
        "vbr": float(cell.one("pin", "VBR").attribute("capacitance")) * 1e-15,
        "delay": entry(rise, row, column) * 1e-12,
        "delay_low": entry(rise, row, 0) * 1e-12, "delay_high": entry(rise, row, len(loads) - 1) * 1e-12,
        "slew_low": entry(arc.one("rise_transition"), row, 0) * 1e-12,
        "slew_high": entry(arc.one("rise_transition"), row, len(loads) - 1) * 1e-12,
        "load_low": loads[0], "load_high": loads[-1],
        "clk": float(cell.one("pin", "CLK").attribute("capacitance")) * 1e-15,
        "d": float(cell.one("pin", "D").attribute("capacitance")) * 1e-15,
        "static": float(cell.attribute("cell_leakage_power")) * 1e-9,
    }


def read_hlo(path):
    """Capacitance of the HLO latch's IL and CLK pins."""
    cell = libread.parse(path.read_text()).one("cell", HLO)
    return {pin.lower(): float(cell.one("pin", pin).attribute("capacitance")) * 1e-15 for pin in ("IL", "CLK")}


def read_il(path):
    """Capacitance of the HLO latch's IL pin."""
    return read_hlo(path)["il"]


def fixture(cell):
    """The SPICE lines of a cell's fixture in the signoff configuration, whose nodes are named as its ports."""
    entry = next((entry for entry in tomllib.loads(CONFIGURATION.read_text()).get("cell", []) if entry.get("name") == cell), None)
    if entry is None or not entry.get("fixture"):
        raise BenchError(f"{CONFIGURATION.name} gives {cell} no fixture")
    return [line for line in entry["fixture"].split("\n") if line.strip()]


def hlo_circuit(conditions, title, bias, sources):
    """The HLO latch with its outputs loaded, on the bias lines given and the sources of its inputs."""
    return [f"* {title} at {conditions['vdd']} V and {conditions['temp']} C",
            f".include {conditions['header']}", f".include {conditions['netlist']}",
            f"vvcc vcc 0 {conditions['vdd']:.4f}", "vvee vee 0 0", *bias, *sources,
            f"xhlo d d_n clk clk_n q q_n vbr il vcc vee {HLO}", f"cq q 0 {LOAD:g}", f"cqn q_n 0 {LOAD:g}", ".control"]


def il_deck(conditions, il=None):
    """The HLO latch holding 0 on its configured fixture for an operating point, or else with the fixture's
    lines on IL replaced by an ideal source at the voltage it gave, for AC at 1 GHz."""
    vdd = conditions["vdd"]
    lines = fixture(HLO)
    if il is not None:
        lines = [line for line in lines if "IL" not in line.split()[1:]] + [f"vil IL VEE dc {il:.6f} ac 1"]
    lines = hlo_circuit(conditions, "IL capacitance check", lines,
                        [f"vclk clk 0 {vdd - 1.2:.4f}", f"vclkn clk_n 0 {vdd - 0.9:.4f}", f"vd d 0 {vdd - 0.15:.4f}",
                         f"vdn d_n 0 {vdd:.4f}"])
    if il is None:
        lines += ["op", 'echo "v_il = $&v(il)"']
    else:
        lines += [f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                  f"let c_il = -imag(i(vil)) / (2 * pi * {AC_FREQUENCY:g})", 'echo "c_il = $&c_il"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def circuit(conditions):
    """The latch on ideal level sources, with its tail bias, and both outputs loaded."""
    vdd = conditions["vdd"]
    return [f".include {conditions['header']}", f".include {conditions['netlist']}",
            f"vvcc vcc 0 {vdd:.4f}", "vcell vcc vcc_cell 0", "vvee vee 0 0",
            "xbias vbr vcas vcc vee ph_ecl_tail_bias",
            f"xlatch d d_n clk clk_n q q_n vbr vcc_cell vee {LATCH}",
            f"cq q 0 {LOAD:g}", f"cqn q_n 0 {LOAD:g}"]


def delay_deck(conditions):
    """CLK opens the latch on a stored 0 with D at 1; ngspice's own measure gives the 50% delay, and the
    cell's VCC pin energy over the edge less its static current and the loads' charge."""
    vdd = conditions["vdd"]
    low, high = vdd - 1.2, vdd - 0.9
    ramp = SLEW / 0.6

    def pwl(points):
        return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"

    clock = [(0, high), (50e-12, high), (50e-12 + FIXED_RAMP, low), (300e-12, low), (300e-12 + ramp, high)]
    data = [(0, vdd - 0.3), (150e-12, vdd - 0.3), (150e-12 + FIXED_RAMP, vdd)]
    middle = 300e-12 + ramp / 2
    start, stop = 300e-12 - 1e-12, 500e-12
    lines = [f"* Liberty delay check at {vdd} V and {conditions['temp']} C", *circuit(conditions),
             f"vclk clk 0 {pwl(clock)}", f"vclkn clk_n 0 {pwl([(time, low + high - value) for time, value in clock])}",
             f"vd d 0 {pwl(data)}", f"vdn d_n 0 {pwl([(time, 2 * vdd - 0.3 - value) for time, value in data])}",
             ".option method=gear reltol=1e-4",
             ".control", "tran 0.2p 700p 0 0.5p",
             "meas tran m_before find v(q) at=290p", "meas tran m_after find v(q) at=690p",
             "let q_middle = (m_before + m_after) / 2",
             f"meas tran m_delay trig at={middle:.6g} targ v(q) val=$&q_middle rise=1 td=290p",
             'echo "delay = $&m_delay"', 'echo "q_before = $&m_before"', 'echo "q_after = $&m_after"',
             f"meas tran m_charge integ i(vcell) from={start:.6g} to={stop:.6g}",
             f"meas tran m_first find i(vcell) at={start:.6g}", f"meas tran m_last find i(vcell) at={stop:.6g}",
             f"meas tran m_q0 find v(q) at={start:.6g}", f"meas tran m_q1 find v(q) at={stop:.6g}",
             f"meas tran m_qn0 find v(q_n) at={start:.6g}", f"meas tran m_qn1 find v(q_n) at={stop:.6g}",
             f"let m_energy = {vdd:.4f} * (m_charge - m_first * {middle - start:.6g} - m_last * {stop - middle:.6g})"
             f" - {vdd:.4f} * {LOAD:g} * (m_q1 - m_q0 + m_qn1 - m_qn0)",
             'echo "energy = $&m_energy"',
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def swing_ac(pin, source, partner, top, swing=0.3):
    """Differential AC runs of a pin and its partner at five levels over the pin's swing from top down."""
    lines = [f"alter @{source}[acmag] = 1", f"alter @{partner}[acmag] = 1"]
    for index in range(len(SIMPSON)):
        level = top - swing * index / (len(SIMPSON) - 1)
        lines += [f"alter {source} dc = {level:.4f}", f"alter {partner} dc = {2 * top - swing - level:.4f}",
                  f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                  f"let c_{pin}{index} = -imag(i({source})) / (2 * pi * {AC_FREQUENCY:g})",
                  f'echo "c_{pin}{index} = $&c_{pin}{index}"', "destroy all"]
    return lines + [f"alter {source} dc = {top:.4f}", f"alter {partner} dc = {top - swing:.4f}",
                    f"alter @{source}[acmag] = 0", f"alter @{partner}[acmag] = 0"]


def ac_deck(conditions):
    """Differential AC capacitance of CLK with D high, and of D with the latch transparent, over their swings."""
    vdd = conditions["vdd"]
    lines = [f"* Liberty capacitance check at {vdd} V and {conditions['temp']} C", *circuit(conditions),
             f"vclk clk 0 dc {vdd - 0.9:.4f} ac 0", f"vclkn clk_n 0 dc {vdd - 1.2:.4f} ac 0 180",
             f"vd d 0 dc {vdd:.4f} ac 0", f"vdn d_n 0 dc {vdd - 0.3:.4f} ac 0 180", ".control"]
    lines += swing_ac("clk", "vclk", "vclkn", vdd - 0.9) + swing_ac("d", "vd", "vdn", vdd)
    lines += ["op", 'echo "i_cell = $&i(vcell)"', 'echo "v_vbr = $&v(vbr)"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def hlo_clock_deck(conditions):
    """Differential AC capacitance of the HLO latch's CLK over its swing, with D high at the latch's 150 mV
    swing and the latch on its configured fixture."""
    vdd = conditions["vdd"]
    lines = hlo_circuit(conditions, "HLO latch CLK capacitance check", fixture(HLO),
                        [f"vclk clk 0 dc {vdd - 0.9:.4f} ac 0", f"vclkn clk_n 0 dc {vdd - 1.2:.4f} ac 0 180",
                         f"vd d 0 {vdd:.4f}", f"vdn d_n 0 {vdd - 0.15:.4f}"])
    lines += swing_ac("clk", "vclk", "vclkn", vdd - 0.9) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def vbr_deck(conditions, vbr):
    """The latch alone, its VBR driven by an ideal source at the tail bias's voltage, by AC at 1 GHz."""
    vdd = conditions["vdd"]
    lines = [f"* VBR capacitance check at {vdd} V and {conditions['temp']} C",
             f".include {conditions['header']}", f".include {conditions['netlist']}",
             f"vvcc vcc 0 {vdd:.4f}", "vvee vee 0 0", f"vvbr vbr 0 dc {vbr:.6f} ac 1",
             f"vclk clk 0 {vdd - 0.9:.4f}", f"vclkn clk_n 0 {vdd - 1.2:.4f}", f"vd d 0 {vdd:.4f}", f"vdn d_n 0 {vdd - 0.3:.4f}",
             f"xlatch d d_n clk clk_n q q_n vbr vcc vee {LATCH}", f"cq q 0 {LOAD:g}", f"cqn q_n 0 {LOAD:g}",
             ".control", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
             f"let c_vbr = -imag(i(vvbr)) / (2 * pi * {AC_FREQUENCY:g})", 'echo "c_vbr = $&c_vbr"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simpson(values):
    """Mean of a quantity over an interval from five equally spaced samples."""
    if len(values) != len(SIMPSON):
        raise BenchError(f"{len(values)} samples, not {len(SIMPSON)}")
    return sum(weight * value for weight, value in zip(SIMPSON, values)) / 12


def main():
    try:
        conditions = spice.environment()
        latch = spice.subcircuit(spice.read_netlist(conditions["netlist"]), LATCH)
        path = corner_lib(conditions["corner"])
        if path is None:
            print(f"  {conditions['corner']} names no Liberty file, so there is nothing to compare")
            return 0
        if not path.is_file():
            raise BenchError(f"no Liberty at {path}")
        table = read_lib(path)
        delay = spice.values(spice.run(delay_deck(conditions), conditions["dir"], "liberty_delay"),
                             ["delay", "q_before", "q_after", "energy"])
        names = [f"c_{pin}{index}" for pin in ("clk", "d") for index in range(len(SIMPSON))] + ["i_cell", "v_vbr"]
        found = spice.values(spice.run(ac_deck(conditions), conditions["dir"], "liberty_ac"), names)
        vbr = spice.values(spice.run(vbr_deck(conditions, found["v_vbr"]), conditions["dir"], "liberty_vbr"), ["c_vbr"])["c_vbr"]
        hlo_table = read_hlo(path)
        il_table = hlo_table["il"]
        hlo_names = [f"c_clk{index}" for index in range(len(SIMPSON))]
        hlo_found = spice.values(spice.run(hlo_clock_deck(conditions), conditions["dir"], "liberty_hlo_clk"), hlo_names)
        il_voltage = spice.values(spice.run(il_deck(conditions), conditions["dir"], "liberty_il_op"), ["v_il"])["v_il"]
        il = spice.values(spice.run(il_deck(conditions, il_voltage), conditions["dir"], "liberty_il"), ["c_il"])["c_il"]
        load_resistor = elements.resistor(latch, "VCC", "Q")
        rl = elements.resistances(conditions, [load_resistor], conditions["dir"])[0]
    except (BenchError, CharacterisationError) as error:
        return spice.fail(error)

    if delay["q_after"] <= delay["q_before"]:
        return spice.fail(f"Q did not rise when CLK opened: {delay['q_before']:.4f} V to {delay['q_after']:.4f} V")
    clock = simpson([found[f"c_clk{index}"] for index in range(len(SIMPSON))])
    data = simpson([found[f"c_d{index}"] for index in range(len(SIMPSON))])
    static = conditions["vdd"] * found["i_cell"]
    slope = (table["delay_high"] - table["delay_low"]) / (table["load_high"] - table["load_low"])
    slew_slope = (table["slew_high"] - table["slew_low"]) / (table["load_high"] - table["load_low"])
    print(f"  CLK to Q rise at {SLEW * 1e12:g} ps, {LOAD * 1e15:g} fF: Liberty {table['delay'] * 1e12:.3f} ps, "
          f"ngspice measure {delay['delay'] * 1e12:.3f} ps")
    print(f"  CLK: Liberty {table['clk'] * 1e15:.2f} fF, AC over the swing {clock * 1e15:.2f} fF")
    print(f"  D: Liberty {table['d'] * 1e15:.2f} fF, AC over the swing while transparent {data * 1e15:.2f} fF")
    print(f"  VBR: Liberty {table['vbr'] * 1e15:.2f} fF, AC from an ideal source {vbr * 1e15:.2f} fF")
    hlo_clock = simpson([hlo_found[name] for name in hlo_names])
    print(f"  {HLO} IL at {il_voltage:.4f} V: Liberty {il_table * 1e15:.2f} fF, AC from an ideal source {il * 1e15:.2f} fF")
    print(f"  {HLO} CLK: Liberty {hlo_table['clk'] * 1e15:.2f} fF, AC over the swing {hlo_clock * 1e15:.2f} fF")
    print(f"  CLK to Q rise energy: Liberty {table['energy'] * 1e15:.3f} fJ, ngspice measure {delay['energy'] * 1e15:.3f} fJ")
    print(f"  static: Liberty {table['static'] * 1e3:.3f} mW, VCC pin at the operating point {static * 1e3:.3f} mW")
    print(f"  Q rise delay over load {slope * 1e12 / 1e15:.4f} ps/fF, RL {rl:.1f} ohm = {rl * 1e-3:.4f} ps/fF")
    print(f"  Q rise transition over load {slew_slope * 1e12 / 1e15:.4f} ps/fF, RL x ln 4 = {rl * math.log(4) * 1e-3:.4f} ps/fF")
    spice.figure("delay_second_ratio", table["delay"] / delay["delay"])
    spice.figure("clk_capacitance_ac_ratio", table["clk"] / clock)
    spice.figure("d_capacitance_ac_ratio", table["d"] / data)
    spice.figure("vbr_capacitance_second_ratio", table["vbr"] / vbr)
    spice.figure("il_capacitance_second_ratio", il_table / il)
    spice.figure("hlo_clk_capacitance_ac_ratio", hlo_table["clk"] / hlo_clock)
    spice.figure("energy_second_ratio", table["energy"] / delay["energy"])
    spice.figure("static_second_ratio", table["static"] / static)
    spice.figure("delay_slope_hand_ratio", slope / rl)
    spice.figure("slew_slope_hand_ratio", slew_slope / (rl * math.log(4)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
