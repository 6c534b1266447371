# Wiring load of both dividers' clock and latch outputs

import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from benches import divider, spice
from benches.spice import BenchError

NETS = ("clk", "clk_n", "mq", "mq_n", "sq", "sq_n")
PARTNERS = {"clk": "clk_n", "clk_n": "clk", "mq": "mq_n", "mq_n": "mq", "sq": "sq_n", "sq_n": "sq"}
CELLS = (divider.STATIC, divider.HLO)
AC_NET = "clk"
# At 1 MHz the wiring resistors move the current by about (2 pi f R C) squared, far below the print's digits.
AC_HZ = 1e6
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclass
class Wiring:
    cell: str
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    nodes: set = field(default_factory=set)


def number(word, line):
    """A SPICE value with an optional scale suffix, which must be finite."""
    match = re.fullmatch(rf"({spice.NUMBER})(meg|[tgkmunpf])?", word.lower())
    if not match:
        raise BenchError(f"{word!r} is not a number: {line}")
    value = float(match[1]) * SCALE[match[2] or ""]
    if not math.isfinite(value):
        raise BenchError(f"{word!r} is not a finite value: {line}")
    return value


def wiring(text, cell):
    """Extracted wiring resistors and capacitors of one subcircuit, nodes in lower case as ngspice reads them."""
    lines = re.sub(r"\n\+", " ", text).split("\n")
    starts = [index for index, line in enumerate(lines) if [word.lower() for word in line.split()[:2]] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise BenchError(f"the netlist has {len(starts)} subcircuits {cell}, not one")
    found = Wiring(cell)

    # read the body up to .ends
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0].lower()
        if kind == ".ends":
            return found
        if kind.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            found.nodes.update(word.lower() for word in nodes[:-1])
        elif kind.startswith(("rw", "cw")):
            if len(words) != 4:
                raise BenchError(f"{cell}: a wiring element is name, two nodes and a value: {line.strip()}")
            value = number(words[3], line.strip())
            first, second = words[1].lower(), words[2].lower()
            found.nodes.update((first, second))
            if kind.startswith("rw"):
                if value <= 0:
                    raise BenchError(f"{cell}: wiring resistor of {value:g} ohm: {line.strip()}")
                found.resistors.append((words[0], first, second, value))
            else:
                if value < 0:
                    raise BenchError(f"{cell}: negative wiring capacitor: {line.strip()}")
                found.capacitors.append((words[0], first, second, value))
        elif not kind.startswith("rfloat"):
            raise BenchError(f"{cell}: unparsed line in the extracted netlist: {line.strip()}")
    raise BenchError(f"{cell}: the subcircuit has no .ends")


def members(found, net):
    """The labelled node and every node joined to it through wiring resistors, all of which must be named for it."""
    joined = {}
    for _, first, second, _ in found.resistors:
        joined.setdefault(first, set()).add(second)
        joined.setdefault(second, set()).add(first)
    seen, waiting = {net}, [net]
    while waiting:
        for other in joined.get(waiting.pop(), ()):
            if other not in seen:
                seen.add(other)
                waiting.append(other)
    if strangers := sorted(node for node in seen if spice.net(node) != net):
        raise BenchError(f"{found.cell}: wiring resistors join {net} to {', '.join(strangers)}")
    return seen


def load(found, net):
    """Wiring load of a net in F. A capacitor to the partner's net counts twice, because the pair swings in
    opposite phase. A capacitor with both ends on the net carries no current and is left out."""
    own, partner = members(found, net), members(found, PARTNERS[net])
    total = 0.0
    for _, first, second, farads in found.capacitors:
        if (first in own) == (second in own):
            continue
        other = second if first in own else first
        total += 2 * farads if other in partner else farads
    return total


def loads(text, cell):
    """Wiring load of each of NETS in fF, which must be present and above zero."""
    found = wiring(text, cell)
    result = {}
    for net in NETS:
        if net not in found.nodes:
            raise BenchError(f"{cell} has no net {net}")
        result[net] = load(found, net) * 1e15
        if result[net] <= 0:
            raise BenchError(f"{cell}: no wiring load on {net}")
    return result


def ratios(static, hlo):
    """Each net's load in the HLO divider over that in the static divider."""
    if missing := [net for net in NETS if net not in static or net not in hlo]:
        raise BenchError(f"no load on {', '.join(missing)} in one of the dividers")
    return {net: hlo[net] / static[net] for net in NETS}


def largest(values):
    """The net with the largest value, and that value."""
    return max(values.items(), key=lambda item: item[1])


def ac_deck(found, net):
    """The net's own wiring, its partner's wiring resistors and every other node on ground, with the net driven
    by 1 V AC and its partner by 1 V AC in opposite phase."""
    own, partner = members(found, net), members(found, PARTNERS[net])
    kept = own | partner

    def node(name):
        return name if name in kept else "0"

    lines = [f"* wiring of {net} in {found.cell} at {AC_HZ:g} Hz",
             f"vnet {net} 0 dc 0 ac 1", f"vpartner {PARTNERS[net]} 0 dc 0 ac 1 180"]
    lines += [f"{name} {first} {second} {ohms!r}" for name, first, second, ohms in found.resistors
              if first in kept]
    lines += [f"{name} {node(first)} {node(second)} {farads!r}" for name, first, second, farads in found.capacitors
              if first in own or second in own]
    lines += [".control", "set numdgt=10", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
              f"let wiring_ac = -imag(vnet#branch) / (2 * pi * {AC_HZ:g})", "print wiring_ac", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_capacitance(output):
    """Capacitance in fF that the AC run prints, which must be above zero."""
    farads = spice.values(output, ["wiring_ac"])["wiring_ac"]
    if farads <= 0:
        raise BenchError(f"the AC run gives a wiring capacitance of {farads:g} F")
    return farads * 1e15


def main():
    try:
        conditions = spice.environment()
        path = Path(conditions["netlist"])
        if not path.is_file():
            raise BenchError(f"no netlist at {path}")
        text = path.read_text()

        # sum both dividers' nets
        static, hlo = (loads(text, cell) for cell in CELLS)
        ratio = ratios(static, hlo)

        # measure the static divider's clock again in an AC run
        deck = ac_deck(wiring(text, divider.STATIC), AC_NET)
        ac_ff = ac_capacitance(spice.run(deck, conditions["dir"], f"wiring_{AC_NET}"))
    except BenchError as error:
        return spice.fail(error)

    # print the table and figures
    print(f"  {'net':6} {divider.STATIC:>18} {divider.HLO:>16} {'ratio':>7}")
    for net in NETS:
        print(f"  {net:6} {static[net]:15.3f} fF {hlo[net]:13.3f} fF {ratio[net]:7.3f}")
    worst_net, worst = largest(ratio)
    static_net, static_ff = largest(static)
    print(f"  largest ratio on {worst_net}, largest static load on {static_net}")
    print(f"  {AC_NET} of {divider.STATIC}: {static[AC_NET]:.3f} fF summed, {ac_ff:.3f} fF from the AC run at {AC_HZ / 1e6:g} MHz")
    spice.figure("hlo_over_static_max", worst)
    spice.figure("static_max_ff", static_ff)
    spice.figure("ac_second_ratio", static[AC_NET] / ac_ff)
    return 0


if __name__ == "__main__":
    sys.exit(main())
