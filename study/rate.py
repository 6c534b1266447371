# Rate sweep of a divider

import argparse
import json
import math
import os
import re
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from benches import current, divider, elements, spice
from benches.spice import BenchError

ROOT = Path(__file__).resolve().parents[1]
GRID_GHZ = (0.125, 128.0)
GRID_POINTS = 11
TOLERANCE = 0.01
# swing, supply current and delay are read at this rate, where every corner divides with clean edges
REFERENCE_RATE = 10e9
COLUMNS = ("out", "y", "clock_in", "supply")
SLAVE_TAIL = "xslave_xqt"
CLOCK_NETS = ("clk", "clk_n")
CLOCK_FILE = "reference_clock.txt"
# Magic names the clock buffer's nets after its instance XBUF
BUFFER_PREFIX = "xbuf_"
IDEAL_OHM = 10
# the ideal clock's bracket runs from the buffered highest rate to this multiple of it
IDEAL_SPAN = 2.0
IDEAL_NETLIST = "cells_ideal_clock.spice"
TITLE = "Static divider rates"


@dataclass
class Point:
    rate: float
    edges: int = None
    reason: str = ""
    smallest_peak: float = None

    @property
    def passes(self):
        return self.edges == divider.EXPECTED


@dataclass
class Boundary:
    rate: float
    beyond_grid: bool = False
    passing: float = None
    failing: float = None


@dataclass
class Sweep:
    grid: list
    points: list = field(default_factory=list)
    lowest: Boundary = None
    highest: Boundary = None
    holes: list = field(default_factory=list)


def bisection_steps(first, second, tolerance=TOLERANCE):
    """Steps that bring a bracket of these two rates to within tolerance of each other, on a log scale."""
    low, high = sorted((first, second))
    if low <= 0 or high == low:
        raise BenchError(f"no bracket between {first:g} and {second:g} Hz")
    return max(0, math.ceil(math.log2(math.log(high / low) / math.log(1 + tolerance))))


def bisect(evaluate, passing, failing, steps):
    """Narrow a bracket of a passing and a failing rate, in either order, by a fixed count of
    geometric halvings; returns the last passing and first failing rate and every point run."""
    if passing <= 0 or failing <= 0 or passing == failing:
        raise BenchError(f"no bracket between {passing:g} and {failing:g} Hz")
    run = []
    for _ in range(steps):
        middle = math.sqrt(passing * failing)
        point = evaluate(middle)
        run.append(point)
        if point.passes:
            passing = middle
        else:
            failing = middle
    return passing, failing, run


def boundaries(points):
    """Indices of the lowest and highest passing grid points, and the failing grid points between them."""
    passing = [index for index, point in enumerate(points) if point.passes]
    if not passing:
        return None, None, []
    low, high = passing[0], passing[-1]
    holes = [points[index].rate for index in range(low, high + 1) if not points[index].passes]
    return low, high, holes


