# Static divider under two extractions

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study"))

import pex  # noqa: E402
import rate  # noqa: E402

CELL = "ph_divider_static"
# the master latch's load on its Q output, and the slave's output, which runs to the master and the output buffer
LOAD = ("VCC", "MQ")
NET = "SQ"
CORNER = "typ_3p30V_27C"


def highest(path, corner=CORNER):
    """The highest passing rate of a sweep's JSON at a corner, and whether it lies beyond the grid."""
    path = Path(path)
    if not path.is_file():
        raise pex.PexError(f"no sweep at {path}")
    try:
        found = json.loads(path.read_text())[corner]["sweep"]["highest"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise pex.PexError(f"{path} holds no highest rate at {corner}") from None
    if found is None:
        raise pex.PexError(f"{path}: no rate passed at {corner}")
    return found["rate"], found["beyond_grid"]


def difference(old, new):
    return f"{(new - old) / old * 100:+.1f} %"


def main(argv=None):
    parser = argparse.ArgumentParser(description="RL, a node capacitance and the highest rate under both extractions.")
    parser.add_argument("--signoff-sweep", default="build/study/rate/static_rate.json")
    parser.add_argument("--pex-sweep", default="build/study/pex/static_rate_pex.json")
    parser.add_argument("--signoff-netlist", default=f"build/extracted/{CELL}.spice")
    parser.add_argument("--pex-netlist", default=f"build/pex/{CELL}.spice")
    parser.add_argument("--out", default="doc/results/static_pex.md")
    args = parser.parse_args(argv)
    try:
        at = pex.corner(CORNER)
        figures = {}
        for source, path in (("signoff", args.signoff_netlist), ("klayout-pex", args.pex_netlist)):
            netlist = pex.load_netlist(path, CELL)
            folder = pex.OUTPUT / f"{CELL}.values" / source
            load = pex.load_resistance(netlist, *LOAD, lambda devices: pex.resistor_values(devices, at, folder))
            figures[source] = {"rl": load.total_ohms, "device": load.device_ohms, "wiring": load.wiring_ohms,
                               "c": pex.net_capacitance(netlist, NET) * 1e15}
        rates = {"signoff": highest(args.signoff_sweep), "klayout-pex": highest(args.pex_sweep)}
    except (pex.PexError, OSError) as error:
        print(f"extractions: {error}", file=sys.stderr)
        return 1

    def rate_text(found):
        value, beyond = found
        return f"above {value / 1e9:.4g} (the grid's end)" if beyond else f"{value / 1e9:.4g}"

    old, new = figures["signoff"], figures["klayout-pex"]
    rows = [("RL, VCC to MQ (ohm)", old["rl"], new["rl"]), ("of which the rppd device (ohm)", old["device"], new["device"]),
            ("of which wiring in series (ohm)", old["wiring"], new["wiring"]), (f"capacitance on {NET} (fF)", old["c"], new["c"])]
    lines = [f"# {CELL} under two extractions", "",
             f"Written by `make study` at commit {rate.commit()}, at {CORNER}. The signoff netlist is Magic's RC extraction "
             "that `signoff extract` writes. The klayout-pex netlist comes from its 2.5D engine in capacitance mode, "
             "because its resistance pass has no model of the npn13G2 emitter window, so it holds no wiring resistance. "
             "Each rppd is simulated alone at 0.1 V. The highest rate is the rate sweep's upper boundary, bisected to 1 %, "
             "with the klayout-pex netlist swapped in for the divider and everything else unchanged.", "",
             "| figure | signoff | klayout-pex | difference |", "|---|---|---|---|"]
    for label, first, second in rows:
        change = difference(first, second) if first else "none"
        lines.append(f"| {label} | {first:.3f} | {second:.3f} | {change} |")
    first_rate, second_rate = rates["signoff"][0], rates["klayout-pex"][0]
    lines.append(f"| highest rate (GHz) | {rate_text(rates['signoff'])} | {rate_text(rates['klayout-pex'])} | "
                 f"{difference(first_rate, second_rate)} |")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
