# klayout-pex extraction and parasitic readers

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "pex"

RESISTOR_MODELS = ("rppd", "rhigh", "rsil")
TAP_MODELS = ("ptap1", "ntap1")
NPN_MODEL = "npn13g2"

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.I)


class PexError(Exception):
    pass


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


# SPICE netlists

@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    value: float | None = None
    params: dict = field(default_factory=dict)
    line: int = 0

    @property
    def kind(self):
        return self.name[0].upper()


@dataclass
class Netlist:
    name: str
    ports: list
    elements: list
    where: str


def number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    scale = SCALES.get((match[2] or "").lower(), 1.0)
    return float(match[1]) * scale


def cards(text):
    """(line number, card) with continuation lines joined and comments left out."""
    found = []
    for index, raw in enumerate(text.split("\n"), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise PexError(f"line {index}: continuation with nothing to continue")
            found[-1] = (found[-1][0], found[-1][1] + " " + line[1:].strip())
        else:
            found.append((index, line))
    return found


def element(line, card, where):
    tokens = re.sub(r"\s*=\s*", "=", card).split()
    name = tokens[0]
    words = [token for token in tokens[1:] if "=" not in token]
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
    kind = name[0].upper()
    if kind in "CR":
        what = "capacitor" if kind == "C" else "resistor"
        if len(words) != 3:
            raise PexError(f"{where}:{line}: garbled {what} line: {card}")
        try:
            value = number(words[2])
        except ValueError:
            raise PexError(f"{where}:{line}: garbled {what} line: {card}") from None
        return Element(name, words[:2], "", value, params, line)
    if kind == "X":
        if len(words) < 2:
            raise PexError(f"{where}:{line}: garbled subcircuit line: {card}")
        return Element(name, words[:-1], words[-1], None, params, line)
    return Element(name, words, "", None, params, line)


def read_netlist(text, where="netlist", cell=None):
    """The first subcircuit of a netlist, or the one named cell."""
    inside = None
    elements = []
    for line, card in cards(text):
        words = card.split()
        keyword = words[0].lower()
        if inside is None:
            if keyword == ".subckt" and len(words) >= 2 and (cell is None or words[1].lower() == cell.lower()):
                inside = (words[1], [word for word in words[2:] if "=" not in word])
            continue
        if keyword == ".ends":
            return Netlist(inside[0], inside[1], elements, where)
        if keyword.startswith("."):
            continue
        elements.append(element(line, card, where))
    if inside is not None:
        raise PexError(f"{where}: subcircuit {inside[0]} has no .ends")
    raise PexError(f"{where}: no subcircuit {cell or ''}".rstrip())


def load_netlist(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise PexError(f"no netlist at {path}")
    return read_netlist(path.read_text(), str(path), cell)


def schematic_ports(path, cell):
    return load_netlist(path, cell).ports


# Parasitic readers

def net_of(node):
    """The net of a node, with pieces of wiring (Q__label1xt2) on their net."""
    return node.split("__")[0].lower()


def check_net(netlist, net):
    known = {net_of(node) for item in netlist.elements for node in item.nodes} | {port.lower() for port in netlist.ports}
    if net.lower() not in known:
        raise PexError(f"{netlist.where}: no net {net} in {netlist.name}")


def net_capacitance(netlist, net):
    """Farads of every capacitor with a terminal on the net or one of its pieces, each counted once."""
    check_net(netlist, net)
    return sum(item.value for item in netlist.elements
               if item.kind == "C" and any(net_of(node) == net.lower() for node in item.nodes))


@dataclass
class Load:
    devices: list
    device_ohms: float
    total_ohms: float

    @property
    def wiring_ohms(self):
        return self.total_ohms - self.device_ohms


def effective_resistance(branches, start, end):
    """Ohms between two nodes of a resistor network given as (node, node, ohms) branches."""
    neighbours = {}
    for first, second, ohms in branches:
        if ohms <= 0:
            raise PexError(f"resistance {ohms} ohm between {first} and {second}")
        neighbours.setdefault(first, set()).add(second)
        neighbours.setdefault(second, set()).add(first)

    # Keep the part joined to the end node
    reached, waiting = {end}, [end]
    while waiting:
        for other in neighbours.get(waiting.pop(), ()):
            if other not in reached:
                reached.add(other)
                waiting.append(other)
    if start not in reached:
        raise PexError(f"no resistive path from {start} to {end}")

    # Solve the node equations with the end node grounded and 1 A into the start node
    nodes = sorted(reached - {end})
    index = {node: position for position, node in enumerate(nodes)}
    size = len(nodes)
    matrix = [[0.0] * (size + 1) for _ in range(size)]
    for first, second, ohms in branches:
        if first not in reached or first == second:
            continue
        conductance = 1.0 / ohms
        for node, other in ((first, second), (second, first)):
            if node in index:
                matrix[index[node]][index[node]] += conductance
                if other in index:
                    matrix[index[node]][index[other]] -= conductance
    matrix[index[start]][size] = 1.0
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(column + 1, size):
            factor = matrix[row][column] / matrix[column][column]
            if factor:
                for position in range(column, size + 1):
                    matrix[row][position] -= factor * matrix[column][position]
    voltages = [0.0] * size
    for row in reversed(range(size)):
        known = sum(matrix[row][position] * voltages[position] for position in range(row + 1, size))
        voltages[row] = (matrix[row][size] - known) / matrix[row][row]
    return voltages[index[start]]


def load_resistance(netlist, first, second, device_ohms):
    """The resistor devices between two nets with the wiring of both nets in series.

    device_ohms maps a list of resistor elements to their ohms in the same order."""
    check_net(netlist, first)
    check_net(netlist, second)
    pair = {first.lower(), second.lower()}
    devices = [item for item in netlist.elements if item.kind == "X" and item.model.lower() in RESISTOR_MODELS
               and len(item.nodes) >= 2 and {net_of(node) for node in item.nodes[:2]} == pair]
    if not devices:
        raise PexError(f"{netlist.where}: no resistor between {first} and {second}")
    values = device_ohms(devices)
    branches = [(item.nodes[0].lower(), item.nodes[1].lower(), ohms) for item, ohms in zip(devices, values)]
    wiring = [item for item in netlist.elements if item.kind == "R" and net_of(item.nodes[0]) in pair
              and net_of(item.nodes[1]) == net_of(item.nodes[0])]
    branches += [(item.nodes[0].lower(), item.nodes[1].lower(), item.value) for item in wiring]
    total = effective_resistance(branches, first.lower(), second.lower())
    return Load([item.name for item in devices], 1.0 / sum(1.0 / ohms for ohms in values), total)


# Conversion of the klayout-pex netlist

def clean_node(node):
    """Drop KLayout's escapes and the dollar signs, which ngspice reads as a comment."""
    return re.sub(r"\\(.)", r"\1", node).replace("$", "_")


def clean_name(name):
    return name[0] + re.sub(r"\W", "", name[1:])


def spice_length(text, device):
    try:
        return f"{number(text) * 1e6:.6g}u"
    except ValueError:
        raise PexError(f"cannot convert {device}: length {text!r}") from None


def only_once(device, params):
    if "m" in params and number(params["m"]) != 1:
        raise PexError(f"cannot convert {device}: multiplier m={params['m']}")


def convert_npn(item, nodes):
    extra = set(item.params) - {"nx", "le", "we", "m"}
    if len(nodes) != 4 or "nx" not in item.params or extra:
        raise PexError(f"cannot convert {item.name} ({item.model}): nodes {len(nodes)}, parameters "
                       f"{' '.join(sorted(item.params))}")
    only_once(item.name, item.params)

    # The kit's npn13G2 takes its size from Nx alone, so le and we go
    count = number(item.params["nx"])
    if count != int(count) or count < 1:
        raise PexError(f"cannot convert {item.name}: Nx={item.params['nx']}")
    return f"XQ{clean_name(item.name)[1:]} {' '.join(nodes)} npn13G2 Nx={int(count)}"


def convert_resistor(item, nodes, wired):
    extra = set(item.params) - {"w", "l", "b", "ps", "m"}
    if len(nodes) != 3 or not {"w", "l"} <= set(item.params) or extra:
        raise PexError(f"cannot convert {item.name} ({item.model}): nodes {len(nodes)}, parameters "
                       f"{' '.join(sorted(item.params))}")
    only_once(item.name, item.params)
    bends = number(item.params.get("b", "0"))
    if bends != int(bends) or bends < 0:
        raise PexError(f"cannot convert {item.name}: b={item.params['b']}")
    words = [f"w={spice_length(item.params['w'], item.name)}", f"l={spice_length(item.params['l'], item.name)}",
             f"b={int(bends)}"]
    if bends and "ps" in item.params:
        words.append(f"ps={spice_length(item.params['ps'], item.name)}")

    # Set postsim only where wiring resistance reaches both heads, because the model then leaves its contacts out
    if set(nodes[:2]) <= wired:
        words.append("postsim=1")
    return f"XR{clean_name(item.name)[1:]} {' '.join(nodes)} {item.model.lower()} {' '.join(words)}"


def convert(text, cell, ports, where="klayout-pex netlist"):
    """The klayout-pex netlist of a cell in the terms of the kit's ngspice models, with the schematic's ports."""
    netlist = read_netlist(text, where, cell)

    # Tie substrate and wells to the nets of their taps
    tied = {}
    for item in netlist.elements:
        if item.kind == "X" and item.model.lower() in TAP_MODELS:
            if len(item.nodes) != 2:
                raise PexError(f"cannot convert {item.name} ({item.model}): {len(item.nodes)} nodes")
            body, net = clean_node(item.nodes[1]), clean_node(item.nodes[0])
            if tied.setdefault(body, net) != net:
                raise PexError(f"{body} is tied to both {tied[body]} and {net}")

    # Name the nets as the schematic does
    by_name = {port.lower(): port for port in ports}
    renamed = {}

    def rename(node):
        if node not in renamed:
            name = clean_node(node)
            seen = set()
            while name in tied and name not in seen:
                seen.add(name)
                name = tied[name]
            renamed[node] = by_name.get(name.lower(), name)
        return renamed[node]

    originals = {node for item in netlist.elements for node in item.nodes} | set(netlist.ports)
    cleaned = {}
    for node in originals:
        cleaned.setdefault(clean_node(node).lower(), set()).add(node)
    if clash := next((names for names in cleaned.values() if len(names) > 1), None):
        raise PexError(f"{where}: nets {' and '.join(sorted(clash))} would get the same name")

    extracted_ports = {rename(port) for port in netlist.ports}
    if missing := [port for port in ports if port not in extracted_ports]:
        raise PexError(f"{where}: no port {' '.join(missing)} on {cell}")
    if extra := sorted(extracted_ports - set(ports)):
        raise PexError(f"{where}: port {' '.join(extra)} of {cell} is not on the schematic and is tied to no port")

    wired = {rename(node) for item in netlist.elements if item.kind == "R" for node in item.nodes}
    devices, parasitics = [], []
    for item in netlist.elements:
        nodes = [rename(node) for node in item.nodes]
        model = item.model.lower()
        if item.kind == "X" and model in TAP_MODELS:
            continue
        if item.kind == "X" and model == NPN_MODEL:
            devices.append(convert_npn(item, nodes))
        elif item.kind == "X" and model in RESISTOR_MODELS:
            devices.append(convert_resistor(item, nodes, wired))
        elif item.kind in "CR" and not item.params:
            if nodes[0] != nodes[1]:
                parasitics.append(f"{clean_name(item.name)} {nodes[0]} {nodes[1]} {item.value:.6g}")
        else:
            what = f"{item.name} ({item.model})" if item.model else item.name
            raise PexError(f"cannot convert {what} on line {item.line} of {where}")

    return "\n".join([f".subckt {cell} {' '.join(ports)}", *devices, *parasitics, f".ends {cell}"]) + "\n"


# Extraction

def kpex_command():
    for candidate in (ROOT / "build" / "venv" / "bin" / "kpex", shutil.which("kpex")):
        if candidate and Path(candidate).is_file():
            return str(candidate)
    raise PexError("klayout-pex is not installed: no build/venv/bin/kpex and no kpex on PATH (.ci/run makes build/venv)")


def last_error(log):
    """The last error that kpex logged, on one line."""
    lines = log.split("\n")
    for index in reversed(range(len(lines))):
        match = re.search(r"\bERROR\s+(.*)", lines[index])
        if match:
            found = [re.sub(r"\s+\S+\.py:\d+\s*$", "", match[1]).strip()]
            for line in lines[index + 1:]:
                if not line.startswith(" ") or not line.strip():
                    break
                found.append(line.strip())
            return " ".join(found)
    return next((line.strip() for line in reversed(lines) if line.strip()), "no output")


def flat_layout(gds, cell, path):
    """Write the cell flat, without the net labels of the blocks placed in it."""
    try:
        import klayout.db as kdb
    except ImportError:
        raise PexError("no klayout Python module: run pex.py with build/venv/bin/python") from None
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PexError(f"cannot read {gds}: {str(error).splitlines()[0]}") from None
    top = layout.cell(cell)
    if top is None:
        raise PexError(f"no cell {cell} in {gds}")

    # Keep only the top cell's labels, because a block's labels would name its nets in every instance alike
    labels = [index for index in layout.layer_indexes() if layout.get_info(index).datatype == 25]
    for below in top.called_cells():
        for index in labels:
            layout.cell(below).shapes(index).clear()

    # Flatten, because klayout-pex puts every capacitor in the top cell under the nets' names in the block
    top.flatten(True)
    top.write(str(path))


def extract(cell, gds=None, schematic=None, output=None):
    """Extract a cell's GDS with the 2.5D engine of klayout-pex into a netlist for ngspice."""
    gds = Path(gds or ROOT / "build" / "gds" / f"{cell}.gds")
    schematic = Path(schematic or ROOT / "cells" / "ecl" / f"{cell}.spice")
    output = Path(output or OUTPUT / f"{cell}.spice")
    work = output.parent / f"{cell}.kpex"

    # Clear the last run
    output.unlink(missing_ok=True)
    shutil.rmtree(work, ignore_errors=True)
    for path, what in ((gds, "GDS"), (schematic, "schematic")):
        if not path.is_file():
            raise PexError(f"no {what} of {cell} at {path}")
    ports = schematic_ports(schematic, cell)
    command = kpex_command()
    work.mkdir(parents=True)

    flat = work / f"{cell}.gds"
    flat_layout(gds, cell, flat)

    # Run the 2.5D engine for capacitance alone, since its resistance pass has no model of the HBT emitter window
    raw = work / f"{cell}_kpex.spice"
    arguments = [command, "extract", "--pdk", "ihp-sg13g2", "--gds", str(flat), "--schematic", str(schematic),
                 "--cell", cell, "--2.5D", "--mode", "CC", "--out-dir", str(work), "--out-netlist", str(raw)]
    print(f"{cell}: klayout-pex 2.5D on {shown(gds)}", flush=True)
    start = time.monotonic()
    done = subprocess.run(arguments, capture_output=True, text=True, env=os.environ | {"COLUMNS": "1000", "NO_COLOR": "1"})
    log = work / "kpex.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise PexError(f"klayout-pex failed on {cell} (exit {done.returncode}): {last_error(done.stdout + done.stderr)}"
                       f" (log {log})")
    if not raw.is_file():
        raise PexError(f"klayout-pex wrote no netlist for {cell} (log {log})")
    print(f"{cell}: klayout-pex took {time.monotonic() - start:.1f} s", flush=True)
    if "Netlists don't match" in done.stdout:
        print(f"{cell}: klayout-pex's LVS does not match the schematic, so the nets are the layout's own", flush=True)

    # Convert and write in one step
    version = re.search(r"klayout-pex (\S+)", raw.read_text(), re.I)
    body = convert(raw.read_text(), cell, ports, str(raw))
    title = f"* {cell}, extracted by klayout-pex {version[1] if version else ''} (2.5D engine, capacitance only)\n"
    partial = output.with_suffix(".partial")
    partial.write_text(title + body)
    partial.replace(output)
    print(f"{cell}: wrote {shown(output)}", flush=True)
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description="klayout-pex 2.5D extraction of a cell into build/pex/CELL.spice")
    parser.add_argument("cell")
    parser.add_argument("--gds")
    parser.add_argument("--schematic")
    parser.add_argument("--output")
    arguments = parser.parse_args(argv)
    try:
        extract(arguments.cell, arguments.gds, arguments.schematic, arguments.output)
    except (PexError, OSError, subprocess.SubprocessError) as error:
        print(f"pex: {str(error).splitlines()[0] if str(error) else type(error).__name__}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