def sweep(evaluate, grid, tolerance=TOLERANCE, jobs=1):
    """The grid, then each boundary bisected to tolerance. A boundary at the grid's end is reported
    as beyond it, at that end."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        points = list(pool.map(evaluate, grid))
    result = Sweep(grid, points)
    low, high, result.holes = boundaries(points)
    if low is None:
        return result

    def edge(index, neighbour):
        if neighbour < 0 or neighbour >= len(grid):
            return lambda: (Boundary(grid[index], beyond_grid=True), [])

        def run():
            steps = bisection_steps(grid[index], grid[neighbour], tolerance)
            passing, failing, run_points = bisect(evaluate, grid[index], grid[neighbour], steps)
            return Boundary(passing, passing=passing, failing=failing), run_points
        return run

    with ThreadPoolExecutor(max_workers=min(jobs, 2)) as pool:
        lowest = pool.submit(edge(low, low - 1))
        highest = pool.submit(edge(high, high + 1))
        (result.lowest, extra_low), (result.highest, extra_high) = lowest.result(), highest.result()
    result.points += extra_low + extra_high
    result.points.sort(key=lambda point: point.rate)
    return result


def weighted_median(samples):
    """Median of (value, weight) pairs."""
    ordered = sorted(samples)
    total = sum(weight for _, weight in ordered)
    if total <= 0:
        raise BenchError("no time to take a median over")
    passed = 0.0
    for value, weight in ordered:
        passed += weight
        if passed >= total / 2:
            return value


def settled_levels(times, values, start, stop):
    """High and low levels of a two-level waveform inside the window: the time-weighted median of the
    samples above and below its middle, which leaves out the overshoot at each edge."""
    inside = [index for index, time in enumerate(times) if start <= time <= stop]
    if len(inside) < 3:
        raise BenchError(f"fewer than three samples between {start:g} and {stop:g} s")
    middle = (max(values[index] for index in inside) + min(values[index] for index in inside)) / 2
    upper, lower = [], []
    for a, b in zip(inside, inside[1:]):
        value, weight = (values[a] + values[b]) / 2, times[b] - times[a]
        (upper if value > middle else lower).append((value, weight))
    if not upper or not lower:
        raise BenchError("the waveform does not move")
    return weighted_median(upper), weighted_median(lower)


def smallest_peak(wave, start, stop):
    """Smallest absolute peak of the output between its zero crossings inside the window."""
    peaks, current = [], None
    for time, value in zip(wave.times, wave.values):
        if time < start or time > stop:
            continue
        if current is not None and (value > 0) != (current > 0):
            peaks.append(abs(current))
            current = value
        elif current is None or abs(value) > abs(current):
            current = value
    if len(peaks) < 2:
        raise BenchError("the output crosses zero fewer than twice in the window")
    # the first and last half-cycles are cut by the window
    return min(peaks[1:])


def delays(wave, start, stop):
    """Times from each falling crossing of A through VREF to the next zero crossing of the output."""
    clock = wave.others[1]
    found = []
    times, out = wave.times, wave.values
    for index in range(1, len(times)):
        if not start <= times[index] <= stop or not clock[index - 1] > 0 >= clock[index]:
            continue
        edge = divider.crossing(times, clock, index, 0.0)
        for later in range(index, len(times)):
            if (out[later - 1] > 0) != (out[later] > 0):
                found.append(divider.crossing(times, out, later, 0.0) - edge)
                break
    if not found:
        raise BenchError("no falling clock edge is followed by an output crossing")
    return found


def swap_subcircuit(cells_text, replacement_text, name):
    """The netlist with the subcircuit name taken from replacement_text in place of its own."""
    pattern = re.compile(rf"(?ims)^\.subckt\s+{re.escape(name)}\b.*?^\.ends\b[^\n]*\n?")
    found, new = pattern.findall(cells_text), pattern.findall(replacement_text)
    if len(found) != 1 or len(new) != 1:
        raise BenchError(f"{name} is defined {len(found)} times in the netlist and {len(new)} times in its replacement, not once each")
    return pattern.sub(lambda _: new[0] if new[0].endswith("\n") else new[0] + "\n", cells_text)


def conditions_from(sim, corner, replacement=None, cell=divider.STATIC):
    """Header, netlist, supply and temperature of a signoff sim run of the edges bench at a corner. With a
    replacement netlist, its subcircuit of the cell stands in for signoff's, in a copy beside the run."""
    folder = Path(sim) / "spec/edges" / corner
    header, netlist = folder / "header.spice", folder / "cells.spice"
    for path in (header, netlist, Path(sim) / "spice/.spiceinit"):
        if not path.is_file():
            raise BenchError(f"no {path.name} at {path.parent}: run signoff sim with --out {sim} first")
    text = header.read_text()
    vdd = re.search(r"(?m)^\.param vdd=(\S+)", text)
    temp = re.search(r"(?m)^\.temp (\S+)", text)
    vdd_cmos = re.search(r"(?m)^\.param vdd_cmos=(\S+)", text)
    if not vdd or not temp or not vdd_cmos:
        raise BenchError(f"{header} names no supply, CMOS supply or temperature")
    if replacement is not None:
        replacement = Path(replacement)
        if not replacement.is_file():
            raise BenchError(f"no netlist at {replacement}")
        swapped = folder / f"cells_{replacement.stem}.spice"
        swapped.write_text(swap_subcircuit(netlist.read_text(), replacement.read_text(), cell))
        netlist = swapped
    return {"header": str(header.resolve()), "netlist": str(netlist.resolve()), "vdd": float(vdd[1]),
            "temp": float(temp[1]), "vdd_cmos": float(vdd_cmos[1]), "corner": corner}


def point_name(rate):
    return f"rate_{rate / 1e9:.6g}g".replace(".", "p")


