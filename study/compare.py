# Static and HLO dividers side by side

import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "study"))

import drive  # noqa: E402
import rate  # noqa: E402
from spice import BenchError  # noqa: E402

# read tail of either latch, from which Ilatch / Iread is taken at the specified 3.0 mA
IREAD_MA = 3.0
HOLD_FIGURES = ("edge_ma", "edge_over_bound", "edge_over_estimate", "edge_estimate_ma")


def load_sweep(path):
    """Each corner's sweep and reference figures of one rate.py run."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no sweep at {path}: run make study first")
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{path} does not parse: {error}") from None
    for corner, result in found.items():
        if not result.get("reference") or "sweep" not in result:
            raise BenchError(f"{path}: {corner} has no sweep or no reference figures")
    return found


def highest_ghz(result):
    """Highest passing rate of one sweep in GHz, None where no rate passed."""
    highest = result["sweep"].get("highest")
    return None if highest is None else highest["rate"] / 1e9


def ratio(sel):
    """Ilatch / Iread at a SEL setting, from the specified unit and read current."""
    return drive.code(sel) * 0.25 / IREAD_MA


def hold_figures(folder, corner):
    """The hold bench's printed figures at one corner of a signoff sim run."""
    log = Path(folder) / "spec/hold" / corner / "command.log"
    if not log.is_file():
        raise BenchError(f"no hold run at {log}")
    text = log.read_text()
    found = {}
    for name in HOLD_FIGURES:
        lines = re.findall(rf"(?m)^{name} = (\S+)$", text)
        if len(lines) != 1:
            raise BenchError(f"{log}: {len(lines)} lines '{name} = number', not one")
        try:
            found[name] = float(lines[0])
        except ValueError:
            raise BenchError(f"{log}: {name} = {lines[0]!r} is not a number") from None
    if found["edge_over_bound"] <= 0 or found["edge_over_estimate"] <= 0:
        raise BenchError(f"{log}: a hold ratio is not positive")
    return found


def gain(hlo, static):
    """Highest rate per mA of core current of the HLO divider over the static divider's."""
    rates = (highest_ghz(hlo), highest_ghz(static))
    if None in rates:
        return None
    return (rates[0] / hlo["reference"]["core_ma"]) / (rates[1] / static["reference"]["core_ma"])


def rows(static, hlos):
    """Table rows of both dividers at every corner."""
    lines = []
    for corner, result in static.items():
        dividers = [("static", "", 1.0, result)] + [(f"HLO, code {drive.code(sel)}", sel, ratio(sel), found[corner])
                                                   for sel, found in hlos.items() if corner in found]
        for name, sel, share, entry in dividers:
            measured = entry["reference"]
            relative = "" if not sel else gain(entry, result)
            relative = relative if relative == "" else ("none" if relative is None else f"{relative:.2f}")
            lines.append(f"| {name} | {corner} | {share:.2f} | {measured['swing_mv']:.1f} | {measured['core_ma']:.2f} | "
                         f"{measured['delay_ps']:.1f} | {rate.describe(_boundary(entry, 'lowest'), 'lowest', entry['sweep']['grid'])} | "
                         f"{rate.describe(_boundary(entry, 'highest'), 'highest', entry['sweep']['grid'])} | {relative} |")
    return lines


def _boundary(entry, side):
    found = entry["sweep"].get(side)
    return None if found is None else rate.Boundary(**found)


