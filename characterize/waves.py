# Waveforms of the characterisation runs and what is measured on them

import math
from bisect import bisect_left
from pathlib import Path


class CharacterisationError(Exception):
    pass


class Waves:
    """Vectors of one transient run, all on the one time axis."""

    def __init__(self, times, columns, source="waves"):
        self.times = times
        self.columns = columns
        self.source = source

    def column(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise CharacterisationError(f"{self.source}: no vector {name}") from None

    def at(self, name, time):
        """The vector's value at a time, linear between points."""
        values, times = self.column(name), self.times
        if not times[0] <= time <= times[-1]:
            raise CharacterisationError(f"{self.source}: {time * 1e12:.1f} ps is outside the run "
                                        f"({times[0] * 1e12:.1f} to {times[-1] * 1e12:.1f} ps)")
        index = bisect_left(times, time)
        if times[index] == time:
            return values[index]
        share = (time - times[index - 1]) / (times[index] - times[index - 1])
        return values[index - 1] + share * (values[index] - values[index - 1])

    def crossing(self, name, level, start, stop):
        """First time between start and stop at which the vector passes level."""
        values, times = self.column(name), self.times
        previous = self.at(name, start)
        before = start
        for index in range(bisect_left(times, start), len(times)):
            time = min(times[index], stop)
            value = values[index] if times[index] <= stop else self.at(name, stop)
            if (previous - level) * (value - level) <= 0 and value != previous:
                return before + (level - previous) * (time - before) / (value - previous)
            if times[index] >= stop:
                break
            previous, before = value, time
        raise CharacterisationError(f"{self.source}: {name} does not pass {level:.4f} V between "
                                    f"{start * 1e12:.1f} and {stop * 1e12:.1f} ps")

    def integral(self, name, start, stop):
        """Trapezoidal integral of the vector from start to stop."""
        values, times = self.column(name), self.times
        points = [(start, self.at(name, start))]
        points += [(times[index], values[index]) for index in range(bisect_left(times, start), len(times))
                   if start < times[index] < stop]
        points.append((stop, self.at(name, stop)))
        return sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(points, points[1:]))


def read_waves(path, names):
    """A wrdata file written with wr_singlescale: a time column, then one column a vector."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"no waveform file {path.name}: ngspice stopped before this run")
    times, columns = [], [[] for _ in names]
    for number, line in enumerate(path.read_text().split("\n"), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names) + 1:
            raise CharacterisationError(f"{path.name}:{number}: {len(fields)} columns, expected {len(names) + 1}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise CharacterisationError(f"{path.name}:{number}: unparsable line {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in numbers):
            raise CharacterisationError(f"{path.name}:{number}: a value is not finite")
        if times and numbers[0] <= times[-1]:
            raise CharacterisationError(f"{path.name}:{number}: time {numbers[0]:.4g} does not increase")
        times.append(numbers[0])
        for column, value in zip(columns, numbers[1:]):
            column.append(value)
    if len(times) < 2:
        raise CharacterisationError(f"{path.name}: {len(times)} time points, the run stopped early")
    return Waves(times, dict(zip(names, columns)), path.name)


def transition(waves, output, start, stop, levels, rising):
    """Time of the 50% point and the 20-80% slew of an output that switches once between start and stop.

    The thresholds are shares of the output's own settled values at start and stop. Both values must
    lie beyond the output's levels (highest 0, lowest 1), or the output did not switch."""
    low, high = levels
    before, after = waves.at(output, start), waves.at(output, stop)
    expected = (before <= low and after >= high) if rising else (before >= high and after <= low)
    if not expected:
        sense = "rise" if rising else "fall"
        raise CharacterisationError(f"{waves.source}: {output} did not {sense} between {start * 1e12:.1f} and "
                                    f"{stop * 1e12:.1f} ps ({before:.4f} V to {after:.4f} V, levels {low:.4f} and {high:.4f} V)")
    swing = after - before
    middle = waves.crossing(output, before + 0.5 * swing, start, stop)
    first = waves.crossing(output, before + 0.2 * swing, start, stop)
    last = waves.crossing(output, before + 0.8 * swing, first, stop)
    return middle, last - first


def stored(waves, output, complement, time, levels):
    """Stored value of a differential output pair at a time: 1, 0, or None between the levels."""
    low, high = levels
    true, false = waves.at(output, time), waves.at(complement, time)
    if true >= high and false <= low:
        return 1
    if true <= low and false >= high:
        return 0
    return None


def charge(waves, current, start, middle, stop):
    """Charge that a source delivers over an edge, less its static current before and after the edge.

    ngspice gives a source's current into its positive node from outside, so the charge into the
    circuit is the negative integral."""
    total = -waves.integral(current, start, stop)
    before = -waves.at(current, start)
    after = -waves.at(current, stop)
    return total - before * (middle - start) - after * (stop - middle)


def slowest(values):
    """The largest of the side states' values; there must be at least one."""
    if not values:
        raise CharacterisationError("no side state was measured")
    return max(values)
