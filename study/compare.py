# Static and HLO dividers side by side

import argparse
import re
import sys
from pathlib import Path

from benches import divider, drive, wiring
from benches.spice import BenchError
from study import rate

# read tail of either latch, from which Ilatch / Iread is taken at the specified 3.0 mA
IREAD_MA = 3.0
DIVIDER_NAMES = {divider.STATIC: "static", divider.HLO: "HLO"}
HOLD_FIGURES = ("bound_ma", "degenerated_ma", "margin_estimate_ma",
                *(prefix + name for prefix in ("", "stressed_") for name in
                  ("edge_ma", "edge_over_bound", "edge_over_degenerated", "edge_over_margin_estimate")))
# latch current of one unit of the sink
HOLD_UNIT_MA = 0.25
HOLD_RECORD = "commit.txt"


def load_sweep(path):
    """Each corner's sweep and reference figures of one rate.py run."""
    found = rate.load_runs(path)
    for corner, result in found.items():
        if not isinstance(result, dict) or not result.get("reference") or "sweep" not in result:
            raise BenchError(f"{path}: {corner} has no sweep or no reference figures")
    return found


def load_ideal(path):
    """Each corner's ideal-clock highest rate of one rate.py --ideal-clock run, with the cell and SEL it ran at."""
    found = rate.load_runs(path, "ideal-clock run")
    for corner, result in found.items():
        if not isinstance(result, dict) or "buffered" not in result or "cell" not in result:
            raise BenchError(f"{path}: {corner} has no ideal-clock highest rate")
        # a corner whose sweep found no highest rate has no ideal-clock run, and says so by two nulls
        nothing_to_start = result["buffered"] is None and "highest" in result and result["highest"] is None
        if not result.get("highest") and not nothing_to_start:
            raise BenchError(f"{path}: {corner} has no ideal-clock highest rate")
    keys = {(result["cell"], result.get("sel")) for result in found.values()}
    if len(keys) != 1:
        raise BenchError(f"{path}: the corners ran {len(keys)} dividers or codes, not one")
    return keys.pop(), found


def attach_ideal(sweeps, ideals):
    """Put each corner's ideal-clock run beside the sweep of the same divider and code."""
    runs = {}
    for key, found in ideals:
        if key in runs:
            raise BenchError(f"two ideal-clock runs of {key[0]} at SEL {key[1]}")
        runs[key] = found
    for found in sweeps:
        for corner, entry in found.items():
            entry["ideal"] = runs.get((entry.get("cell"), entry.get("sel")), {}).get(corner)


def ideal_highest(entry, name, corner):
    """The ideal-clock highest rate of one row, which must have started from that row's buffered highest rate."""
    found = entry.get("ideal")
    if not found:
        raise BenchError(f"no ideal-clock highest rate of {name} at {corner}")
    buffered = entry["sweep"].get("highest")
    if buffered is None and found["buffered"] is None and found["highest"] is None:
        return "none (no buffered rate to start from)"
    if buffered is None or found["buffered"] != buffered["rate"]:
        raise BenchError(f"the ideal-clock run of {name} at {corner} did not start from its sweep's highest rate")
    return rate.describe(rate.Boundary(**found["highest"]), "highest", end="the bracket's end")


def block_loads(sweeps):
    """The wiring load in fF of each divider's clock and latch nets, from the netlist that its sweeps ran on,
    which must give every sweep of a divider the same loads; and the nets in their order."""
    texts, blocks = {}, {}
    for found in sweeps:
        for corner, entry in found.items():
            cell, path = entry.get("cell"), entry.get("netlist")
            if not cell or not path or not Path(path).is_file():
                raise BenchError(f"the sweep of {cell} at {corner} names no netlist that exists ({path})")
            if path not in texts:
                texts[path] = Path(path).read_text()
            loads = wiring.loads(texts[path], cell)
            if set(loads) != set(wiring.NETS):
                raise BenchError(f"{path}: the wiring loads of {cell} name {', '.join(sorted(loads))}, "
                                 f"not {', '.join(wiring.NETS)}")
            if blocks.setdefault(cell, loads) != loads:
                raise BenchError(f"the sweeps of {cell} ran on netlists with different wiring loads")
    return tuple(wiring.NETS), blocks