def evaluator(conditions, folder, cell=divider.STATIC, sel=None):
    """A function that runs the edge count at one rate in a folder of its own."""
    def evaluate(rate):
        name = point_name(rate)
        point_conditions = conditions | {"dir": str(Path(folder) / name)}
        period = 1 / rate
        start, stop = divider.SETTLE_CYCLES * period, (divider.SETTLE_CYCLES + divider.COUNT_CYCLES) * period
        try:
            edges, wave, _ = divider.count(point_conditions, rate, name, cell=cell, sel=sel)
        except BenchError as error:
            print(f"  {conditions['corner']} {rate / 1e9:.4g} GHz: failed, {error}", flush=True)
            return Point(rate, reason=str(error))
        try:
            peak = smallest_peak(wave, start, stop)
        except BenchError:
            peak = 0.0
        print(f"  {conditions['corner']} {rate / 1e9:.4g} GHz: {edges} edges, smallest peak {peak * 1e3:.1f} mV", flush=True)
        return Point(rate, edges, smallest_peak=peak)
    return evaluate


def clock_levels(path, start, stop):
    """Settled high and low levels of clk and clk_n in the reference run's clock file."""
    wave = divider.read_waveform(path, stop, count=len(CLOCK_NETS))
    return {net: settled_levels(wave.times, column, start, stop)
            for net, column in zip(CLOCK_NETS, (wave.values, *wave.others))}


def logical_lines(text):
    """Lines of a netlist, each with the continuation lines (+) that follow it."""
    groups = []
    for line in text.splitlines(keepends=True):
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def device(group):
    """The X device on a logical line, None for any other line."""
    words = " ".join(line.strip().lstrip("+") for line in group).split()
    if not words or not words[0].lower().startswith("x"):
        return None
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) < 2:
        raise BenchError(f"device line without nodes: {' '.join(words)}")
    return spice.Device(words[0], nodes[:-1], nodes[-1], {})


