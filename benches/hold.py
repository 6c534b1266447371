# Hold bench of the HLO latch

import math
import os
import re
import sys
import time
from pathlib import Path

from benches import divider, drive, elements, spice
from benches.spice import BenchError

LATCH, SINK, BIAS = "ph_ecl_latch_hlo", "ph_ecl_latch_sink", "ph_ecl_tail_bias"
# Hand values at 27 C for RL = 100 ohm and the 28.52 ohm RE of an Nx = 1 npn13G2 in the typical model
# (7.13 ohm x 4 / Nx): 2 VT / RL = 51.73 mV / 100 ohm, and tanh(1 - 28.52 / 100) = tanh(0.7148). Together
# they give 2 VT / (RL tanh(1 - RE / RL)) = 0.517 / 0.614 = 0.842 mA.
HAND_EDGE_MA = 0.517
HAND_TANH = 0.614
HAND_KELVIN = 300.15
SEL = "1000"
STORED = (0, 1)

# writes: from rest in CI, and after the opposite state in the study
WRITES = ("rest", "stressed")
STUDY_VARIABLE = "PULSE_HARBOR_HOLD_STUDY"

# write sequence in s
EDGE = 20e-12
LATCH_AT = 50e-12
# The stressed write holds the opposite value for 20 ns in the transient, because the heat that it
# leaves in the latch pair (about 11 K/mW, 5 ns) unbalances the pair after the write. A DC start in the
# latch phase would skip the wait, but ngspice's operating point landed on the balanced or the wrong
# state there.
OPPOSITE_HOLD = 20e-9
READ_TIME = 300e-12
DATA_LEAD = 100e-12
WINDOW = 2e-9
SETTLE = 30e-12
MAX_STEP = 5e-12
# With the default trapezoidal rule or reltol, ngspice lost its time step at the write's clock edge
# at the slow corner.
OPTIONS = "klu method=gear reltol=1e-4"

# bisection bracket, and the runs one write may take
TOP_MA = 3.0
BOTTOM_OVER_BOUND = 0.5
STEPS = 9
RESOLUTION = 0.01
RUN_LIMIT = 20

# open-collector measurement of RE
RE_CURRENTS_MA = (0.5, 1.25, 2.0)
RE_EMITTERS = 1


def hand_ma(temp):
    """The hand value of 2 VT / RL, scaled from 27 C to the run's temperature, for the nominal 100 ohm."""
    return HAND_EDGE_MA * (temp + 273.15) / HAND_KELVIN


def margin_hand_ma(temp):
    """The hand value of 2 VT / (RL tanh(1 - RE / RL)) for the nominal 100 ohm and the typical RE at 27 C,
    scaled to the run's temperature."""
    return hand_ma(temp) / HAND_TANH


def study_mode(environ=None):
    """Whether make study asked for the stressed-write bisection too, by setting STUDY_VARIABLE to 1."""
    value = (os.environ if environ is None else environ).get(STUDY_VARIABLE, "")
    if value not in ("", "1"):
        raise BenchError(f"{STUDY_VARIABLE}={value!r}: set it to 1 or leave it unset")
    return value == "1"


# RE from the corner's model

def corner_library(header):
    """Path and section of the HBT corner library that the header names."""
    header = Path(header)
    if not header.is_file():
        raise BenchError(f"no header at {header}")
    found = re.findall(r"(?im)^\s*\.lib\s+(\S*cornerHBT\.lib)\s+(\w+)\s*$", header.read_text())
    if len(found) != 1:
        raise BenchError(f"{header}: {len(found)} .lib lines of cornerHBT.lib, not one")
    path, section = found[0]
    path = Path(path) if Path(path).is_absolute() else header.parent / path
    if not path.is_file():
        raise BenchError(f"{header} names {path}, which does not exist")
    return path, section


def library_section(text, section, source="cornerHBT.lib"):
    """Lines between .LIB section and .ENDL section."""
    match = re.search(rf"(?ims)^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl\s+{re.escape(section)}\s*$", text)
    if not match:
        raise BenchError(f"{source} has no section {section}")
    return match[1]


def section_parameter(text, section, name, source="cornerHBT.lib"):
    """A numeric .param of a library section, set exactly once."""
    body = library_section(text, section, source)
    found = re.findall(rf"(?im)^\s*\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", body)
    if len(found) != 1:
        raise BenchError(f"{source} section {section} sets {name} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{source} section {section}: {name} = {found[0]!r} is not a number") from None


