# Divider under a sine clock, and its output edges

import math
import re
from dataclasses import dataclass
from pathlib import Path

from benches import drive, spice
from benches.spice import BenchError

STATIC, HLO, BIAS = "ph_divider_static", "ph_divider_hlo", "ph_ecl_tail_bias"
# code 6, the HLO divider's default latch current
HLO_SEL = "1000"
# the master's and the slave's sink and latch in ph_divider_hlo, and the drop of the latches' dummy bases
# under VCC
HLO_SINKS = ("xsinkm", "xsinks")
HLO_LATCHES = ("xmaster", "xslave")
DUMMY_BASE_DROP = 0.11
SWING_PP = 0.4
# VREF is the level-2 common mode, one VBE and half a swing below VCC
VREF_DROP = 1.05
SETTLE_CYCLES = 16
COUNT_CYCLES = 64
HYSTERESIS = 0.05
EXPECTED = COUNT_CYCLES // 2
# stand-in for the next block's clock-buffer input on each output
LOAD_FF = 10
STEPS_PER_CYCLE = 100
MAX_STEP_PS = 2.0
# A 1 Tohm shunt on every node lets the operating point of the clock buffer converge at the slow corner,
# where a cascode node is left floating with its stage switched.
OPTIONS = "rshunt=1e12 klu method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16"
COLUMNS = {"out": "v(y) - v(y_n)", "y": "v(y)", "clock_in": "v(a) - v(vref)", "supply": "vdiv#branch"}


@dataclass
class Waveform:
    times: list
    values: list
    others: tuple = ()


def rate_of_figure(figure):
    """Input rate in Hz of a figure named as static_80g or hlo_1g."""
    match = re.fullmatch(r"[a-z]+_(\d+(?:p\d+)?)g", figure)
    if not match:
        raise BenchError(f"figure {figure!r} does not name a rate in GHz (static_80g)")
    return float(match[1].replace("p", ".")) * 1e9


def supplies(conditions, title):
    """Title, models and netlist, VCC, the tail bias on VBR and VCAS, and VREF at the level-2 common mode."""
    vdd = conditions["vdd"]
    return [f"* {title} at {vdd} V and {conditions['temp']} C", f".include {conditions['header']}",
            f".include {conditions['netlist']}", f"vcc vcc 0 {vdd:.4f}", f"xbias vbr vcas vcc 0 {BIAS}",
            f"vref vref 0 {vdd - VREF_DROP:.4f}"]


def instance(conditions, cell, sel=None, supply="vcc_div"):
    """The divider's instance line, its VCC on the ammeter's node, and for the HLO divider its SEL
    lines at the CMOS supply, at the code that sel names (code 6 if none)."""
    ports = dict(drive.PORTS[STATIC])
    lines = []
    if cell == HLO:
        ports = drive.PORTS[HLO] | {"Y": "y", "Y_N": "y_n"}
        # The operating point at the slow corner failed without a start on the sinks' emitters, and at
        # code 4 there without one on the latches' dummy bases.
        start = {f"xdiv.{sink}_e": drive.VBR - drive.VBE for sink in HLO_SINKS}
        start |= {f"xdiv.{latch}_mid": round(conditions["vdd"] - DUMMY_BASE_DROP, 4) for latch in HLO_LATCHES}
        lines = [*drive.sink_sources(sel or HLO_SEL, conditions["vdd_cmos"]), *drive.nodeset(start)]
    elif sel is not None:
        raise BenchError(f"{cell} has no SEL lines")
    ports["VCC"] = supply
    return [*lines, f"xdiv {' '.join(ports.values())} {cell}"]


