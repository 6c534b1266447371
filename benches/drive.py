# Test circuit shared by the ECL benches

from spice import BenchError

INSTANCES = {"ph_ecl_latch_static": "xlatch", "ph_ecl_tail_bias": "xbias"}
PORTS = {
    "ph_ecl_latch_static": {"D": "d", "D_N": "d_n", "CLK": "clk", "CLK_N": "clk_n", "Q": "q", "Q_N": "q_n",
                            "VBR": "vbr", "VCC": "vcc", "VEE": "vee_latch"},
    "ph_ecl_tail_bias": {"VBR": "vbr", "VCAS": "vcas", "VCC": "vcc", "VEE": "0"},
}
SWING = 0.3
VBE = 0.9
VBR = 1.5
SWEEP_STEP = 0.05


def node(instance, circuit, name):
    """The bench's name of a node of a cell's extracted netlist."""
    cell = next(cell for cell, known in INSTANCES.items() if known == instance)
    if name in circuit.ports:
        return PORTS[cell][name]
    return f"{instance}.{name.lower()}"


def level(high, vdd):
    return vdd if high else vdd - SWING


def fixed_sources(vdd, clock, data):
    return [f"vclk clk_l1 0 {level(clock, vdd):.4f}", f"vclkn clk_n_l1 0 {level(1 - clock, vdd):.4f}",
            f"vd d 0 {level(data, vdd):.4f}", f"vdn d_n 0 {level(1 - data, vdd):.4f}"]


def hold_sources(vdd, stored):
    """Clock and data driven from vsweep: over 0 to 1 the clock falls to the latch phase with the data
    at the stored value, and over 1 to 2 the data turns against it."""
    low, turn = vdd - SWING, f"{SWING}*max(v(sweep)-1, 0)"
    data, data_n = (f"{low:.4f} + {turn}", f"{vdd:.4f} - {turn}") if stored == 0 else (f"{vdd:.4f} - {turn}", f"{low:.4f} + {turn}")
    return [
        "vsweep sweep 0 0",
        f"bclk clk_l1 0 v = {vdd:.4f} - {SWING}*min(v(sweep), 1)",
        f"bclkn clk_n_l1 0 v = {low:.4f} + {SWING}*min(v(sweep), 1)",
        f"bd d 0 v = {data}",
        f"bdn d_n 0 v = {data_n}",
    ]


def instance_line(cell):
    ports = PORTS[cell]
    return f"{INSTANCES[cell]} {' '.join(ports.values())} {cell}"


def nodeset(voltages, per_line=8):
    """A .nodeset of node voltages, over continuation lines."""
    if not voltages:
        raise BenchError("a start needs node voltages")
    items = [f"v({node})={value:.6g}" for node, value in sorted(voltages.items())]
    lines = [" ".join(items[index:index + per_line]) for index in range(0, len(items), per_line)]
    return [".nodeset " + lines[0], *("+ " + line for line in lines[1:])]


def circuit(conditions, clock=1, data=1, hold=None, start=None):
    """Supplies, the tail bias, a latch, its data at level 1 and its clock at level 2 through emitter followers.
    With hold set, clock and data follow vsweep into the latch phase holding that value. With start set,
    every node starts from those voltages."""
    vdd = conditions["vdd"]
    if vdd <= 1.0:
        raise BenchError(f"supply {vdd} V is too low for a current-mode cell")
    if hold is None:
        sources = fixed_sources(vdd, clock, data)
    elif hold in (0, 1):
        sources, clock = hold_sources(vdd, hold), 1
    else:
        raise BenchError(f"a latch holds 0 or 1, not {hold!r}")
    return [
        f".include {conditions['header']}",
        f".include {conditions['netlist']}",
        f"vcc vcc 0 {vdd:.4f}",
        "vlatch vee_latch 0 0",
        *sources,
        # The operating point failed to converge on the followers at some corners without a start.
        *(nodeset(start) if start else
          [f".nodeset v(clk)={level(clock, vdd) - VBE:.4f} v(clk_n)={level(1 - clock, vdd) - VBE:.4f} v(vbr)={VBR:.2f}"]),
        "* level 2 through followers, as a clock buffer gives it",
        "xfollow vcc clk_l1 clk 0 npn13G2 Nx=2",
        "xfollown vcc clk_n_l1 clk_n 0 npn13G2 Nx=2",
        "xload clk 0 0 rppd w=1u l=4.37u b=0",
        "xloadn clk_n 0 0 rppd w=1u l=4.37u b=0",
        instance_line("ph_ecl_tail_bias"),
        instance_line("ph_ecl_latch_static"),
    ]