def load_lines(nets, blocks):
    """The table of each divider's net loads."""
    lines = ["The wiring load of each block's clock nets and of its master's (MQ) and slave's (SQ) outputs, from the "
             "netlist that its sweeps ran on:", "",
             "| divider | " + " | ".join(f"{net.upper()} (fF)" for net in nets) + " |", "|---|" + "---|" * len(nets)]
    for cell, loads in blocks.items():
        lines.append(f"| {DIVIDER_NAMES.get(cell, cell)} | " + " | ".join(f"{loads[net]:.2f}" for net in nets) + " |")
    return lines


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
    if bad := [name for name, value in found.items() if not 0 < value < float("inf")]:
        raise BenchError(f"{log}: {', '.join(bad)} not positive and finite")
    return found


def hold_commit(folder):
    """The commit that a signoff sim run of the hold bench was made at, from the record that make study-hold
    writes beside it once the run ends."""
    folder = Path(folder)
    logs = [log.stat().st_mtime for log in (folder / "spec/hold").glob("*/command.log")]
    if not logs:
        raise BenchError(f"no hold run at {folder / 'spec/hold'}")
    record = folder / HOLD_RECORD
    if not record.is_file():
        raise BenchError(f"{record} is missing, so the hold run's commit is not known (make study-hold writes it)")
    if record.stat().st_mtime < max(logs):
        raise BenchError(f"{record} is older than the hold run in {folder}, so it does not name that run's commit")
    found = record.read_text().strip()
    if not found:
        raise BenchError(f"{record} names no commit")
    return found


def code_ma(sel):
    return drive.code(sel) * HOLD_UNIT_MA


def held_codes(edge_ma, sels):
    """The SEL settings whose nominal latch current reaches a hold edge."""
    return [sel for sel in sels if code_ma(sel) >= edge_ma]


def hold_lines(hold, corners, sels, commit):
    """Both hold edges against the three estimates at each corner, and the codes that hold after each write."""
    writes = (("from rest", ""), ("after the stressed write", "stressed_"))
    codes = [drive.code(sel) for sel in sels]
    lines = [f"The hold edges of the extracted HLO latch are from bench hold at commit {commit}, each the worse of "
             "the two stored values, bisected to 1 %. From rest, the latch is written by the clock with D left at the "
             "stored value. The stressed write holds the opposite state for 20 ns, turns D to the stored value for one "
             "read phase and turns it back as the clock falls, as the slave of a divider does. The estimates are the "
             "bound VT / RL, the edge of bistability of a pair degenerated by RE, 2 VT / (RL - RE), and the margin "
             "estimate 2 VT / (RL tanh(1 - RE / RL)), at which that pair keeps exactly the 2 VT of a held state.", "",
             "| corner | VT / RL (mA) | 2 VT / (RL - RE) (mA) | 2 VT / (RL tanh(1 - RE / RL)) (mA) |",
             "|---|---|---|---|"]
    for corner in corners:
        found = hold[corner]
        lines.append(f"| {corner} | {found['bound_ma']:.3f} | {found['degenerated_ma']:.3f} | "
                     f"{found['margin_estimate_ma']:.3f} |")
    lines += ["", f"A code holds where its nominal latch current reaches the edge. Codes {rate.listed(codes)} give "
              f"{rate.listed(f'{code_ma(sel):.2f}' for sel in sels)} mA at {HOLD_UNIT_MA} mA a unit of the sink. The sink's "
              "own current differs from these by a few percent.", "",
              "| corner | write | hold edge (mA) | over VT / RL | over 2 VT / (RL - RE) | over the margin estimate | "
              "codes that hold |", "|---|---|---|---|---|---|---|"]
    for corner in corners:
        found = hold[corner]
        for write, prefix in writes:
            held = [drive.code(sel) for sel in held_codes(found[f"{prefix}edge_ma"], sels)]
            lines.append(f"| {corner} | {write} | {found[f'{prefix}edge_ma']:.3f} | "
                         f"{found[f'{prefix}edge_over_bound']:.2f} | {found[f'{prefix}edge_over_degenerated']:.2f} | "
                         f"{found[f'{prefix}edge_over_margin_estimate']:.2f} | {', '.join(map(str, held)) or 'none'} |")

    # name the codes that only one write holds
    sentences = []
    for corner in corners:
        rest, stressed = (set(held_codes(hold[corner][f"{prefix}edge_ma"], sels)) for _, prefix in writes)
        for only, first, second in ((rest - stressed, "from rest", "after the stressed write"),
                                    (stressed - rest, "after the stressed write", "from rest")):
            if only:
                numbers = [drive.code(sel) for sel in sels if sel in only]
                sentences.append(f"At {corner}, code{'s' * (len(numbers) > 1)} {rate.listed(numbers)} "
                                 f"hold{'s' * (len(numbers) == 1)} {first} but not {second}.")
    lines += ["", " ".join(sentences) or "Every code holds after both writes alike at every corner.", ""]
    return lines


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
                         f"{rate.describe(_boundary(entry, 'highest'), 'highest', entry['sweep']['grid'])} | "
                         f"{ideal_highest(entry, name, corner)} | {relative} |")
    return lines