def deck(conditions, rate, name, cycles=SETTLE_CYCLES + COUNT_CYCLES, cell=STATIC, measures=(), columns=("out",),
         before=(), saves=(), sel=None):
    """The divider on its tail bias, a sine of 400 mV peak to peak at A against VREF, both outputs
    loaded, and the columns (out = Y - Y_N, y, clock_in = A - VREF, supply = the divider's VCC current)
    written to NAME.txt. Lines in before run ahead of the transient, measures after it."""
    unknown = set(columns) - set(COLUMNS)
    if unknown:
        raise BenchError(f"no waveform column {', '.join(sorted(unknown))}")
    if rate <= 0:
        raise BenchError(f"input rate {rate} Hz")
    vdd = conditions["vdd"]
    vref = vdd - VREF_DROP
    period = 1 / rate
    step = min(period / STEPS_PER_CYCLE, MAX_STEP_PS * 1e-12)
    lines = [
        *supplies(conditions, f"{cell} at {rate / 1e9:g} GHz"),
        # start at the sine's peak, with the master transparent
        f"va a 0 dc {vref + SWING_PP / 2:.4f} sin({vref:.4f} {SWING_PP / 2:.4f} {rate:.6g} 0 0 90)",
        f"vdiv vcc vcc_div 0",
        *instance(conditions, cell, sel),
        f"cy y 0 {LOAD_FF}f",
        f"cyn y_n 0 {LOAD_FF}f",
        f".option {OPTIONS}",
        ".control",
        f"save v(y) v(y_n) v(a) v(vref) vdiv#branch{''.join(' ' + save for save in saves)}",
        *before,
        f"tran {step:.4g} {cycles * period:.10g} 0 {step:.4g}",
        *(f"let {column} = {COLUMNS[column]}" for column in columns),
        *measures,
        f"wrdata {name}.txt {' '.join(columns)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_waveform(path, until, count=1):
    """Time and the first column that ngspice's wrdata wrote, the other columns in others, which must
    all reach the time until. wrdata writes a time column before each vector's column."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no waveform at {path}")
    times, columns = [], [[] for _ in range(count)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != 2 * count:
                raise ValueError
            time = float(words[0])
            row = [float(words[2 * index + 1]) for index in range(count)]
        except ValueError:
            raise BenchError(f"{path}:{number}: unparsable line {line.strip()!r}") from None
        if not all(map(math.isfinite, [time, *row])):
            raise BenchError(f"{path}:{number}: {line.strip()!r} is not finite")
        if times and time < times[-1]:
            raise BenchError(f"{path}:{number}: time runs back from {times[-1]:g} to {time:g} s")
        times.append(time)
        for column, value in zip(columns, row):
            column.append(value)
    if not times:
        raise BenchError(f"{path} is empty")
    if times[-1] < until * (1 - 1e-6):
        raise BenchError(f"{path} stops at {times[-1] * 1e9:.4f} ns, short of {until * 1e9:.4f} ns")
    return Waveform(times, columns[0], tuple(columns[1:]))


def crossing(times, values, index, level):
    """Time at which the segment ending at index crosses level, by linear interpolation."""
    t1, t2, v1, v2 = times[index - 1], times[index], values[index - 1], values[index]
    return t1 + (level - v1) * (t2 - t1) / (v2 - v1)


def rising_edges(wave, start, stop, hysteresis=HYSTERESIS):
    """Rising edges whose crossing of +hysteresis lies in [start, stop), each counted only after the
    waveform was last below -hysteresis."""
    if stop <= start:
        raise BenchError(f"empty window from {start:g} to {stop:g} s")
    times, values = wave.times, wave.values
    armed = values[0] < -hysteresis
    edges = []
    for index in range(1, len(times)):
        if values[index] < -hysteresis:
            armed = True
        elif armed and values[index] >= hysteresis and values[index - 1] < hysteresis:
            when = crossing(times, values, index, hysteresis)
            armed = False
            if start <= when < stop:
                edges.append(when)
    return edges


def peaks(wave, start, stop):
    """Highest and lowest value of the waveform inside the window."""
    inside = [value for time, value in zip(wave.times, wave.values) if start <= time <= stop]
    if not inside:
        raise BenchError(f"no sample between {start:g} and {stop:g} s")
    return max(inside), min(inside)


def count(conditions, rate, name, measures=(), cell=STATIC, may_fail=(), sel=None):
    """Rising output edges over the counting window at one input rate, the waveform, and what ngspice printed."""
    period = 1 / rate
    start, stop = SETTLE_CYCLES * period, (SETTLE_CYCLES + COUNT_CYCLES) * period
    output = spice.run(deck(conditions, rate, name, measures=measures, cell=cell, sel=sel), conditions["dir"], name, may_fail)
    wave = read_waveform(Path(conditions["dir"]) / f"{name}.txt", stop)
    return len(rising_edges(wave, start, stop)), wave, output


def log_grid(low, high, points):
    """Rates from low to high, evenly spaced on a log scale."""
    if not 0 < low < high or points < 2:
        raise BenchError(f"a grid needs 0 < low < high and two points, not {low:g}, {high:g}, {points}")
    ratio = math.log(high / low) / (points - 1)
    return [low * math.exp(ratio * index) for index in range(points)]