def ideal_clock_netlist(text, cell, rate, levels):
    """The netlist with the clock buffer's two output followers and their pull-downs taken out of the cell,
    and clk and clk_n driven through IDEAL_OHM by sines in antiphase between the given (high, low) levels."""
    pattern = re.compile(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b.*?^\.ends\b[^\n]*\n?")
    blocks = pattern.findall(text)
    if len(blocks) != 1:
        raise BenchError(f"{cell} is defined {len(blocks)} times in the netlist, not once")
    groups = logical_lines(blocks[0])
    devices = [device(group) for group in groups]

    # find the followers by their nodes
    followers = {}
    for index, found in enumerate(devices):
        if (found and found.model.lower().startswith("npn13g2") and len(found.nodes) >= 3
                and spice.net(found.nodes[0]).lower() == "vcc"
                and spice.net(found.nodes[1]).lower().startswith(BUFFER_PREFIX)
                and spice.net(found.nodes[2]).lower() in CLOCK_NETS):
            followers[index] = found
    emitters = sorted(spice.net(found.nodes[2]).lower() for found in followers.values())
    if emitters != sorted(CLOCK_NETS):
        names = ", ".join(f"{found.name} onto {found.nodes[2]}" for found in followers.values()) or "none"
        raise BenchError(f"{cell}: the clock buffer has {len(followers)} followers from VCC onto clk and clk_n "
                         f"({names}), not one onto each")

    # find each clock net's pull-down to VEE
    pulldowns = {}
    for index, found in enumerate(devices):
        if found and found.model.lower() == "rppd":
            ends = [spice.net(node).lower() for node in found.nodes[:2]]
            clock = [end for end in ends if end in CLOCK_NETS]
            if clock and "vee" in ends:
                pulldowns[index] = clock[0]
    for net in CLOCK_NETS:
        count = list(pulldowns.values()).count(net)
        if count != 1:
            raise BenchError(f"{cell}: {count} rppd pull-downs from {net} to VEE, not one")

    # Take the pull-downs out with the followers. Left in, they would draw their current through IDEAL_OHM
    # and pull the clock nets below the levels that the sines are set to.
    kept = [line for index, group in enumerate(groups) if index not in followers and index not in pulldowns
            for line in group]
    if not kept[-2].endswith("\n"):
        kept[-2] += "\n"

    # drive each clock net where its follower's emitter was, clk in phase with A, which starts at its peak
    emitters = {spice.net(found.nodes[2]).lower(): found.nodes[2] for found in followers.values()}
    sources = ["* ideal clock in place of the clock buffer's followers\n"]
    for net, phase in zip(CLOCK_NETS, (90, 270)):
        high, low = levels[net]
        mean, amplitude = (high + low) / 2, (high - low) / 2
        initial = mean + amplitude * math.sin(math.radians(phase))
        sources += [f"v{net}_ideal {net}_ideal 0 dc {initial:.5f} sin({mean:.5f} {amplitude:.5f} {rate:.6g} 0 0 {phase})\n",
                    f"r{net}_ideal {net}_ideal {emitters[net]} {IDEAL_OHM}\n"]
    changed = "".join(kept[:-1] + sources + kept[-1:])
    return pattern.sub(lambda _: changed, text)


def ideal_bracket(evaluate, buffered, tolerance=TOLERANCE, span=IDEAL_SPAN):
    """The highest rate under the ideal clock, bisected from the buffered highest rate, which must pass, up to
    span times it; returns the boundary and every point run."""
    first = evaluate(buffered)
    if not first.passes:
        result = first.reason or f"{first.edges} edges"
        raise BenchError(f"the ideal clock fails at the buffered highest rate, {buffered / 1e9:.4g} GHz: {result}")
    top = evaluate(buffered * span)
    if top.passes:
        return Boundary(top.rate, beyond_grid=True), [first, top]
    passing, failing, run = bisect(evaluate, buffered, top.rate, bisection_steps(buffered, top.rate, tolerance))
    return Boundary(passing, passing=passing, failing=failing), [first, top, *run]


def ideal_evaluator(conditions, folder, cell, sel, text, levels):
    """A function that runs the edge count at one rate on a copy of the netlist with the ideal clock."""
    def evaluate(rate):
        point_folder = Path(folder) / point_name(rate)
        point_folder.mkdir(parents=True, exist_ok=True)
        netlist = point_folder / IDEAL_NETLIST
        netlist.write_text(ideal_clock_netlist(text, cell, rate, levels))
        return evaluator(conditions | {"netlist": str(netlist.resolve())}, folder, cell, sel)(rate)
    return evaluate


def ideal_clock(args, corner, sweeps):
    """The ideal clock's highest rate at one corner, from the buffered sweep and its reference run."""
    entry = sweeps.get(corner)
    if entry is None:
        raise BenchError(f"the buffered sweep has no {corner}")
    if (entry.get("cell"), entry.get("sel")) != (args.cell, args.sel):
        raise BenchError(f"the buffered sweep at {corner} is of {entry.get('cell')} at SEL {entry.get('sel')}, "
                         f"not {args.cell} at SEL {args.sel}")
    conditions = conditions_from(args.sim, corner, args.netlist, args.cell)
    if entry.get("netlist") != conditions["netlist"]:
        raise BenchError(f"the buffered sweep at {corner} ran on {entry.get('netlist')}, not {conditions['netlist']}")
    sweep = entry.get("sweep")
    if not isinstance(sweep, dict) or "highest" not in sweep:
        raise BenchError(f"the buffered sweep has no highest rate at {corner}")
    highest = sweep["highest"]

    # A divider that divides at no rate on the buffered clock has no bracket to start from.
    if highest is None:
        print(f"  {corner}: the buffered sweep divides at no rate, so the ideal clock is not run", flush=True)
        return {"highest": None, "buffered": None, "points": [], "runs": 0, "cell": args.cell, "sel": args.sel,
                "netlist": conditions["netlist"]}

    # read the buffered clock's levels at the reference rate
    period = 1 / REFERENCE_RATE
    window = divider.SETTLE_CYCLES * period, (divider.SETTLE_CYCLES + divider.COUNT_CYCLES) * period
    folder = Path(args.work) / corner
    levels = clock_levels(folder / "reference" / CLOCK_FILE, *window)
    described = ", ".join(f"{net} {high:.3f} to {low:.3f} V" for net, (high, low) in levels.items())
    print(f"ideal clock at {corner}: {described}, from {highest['rate'] / 1e9:.4g} GHz", flush=True)

    text = Path(conditions["netlist"]).read_text()
    evaluate = ideal_evaluator(conditions, folder / "ideal_clock", args.cell, args.sel, text, levels)
    boundary, points = ideal_bracket(evaluate, highest["rate"])
    found = describe(boundary, "highest", end="the bracket's end")
    print(f"  {corner}: highest with the ideal clock {found}, {len(points)} ngspice runs", flush=True)
    return {"highest": asdict(boundary), "buffered": highest["rate"], "points": [asdict(point) for point in points],
            "runs": len(points), "levels": {net: {"high": high, "low": low} for net, (high, low) in levels.items()},
            "cell": args.cell, "sel": args.sel, "netlist": conditions["netlist"]}


def ideal_sweeps(args, made_at, command):
    """The ideal clock's highest rate at every corner, written beside the buffered sweep's JSON."""
    path = Path(args.work) / f"{args.name}.json"
    sweeps = load_runs(path, "buffered sweep", "run the sweep without --ideal-clock first")
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, len(args.corners)))) as pool:
        found = dict(zip(args.corners, pool.map(lambda corner: ideal_clock(args, corner, sweeps), args.corners)))
    out = path.with_name(f"{args.name}_ideal.json")
    out.write_text(json.dumps({corner: entry | {"commit": made_at, "command": command}
                               for corner, entry in found.items()}, indent=1))
    print(f"wrote {out}")