def _boundary(entry, side):
    found = entry["sweep"].get(side)
    return None if found is None else rate.Boundary(**found)


def fastest(hlos, corner):
    """The HLO divider's greatest highest rate at a corner over its codes, and the codes that reach it."""
    found = {sel: _boundary(result[corner], "highest") for sel, result in hlos.items() if corner in result}
    reached = [boundary for boundary in found.values() if boundary]
    if not reached:
        return None, []
    best = max(reached, key=lambda boundary: boundary.rate)
    return best, [drive.code(sel) for sel, boundary in found.items() if boundary and boundary.rate == best.rate]


def headline(static, hlos):
    """The sentences that open the page, each corner's highest rate of both dividers."""
    sentences = []
    for corner, entry in static.items():
        best, codes = fastest(hlos, corner)
        hlo = (f"{rate.describe(best, 'highest')} at code{'s' * (len(codes) > 1)} {rate.listed(codes)}" if best
               else "none at any code")
        sentences.append(f"At {corner} the highest rate is {rate.describe(_boundary(entry, 'highest'), 'highest')} "
                         f"for the static divider and {hlo} for the HLO divider.")
    return " ".join(sentences)


def sweeps_ran(made_by):
    if made_by["static"] == made_by["hlo"]:
        return f"Both sweeps ran at commit {made_by['static']}"
    return f"The static divider's sweep ran at commit {made_by['static']}, and the HLO divider's at commit {made_by['hlo']}"


