# Test circuit shared by the ECL benches

from benches.spice import BenchError

INSTANCES = {"ph_ecl_latch_static": "xlatch", "ph_ecl_tail_bias": "xbias", "ph_ecl_latch_hlo": "xhlo",
             "ph_ecl_latch_sink": "xsink", "ph_divider_static": "xdiv", "ph_ecl_clock_buffer": "xcb",
             "ph_ecl_output_buffer": "xob", "ph_divider_hlo": "xhdiv"}
PORTS = {
    "ph_ecl_latch_static": {"D": "d", "D_N": "d_n", "CLK": "clk", "CLK_N": "clk_n", "Q": "q", "Q_N": "q_n",
                            "VBR": "vbr", "VCC": "vcc", "VEE": "vee_latch"},
    "ph_ecl_tail_bias": {"VBR": "vbr", "VCAS": "vcas", "VCC": "vcc", "VEE": "0"},
    "ph_ecl_latch_hlo": {"D": "d", "D_N": "d_n", "CLK": "clk", "CLK_N": "clk_n", "Q": "hq", "Q_N": "hq_n",
                         "VBR": "vbr", "IL": "il", "VCC": "vcc", "VEE": "vee_hlo"},
    "ph_ecl_latch_sink": {"IL": "il_sink", "SEL[3]": "sel3", "SEL[2]": "sel2", "SEL[1]": "sel1", "SEL[0]": "sel0",
                          "VBR": "vbr", "VEE": "0"},
    "ph_divider_static": {"A": "a", "VREF": "vref", "Y": "y", "Y_N": "y_n", "VBR": "vbr", "VCAS": "vcas", "VCC": "vcc",
                          "VEE": "0"},
    "ph_divider_hlo": {"A": "a", "VREF": "vref", "Y": "hy", "Y_N": "hy_n", "SEL[3]": "sel3", "SEL[2]": "sel2", "SEL[1]": "sel1",
                       "SEL[0]": "sel0", "VBR": "vbr", "VCAS": "vcas", "VCC": "vcc", "VEE": "0"},
    "ph_ecl_clock_buffer": {"A": "a", "VREF": "vref", "CLK": "cb_clk", "CLK_N": "cb_clk_n", "VBR": "vbr", "VCAS": "vcas",
                            "VCC": "vcc", "VEE": "0"},
    "ph_ecl_output_buffer": {"A": "ob_a", "A_N": "ob_a_n", "Y": "ob_y", "Y_N": "ob_y_n", "VCC": "vcc", "VEE": "0"},
}
# units of 0.25 mA on SEL[0] to SEL[3]
WEIGHTS = [1, 2, 3, 6]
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


def sel_bits(sel):
    """SEL[3:0] as written, most significant first ("1000"), to its bits from SEL[0] up."""
    if not isinstance(sel, str) or len(sel) != 4 or set(sel) - {"0", "1"}:
        raise BenchError(f"SEL {sel!r} is not four bits from 0000 to 1111")
    return [int(bit) for bit in reversed(sel)]


def code(sel):
    """Units of 0.25 mA that a SEL setting switches on."""
    return sum(weight * bit for weight, bit in zip(WEIGHTS, sel_bits(sel)))


def sink_sources(sel, vdd_cmos):
    """SEL lines at the CMOS supply or 0 V."""
    return [f"vsel{index} sel{index} 0 {vdd_cmos * bit:.4f}" for index, bit in enumerate(sel_bits(sel))]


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


def followers(suffix=""):
    """Emitter followers that bring clk_l1 and clk_n_l1 down to clk and clk_n at level 2, with their loads."""
    clock, clock_n = f"clk{suffix}", f"clk{suffix}_n"
    return [f"xfollow{suffix} vcc clk_l1 {clock} 0 npn13G2 Nx=2", f"xfollown{suffix} vcc clk_n_l1 {clock_n} 0 npn13G2 Nx=2",
            f"xload{suffix} {clock} 0 0 rppd w=1u l=4.37u b=0", f"xloadn{suffix} {clock_n} 0 0 rppd w=1u l=4.37u b=0"]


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


def circuit(conditions, clock=1, data=1, hold=None, start=None, sel=None):
    """Supplies, the tail bias, a latch, its data at level 1 and its clock at level 2 through emitter followers.
    With hold set, clock and data follow vsweep into the latch phase holding that value. With start set,
    every node starts from those voltages. With sel set, an HLO latch shares the inputs, and its latch
    current comes from a sink at that SEL through the ammeter vil."""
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
        *followers(),
        instance_line("ph_ecl_tail_bias"),
        instance_line("ph_ecl_latch_static"),
        *([] if sel is None else hlo_lines(conditions, sel)),
        # The operating point of the sink's one device failed at the fast corner and 125 C without a start on its emitter.
        *([] if sel is None or start else [f".nodeset v({INSTANCES['ph_ecl_latch_sink']}.e)={VBR - VBE:.2f}"]),
    ]


def hlo_lines(conditions, sel):
    if "vdd_cmos" not in conditions:
        raise BenchError("an HLO latch needs the CMOS supply for its SEL lines")
    return [*sink_sources(sel, conditions["vdd_cmos"]), "vhlo vee_hlo 0 0", "vil il il_sink 0",
            instance_line("ph_ecl_latch_hlo"), instance_line("ph_ecl_latch_sink")]