def load_runs(path, what="sweep", hint="run make study first"):
    """The corners of a JSON file that this module wrote."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no {what} at {path}: {hint}")
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{path} does not parse: {error}") from None
    if not isinstance(found, dict) or not found:
        raise BenchError(f"{path} holds no corner")
    return found


def reference(conditions, folder, cell=divider.STATIC, sel=None):
    """Swing of Y, mean supply current of the divider and clock-to-output delay at the reference rate,
    each beside a second figure: Itail x RL of the slave, the supply current at the operating point, and
    ngspice's own time from one falling crossing of A to the next output crossing. The core current, the
    emitter currents of the read tails and sinks at the operating point, comes with them."""
    rate = REFERENCE_RATE
    period = 1 / rate
    start, stop = divider.SETTLE_CYCLES * period, (divider.SETTLE_CYCLES + divider.COUNT_CYCLES) * period
    # A is a cosine about VREF, so it falls through VREF a quarter period into each cycle
    edge = (divider.SETTLE_CYCLES + 0.25) * period
    probe = f"@q.xdiv.{SLAVE_TAIL}.qnpn13g2"
    measures = [f"meas tran delay_check trig at={edge:.10g} targ out val=0 cross=1 td={edge:.10g}",
                f"meas tran peak_check max out from={start:.10g} to={stop:.10g}"]
    cores = [f"@q.xdiv.{name.lower()}.qnpn13g2" for name in current.CORES[cell][1]]
    # write the clock nets to a file of their own, since the bench's columns are fixed
    clocks = [f"v(xdiv.{net})" for net in CLOCK_NETS]
    measures.append(f"wrdata {CLOCK_FILE} {' '.join(clocks)}")
    before = ["op", "let supply_op = vdiv#branch", f"let tail_op = {probe}[ic] + {probe}[ib]",
              f"let core_op = {' + '.join(f'{core}[ic] + {core}[ib]' for core in cores)}",
              'echo "supply_op = $&supply_op"', 'echo "tail_op = $&tail_op"', 'echo "core_op = $&core_op"']
    run_folder = Path(folder) / "reference"
    deck = divider.deck(conditions, rate, "reference", cell=cell, columns=COLUMNS, measures=measures, before=before,
                        saves=[f"{probe}[ic]", f"{probe}[ib]", *(f"{core}[{kind}]" for core in cores for kind in ("ic", "ib")),
                               *clocks],
                        sel=sel)
    output = spice.run(deck, run_folder, "reference")
    checks = spice.values(output, ["supply_op", "tail_op", "core_op", "delay_check", "peak_check"])
    wave = divider.read_waveform(run_folder / "reference.txt", stop, count=len(COLUMNS))
    y, supply = wave.others[0], wave.others[2]
    inside = [index for index, time in enumerate(wave.times) if start <= time <= stop]
    # trapezoidal mean of the supply current over the window
    charge = sum((wave.times[b] - wave.times[a]) * (supply[a] + supply[b]) / 2 for a, b in zip(inside, inside[1:]))
    found = delays(wave, start, stop)
    first_delay = delays(wave, edge - 0.1 * period, stop)[0]
    netlist = spice.subcircuit(spice.read_netlist(conditions["netlist"]), cell)
    (load_ohm,) = elements.resistances(conditions, [elements.resistor(netlist, "VCC", net_named(netlist, "SQ"))], run_folder)
    high, low = settled_levels(wave.times, y, start, stop)
    swing = high - low
    return {"swing_mv": swing * 1e3, "swing_hand_mv": checks["tail_op"] * load_ohm * 1e3,
            "supply_ma": charge / (wave.times[inside[-1]] - wave.times[inside[0]]) * 1e3,
            "supply_op_ma": checks["supply_op"] * 1e3, "core_ma": checks["core_op"] * 1e3,
            "delay_ps": sum(found) / len(found) * 1e12, "first_delay_ps": first_delay * 1e12,
            "delay_check_ps": checks["delay_check"] * 1e12,
            "peak_mv": max(wave.values[index] for index in inside) * 1e3, "peak_check_mv": checks["peak_check"] * 1e3}


def net_named(circuit, name):
    """A net of a netlist by its name in any case, since Magic writes block nets in lower case."""
    nets = {spice.net(node) for device in circuit.devices for node in device.nodes} | set(circuit.ports)
    found = [net for net in nets if net.lower() == name.lower()]
    if len(found) != 1:
        raise BenchError(f"{circuit.name} has {len(found)} nets named {name} in some case, not one")
    return found[0]


def git(*args):
    """The output of a git command in the project, None where git fails."""
    try:
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return None


def commit():
    """The commit that the study ran on, marked when the tree has changes."""
    head, dirty = git("rev-parse", "--short", "HEAD"), git("status", "--porcelain", "--untracked-files=no")
    if head is None or dirty is None:
        return "unknown (git failed)"
    return head + (" with uncommitted changes" if dirty else "")


def failure(program, error):
    """Print why a program stopped, and return its exit status."""
    print(f"{program}: {error}", file=sys.stderr)
    return 1


def commits(entries):
    """The commit or commits that the corners of stored runs record, in words."""
    found = {entry.get("commit") if isinstance(entry, dict) else None for entry in entries}
    if not found or None in found or "" in found:
        raise BenchError("a stored run records no commit")
    return listed(sorted(found))


def listed(words):
    words = [str(word) for word in words]
    return " and ".join(words) if len(words) < 3 else ", ".join(words[:-1]) + " and " + words[-1]


def command_line(module, argv):
    """The command that ran a module, in the form that the Makefile uses."""
    return shlex.join(["python3", "-m", module, *argv])


def ghz(rate):
    return f"{rate / 1e9:.2f} GHz"


def describe(boundary, side, grid=None, end="the grid's end"):
    if boundary is None:
        return f"none from {grid[0] / 1e9:.2f} to {ghz(grid[-1])} (the grid's ends)" if grid else "none"
    if boundary.beyond_grid:
        word = "below" if side == "lowest" else "above"
        return f"{word} {ghz(boundary.rate)} ({end})"
    return ghz(boundary.rate)


def passing_rule():
    """The sentence that says when a rate passes, from the bench's own settings."""
    hysteresis = f"{divider.HYSTERESIS * 1e3:.0f} mV"
    return (f"A rate passes when exactly {divider.EXPECTED} rising edges of Y - Y_N (+{hysteresis} after -{hysteresis}) "
            f"fall in {divider.COUNT_CYCLES} input cycles after {divider.SETTLE_CYCLES} of settling, with a "
            f"{divider.SWING_PP * 1e3:.0f} mV peak-to-peak sine at A.")


