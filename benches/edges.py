# Edge-count bench of both dividers, and the cost of their transients

import sys
import time
import tomllib
from pathlib import Path

from benches import cost, divider, spice
from benches.spice import BenchError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/ecl.limits.toml"
PREFIX = "edges.static_"
# each divider's figures, the HLO divider at code 6
DIVIDERS = {"edges.static_": divider.STATIC, "edges.hlo_": divider.HLO}
# output periods that ngspice times at the lowest rate, between these rising zero crossings
FIRST_RISE, LAST_RISE = 10, 30


def rates(limits_text, corner, prefix=PREFIX):
    """Figure name and input rate of every row on this bench's figures that holds at the corner."""
    try:
        limits = tomllib.loads(limits_text)
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"the limits do not parse: {error}") from None
    names = [corner_entry.get("name") for corner_entry in limits.get("corner", [])]
    if corner not in names:
        raise BenchError(f"corner {corner} is not in the limits (they name {', '.join(map(str, names))})")
    found = {}
    for row in limits.get("spec", []):
        figure = row.get("figure", "")
        if figure.startswith(prefix) and corner in row.get("corners", names):
            name = figure.split(".", 1)[1]
            found[name] = divider.rate_of_figure(name)
    if not found:
        raise BenchError(f"no row on {prefix}* holds at {corner}")
    return dict(sorted(found.items(), key=lambda item: item[1]))


def common_lowest(wanted):
    """The lowest rate, which every divider must share so that their costs can be set side by side."""
    lowest = {min(found.values()) for found in wanted.values()}
    if len(lowest) != 1:
        raise BenchError(f"the dividers' lowest rates differ ({', '.join(f'{rate / 1e9:g} GHz' for rate in sorted(lowest))}), "
                         "so their costs cannot be set side by side")
    return lowest.pop()


def period_measure():
    """ngspice's own time of the output periods between two rising zero crossings."""
    return [f"meas tran output_periods trig out val=0 rise={FIRST_RISE} targ out val=0 rise={LAST_RISE}"]


def main():
    try:
        conditions = spice.environment()
        limits = LIMITS.read_text()
        wanted = {prefix: rates(limits, conditions["corner"], prefix) for prefix in DIVIDERS}
        lowest = common_lowest(wanted)
        results, period_ratios, costs = {}, {}, {}
        for prefix, cell in DIVIDERS.items():
            for name, rate in wanted[prefix].items():
                # count the rising edges, timing the transient and its periods at the lowest rate
                print(f"  {name}: {cell} at {rate / 1e9:g} GHz over {divider.SETTLE_CYCLES + divider.COUNT_CYCLES} cycles")
                timed_here = rate == lowest
                measures = [*period_measure(), "rusage all"] if timed_here else []
                start = time.monotonic()
                edges, wave, output = divider.count(conditions, rate, name, measures, cell=cell,
                                                    may_fail=["output_periods"] if timed_here else [])
                took = time.monotonic() - start
                results[name] = edges

                # cost of the transient
                if timed_here:
                    costs[cell] = cost.read(output, took)
                    print(f"  {name}: {costs[cell].describe()}")

                # Read the output period by ngspice's own measure. A divider that does not divide leaves the
                # measure failed, and its count is still printed.
                if timed_here:
                    try:
                        timed = spice.values(output, ["output_periods"])["output_periods"]
                    except BenchError as error:
                        print(f"  {name}: no output period, {error}")
                    else:
                        period_ratios[name] = timed / ((LAST_RISE - FIRST_RISE) * 2 / rate)
                        print(f"  {name}: ngspice times {LAST_RISE - FIRST_RISE} output periods in {timed * 1e9:.4f} ns, "
                              f"{period_ratios[name]:.5f} of twice the input period")

                # output peaks over the counted cycles
                period = 1 / rate
                high, low = divider.peaks(wave, divider.SETTLE_CYCLES * period, (divider.SETTLE_CYCLES + divider.COUNT_CYCLES) * period)
                print(f"  {name}: {edges} rising edges (expected {divider.EXPECTED}), output {low * 1e3:.1f} to {high * 1e3:.1f} mV, "
                      f"transient {took:.1f} s")
    except BenchError as error:
        return spice.fail(error)

    for name, edges in results.items():
        spice.figure(name, edges)
    for ratio in period_ratios.values():
        spice.figure("period_ratio", ratio)
    wall, iterations, analysis = cost.ratios(costs[divider.HLO], costs[divider.STATIC])
    print(f"  {divider.HLO} over {divider.STATIC} at {lowest / 1e9:g} GHz: wall time {wall:.3f}, "
          f"Newton iterations a time point {iterations:.3f}, ngspice's transient analysis time {analysis:.3f}")
    spice.figure("hlo_wall_ratio", wall)
    spice.figure("hlo_iteration_ratio", iterations)
    spice.figure("hlo_wall_second_ratio", wall / analysis)
    return 0


if __name__ == "__main__":
    sys.exit(main())