def section_include(text, section, folder, source="cornerHBT.lib"):
    """The one model file that a library section includes."""
    found = re.findall(r"(?im)^\s*\.include\s+(\S+)\s*$", library_section(text, section, source))
    if len(found) != 1:
        raise BenchError(f"{source} section {section} includes {len(found)} files, not one")
    path = Path(found[0].strip("'\""))
    path = path if path.is_absolute() else Path(folder) / path
    if not path.is_file():
        raise BenchError(f"{source} section {section} includes {path}, which does not exist")
    return path


def npn_parameters(text, source="sg13g2_hbt_mod.lib"):
    """Factor and Nx exponent of the emitter resistance, tnom and xre of the four-terminal npn13G2."""
    match = re.search(r"(?ims)^\s*\.subckt\s+npn13G2\s+c\s+b\s+e\s+bn\b(.*?)^\s*\.ends\s+npn13G2\s*$", text)
    if not match:
        raise BenchError(f"{source} has no four-terminal subckt npn13G2")
    body = re.sub(r"\n\s*\+", " ", match[1])

    def assigned(name):
        found = re.findall(rf"(?i)(?:^|\s){name}\s*=\s*('[^']*'|\S+)", body)
        if len(found) != 1:
            raise BenchError(f"{source} npn13G2 sets {name} {len(found)} times, not once")
        return found[0]

    value = assigned("re")
    shape = re.fullmatch(rf"'({spice.NUMBER})\*\(4/Nx\)\*\*({spice.NUMBER})\*vbic_re'", value.replace(" ", ""), re.I)
    if not shape:
        raise BenchError(f"{source} npn13G2: re = {value} is not of the form 'R*(4/Nx)**K*vbic_re'")
    numbers = {"re": float(shape[1]), "re_exponent": float(shape[2])}
    for name in ("tnom", "xre"):
        text_value = assigned(name)
        try:
            numbers[name] = float(text_value)
        except ValueError:
            raise BenchError(f"{source} npn13G2: {name} = {text_value!r} is not a number") from None
    return numbers


def emitter_resistance(params, corner_factor, temp, emitters=RE_EMITTERS):
    """VBIC emitter resistance of an npn13G2, RE(T) = RE(tnom) ((T + 273.15) / (tnom + 273.15))^xre."""
    ohms = params["re"] * (4 / emitters) ** params["re_exponent"] * corner_factor
    return ohms * ((temp + 273.15) / (params["tnom"] + 273.15)) ** params["xre"]


def model_re(header, temp):
    """RE of an Nx = 1 npn13G2 in the corner's model at the run's temperature, and where it was read."""
    library, section = corner_library(header)
    text = library.read_text(errors="replace")
    corner_factor = section_parameter(text, section, "vbic_re")
    model = section_include(text, section, library.parent)
    params = npn_parameters(model.read_text(errors="replace"), model.name)
    ohms = emitter_resistance(params, corner_factor, temp)
    print(f"  RE from {model.name} and {library.name} {section}: {params['re']:g} ohm x (4 / Nx)^"
          f"{params['re_exponent']:g} x vbic_re {corner_factor:g}, xre {params['xre']:g} from {params['tnom']:g} C: "
          f"{ohms:.2f} ohm at {temp:g} C")
    return ohms


