# Bias bench: references, tail current and clock-pair fT

import sys

from benches import drive, elements, spice
from benches.spice import BenchError

LATCH, BIAS = "ph_ecl_latch_static", "ph_ecl_tail_bias"
FT_FREQUENCY = 20e9
PEAK_PER_EMITTER_MA = [0.25 * step for step in range(1, 21)]
SPEC_FT_GHZ = 350.0


def operating_deck(conditions, latch, bias):
    """The latch transparent with D high: its clock transistor XQC1 conducts."""
    clock, tail, sink = latch.find("XQC1"), elements.tail_resistor(latch), bias.find("XQS")
    instance = drive.INSTANCES[LATCH]

    def probe(circuit, cell, name):
        return drive.node(drive.INSTANCES[cell], circuit, name)

    nodes = {
        "vbr": "vbr", "vcas": "vcas", "vcc": "vcc",
        "clock_c": probe(latch, LATCH, clock.nodes[0]), "clock_b": probe(latch, LATCH, clock.nodes[1]),
        "clock_e": probe(latch, LATCH, clock.nodes[2]),
        "re_top": probe(latch, LATCH, tail.nodes[0]), "re_bottom": probe(latch, LATCH, tail.nodes[1]),
        "sink_e": probe(bias, BIAS, sink.nodes[2]),
    }
    lines = [f"* bias at {conditions['vdd']} V and {conditions['temp']} C"]
    lines += drive.circuit(conditions, clock=1, data=1)
    echoes = [f'echo "{name} = $&v({node})"' for name, node in nodes.items()]
    echoes += ['echo "itail = $&vlatch#branch"',
               f'echo "clock_ic = $&@q.{instance}.xqc1.qnpn13g2[ic]"',
               f'echo "clock_ib = $&@q.{instance}.xqc1.qnpn13g2[ib]"']
    lines += [".control", "op", *echoes, ".endc", ".end"]
    return "\n".join(lines) + "\n", [*nodes, "itail", "clock_ic", "clock_ib"]


def ft_deck(conditions, emitters, ic, ib, vbe, vce):
    """h21 of one kit npn13G2 at 20 GHz, at the clock pair's operating point and over a current sweep."""
    base = 1.0
    lines = [
        f"* fT of npn13G2 Nx={emitters} at {conditions['temp']} C",
        f".include {conditions['header']}",
        f"vb bias 0 {base}",
        "lb bias b 1",
        "iin 0 b dc 0 ac 1",
        f"ie e 0 dc {ic + ib:.6e}",
        "ce e 0 1",
        f"vc c 0 {base - vbe + vce:.6f}",
        f"xq c b e 0 npn13G2 Nx={emitters}",
        ".control",
        f"ac lin 1 {FT_FREQUENCY:g} {FT_FREQUENCY:g}",
        f'let ft = {FT_FREQUENCY:g} * mag(vc#branch)',
        'echo "ft_op = $&ft"',
    ]
    for index, current in enumerate(sweep_currents(emitters)):
        lines += [f"alter ie dc = {current * 1e-3:.6e}", f"ac lin 1 {FT_FREQUENCY:g} {FT_FREQUENCY:g}",
                  f"let ft{index} = {FT_FREQUENCY:g} * mag(vc#branch)", f'echo "ft{index} = $&ft{index}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", ["ft_op", *(f"ft{index}" for index in range(len(PEAK_PER_EMITTER_MA)))]


def sweep_currents(emitters):
    return [current * emitters for current in PEAK_PER_EMITTER_MA]


def peak(sweep):
    """Highest fT of a sweep, refused where it sits at either end (the true peak lies outside)."""
    if len(sweep) < 3:
        raise BenchError("an fT sweep needs three points or more")
    index = max(range(len(sweep)), key=lambda position: sweep[position][1])
    if index in (0, len(sweep) - 1):
        raise BenchError(f"fT peaks at the edge of the sweep ({sweep[index][0]:g} mA)")
    return sweep[index]


def main():
    try:
        conditions = spice.environment()
        netlist = spice.read_netlist(conditions["netlist"])
        latch, bias = spice.subcircuit(netlist, LATCH), spice.subcircuit(netlist, BIAS)
        folder = conditions["dir"]

        deck, names = operating_deck(conditions, latch, bias)
        point = spice.values(spice.run(deck, folder, "operating"), names)
        itail = point["itail"]
        vbe = point["clock_b"] - point["clock_e"]
        vce = point["clock_c"] - point["clock_e"]

        emitters = int(latch.find("XQC1").params.get("nx", "1"))
        deck, names = ft_deck(conditions, emitters, point["clock_ic"], point["clock_ib"], vbe, vce)
        found = spice.values(spice.run(deck, folder, "ft"), names)
        sweep = [(current, found[f"ft{index}"]) for index, current in enumerate(sweep_currents(emitters))]
        peak_ma, peak_ft = peak(sweep)

        # resistors of the tail and of the cascode reference
        tail_re = elements.tail_resistor(latch)
        load = elements.resistor(bias, "VCC", "VCAS")
        sink_re = elements.resistor(bias, spice.net(bias.find("XQS").nodes[2]), "VEE")
        tail_ohm, load_ohm, sink_ohm = elements.resistances(conditions, [tail_re, load, sink_re], folder)
    except BenchError as error:
        return spice.fail(error)

    drop = point["vcc"] - point["vcas"]
    drop_hand = elements.follower_current(point["vbr"], sink_ohm, conditions["temp"]) * load_ohm
    print(f"  clock pair at {point['clock_ic'] * 1e3:.3f} mA, VBE {vbe:.3f} V, VCE {vce:.3f} V: fT {found['ft_op'] / 1e9:.1f} GHz")
    print(f"  model peak {peak_ft / 1e9:.1f} GHz at {peak_ma:g} mA for Nx={emitters}")
    print(f"  RE {tail_ohm:.1f} ohm, RC {load_ohm:.1f} ohm, sink RE {sink_ohm:.1f} ohm")
    spice.figure("vbr_v", point["vbr"])
    spice.figure("itail_ma", itail * 1e3)
    spice.figure("itail_check", itail / (abs(point["re_top"] - point["re_bottom"]) / tail_ohm))
    spice.figure("vcas_drop_v", drop)
    spice.figure("vcas_hand_ratio", drop / drop_hand)
    spice.figure("ft_ghz", found["ft_op"] / 1e9)
    spice.figure("ft_peak_ghz", peak_ft / 1e9)
    spice.figure("ft_ratio", found["ft_op"] / peak_ft)
    spice.figure("ft_peak_over_spec", peak_ft / 1e9 / SPEC_FT_GHZ)
    return 0


if __name__ == "__main__":
    sys.exit(main())