def report(static, hlos, hold, corners, out, command, made_by, loads):
    lines = ["# Static and HLO divider rates", "", headline(static, hlos), "",
             "| divider | corner | Ilatch / Iread | swing of Y (mV) | core current (mA) | A falling to output (ps) | lowest rate | highest rate | highest rate, ideal clock | gain at equal core current |",
             "|---|---|---|---|---|---|---|---|---|---|", *rows(static, hlos), "",
             f"{sweeps_ran(made_by)}, on the same ph_ecl_clock_buffer and with the same edge count. {rate.passing_rule()} "
             f"Each boundary is bisected to {rate.TOLERANCE * 100:g} %, and swing, core current and delay are read at "
             f"{rate.REFERENCE_RATE / 1e9:g} GHz. The core current is the emitter current of both read tails and, in the "
             "HLO divider, of both sinks at the operating point. The gain column is the highest rate per mA of core "
             "current over the static divider's at that corner, which sets both dividers to equal core current on the "
             "assumption that the rate scales with it.",
             "",
             f"The ideal-clock column is the highest rate bisected again with the clock buffer's two output followers and "
             f"their pull-downs taken out of the block, and clk and clk_n driven through {rate.IDEAL_OHM} ohm by sines in "
             f"antiphase between the settled levels that the buffer delivers at {rate.REFERENCE_RATE / 1e9:g} GHz at that "
             f"corner. Its bracket runs from the buffered highest rate, which must pass, up to a factor of {rate.IDEAL_SPAN:g} "
             f"above it. These runs were made at commit {made_by['ideal']}.",
             "",
             "In 11.8 GHz GaInP/GaAs HBT dynamic frequency divider using HLO-FF technique (Microwave and Optical "
             "Technology Letters 50, 2008, section 3) the static divider used transistors of the clock pair's size "
             "throughout, while the HLO divider had read and latch pairs of half that size. Here the read and latch pairs "
             "of both latches are sized alike (Nx = 1), so the comparison holds the sizing fixed.", "",
             *load_lines(*loads), "",
             *hold_lines(hold, corners, list(hlos), made_by["hold"]),
             "![highest rate against Ilatch / Iread](divider_rate.png)", *rate.generated_by(command, "divider_rate.png")]
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "divider_rate.md").write_text("\n".join(lines))
    label = (f"sweeps at commit {made_by['static']}" if made_by["static"] == made_by["hlo"]
             else f"static sweep at commit {made_by['static']}, HLO sweeps at commit {made_by['hlo']}")
    plot(static, hlos, out / "divider_rate.png", command, label)


def plot(static, hlos, path, command, label):
    figure, axes = rate.new_plot()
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
    rate.save_plot(figure, path, command, label)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(description="Table and plot of both dividers' rates and the HLO latch's hold edge, "
                                     "written from stored runs.")
    parser.add_argument("--static", required=True, help="rate.py JSON of the static divider")
    parser.add_argument("--hlo", action="append", required=True, help="rate.py JSON of the HLO divider at one code, once a code")
    parser.add_argument("--hold", required=True, help="--out folder of a signoff sim run of the hold bench with "
                        "PULSE_HARBOR_HOLD_STUDY=1, as make study-hold runs it")
    parser.add_argument("--ideal", action="append", required=True,
                        help="rate.py --ideal-clock JSON of the static divider or of the HLO divider at one code, once each")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--out", default="doc/results")
    args = parser.parse_args(argv)
    try:
        # read the sweeps, one code an HLO file
        static = load_sweep(args.static)
        hlos = {}
        for path in args.hlo:
            found = load_sweep(path)
            sels = {result.get("sel") for result in found.values()}
            if len(sels) != 1 or None in sels:
                raise BenchError(f"{path}: the HLO sweeps name SEL {sorted(map(str, sels))}, not one code")
            hlos[sels.pop()] = found
        hlos = dict(sorted(hlos.items(), key=lambda item: -drive.code(item[0])))

        # attach the ideal-clock runs, the net loads and the hold edges
        ideals = [load_ideal(path) for path in args.ideal]
        attach_ideal([static, *hlos.values()], ideals)
        loads = block_loads([static, *hlos.values()])
        hold = {corner: hold_figures(args.hold, corner) for corner in args.corners}

        # name each run by the commit it was made at
        made_by = {"static": rate.commits(static.values()),
                   "hlo": rate.commits(entry for found in hlos.values() for entry in found.values()),
                   "ideal": rate.commits(entry for _, found in ideals for entry in found.values()),
                   "hold": hold_commit(args.hold)}
        report(static, hlos, hold, args.corners, args.out, rate.command_line("study.compare", argv), made_by, loads)
    except BenchError as error:
        return rate.failure("compare", error)
    print(f"wrote {Path(args.out) / 'divider_rate.md'} and .png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