def open_collector_deck(conditions):
    """An Nx = 1 npn13G2 without self-heating, base current forced, collector open and emitter grounded
    through an ammeter."""
    lines = [f"* open-collector RE at {conditions['temp']} C", f".include {conditions['header']}",
             "ib 0 b dc 1m", "ic c 0 dc 0", "ve e 0 0",
             f"xq c b e 0 npn13G2 Nx={RE_EMITTERS} selft=0", ".control", "save v(c) ve#branch"]
    for index, milliamps in enumerate(RE_CURRENTS_MA):
        lines += [f"alter ib dc = {milliamps}m", "op", f'echo "vce{index} = $&v(c)"', f'echo "ie{index} = $&ve#branch"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def open_collector_re(found):
    """Least-squares slope of VCE over the emitter current. The forward collector-base junction turns on
    the substrate pnp, which takes about a fifth of the base current past RE, so the emitter current is
    measured rather than taken as the forced one."""
    points = [(found[f"ie{index}"], found[f"vce{index}"]) for index in range(len(RE_CURRENTS_MA))]
    if any(not math.isfinite(value) for point in points for value in point):
        raise BenchError(f"open-collector run gave {points}")
    mean_i = sum(current for current, _ in points) / len(points)
    mean_v = sum(volts for _, volts in points) / len(points)
    spread = sum((current - mean_i) ** 2 for current, _ in points)
    if spread <= 0:
        raise BenchError("open-collector run: the emitter current did not change with the base current")
    slope = sum((current - mean_i) * (volts - mean_v) for current, volts in points) / spread
    if slope <= 0:
        raise BenchError(f"open-collector run: VCE falls with the emitter current ({slope:.3g} ohm)")
    return slope


# hand figures

def positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise BenchError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise BenchError(f"{name} of {number} ohm")
    return number


def hand_figures(temp, loads, re_ohm):
    """RL as the mean of the loads, the bound VT / RL, the degenerated pair's edge 2 VT / (RL - RE) and the
    margin estimate 2 VT / (RL tanh(1 - RE / RL)), at which that pair keeps exactly 2 VT, in ohm and A."""
    if not loads:
        raise BenchError("no load resistance")
    load_ohm = sum(positive("RL", value) for value in loads) / len(loads)
    re_ohm = positive("RE", re_ohm)
    if re_ohm >= load_ohm:
        raise BenchError(f"RE {re_ohm:.1f} ohm is not under RL {load_ohm:.1f} ohm, so no pair could hold")
    thermal = elements.thermal_voltage(temp)
    return {"rl": load_ohm, "re": re_ohm, "bound": thermal / load_ohm, "degenerated": 2 * thermal / (load_ohm - re_ohm),
            "margin": elements.hold_edge(temp, load_ohm) / math.tanh(1 - re_ohm / load_ohm)}


# hold decks

def pwl(points):
    return "pwl(" + " ".join(f"{moment:.6g} {volts:.4f}" for moment, volts in points) + ")"


def complement(points, vdd):
    return [(moment, 2 * vdd - drive.SWING - volts) for moment, volts in points]


def known(write):
    if write not in WRITES:
        raise BenchError(f"a write is {' or '.join(WRITES)}, not {write!r}")
    return write


def clock_points(vdd, write):
    """CLK at level 1 before its followers. From rest the clock falls to the latch phase at LATCH_AT. The
    stressed write has a latch phase from LATCH_AT, a read phase for READ_TIME once the opposite value has
    been held for OPPOSITE_HOLD, then the latch phase."""
    low, high = drive.level(0, vdd), drive.level(1, vdd)
    if known(write) == "rest":
        return [(0, high), (LATCH_AT, high), (window(write)[0], low)]
    read = write_time()
    points = [(0, high), (LATCH_AT, high), (LATCH_AT + EDGE, low), (read, low), (read + EDGE, high)]
    return points + [(read + EDGE + READ_TIME, high), (window(write)[0], low)]


def data_points(vdd, stored, write):
    """D at the stored value throughout from rest. For the stressed write, D at the opposite value, turned
    to the stored one DATA_LEAD before the second read phase and back once the clock has fallen, as the
    slave of a divider turns it."""
    old, new = drive.level(1 - stored, vdd), drive.level(stored, vdd)
    if known(write) == "rest":
        return [(0, new), (window(write)[1], new)]
    turn, back = write_time() - DATA_LEAD, window(write)[0]
    return [(0, old), (turn, old), (turn + EDGE, new), (back, new), (back + EDGE, old)]


def write_time():
    """Start of the read phase that makes the stressed write."""
    return LATCH_AT + EDGE + OPPOSITE_HOLD


def window(write):
    """The 2 ns after the clock's falling edge, in which a state must be held."""
    start = LATCH_AT + EDGE if known(write) == "rest" else write_time() + 2 * EDGE + READ_TIME
    return start, start + WINDOW


def deck(conditions, probes, title, write):
    """One HLO latch a probe, each with the value it is to store and its latch current in A from an
    ideal source, or None for its own sink at SEL. Every latch has its own clock followers and tail
    bias, so that a verdict does not depend on how many latches share the run. The DC solution is
    transparent, with D at the stored value from rest and at the opposite value for the stressed write.
    The columns of the waveform file are each latch's Q - Q_N, then each sink's current."""
    vdd = conditions["vdd"]
    clock = clock_points(vdd, write)
    lines = [f"* {LATCH} hold {write}, {title}", f".include {conditions['header']}",
             f".include {conditions['netlist']}", f"vcc vcc 0 {vdd:.4f}", f"vclk clk_l1 0 {pwl(clock)}",
             f"vclkn clk_n_l1 0 {pwl(complement(clock, vdd))}"]
    sinks = [index for index, (_, current) in enumerate(probes) if current is None]
    if sinks:
        lines += drive.sink_sources(SEL, conditions["vdd_cmos"])
    start = {}
    for index, (stored, current) in enumerate(probes):
        if stored not in STORED:
            raise BenchError(f"a latch stores 0 or 1, not {stored!r}")

        # drive the clock at level 2 and bias the tail
        lines += [*drive.followers(index), f"xbias{index} vbr{index} vcas{index} vcc 0 {BIAS}"]
        start |= {f"clk{index}": drive.level(1, vdd) - drive.VBE, f"clk{index}_n": drive.level(0, vdd) - drive.VBE,
                  f"vbr{index}": drive.VBR}

        # add the latch and its current
        data = data_points(vdd, stored, write)
        lines += [f"vd{index} d{index} 0 {pwl(data)}", f"vdn{index} d{index}_n 0 {pwl(complement(data, vdd))}",
                  f"xhlo{index} d{index} d{index}_n clk{index} clk{index}_n q{index} q{index}_n vbr{index} il{index} "
                  f"vcc 0 {LATCH}"]
        if current is None:
            lines += [f"vil{index} il{index} sink{index} 0",
                      f"xsink{index} sink{index} sel3 sel2 sel1 sel0 vbr{index} 0 {SINK}"]
            start[f"xsink{index}.e"] = drive.VBR - drive.VBE
        elif 0 < current < 10e-3:
            lines.append(f"iil{index} il{index} 0 dc {current:.6g}")
        else:
            raise BenchError(f"latch current of {current * 1e3:.4g} mA")

    saves = [f"v(q{index}) v(q{index}_n)" for index in range(len(probes))] + [f"vil{index}#branch" for index in sinks]
    columns = [f"diff{index}" for index in range(len(probes))] + [f"sink{index}" for index in sinks]
    lines += [*drive.nodeset(start), f".option {OPTIONS}", ".control", "save " + " ".join(saves),
              f"tran 1p {window(write)[1] + SETTLE:.6g} 0 {MAX_STEP:.4g}",
              *(f"let diff{index} = v(q{index}) - v(q{index}_n)" for index in range(len(probes))),
              *(f"let sink{index} = vil{index}#branch" for index in sinks),
              f"wrdata {title}.txt {' '.join(columns)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", columns


# waveforms

def read_waves(path, count, until):
    """Time and count columns that wrdata wrote, with a time column before each, reaching until."""
    try:
        wave = divider.read_waveform(path, until, count)
    except BenchError as error:
        if "short of" in str(error):
            raise BenchError(f"{error}, so ngspice ended early") from None
        raise
    return wave.times, [wave.values, *wave.others]


def inside(times, start, stop):
    """Check that samples cover [start, stop]."""
    if not times or times[0] > start:
        raise BenchError(f"the waveform starts after the window at {start * 1e9:.4f} ns")
    if times[-1] < stop * (1 - 1e-9):
        raise BenchError(f"the waveform stops at {times[-1] * 1e9:.4f} ns, short of the window end "
                         f"at {stop * 1e9:.4f} ns")


def sample(times, values, moment):
    """A waveform at one moment, linear between its samples."""
    index = next((index for index, when in enumerate(times) if when >= moment), len(times) - 1)
    if index == 0 or times[index] <= moment:
        return values[index]
    t1, t2 = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (moment - t1) / (t2 - t1)


def held_margin(times, diffs, stored, start, stop):
    """Smallest Q - Q_N over [start, stop] in the direction of the stored value."""
    if stored not in STORED:
        raise BenchError(f"a latch stores 0 or 1, not {stored!r}")
    inside(times, start, stop)
    sign = 1 if stored else -1
    values = [sample(times, diffs, start), sample(times, diffs, stop)]
    values += [value for when, value in zip(times, diffs) if start < when < stop]
    return min(sign * value for value in values)


def window_mean(times, values, start, stop):
    """Time average over [start, stop], by trapezoids."""
    inside(times, start, stop)
    points = [(start, sample(times, values, start))]
    points += [(when, value) for when, value in zip(times, values) if start < when < stop]
    points.append((stop, sample(times, values, stop)))
    area = sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(points, points[1:]))
    return area / (stop - start)


def holds(margin, temp):
    """A state is held when Q - Q_N kept the stored sign and at least 2 VT at the run's temperature."""
    return margin >= 2 * elements.thermal_voltage(temp)


def verdict(margin, temp):
    return f"{'holds' if holds(margin, temp) else 'lost'} ({margin * 1e3:+.1f} mV)"


# runs and bisection

class Runner:
    """Hold decks of one write in ngspice, counted against a limit, with the seconds that they took."""

    def __init__(self, conditions, write, limit=RUN_LIMIT):
        self.conditions, self.write, self.limit = conditions, known(write), limit
        self.runs, self.seconds = 0, 0.0

    def __call__(self, probes, title):
        """Margin of each probe, and each sink's mean current over the window."""
        if self.runs >= self.limit:
            raise BenchError(f"the hold test needs more than {self.limit} ngspice runs for the {self.write} write")
        self.runs += 1
        title = f"{title}_{self.write}"
        text, columns = deck(self.conditions, probes, title, self.write)
        began = time.monotonic()
        spice.run(text, self.conditions["dir"], title)
        self.seconds += time.monotonic() - began
        start, stop = window(self.write)
        times, waves = read_waves(Path(self.conditions["dir"]) / f"{title}.txt", len(columns), stop)
        margins = []
        for (stored, current), diffs in zip(probes, waves):
            self.check_write(times, diffs, stored, current, title)
            margins.append(held_margin(times, diffs, stored, start, stop))
        return margins, [window_mean(times, wave, start, stop) for wave in waves[len(probes):]]

    def check_write(self, times, diffs, stored, current, title):
        """From rest the latch must read the stored value before the clock falls, and for the stressed
        write it must not hold the stored value before its read phase."""
        temp, sign = self.conditions["temp"], 1 if stored else -1
        source = "its sink" if current is None else f"{current * 1e3:.4f} mA"
        if self.write == "rest":
            if not holds(sign * sample(times, diffs, LATCH_AT), temp):
                raise BenchError(f"{title}: the latch on {source} did not read {stored} before the clock fell")
        elif holds(sign * sample(times, diffs, write_time()), temp):
            raise BenchError(f"{title}: the latch on {source} already held {stored} before it was written")


def bisect(probe, low, high, temp, steps=STEPS, stored_values=STORED):
    """Lowest latch current in A seen to hold each stored value, bisected on a log scale between the
    two ends, given in either order. probe takes (stored, current) pairs and a title and gives their
    margins."""
    low, high = sorted((low, high))
    if low <= 0:
        raise BenchError(f"bisection bracket from {low * 1e3:.4g} mA")
    ends = [(stored, current) for stored in stored_values for current in (low, high)]
    for (stored, current), margin in zip(ends, probe(ends, "hold_ends")):
        print(f"  end {current * 1e3:.4f} mA, stored {stored}: {verdict(margin, temp)}")
        if current == low and holds(margin, temp):
            raise BenchError(f"the lower end {low * 1e3:.4f} mA holds the stored {stored}, so the edge lies "
                             f"below the bracket")
        if current == high and not holds(margin, temp):
            raise BenchError(f"the upper end {high * 1e3:.4f} mA does not hold the stored {stored}, so the "
                             f"bracket has no edge")

    brackets = {stored: [low, high] for stored in stored_values}
    for step in range(steps):
        middles = [(stored, math.sqrt(below * above)) for stored, (below, above) in brackets.items()]
        for (stored, current), margin in zip(middles, probe(middles, f"hold_step{step}")):
            print(f"  step {step}, stored {stored}: {current * 1e3:.4f} mA {verdict(margin, temp)}")
            brackets[stored][1 if holds(margin, temp) else 0] = current

    for stored, (below, above) in brackets.items():
        if above / below - 1 > RESOLUTION:
            raise BenchError(f"stored {stored}: {steps} steps leave {below * 1e3:.4f} to {above * 1e3:.4f} mA, "
                             f"wider than {RESOLUTION:.0%}")
    return {stored: above for stored, (_, above) in brackets.items()}


def worse(edges):
    """The stored value with the higher edge, and that edge."""
    if not edges:
        raise BenchError("no hold edge")
    return max(edges.items(), key=lambda item: item[1])


def bracket(hand):
    return BOTTOM_OVER_BOUND * hand["bound"], TOP_MA * 1e-3


def edge_figures(edge, hand, prefix=""):
    return {f"{prefix}edge_ma": edge * 1e3, f"{prefix}edge_over_bound": edge / hand["bound"],
            f"{prefix}edge_over_degenerated": edge / hand["degenerated"],
            f"{prefix}edge_over_margin_estimate": edge / hand["margin"]}


def bisect_write(runner, hand, temp):
    """The worse edge of the two stored values after one write, and the runs that its bisection took."""
    low, high = bracket(hand)
    print(f"  {runner.write} write: bracket {low * 1e3:.4f} to {high * 1e3:.4f} mA, {STEPS} steps", flush=True)
    before = runner.runs
    edges = bisect(lambda probes, title: runner(probes, title)[0], low, high, temp)
    stored, edge = worse(edges)
    runs = runner.runs - before
    print(f"  {runner.write} write: edges {edges[0] * 1e3:.4f} mA (stored 0) and {edges[1] * 1e3:.4f} mA "
          f"(stored 1), stored {stored} the worse, in {runs} runs")
    return edge, runs


# hold bench

def main():
    began = time.monotonic()
    try:
        conditions = spice.environment()
        temp = conditions["temp"]
        study = study_mode()

        # measure RL and RE
        latch = spice.subcircuit(spice.read_netlist(conditions["netlist"]), LATCH)
        loads = [elements.resistor(latch, "VCC", output) for output in ("Q", "Q_N")]
        ohms = elements.resistances(conditions, loads, conditions["dir"])
        re_ohm = model_re(conditions["header"], temp)
        names = [f"{kind}{index}" for index in range(len(RE_CURRENTS_MA)) for kind in ("vce", "ie")]
        second_ohm = open_collector_re(spice.values(spice.run(open_collector_deck(conditions), conditions["dir"],
                                                              "open_collector"), names))
        hand = hand_figures(temp, ohms, re_ohm)
        print(f"  RL {ohms[0]:.2f} and {ohms[1]:.2f} ohm, RE {re_ohm:.2f} ohm from the model and {second_ohm:.2f} ohm "
              f"open-collector at {temp:g} C")
        print(f"  VT / RL = {hand['bound'] * 1e3:.4f} mA, 2 VT / (RL - RE) = {hand['degenerated'] * 1e3:.4f} mA, "
              f"2 VT / (RL tanh(1 - RE / RL)) = {hand['margin'] * 1e3:.4f} mA, "
              f"margin 2 VT = {2e3 * elements.thermal_voltage(temp):.2f} mV")

        # bisect from rest
        rest = Runner(conditions, "rest")
        edge, rest_runs = bisect_write(rest, hand, temp)

        # hold on the code-6 sinks after the stressed write
        stressed = Runner(conditions, "stressed")
        margins, sinks = stressed([(value, None) for value in STORED], "hold_nominal")
        for value, margin, current in zip(STORED, margins, sinks):
            print(f"  SEL {SEL} sink at {current * 1e3:.4f} mA, stored {value}: {verdict(margin, temp)}")

        # bisect after the stressed write, for the study only
        stressed_edge = None
        if study:
            stressed_edge, stressed_runs = bisect_write(stressed, hand, temp)
        else:
            print(f"  stressed-write bisection left to make study ({STUDY_VARIABLE} unset)")
    except BenchError as error:
        return spice.fail(error)

    for runner in (rest, stressed):
        plural = "s" * (runner.runs != 1)
        print(f"  transients, {runner.write} write: {runner.runs} run{plural} in {runner.seconds:.1f} s")
    print(f"  hold bench: {time.monotonic() - began:.1f} s")
    spice.figure("nominal_holds", int(all(holds(margin, temp) for margin in margins)))
    for current in sinks:
        spice.figure("sink_ma", current * 1e3)
    spice.figure("bound_ma", hand["bound"] * 1e3)
    spice.figure("degenerated_ma", hand["degenerated"] * 1e3)
    spice.figure("margin_estimate_ma", hand["margin"] * 1e3)
    for name, value in edge_figures(edge, hand).items():
        spice.figure(name, value)
    spice.figure("edge_estimate_hand_ratio", hand["margin"] * 1e3 / margin_hand_ma(temp))
    spice.figure("re_ohm", re_ohm)
    spice.figure("re_second_ratio", re_ohm / second_ohm)
    spice.figure("bisection_runs", rest_runs)
    if stressed_edge is not None:
        for name, value in edge_figures(stressed_edge, hand, "stressed_").items():
            spice.figure(name, value)
        spice.figure("stressed_bisection_runs", stressed_runs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
