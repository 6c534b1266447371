# Time taken by the checks of a signoff run

import argparse
import json
import sys
from collections import defaultdict
from pathlib import Path

# checks that the budget table times apart, and the two dividers whose logic runs are set side by side
CHECKS = ("logic", "arcs", "spec", "faults")
DIVIDERS = ("ph_divider_hlo", "ph_divider_static")


class TimingError(Exception):
    pass


def check_seconds(folder):
    """Seconds of each check in the run's report."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise TimingError(f"no report at {path}")
    try:
        checks = json.loads(path.read_text())["checks"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise TimingError(f"{path} is not a signoff report with checks") from None
    if not isinstance(checks, dict):
        raise TimingError(f"{path} is not a signoff report with checks")
    found = {}
    for name in CHECKS:
        seconds = checks.get(name, {}).get("seconds") if isinstance(checks.get(name), dict) else None
        if not isinstance(seconds, (int, float)) or seconds < 0:
            raise TimingError(f"{path} gives no time for check {name}")
        found[name] = float(seconds)
    return found


def run_seconds(log):
    """Time of one tool run, from its command file, written as it starts, to its log, last written as it ends."""
    command = log.with_name(log.name + ".cmd")
    if not command.is_file():
        raise TimingError(f"{log} has no command file {command.name}")
    seconds = log.stat().st_mtime - command.stat().st_mtime
    if seconds < 0:
        raise TimingError(f"{log} is older than its command file")
    return seconds


def bench_seconds(folder):
    """Each bench of the spec check: its runs summed over corners and points, and the span from the first
    start to the last end."""
    runs = defaultdict(list)
    for log in sorted(Path(folder, "spec").glob("*/*/command.log")):
        seconds = run_seconds(log)
        end = log.stat().st_mtime
        runs[log.parts[-3]].append((end - seconds, end))
    if not runs:
        raise TimingError(f"no bench run under {Path(folder, 'spec')}")
    return {bench: (sum(end - start for start, end in found), max(end for _, end in found) - min(start for start, _ in found),
                    len(found))
            for bench, found in runs.items()}


def logic_seconds(folder):
    """Seconds of each cell's logic run at each corner."""
    found = {}
    for log in sorted(Path(folder, "models").glob("*/*/logic.log")):
        found[(log.parts[-3], log.parts[-2])] = run_seconds(log)
    if not found:
        raise TimingError(f"no logic run under {Path(folder, 'models')}")
    return found


def logic_ratios(logic):
    """The HLO divider's logic run over the static divider's at each corner where both ran."""
    corners = sorted({corner for _, corner in logic})
    ratios = {}
    for corner in corners:
        times = [logic.get((cell, corner)) for cell in DIVIDERS]
        if None in times:
            raise TimingError(f"no logic run of {DIVIDERS[times.index(None)]} at {corner}")
        if times[1] <= 0:
            raise TimingError(f"the logic run of {DIVIDERS[1]} at {corner} took no time")
        ratios[corner] = times[0] / times[1]
    return ratios


def table(folder):
    checks = check_seconds(folder)
    benches = bench_seconds(folder)
    logic = logic_seconds(folder)
    lines = ["| part | seconds |", "|---|---|"]
    lines += [f"| check {name} | {seconds:.0f} |" for name, seconds in checks.items()]
    for bench, (total, span, count) in sorted(benches.items(), key=lambda item: -item[1][0]):
        lines.append(f"| spec bench {bench}, {count} runs | {total:.0f} in all, {span:.0f} from first start to last end |")
    cells = defaultdict(float)
    for (cell, _), seconds in logic.items():
        cells[cell] += seconds
    for cell, seconds in sorted(cells.items(), key=lambda item: -item[1]):
        lines.append(f"| logic {cell}, every corner | {seconds:.0f} |")
    for corner, ratio in logic_ratios(logic).items():
        lines.append(f"| logic {DIVIDERS[0]} over {DIVIDERS[1]} at {corner} | {ratio:.2f} times |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Times of the checks, benches and logic runs of a signoff run.")
    parser.add_argument("folder", nargs="?", default="build/signoff/ecl", help="the run's folder")
    args = parser.parse_args(argv)
    try:
        print(table(args.folder))
    except TimingError as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
