# Latch-current sink bench

import argparse
import sys

from benches import divider, drive, elements, spice
from benches.spice import BenchError

SINK, LATCH = "ph_ecl_latch_sink", "ph_ecl_latch_hlo"
# SEL settings of the study, code 0 as the point that leaves a latch with no current
SETTINGS = ["0000", "0100", "0101", "1000", "1010", "1111"]
# codes with a row of their own
ROWS = (3, 4, 6, 8, 12)
HAND_SEL = "1000"
SWITCH_VDS = 0.05
# largest difference of a branch's width a unit from the other branches'
UNIT_TOLERANCE = 0.01
AC_HZ = 1e9
# IL's triangle: RAMP_V a side, a slope of RAMP_V over RAMP_S, slow against the sink and fast against its conductance
RAMP_V, RAMP_S = 0.02, 20e-12


def deck(conditions, settings):
    """Two HLO latches, transparent, each on its own sink, both sinks on one set of SEL lines."""
    lines = [f"* latch-current sinks at {conditions['vdd']} V and {conditions['temp']} C"]
    lines += drive.circuit(conditions, clock=1, data=1, sel=settings[0])
    lines += ["vil2 il2 il_sink2 0", "vhlo2 vee_hlo2 0 0",
              f"xhlo2 d d_n clk clk_n hq2 hq_n2 vbr il2 vcc vee_hlo2 {LATCH}",
              f"xsink2 il_sink2 sel3 sel2 sel1 sel0 vbr 0 {SINK}", ".control"]
    for index, sel in enumerate(settings):
        lines += [f"alter vsel{bit} dc = {conditions['vdd_cmos'] * value:.4f}" for bit, value in enumerate(drive.sel_bits(sel))]
        lines += ["op", f'echo "first{index} = $&vil#branch"', f'echo "second{index} = $&vil2#branch"',
                  f'echo "vbr{index} = $&v(vbr)"', f'echo "il{index} = $&v(il)"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def currents(found, settings):
    """Each latch's current in mA for every setting, which must flow into the sink."""
    result = {}
    for index, sel in enumerate(settings):
        pair = [found[f"first{index}"] * 1e3, found[f"second{index}"] * 1e3]
        if min(pair) < -1e-3:
            raise BenchError(f"SEL {sel}: a latch current of {min(pair):.4f} mA flows out of the sink")
        result[sel] = pair
    return result


def branches(sink):
    """The sink's one npn13G2, and for each SEL bit its switch fingers, each with whether its drain is first,
    and its rppd resistors from the emitter to that drain. Each branch's rppd width and switch width must
    be its weight in units, the unit being the same in every branch."""
    on_il = [device for device in sink.devices if any(spice.net(node).upper() == "IL" for node in device.nodes)]
    npn = sink.npn()
    if len(npn) != 1 or on_il != npn:
        raise BenchError(f"{sink.name} has {len(on_il)} devices on IL and {len(npn)} npn13G2, where one npn13G2 must sit alone on IL")
    (device,) = npn
    collector, base, emitter = (spice.net(node).upper() for node in device.nodes[:3])
    if collector != "IL" or base != "VBR":
        raise BenchError(f"{sink.name}: {device.name} has its collector on {collector} and base on {base}, not IL and VBR")
    found = []
    for bit in range(len(drive.WEIGHTS)):
        fingers = [finger for finger in sink.devices if finger.model.lower() == "sg13_lv_nmos"
                   and spice.net(finger.nodes[1]).upper() == f"SEL[{bit}]"]
        drains = {spice.net(node).upper() for finger in fingers for node in (finger.nodes[0], finger.nodes[2])} - {"VEE"}
        if not fingers or len(drains) != 1:
            raise BenchError(f"{sink.name}: the switch on SEL[{bit}] has {len(fingers)} fingers and drains {sorted(drains)}")
        (drain,) = drains
        resistors = [resistor for resistor in sink.devices if resistor.model.lower() == "rppd"
                     and sorted(spice.net(node).upper() for node in resistor.nodes[:2]) == sorted([emitter, drain])]
        if not resistors:
            raise BenchError(f"{sink.name}: SEL[{bit}] switches no rppd from the emitter")
        found.append(([(finger, spice.net(finger.nodes[0]).upper() == drain) for finger in fingers], resistors))
    totals = {"rppd": [sum(resistor.width_um() for resistor in resistors) for _, resistors in found],
              "switch": [sum(finger.width_um() for finger, _ in fingers) for fingers, _ in found]}
    for kind, widths in totals.items():
        units = [width / weight for width, weight in zip(widths, drive.WEIGHTS)]
        unit = sorted(units)[len(units) // 2]
        for bit, (width, weight) in enumerate(zip(widths, drive.WEIGHTS)):
            if abs(width / weight / unit - 1) > UNIT_TOLERANCE:
                raise BenchError(f"{sink.name}: SEL[{bit}] has {width:g} um of {kind} width for {weight} "
                                 f"units, where the other branches give {unit:g} um a unit")
    return device, found


def switch_deck(conditions, switches):
    """Each bit's switch fingers alone, on at the CMOS supply, with a small drain voltage."""
    lines = [f"* sink switches at {conditions['temp']} C", f".include {conditions['header']}",
             f"vg g 0 {conditions['vdd_cmos']:.4f}"]
    for bit, fingers in enumerate(switches):
        lines.append(f"vd{bit} d{bit} 0 {SWITCH_VDS}")
        for index, (finger, drain_first) in enumerate(fingers):
            params = " ".join(f"{key}={value}" for key, value in finger.params.items())
            ends = f"d{bit} g 0" if drain_first else f"0 g d{bit}"
            lines.append(f"xm{bit}_{index} {ends} 0 {finger.model} {params}")
    lines += [".control", "op", *(f'echo "switch{bit} = $&vd{bit}#branch"' for bit in range(len(switches))), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def switch_ohms(found, count):
    """On-resistance of each switch from its drain current at SWITCH_VDS."""
    ohms = []
    for bit in range(count):
        current = -found[f"switch{bit}"]
        if current <= 0:
            raise BenchError(f"the SEL[{bit}] switch conducts nothing when on")
        ohms.append(SWITCH_VDS / current)
    return ohms


def hand_current(sel, branch_ohms, vbr, temp, emitters):
    """Emitter current of the sink device into the branches that SEL switches on, with VBE moved to that current."""
    on = [ohms for ohms, bit in zip(branch_ohms, drive.sel_bits(sel)) if bit]
    if not on:
        raise BenchError(f"SEL {sel} switches no branch on")
    return elements.follower_current(vbr, 1 / sum(1 / ohms for ohms in on), temp, emitters)


def il_deck(conditions, vbr, vil):
    """The sink alone at code 6 with VBR and IL held at their operating point: an AC run at AC_HZ, then a
    triangle of RAMP_V a side on IL for the charge on its rising and falling slopes."""
    ramp = [(0, vil)] + [(RAMP_S * (2 * step + 1), vil + RAMP_V * (-1) ** step) for step in range(4)]
    points = " ".join(f"{time:.4g} {volts:.6f}" for time, volts in ramp)
    lines = [f"* IL capacitance of the sink at {conditions['temp']} C", f".include {conditions['header']}",
             f".include {conditions['netlist']}", ".options reltol=1e-6 abstol=1e-14",
             f"vbr vbr 0 {vbr:.6f}", f"vil il 0 dc {vil:.6f} ac 1 pwl({points})",
             *drive.sink_sources(HAND_SEL, conditions["vdd_cmos"]),
             f"xsink il sel3 sel2 sel1 sel0 vbr 0 {SINK}", ".control",
             f"ac lin 1 {AC_HZ:g} {AC_HZ:g}", f"let cap = -imag(vil#branch) / (2 * pi * {AC_HZ:g})", 'echo "il_ac = $&cap"',
             f"tran {RAMP_S / 200:.4g} {8 * RAMP_S:.4g} 0 {RAMP_S / 100:.4g}",
             f"meas tran il_rising find vil#branch at={4 * RAMP_S:.4g}",
             f"meas tran il_falling find vil#branch at={6 * RAMP_S:.4g}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def il_capacitance(found):
    """IL capacitance in fF from the AC run, and from the triangle, where the current into IL on the rising
    slope less that on the falling slope is twice C times the slope, the conductance being equal at both."""
    slope = RAMP_V / RAMP_S
    ac_ff = found["il_ac"] * 1e15
    transient_ff = (found["il_falling"] - found["il_rising"]) / (2 * slope) * 1e15
    for name, value in (("AC run", ac_ff), ("triangle", transient_ff)):
        if not 0 < value < 1000:
            raise BenchError(f"the {name} gives an IL capacitance of {value:.4g} fF, which no sink can have")
    return ac_ff, transient_ff


def block_deck(conditions):
    """The HLO divider at code 6 at an operating point with A above VREF, each sink's collector current echoed."""
    vref = conditions["vdd"] - divider.VREF_DROP
    lines = [*divider.supplies(conditions, f"latch currents of {divider.HLO}"),
             f"va a 0 {vref + divider.SWING_PP / 2:.4f}", *divider.instance(conditions, divider.HLO, HAND_SEL, supply="vcc"),
             ".control", "op"]
    lines += [f'echo "{sink} = $&@q.xdiv.{sink}_xq0.qnpn13g2[ic]"' for sink in divider.HLO_SINKS]
    return "\n".join([*lines, ".endc", ".end"]) + "\n"


def mismatch(found):
    """Difference of the block's two latch currents over their mean, in percent."""
    missing = [sink for sink in divider.HLO_SINKS if sink not in found]
    if missing:
        raise BenchError(f"no latch current for {', '.join(missing)}")
    first, second = (found[sink] for sink in divider.HLO_SINKS)
    if min(first, second) <= 0:
        raise BenchError(f"the block's sinks carry {first * 1e3:.4f} and {second * 1e3:.4f} mA")
    return abs(first - second) / ((first + second) / 2) * 100


def holds(current_ma, edge_ma):
    """Whether a latch current clears the 2 VT / RL estimate of the hold edge."""
    return "above the hold edge" if current_ma > edge_ma else "below the hold edge, so the latch does not hold"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Latch currents of two HLO latches on sinks with shared SEL lines.")
    parser.add_argument("--sel", nargs="+", default=SETTINGS, help="SEL[3:0] settings, as 1000")
    args = parser.parse_args(argv)
    try:
        for sel in args.sel:
            drive.sel_bits(sel)
        settings = list(dict.fromkeys([*args.sel, HAND_SEL]))
        conditions = spice.environment()
        netlist = spice.read_netlist(conditions["netlist"])
        sink, latch = spice.subcircuit(netlist, SINK), spice.subcircuit(netlist, LATCH)
        device, parts = branches(sink)
        names = [f"{kind}{index}" for index in range(len(settings)) for kind in ("first", "second", "vbr", "il")]
        found = spice.values(spice.run(deck(conditions, settings), conditions["dir"], "sink"), names)
        measured = currents(found, settings)
        switches = spice.values(spice.run(switch_deck(conditions, [fingers for fingers, _ in parts]), conditions["dir"], "switch"),
                                [f"switch{bit}" for bit in range(len(parts))])
        switch_ohm = switch_ohms(switches, len(parts))
        units = [resistor for _, resistors in parts for resistor in resistors]
        loads = [elements.resistor(latch, "VCC", output) for output in ("Q", "Q_N")]
        ohms = elements.resistances(conditions, units + loads, conditions["dir"])
        rppd_ohms, load_ohm = ohms[:len(units)], sum(ohms[len(units):]) / 2
        index = settings.index(HAND_SEL)
        vbr, vil = found[f"vbr{index}"], found[f"il{index}"]
        il_names = ["il_ac", "il_falling", "il_rising"]
        ac_ff, transient_ff = il_capacitance(spice.values(spice.run(il_deck(conditions, vbr, vil), conditions["dir"], "il"), il_names))
        block = spice.values(spice.run(block_deck(conditions), conditions["dir"], "block"), divider.HLO_SINKS)
        block_mismatch = mismatch(block)

        # each branch's resistors in parallel, in series with its switch
        remaining = iter(rppd_ohms)
        branch_ohms = [1 / sum(1 / next(remaining) for _ in resistors) + switch for (_, resistors), switch in zip(parts, switch_ohm)]
        hands = {sel: hand_current(sel, branch_ohms, found[f"vbr{settings.index(sel)}"], conditions["temp"], device.emitters()) * 1e3
                 for sel in settings if drive.code(sel) in ROWS}
    except BenchError as error:
        return spice.fail(error)

    edge_ma = elements.hold_edge(conditions["temp"], load_ohm) * 1e3
    print(f"  branch rppd {min(rppd_ohms):.1f} to {max(rppd_ohms):.1f} ohm; hold edge 2 VT / RL = {edge_ma:.3f} mA")
    for bit, (ohms, switch) in enumerate(zip(branch_ohms, switch_ohm)):
        print(f"  SEL[{bit}]: {drive.WEIGHTS[bit]} units, switch {switch:.1f} ohm, branch {ohms:.1f} ohm")
    for sel, pair in measured.items():
        print(f"  SEL {sel}, code {drive.code(sel)}: latch currents {pair[0]:.4f} and {pair[1]:.4f} mA, "
              f"{holds(min(pair), edge_ma)}")
        if sel in args.sel and drive.code(sel) in ROWS:
            for value in pair:
                spice.figure(f"code{drive.code(sel)}_ma", value)
    for sel, hand_ma in hands.items():
        print(f"  hand at SEL {sel}: (VBR {found[f'vbr{settings.index(sel)}']:.4f} V - VBE at {hand_ma:.3f} mA in Nx = "
              f"{device.emitters()}) over the branches on = {hand_ma:.4f} mA")
        spice.figure("hand_ratio", measured[sel][0] / hand_ma)
    print(f"  IL at {vil:.4f} V, VBR at {vbr:.4f} V, SEL {HAND_SEL}: {ac_ff:.2f} fF at {AC_HZ / 1e9:g} GHz, "
          f"{transient_ff:.2f} fF from the triangle")
    print(f"  {divider.HLO} at SEL {HAND_SEL}: master latch {block['xsinkm'] * 1e3:.4f} mA, slave latch "
          f"{block['xsinks'] * 1e3:.4f} mA")
    spice.figure("mismatch_pct", block_mismatch)
    spice.figure("il_capacitance_ff", ac_ff)
    spice.figure("il_capacitance_second_ratio", ac_ff / transient_ff)
    return 0


if __name__ == "__main__":
    sys.exit(main())
