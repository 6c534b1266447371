# Liberty of the current-mode latches from ngspice on the extracted netlists

import argparse
import math
import os
import shutil
import sys
import threading
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from benches import spice
from benches.spice import BenchError
from characterize import config, deck, libwrite, measure
from characterize.waves import CharacterisationError, read_waves

AC_FREQUENCY = 1e9


@dataclass
class LatchResult:
    latch: object
    arcs: dict = field(default_factory=dict)
    constraints: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)
    static: dict = field(default_factory=dict)
    bias_capacitance: dict = field(default_factory=dict)


class Runner:
    """ngspice runs, at most jobs at a time, each single-threaded."""

    def __init__(self, jobs):
        self.slots = threading.Semaphore(jobs)
        self.count = 0
        self.lock = threading.Lock()

    def run(self, text, folder, name):
        with self.slots:
            with self.lock:
                self.count += 1
            return spice.run(text, folder, name)


def batch(runner, bench, runs, idle, folder, name):
    """Run transients in one ngspice process and read each one's waveforms."""
    folder = Path(folder)
    for old in folder.glob("*.txt"):
        old.unlink()
    title = f"{name}: {bench.cell.name} {bench.latch.d} at {bench.corner.name}"
    runner.run(bench.text(runs, idle, title), folder, name)
    return {run.name: read_waves(folder / f"{run.name}.txt", bench.names()) for run in runs}


def split(items, count):
    size = math.ceil(len(items) / count)
    return [items[index:index + size] for index in range(0, len(items), size)]


