# Static divider under two extractions

import argparse
import json
import os
import sys
from pathlib import Path

from benches import elements
from benches.spice import BenchError
from study import pex, rate

CELL = "ph_divider_static"
# The slave's Q output (SQ) runs to the master and the output buffer. klayout-pex names only labelled nets,
# so SQ is found in each netlist as the base of the follower whose emitter is the port Y.
OUTPUT = "Y"
CORNER = "typ_3p30V_27C"


def highest(path, corner=CORNER):
    """The highest passing rate of a sweep's JSON at a corner, whether it lies beyond the grid, and the
    commit that the sweep ran on."""
    path = Path(path)
    if not path.is_file():
        raise pex.PexError(f"no sweep at {path}")
    try:
        entry = json.loads(path.read_text())[corner]
        found, made_at = entry["sweep"]["highest"], entry["commit"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise pex.PexError(f"{path} holds no highest rate and commit at {corner}") from None
    if found is None:
        raise pex.PexError(f"{path}: no rate passed at {corner}")
    return found["rate"], found["beyond_grid"], made_at


def follower_base(netlist, emitter=OUTPUT):
    """The base net of the one npn13G2 whose emitter is on the given net."""
    found = {pex.net_of(item.nodes[1]) for item in netlist.elements
             if item.kind == "X" and item.model.lower() == pex.NPN_MODEL and len(item.nodes) >= 3
             and pex.net_of(item.nodes[2]) == emitter.lower()}
    if len(found) != 1:
        raise pex.PexError(f"{netlist.where}: {len(found)} npn13G2 bases follow into {emitter}, not one")
    return found.pop()


def difference(old, new):
    return f"{(new - old) / old * 100:+.1f} %"


def measure(args):
    """RL from VCC to SQ, its rppd device and wiring, and the capacitance on SQ, in both netlists."""
    conditions = rate.conditions_from(args.sim, CORNER)
    figures = {}
    for source, path in (("signoff", args.signoff_netlist), ("klayout-pex", args.pex_netlist)):
        netlist = pex.load_netlist(path, CELL)
        folder = pex.OUTPUT / f"{CELL}.values" / source

        def device_ohms(devices):
            return elements.resistances(conditions, devices, folder)

        net = follower_base(netlist)
        load = pex.load_resistance(netlist, "VCC", net, device_ohms)
        figures[source] = {"rl": load.total_ohms, "device": load.device_ohms, "wiring": load.wiring_ohms,
                           "c": pex.net_capacitance(netlist, net) * 1e15, "net": net}
    return figures


def page(figures, made_at, rates, command):
    """The comparison as Markdown lines, RL and the capacitance measured at commit made_at."""
    def rate_text(found):
        value, beyond, _ = found
        return f"above {value / 1e9:.2f} (the grid's end)" if beyond else f"{value / 1e9:.2f}"

    def rate_words(found):
        return rate.describe(rate.Boundary(found[0], beyond_grid=found[1]), "highest")

    old, new = figures["signoff"], figures["klayout-pex"]
    first_rate, second_rate = rates["signoff"][0], rates["klayout-pex"][0]
    made = {source: found[2] for source, found in rates.items()}
    sweeps = (f"Both sweeps ran at commit {made['signoff']}" if made["signoff"] == made["klayout-pex"]
              else f"The signoff sweep ran at commit {made['signoff']} and the klayout-pex sweep at commit {made['klayout-pex']}")
    rows = [("RL, VCC to SQ (ohm)", old["rl"], new["rl"]), ("of which the rppd device (ohm)", old["device"], new["device"]),
            ("of which wiring in series (ohm)", old["wiring"], new["wiring"]), ("capacitance on SQ (fF)", old["c"], new["c"])]
    lines = [f"# {CELL} under two extractions", "",
             f"At {CORNER} the highest rate is {rate_words(rates['klayout-pex'])} with the klayout-pex netlist and "
             f"{rate_words(rates['signoff'])} with the signoff netlist ({difference(first_rate, second_rate)}).", "",
             "| figure | signoff | klayout-pex | difference |", "|---|---|---|---|"]
    for label, first, second in rows:
        change = difference(first, second) if first else "none"
        lines.append(f"| {label} | {first:.3f} | {second:.3f} | {change} |")
    lines += [f"| highest rate (GHz) | {rate_text(rates['signoff'])} | {rate_text(rates['klayout-pex'])} | "
              f"{difference(first_rate, second_rate)} |", "",
              f"{sweeps}, and RL and the capacitance were measured at commit {made_at}. The signoff netlist is "
              "Magic's RC extraction that `signoff extract` writes. The klayout-pex netlist comes from its 2.5D engine in "
              "capacitance mode, because its resistance pass has no model of the npn13G2 emitter window, so it holds no "
              f"wiring resistance. SQ, the slave's Q output, is the base of the output follower into Y (named {old['net']} "
              f"and {new['net']} in the two netlists). Each rppd is simulated alone at 0.1 V under the header of signoff's "
              f"sim run that the sweep used. The highest rate is the rate sweep's upper boundary, bisected to "
              f"{rate.TOLERANCE * 100:g} %, with the klayout-pex netlist swapped in for the divider and everything else "
              "unchanged."]
    return lines + rate.generated_by(command, source="the stored sweeps and its own runs of each rppd")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(description="RL, a node capacitance and the highest rate under both extractions.")
    parser.add_argument("--signoff-sweep", default="build/study/rate/static_rate.json")
    parser.add_argument("--pex-sweep", default="build/study/pex/static_rate_pex.json")
    parser.add_argument("--signoff-netlist", default=f"build/extracted/{CELL}.spice")
    parser.add_argument("--pex-netlist", default=f"build/pex/{CELL}.spice")
    parser.add_argument("--out", default="doc/results/static_pex.md")
    parser.add_argument("--sim", default="build/study/sim", help="--out folder of the signoff sim run that the sweep used")
    args = parser.parse_args(argv)

    # ngspice finds the kit's compiled models through the start-up file that signoff wrote
    os.environ["SPICE_USERINIT_DIR"] = str(Path(args.sim, "spice").resolve())
    made_at = rate.commit()
    try:
        figures = measure(args)
        rates = {"signoff": highest(args.signoff_sweep), "klayout-pex": highest(args.pex_sweep)}
    except (pex.PexError, BenchError, OSError) as error:
        return rate.failure("extractions", error)
    lines = page(figures, made_at, rates, rate.command_line("study.extractions", argv))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
