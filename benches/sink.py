# Latch-current sink bench

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import drive  # noqa: E402
import elements  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

SINK, LATCH = "ph_ecl_latch_sink", "ph_ecl_latch_hlo"
# SEL settings of the study, code 0 as the point that leaves a latch with no current
SETTINGS = ["0000", "0100", "0101", "1000", "1010", "1111"]
HAND_SEL = "1000"
SWITCH_VDS = 0.05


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
                  f'echo "vbr{index} = $&v(vbr)"']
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


def switch_deck(conditions, fingers):
    """The fingers of one sink switch alone, on at the CMOS supply, with a small drain voltage."""
    lines = [f"* sink switch at {conditions['temp']} C", f".include {conditions['header']}",
             f"vd d 0 {SWITCH_VDS}", f"vg g 0 {conditions['vdd_cmos']:.4f}"]
    for index, (finger, drain_first) in enumerate(fingers):
        params = " ".join(f"{key}={value}" for key, value in finger.params.items())
        ends = "d g 0" if drain_first else "0 g d"
        lines.append(f"xm{index} {ends} 0 {finger.model} {params}")
    lines += [".control", "op", 'echo "switch = $&vd#branch"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def unit_parts(sink):
    """The emitter resistor of the unit on SEL[0] and its switch fingers, each with whether its drain is first."""
    npn = [device for device in sink.npn() if spice.net(device.nodes[1]) == "VBR"]
    if len(npn) != sum(drive.WEIGHTS):
        raise BenchError(f"{sink.name} has {len(npn)} units on VBR, not {sum(drive.WEIGHTS)}")
    fingers = [device for device in sink.devices if device.model.lower() == "sg13_lv_nmos"
               and spice.net(device.nodes[1]) == "SEL[0]"]
    drains = {spice.net(node) for device in fingers for node in (device.nodes[0], device.nodes[2])} - {"VEE"}
    if not fingers or len(drains) != 1:
        raise BenchError(f"{sink.name}: the switch on SEL[0] has {len(fingers)} fingers and drains {sorted(drains)}")
    (drain,) = drains
    emitters = {spice.net(device.nodes[2]) for device in npn}
    resistors = [device for device in sink.devices if device.model.lower() == "rppd"
                 and {spice.net(node) for node in device.nodes[:2]} & emitters
                 and drain in {spice.net(node) for node in device.nodes[:2]}]
    if len(resistors) != 1:
        raise BenchError(f"{sink.name}: {len(resistors)} emitter resistors on the SEL[0] switch, not one")
    return resistors[0], [(finger, spice.net(finger.nodes[0]) == drain) for finger in fingers]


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
        names = [f"{kind}{index}" for index in range(len(settings)) for kind in ("first", "second", "vbr")]
        found = spice.values(spice.run(deck(conditions, settings), conditions["dir"], "sink"), names)
        measured = currents(found, settings)
        resistor, fingers = unit_parts(sink)
        (unit_ohm,) = elements.resistances(conditions, [resistor], conditions["dir"])
        switch_current = -spice.values(spice.run(switch_deck(conditions, fingers), conditions["dir"], "switch"), ["switch"])["switch"]
        if switch_current <= 0:
            raise BenchError("the SEL[0] switch conducts nothing when on")
        loads = [elements.resistor(latch, "VCC", output) for output in ("Q", "Q_N")]
        load_ohm = sum(elements.resistances(conditions, loads, conditions["dir"])) / 2
    except BenchError as error:
        return spice.fail(error)

    switch_ohm = SWITCH_VDS / switch_current
    edge_ma = elements.hold_edge(conditions["temp"], load_ohm) * 1e3
    vbr = found[f"vbr{settings.index(HAND_SEL)}"]
    hand_ma = drive.code(HAND_SEL) * elements.follower_current(vbr, unit_ohm + switch_ohm, conditions["temp"]) * 1e3
    print(f"  unit: RE {unit_ohm:.1f} ohm, switch {switch_ohm:.1f} ohm; hold edge 2 VT / RL = {edge_ma:.3f} mA")
    for sel, pair in measured.items():
        print(f"  SEL {sel}, code {drive.code(sel)}: latch currents {pair[0]:.4f} and {pair[1]:.4f} mA, "
              f"{holds(min(pair), edge_ma)}")
        if sel in args.sel and drive.code(sel) in (3, 4, 6, 8, 12):
            for value in pair:
                spice.figure(f"code{drive.code(sel)}_ma", value)
    print(f"  hand at SEL {HAND_SEL}: {drive.code(HAND_SEL)} units x (VBR {vbr:.4f} V - VBE) / {unit_ohm + switch_ohm:.1f} ohm = {hand_ma:.4f} mA")
    spice.figure("hand_ratio", measured[HAND_SEL][0] / hand_ma)
    return 0


if __name__ == "__main__":
    sys.exit(main())