def delays(runner, settings, bench, idle, folder, result):
    planned = measure.delay_runs(bench, settings.slews, settings.loads, settings.settle, settings.fixed_slew)
    middle_slew = settings.slews[len(settings.slews) // 2]
    for index, part in enumerate(split(planned, 4)):
        waves = batch(runner, bench, [run for run, _ in part], idle, folder / f"delay{index}", f"delay{index}")
        for run, arcs in part:
            measured = measure.measure_arcs(bench, waves[run.name], arcs)
            result.arcs.update(measured)
            for arc in arcs:
                if arc.loads[0] == arc.loads[1]:
                    loads = {bench.latch.q: arc.loads[0], bench.latch.q_n: arc.loads[1]}
                    result.energy[(arc.related, arc.rising, arc.slew, arc.loads[0])] = measure.energy(bench, waves[run.name], arc, loads)
            if any(edge.slew == middle_slew for edge in run.edges):
                if run.loads[bench.latch.q] == run.loads[bench.latch.q_n]:
                    for pin, rising, value in measure.input_charges(bench, waves[run.name], run):
                        result.capacitance.setdefault((pin, rising), []).append(value)


def constraints(runner, settings, bench, idle, folder, result):
    """Setup and hold by bisection, the same number of steps at every point."""
    points = [(clock, data) for clock in settings.slews for data in settings.slews]
    low = {(point, kind): settings.constraint_range[0] for point in points for kind in measure.KINDS}
    high = {(point, kind): settings.constraint_range[1] for point in points for kind in measure.KINDS}

    def round_of(offsets_of, name):
        runs, checks = [], {}
        for index, point in enumerate(points):
            for label, offsets in offsets_of(point):
                run, check = measure.constraint_run(bench, f"point{index}{label}", point[0], point[1], offsets, settings.fixed_slew)
                runs.append(run)
                checks[run.name] = (point, check)
        waves = batch(runner, bench, runs, idle, folder / name, name)
        return {run_name: (point, measure.constraint_results(bench, waves[run_name], check)) for run_name, (point, check) in checks.items()}

    ends = round_of(lambda point: [("_low", {kind: low[(point, kind)] for kind in measure.KINDS}),
                                   ("_high", {kind: high[(point, kind)] for kind in measure.KINDS})], "bracket")
    for index, point in enumerate(points):
        for kind in measure.KINDS:
            at_low, at_high = ends[f"point{index}_low"][1][kind], ends[f"point{index}_high"][1][kind]
            name = (f"{kind[0]} of {bench.latch.d} {'rising' if kind[1] else 'falling'} at slews "
                    f"{point[0] * 1e12:g}/{point[1] * 1e12:g} ps")
            measure.check_bracket(name, at_low, at_high, low[(point, kind)], high[(point, kind)])
    for step in range(settings.constraint_steps):
        found = round_of(lambda point: [("", {kind: (low[(point, kind)] + high[(point, kind)]) / 2 for kind in measure.KINDS})], f"step{step}")
        for point, works in found.values():
            for kind, good in works.items():
                low[(point, kind)], high[(point, kind)] = measure.bisect(low[(point, kind)], high[(point, kind)], good)
    result.constraints = {key: value for key, value in high.items()}


def statics(runner, bench, idle, folder, result, leakage):
    """Static power of the whole cell with every latch in each state, and the latch's bias port capacitance."""
    latch = bench.latch
    states = []
    if leakage:
        for d in (1, 0):
            for clk in (1, 0):
                state = {}
                for other in bench.cell.latches:
                    state.update({other.d: d, other.clk: clk})
                states.append((f"{d}{clk}", state))
    text = deck.static_deck(bench, states, idle, f"static: {bench.cell.name} {latch.d} at {bench.corner.name}", AC_FREQUENCY)
    output = runner.run(text, folder / "static", "static")
    names = [f"i{name}" for name, _ in states] + [f"c{port}" for port in bench.own_probed()]
    found = spice.values(output, names)
    for name, _ in states:
        current = found[f"i{name}"]
        if current <= 0:
            raise CharacterisationError(f"{bench.cell.name} draws {current:.3g} A from VCC in state {name}")
        result.static[(int(name[0]), int(name[1]))] = bench.vdd * current
    result.bias_capacitance = {port: found[f"c{port}"] for port in bench.own_probed()}


def characterise_latch(runner, settings, cell, corner, latch, folder):
    bench = deck.Bench(settings, cell, corner, latch)
    idle = {}
    for other in cell.latches:
        if other is not latch:
            idle.update({other.d: 0, other.clk: 1})
    result = LatchResult(latch)
    statics(runner, bench, idle, folder, result, latch is cell.latches[0])
    delays(runner, settings, bench, idle, folder, result)
    constraints(runner, settings, bench, idle, folder, result)
    return result


def check_netlists(settings, cell):
    """The cell's netlist and its fixture's must hold their subcircuits."""
    names = [cell.name, *deck.fixture_subcircuits(cell.fixture)]
    for name in names:
        path = settings.root / settings.netlist.format(cell=name)
        try:
            spice.subcircuit(spice.read_netlist(path), name)
        except BenchError as error:
            raise CharacterisationError(f"{path}: {error}") from None


def characterise(runner, settings, corners, work, jobs):
    """Every latch of every cell at every corner, run side by side: {corner: {cell: [LatchResult]}} and
    {corner: error} for the corners that failed."""
    tasks, errors = [], {}
    for corner in corners:
        try:
            config.header(corner)
            for cell in settings.cells:
                check_netlists(settings, cell)
        except CharacterisationError as error:
            errors[corner.name] = error
            continue
        shutil.rmtree(work / corner.name, ignore_errors=True)
        tasks += [(corner, cell, latch) for cell in settings.cells for latch in cell.latches]
    found, started = {}, time.monotonic()
    left = Counter((corner.name, cell.name) for corner, cell, _ in tasks)
    with ThreadPoolExecutor(max_workers=max(1, min(len(tasks), 2 * jobs))) as pool:
        futures = {pool.submit(characterise_latch, runner, settings, cell, corner, latch,
                               work / corner.name / cell.name / latch.d.lower()): (corner, cell, latch)
                   for corner, cell, latch in tasks}

        # report each cell at each corner as its last latch finishes
        for future in as_completed(futures):
            corner, cell, latch = futures[future]
            left[(corner.name, cell.name)] -= 1
            try:
                results = found.setdefault(corner.name, {}).setdefault(cell.name, [None] * len(cell.latches))
                results[cell.latches.index(latch)] = future.result()
            except (CharacterisationError, BenchError) as error:
                errors.setdefault(corner.name, error)
                print(f"characterise {corner.name} {cell.name}: latch {latch.d} failed: {error}", flush=True)
                continue
            if not left[(corner.name, cell.name)]:
                print(f"characterise {corner.name} {cell.name}: done at {time.monotonic() - started:.0f} s", flush=True)
    return {name: cells for name, cells in found.items() if name not in errors}, errors


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Characterise the current-mode latches into Liberty, one file a corner.")
    parser.add_argument("--settings", default="characterize/ecl.toml")
    parser.add_argument("--corner", action="append", help="a corner's name; default: every corner that names a lib")
    parser.add_argument("--out", default="build/lib", help="folder of the Liberty files")
    parser.add_argument("--work", default="build/characterize", help="folder of the ngspice runs")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--root", default=".", help="the project's root, which the settings' paths start from")
    options = parser.parse_args(arguments)

    root = Path(options.root).resolve()
    try:
        settings = config.settings(root, options.settings)
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise CharacterisationError("PDK_ROOT is not set")
        names = options.corner or [name for name, corner in settings.corners.items() if corner.lib]
        for name in names:
            if name not in settings.corners:
                raise CharacterisationError(f"no corner {name} in the signoff configuration")
            if not settings.corners[name].lib:
                raise CharacterisationError(f"corner {name} names no lib to write")
        work = root / options.work
        deck.spiceinit(work, pdk_root)
        os.environ["SPICE_USERINIT_DIR"] = str(work)
    except CharacterisationError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    runner = Runner(options.jobs)
    out = root / options.out
    out.mkdir(parents=True, exist_ok=True)
    corners = [settings.corners[name] for name in names]
    for corner in corners:
        (out / Path(corner.lib).name).unlink(missing_ok=True)
    started = time.monotonic()
    print(f"characterise {', '.join(cell.name for cell in settings.cells)} at {', '.join(names)}, {options.jobs} runs at a time", flush=True)
    results, errors = characterise(runner, settings, corners, work, options.jobs)
    for corner in corners:
        target = out / Path(corner.lib).name
        try:
            if corner.name in errors:
                raise errors[corner.name]
            text = libwrite.library(settings, corner, results[corner.name])
        except (CharacterisationError, BenchError) as error:
            print(f"characterise {corner.name}: failed, no Liberty written: {error}", file=sys.stderr, flush=True)
            continue
        partial = target.with_suffix(".partial")
        partial.write_text(text)
        partial.replace(target)
        shown = target.relative_to(root) if target.is_relative_to(root) else target
        print(f"characterise {corner.name}: wrote {shown}", flush=True)
    print(f"characterise: {runner.count} ngspice runs in {time.monotonic() - started:.0f} s", flush=True)
    return 1 if errors or len(results) < len(corners) else 0


if __name__ == "__main__":
    sys.exit(main())