def highest_rates(results):
    """The sentence that gives the highest rate at every corner."""
    found = [f"{describe(result['sweep'].highest, 'highest')} at {corner}"
             for corner, result in results.items() if result["sweep"].highest]
    missing = [corner for corner, result in results.items() if not result["sweep"].highest]
    sentences = [f"The highest rate is {listed(found)}."] if found else []
    if missing:
        sentences.append(f"No rate passes at {listed(missing)}.")
    return " ".join(sentences)


def generated_by(command, image=None, source="the stored runs"):
    page = f"This page and {image} are" if image else "This page is"
    return ["", f"{page} generated from {source} by the command below.", "", "```", command, "```", ""]


def report(results, command, out, title, name, grid, made_at):
    """The table as Markdown and the plot of edge-count error against rate."""
    lines = [f"# {title}", "", highest_rates(results), "",
             "| corner | swing of Y (mV) | supply (mA) | A falling to output (ps) | lowest rate | highest rate | smallest output peak at the highest rate (mV) |",
             "|---|---|---|---|---|---|---|"]
    for corner, result in results.items():
        sweep_result, measured = result["sweep"], result["reference"]
        top = next((point for point in sweep_result.points if sweep_result.highest and point.rate == sweep_result.highest.rate), None)
        peak = f"{top.smallest_peak * 1e3:.1f}" if top and top.smallest_peak is not None else "none"
        at_reference = (f"{measured['swing_mv']:.1f} | {measured['supply_ma']:.2f} | {measured['delay_ps']:.1f}" if measured
                        else "not run | not run | not run")
        lines.append(f"| {corner} | {at_reference} | "
                     f"{describe(sweep_result.lowest, 'lowest', grid)} | {describe(sweep_result.highest, 'highest', grid)} | {peak} |")
    lines += ["", f"The sweep ran at commit {made_at}. {passing_rule()} The grid runs from {grid[0] / 1e9:.4g} to "
              f"{grid[-1] / 1e9:.4g} GHz in {len(grid)} points, and each boundary is bisected to {TOLERANCE * 100:g} %. "
              f"Swing, supply current and delay are read at {REFERENCE_RATE / 1e9:g} GHz."]
    checked = {corner: result["reference"] for corner, result in results.items() if result["reference"]}
    if checked:
        lines += checks(checked)

    # list the holes and the runs that stopped
    notes = []
    for corner, result in results.items():
        sweep_result = result["sweep"]
        if sweep_result.lowest is None:
            notes.append(f"At {corner} no grid point passed.")
        if sweep_result.holes:
            notes.append(f"At {corner} grid points inside the passing range failed: "
                         + ", ".join(ghz(rate) for rate in sweep_result.holes) + ".")
        failed = [point for point in sweep_result.points if point.edges is None]
        for point in failed:
            notes.append(f"At {corner} the run at {ghz(point.rate)} failed: {point.reason}")
    if notes:
        lines += ["", *notes]
    lines += ["", f"![edge-count error against rate]({name}.png)", *generated_by(command, f"{name}.png")]
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{name}.md").write_text("\n".join(lines))
    plot(results, out / f"{name}.png", command, f"sweep at commit {made_at}")


