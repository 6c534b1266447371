# Simulation cost of a transient, from ngspice's rusage

import re
from dataclasses import dataclass

from benches.spice import BenchError, NUMBER

# rusage lines of the transient analysis
LINES = {"equations": "Circuit Equations", "iterations": "Transient iterations", "points": "Transient timepoints", "load_s": "Transient load time",
         "factor_s": "Transient factor time", "analysis_s": "Transient analysis time"}


@dataclass
class Cost:
    wall_s: float
    equations: int
    iterations: int
    points: int
    load_s: float
    factor_s: float
    analysis_s: float

    def per_point(self):
        return self.iterations / self.points

    def describe(self):
        return (f"{self.wall_s:.1f} s, {self.equations} equations, {self.iterations} Newton iterations over {self.points} time points "
                f"({self.per_point():.2f} a point), load {self.load_s:.1f} s, factor {self.factor_s:.1f} s")


def read(output, wall_s):
    """The transient's cost from what ngspice printed after 'rusage all', each line exactly once."""
    found = {}
    for key, label in LINES.items():
        lines = re.findall(rf"(?m)^{re.escape(label)}\s*=\s*(.*)$", output)
        if len(lines) != 1:
            raise BenchError(f"ngspice printed '{label}' {len(lines)} times, not once; is 'rusage all' in the deck?")
        if not re.fullmatch(NUMBER, lines[0].strip()):
            raise BenchError(f"unparsable rusage line '{label} = {lines[0].strip()}'")
        found[key] = float(lines[0])
    if found["points"] <= 0 or found["iterations"] < found["points"]:
        raise BenchError(f"{found['iterations']:g} iterations over {found['points']:g} time points is no transient")
    if wall_s <= 0:
        raise BenchError(f"a wall time of {wall_s:g} s")
    if found["analysis_s"] <= 0:
        raise BenchError(f"a transient analysis time of {found['analysis_s']:g} s")
    return Cost(wall_s, int(found["equations"]), int(found["iterations"]), int(found["points"]), found["load_s"], found["factor_s"], found["analysis_s"])


def ratios(cost, reference):
    """Wall time, Newton iterations a time point and ngspice's own transient analysis time of one run over
    those of the reference run."""
    return cost.wall_s / reference.wall_s, cost.per_point() / reference.per_point(), cost.analysis_s / reference.analysis_s