def report(static, hlos, hold, corners, out, made_by):
    lines = ["# Static and HLO divider rates", "",
             f"Written by `{made_by['command']}`. The static divider's sweep ran at commit {made_by['static']}, and the HLO "
             f"divider's at commit {made_by['hlo']}, both on the same ph_ecl_clock_buffer and with the same edge count: "
             "exactly 32 rising edges of Y - Y_N (+50 mV after -50 mV) in 64 input cycles after 16 of settling, a 400 mV "
             "peak-to-peak sine at A, each boundary bisected to 1 %. Swing, core current and delay are read at 10 GHz. "
             "The core current is the emitter current of both read tails and, in the HLO divider, of both sinks at the "
             "operating point. The gain column is the highest rate per mA of core current over the static divider's at "
             "that corner, which sets both dividers to equal core current on the assumption that the rate scales with it.",
             "",
             "The reference letter's static divider used transistors of the clock pair's size throughout, while its HLO "
             "divider had read and latch pairs of half that size. Here the read and latch pairs of both latches are sized "
             "alike (Nx = 1), so the comparison holds the sizing fixed.", "",
             "| divider | corner | Ilatch / Iread | swing of Y (mV) | core current (mA) | A falling to output (ps) | lowest rate | highest rate | gain at equal core current |",
             "|---|---|---|---|---|---|---|---|---|", *rows(static, hlos), "",
             f"The hold edge of the extracted HLO latch from bench hold at commit {made_by['hold']}, bisected with the clock "
             "held in the latch phase after the opposite state was held for 20 ns, against the bound VT / RL, the ideal "
             "pair's 2 VT / RL and the degenerated pair's 2 VT / (RL - RE):", "",
             "| corner | hold edge (mA) | VT / RL (mA) | 2 VT / RL (mA) | 2 VT / (RL - RE) (mA) | edge over 2 VT / (RL - RE) |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        found = hold[corner]
        lines.append(f"| {corner} | {found['edge_ma']:.3f} | {found['edge_ma'] / found['edge_over_bound']:.3f} | "
                     f"{found['edge_estimate_ma']:.3f} | {found['edge_ma'] / found['edge_over_estimate']:.3f} | "
                     f"{found['edge_over_estimate']:.2f} |")
    lines += ["", "![highest rate against Ilatch / Iread](divider_rate.png)", ""]
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "divider_rate.md").write_text("\n".join(lines))
    plot(static, hlos, out / "divider_rate.png", made_by["command"])


def plot(static, hlos, path, command):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.5))
    for number, corner in enumerate(static):
        colour = f"C{number}"
        points = sorted((ratio(sel), highest_ghz(found[corner])) for sel, found in hlos.items() if corner in found)
        passed = [(share, value) for share, value in points if value is not None]
        axes.plot([share for share, _ in passed], [value for _, value in passed], "o-", color=colour, label=f"HLO, {corner}")
        if highest_ghz(static[corner]) is not None:
            axes.axhline(highest_ghz(static[corner]), color=colour, linestyle="--", label=f"static, {corner}")
    axes.set_xlabel("Ilatch / Iread")
    axes.set_ylabel("highest rate (GHz)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Description": f"Generated by {command}; do not edit"})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table and plot of both dividers' rates and the HLO latch's hold edge.")
    parser.add_argument("--static", required=True, help="rate.py JSON of the static divider")
    parser.add_argument("--hlo", action="append", required=True, help="rate.py JSON of the HLO divider at one code, once a code")
    parser.add_argument("--hold", required=True, help="--out folder of a signoff sim run of the hold bench")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--out", default="doc/results")
    args = parser.parse_args(argv)
    try:
        static = load_sweep(args.static)
        hlos = {}
        for path in args.hlo:
            found = load_sweep(path)
            sels = {result.get("sel") for result in found.values()}
            if len(sels) != 1 or None in sels:
                raise BenchError(f"{path}: the HLO sweeps name SEL {sorted(map(str, sels))}, not one code")
            hlos[sels.pop()] = found
        hlos = dict(sorted(hlos.items(), key=lambda item: -drive.code(item[0])))
        hold = {corner: hold_figures(args.hold, corner) for corner in args.corners}
        commits = {entry["commit"] for found in hlos.values() for entry in found.values()}
        made_by = {"command": "make study", "static": ", ".join(sorted({entry["commit"] for entry in static.values()})),
                   "hlo": ", ".join(sorted(commits)), "hold": rate.commit()}
        report(static, hlos, hold, args.corners, args.out, made_by)
    except BenchError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    print(f"wrote {Path(args.out) / 'divider_rate.md'} and .png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