def checks(checked):
    """The table of each reference figure beside its second figure."""
    lines = ["", f"Each figure beside a second one at {REFERENCE_RATE / 1e9:g} GHz: the swing against the slave's tail current "
             "at the operating point times its extracted load, the mean supply current against the operating point's, "
             "the delay at the first falling crossing of A in the window against ngspice's own measure of it, and the "
             "largest output peak against ngspice's maximum over the window.", "",
             "| corner | swing, Itail x RL (mV) | supply, operating point (mA) | first delay, ngspice (ps) | largest peak, ngspice (mV) |",
             "|---|---|---|---|---|"]
    for corner, measured in checked.items():
        lines.append(f"| {corner} | {measured['swing_mv']:.1f}, {measured['swing_hand_mv']:.1f} | "
                     f"{measured['supply_ma']:.2f}, {measured['supply_op_ma']:.2f} | "
                     f"{measured['first_delay_ps']:.2f}, {measured['delay_check_ps']:.2f} | "
                     f"{measured['peak_mv']:.1f}, {measured['peak_check_mv']:.1f} |")
    return lines


def new_plot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt.subplots(figsize=(6, 3.5))


def save_plot(figure, path, command, label):
    """Write a plot, with the runs that it shows named in its corner and the command in its metadata."""
    import matplotlib.pyplot as plt

    figure.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Description": f"Generated by {command} ({label}); do not edit"})
    plt.close(figure)


def plot(results, path, command, label):
    figure, axes = new_plot()
    for corner, result in results.items():
        done = [point for point in result["sweep"].points if point.edges is not None]
        axes.plot([point.rate / 1e9 for point in done], [point.edges - divider.EXPECTED for point in done], "o-", label=corner, markersize=3)
        failed = [point for point in result["sweep"].points if point.edges is None]
        if failed:
            axes.plot([point.rate / 1e9 for point in failed], [0] * len(failed), "x", label=f"{corner}, run failed")
    axes.set_xscale("log")
    axes.set_xlabel("input rate (GHz)")
    axes.set_ylabel(f"rising edges - {divider.EXPECTED}")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save_plot(figure, path, command, label)


def sweep_from(record):
    """A sweep again from its stored record."""
    def boundary(found):
        return None if found is None else Boundary(**found)
    return Sweep(list(record["grid"]), [Point(**point) for point in record["points"]],
                 boundary(record["lowest"]), boundary(record["highest"]), list(record["holes"]))


