# Runs and tables of a transparent-high current-mode latch

from dataclasses import dataclass

from characterize.deck import Edge, Run, ramp
from characterize.waves import CharacterisationError, charge, slowest, stored, transition

PERIOD = 300e-12
KINDS = (("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0))


@dataclass
class Arc:
    """One input edge of a run whose output responses are measured."""
    related: str
    rising: bool
    slew: float
    middle: float
    start: float
    stop: float
    loads: tuple


def load_pairs(loads):
    """Loads on Q and Q_N: every table load with every table load or none on the other output."""
    choices = [0.0, *loads]
    return [(first, second) for first in choices for second in choices if first or second]


def delay_runs(bench, slews, loads, settle, fixed):
    """Transparent D to Q runs, and CLK to Q runs that open the latch on a stored value opposite to D."""
    latch, runs = bench.latch, []
    for slew in slews:
        for pair in load_pairs(loads):
            first = 30e-12 + ramp(slew)
            second = first + settle
            run = Run(f"d_{len(runs)}", second + settle, {latch.d: 0, latch.clk: 1},
                      [Edge(latch.d, first, slew, 1), Edge(latch.d, second, slew, 0)],
                      {latch.q: pair[0], latch.q_n: pair[1]})
            arcs = [Arc(latch.d, True, slew, first, first - ramp(slew) / 2 - 1e-12, second - ramp(slew) / 2 - 1e-12, pair),
                    Arc(latch.d, False, slew, second, second - ramp(slew) / 2 - 1e-12, run.stop - 1e-12, pair)]
            runs.append((run, arcs))
    for slew in slews:
        for pair in load_pairs(loads):
            edges, arcs = [], []
            base = 30e-12
            for value in (1, 0):
                opening = base + 120e-12 + ramp(slew) / 2
                edges += [Edge(latch.clk, base, fixed, 0), Edge(latch.d, base + 60e-12, fixed, value),
                          Edge(latch.clk, opening, slew, 1)]
                arcs.append(Arc(latch.clk, bool(value), slew, opening, opening - ramp(slew) / 2 - 1e-12,
                                opening + settle - 40e-12, pair))
                base = opening + settle
            run = Run(f"c_{len(runs)}", base, {latch.d: 0, latch.clk: 1}, edges, {latch.q: pair[0], latch.q_n: pair[1]})
            runs.append((run, arcs))
    return runs


def measure_arcs(bench, waves, arcs):
    """Delay and slew of both outputs at each arc: {(related, output, output rises, slew, load, side load): (delay, slew)}."""
    latch, found = bench.latch, {}
    for arc in arcs:
        for output, rising, load, side in ((latch.q, arc.rising, arc.loads[0], arc.loads[1]),
                                           (latch.q_n, not arc.rising, arc.loads[1], arc.loads[0])):
            if not load:
                continue
            middle, slew = transition(waves, output, arc.start, arc.stop, bench.levels[output], rising)
            found[(arc.related, output, rising, arc.slew, load, side)] = (middle - arc.middle, slew)
    return found


def tables(found, related, output, rising, slews, loads):
    """Delay and slew tables over slews and loads, each entry the slowest over the other output's loads."""
    delays, transitions = [], []
    for slew in slews:
        delay_row, slew_row = [], []
        for load in loads:
            states = [value for key, value in found.items() if key[:5] == (related, output, rising, slew, load)]
            if not states:
                raise CharacterisationError(f"no measurement of {related} to {output} at slew {slew * 1e12:g} ps, load {load * 1e15:g} fF")
            delay_row.append(slowest([state[0] for state in states]))
            slew_row.append(slowest([state[1] for state in states]))
        delays.append(delay_row)
        transitions.append(slew_row)
    return delays, transitions


def input_charges(bench, waves, run):
    """Charge over swing of each input pin at each of its edges: [(pin, rising, capacitance)]."""
    found = []
    for edge in run.edges:
        for pin in (edge.pin, bench.complement[edge.pin]):
            rising = bool(edge.value) ^ (pin != edge.pin)
            start = edge.middle - ramp(edge.slew) / 2 - 2e-12
            stop = min(edge.middle + ramp(edge.slew) / 2 + 100e-12, run.stop - 1e-12)
            low, high = bench.levels[pin]
            found.append((pin, rising, charge(waves, f"i:{pin}", start, edge.middle, stop) / ((high - low) if rising else (low - high))))
    return found


def energy(bench, waves, arc, outputs_loads):
    """Energy that the cell's VCC pin gives for one edge beyond its static current, less what charges the loads."""
    supplied = -bench.vdd * charge(waves, "i:VCC", arc.start, arc.middle, arc.stop)
    for output, load in outputs_loads.items():
        supplied -= bench.vdd * load * (waves.at(output, arc.stop) - waves.at(output, arc.start))
    return supplied


def constraint_run(bench, name, clock_slew, data_slew, offsets, fixed):
    """Setup with D rising and falling, then hold with D rising and falling, a slot each.

    A setup offset is the time from D's middle to the falling clock's middle, a hold offset the time
    from the falling clock's middle to D's. The clock opens again at the end of each slot."""
    latch, edges, checks = bench.latch, [], []
    value = 0
    for index, kind in enumerate(KINDS):
        base = 30e-12 + index * PERIOD
        anchor = base + 100e-12
        test, target = kind
        if target == value:
            raise CharacterisationError(f"slot {kind} does not change D")
        if test == "setup":
            edges += [Edge(latch.d, anchor, data_slew, target), Edge(latch.clk, anchor + offsets[kind], clock_slew, 0)]
            expected = target
        else:
            edges += [Edge(latch.clk, anchor, clock_slew, 0), Edge(latch.d, anchor + offsets[kind], data_slew, target)]
            expected = value
        edges.append(Edge(latch.clk, base + PERIOD - 30e-12, fixed, 1))
        checks.append((kind, base + PERIOD - 30e-12 - ramp(fixed) / 2 - 2e-12, expected))
        value = target
    return Run(name, 30e-12 + len(KINDS) * PERIOD, {latch.d: 0, latch.clk: 1}, edges), checks


def constraint_results(bench, waves, checks):
    """Whether the latch stored the expected value in each slot."""
    latch = bench.latch
    return {kind: stored(waves, latch.q, latch.q_n, time, bench.levels[latch.q]) == expected for kind, time, expected in checks}


def check_bracket(name, works_at_low, works_at_high, low, high):
    """The bounds of a bisection must fail at the lower and work at the upper."""
    if works_at_low:
        raise CharacterisationError(f"{name} works at the lower bound {low * 1e12:g} ps")
    if not works_at_high:
        raise CharacterisationError(f"{name} fails at the upper bound {high * 1e12:g} ps")


def bisect(low, high, works_at_middle):
    """The half of the bracket that still holds the change from fail to work."""
    middle = (low + high) / 2
    return (low, middle) if works_at_middle else (middle, high)