def render(path, out, command, title=None):
    """The page and plot of a stored sweep, from its JSON alone; returns the page."""
    found = load_runs(path)
    results = {}
    for corner, entry in found.items():
        try:
            results[corner] = {"sweep": sweep_from(entry["sweep"]), "reference": entry["reference"]}
        except (KeyError, TypeError) as error:
            raise BenchError(f"{path}: {corner} holds no whole sweep ({error})") from None
    grids = {tuple(result["sweep"].grid) for result in results.values()}
    if len(grids) != 1:
        raise BenchError(f"{path}: the corners ran on {len(grids)} grids, not one")
    titles = {entry.get("title") for entry in found.values()} - {None}
    name = Path(path).stem
    report(results, command, out, title or (titles.pop() if len(titles) == 1 else TITLE), name, list(grids.pop()),
           commits(found.values()))
    return Path(out) / f"{name}.md"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(description="Rate sweep of a divider on signoff's extracted netlists.")
    parser.add_argument("--sim", help="--out folder of a signoff sim run of the edges bench")
    parser.add_argument("--corners", nargs="+")
    parser.add_argument("--out", default="doc/results")
    parser.add_argument("--name", default="static_rate")
    parser.add_argument("--work", default="build/study/rate")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--netlist", help="another extraction of the divider, swapped in for signoff's")
    parser.add_argument("--lowest-ghz", type=float, default=GRID_GHZ[0], help="leave out grid points below this rate")
    parser.add_argument("--title", help=f"the page's title, else the stored sweep's or '{TITLE}'")
    parser.add_argument("--cell", default=divider.STATIC, choices=sorted(current.CORES))
    parser.add_argument("--sel", help="SEL[3:0] of the HLO divider, as 1000 for code 6")
    parser.add_argument("--no-reference", action="store_true",
                        help="leave out the figures at the reference rate, which probe the signoff netlist's device names")
    parser.add_argument("--ideal-clock", action="store_true",
                        help="bisect the highest rate again with clk and clk_n driven by ideal sines, after the sweep of this --name")
    parser.add_argument("--render", metavar="JSON",
                        help="write the page and plot of a stored sweep again into --out, running no simulation")
    args = parser.parse_args(argv)
    command = command_line("study.rate", argv)

    # write a stored sweep's page again
    if args.render:
        try:
            page = render(args.render, args.out, command, args.title)
        except BenchError as error:
            return failure("study", error)
        print(f"wrote {page} and .png")
        return 0

    if not args.sim or not args.corners:
        parser.error("--sim and --corners are needed unless --render is given")
    made_at = commit()
    grid = [point for point in divider.log_grid(GRID_GHZ[0] * 1e9, GRID_GHZ[1] * 1e9, GRID_POINTS)
            if point >= args.lowest_ghz * 1e9 * (1 - 1e-9)]
    if len(grid) < 2:
        return failure("study", f"fewer than two grid points at or above {args.lowest_ghz:g} GHz")

    # ngspice finds the kit's compiled models through the start-up file that signoff wrote
    os.environ["SPICE_USERINIT_DIR"] = str(Path(args.sim, "spice").resolve())
    os.environ["PDK"] = "ihp-sg13g2"

    # bisect again with the ideal clock
    if args.ideal_clock:
        try:
            ideal_sweeps(args, made_at, command)
        except BenchError as error:
            return failure("study", error)
        return 0

    # sweep every corner
    results = {}
    try:
        for corner in args.corners:
            conditions = conditions_from(args.sim, corner, args.netlist, args.cell)
            folder = Path(args.work) / corner
            print(f"sweeping {args.cell} at {corner}{f' at SEL {args.sel}' if args.sel else ''}", flush=True)
            result = sweep(evaluator(conditions, folder, args.cell, args.sel), grid, jobs=args.jobs)
            print(f"  {corner}: lowest {describe(result.lowest, 'lowest')}, highest {describe(result.highest, 'highest')}", flush=True)
            results[corner] = {"sweep": result, "netlist": conditions["netlist"],
                               "reference": None if args.no_reference else reference(conditions, folder, args.cell, args.sel)}
    except BenchError as error:
        return failure("study", error)

    # store the runs with their commit, then write the page from what was stored
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    path = work / f"{args.name}.json"
    path.write_text(json.dumps(
        {corner: {"sweep": asdict(result["sweep"]), "reference": result["reference"], "commit": made_at, "cell": args.cell,
                  "sel": args.sel, "command": command, "title": args.title or TITLE, "netlist": result["netlist"]}
         for corner, result in results.items()}, indent=1))
    try:
        page = render(path, args.out, command)
    except BenchError as error:
        return failure("study", error)
    print(f"wrote {path}, {page} and .png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
