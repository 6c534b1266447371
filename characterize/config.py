# Corners, cells and settings of a characterisation

import ast
import operator
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from characterize.waves import CharacterisationError

MODEL_FOLDER = "ihp-sg13g2/libs.tech/ngspice/models"
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    hbt: str
    res: str
    cap: str
    params: dict
    lib: str


@dataclass
class Latch:
    """One latch of a cell: its data, clock and output pins."""
    d: str
    d_n: str
    clk: str
    clk_n: str
    q: str
    q_n: str

    def pairs(self):
        return {self.d: self.d_n, self.clk: self.clk_n}


@dataclass
class Cell:
    name: str
    ports: list
    levels: dict
    fixture: list
    bias: dict
    latches: list = field(default_factory=list)


@dataclass
class Settings:
    root: Path
    netlist: str
    lef: str
    cells: list
    corners: dict
    slews: list
    loads: list
    constraint_range: tuple
    constraint_steps: int
    fixed_slew: float
    settle: float
    step: float
    max_step: float
    options: str
    nodesets: dict = field(default_factory=dict)


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"no configuration at {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharacterisationError(f"{path}: {error}") from None


def signoff_configuration(root, name):
    """The signoff configuration with its included files, lists joined."""
    data = read_toml(root / name)
    includes = data.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in read_toml(root / include).items():
            if isinstance(value, list) and isinstance(data.get(key), list):
                data[key] = data[key] + value
            elif key not in data:
                data[key] = value
    return data


def level(expression, vdd):
    """A level such as "vdd - 0.3", with vdd and numbers only."""
    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id == "vdd":
            return vdd
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        raise CharacterisationError(f"level {expression!r} is not a number or a sum with vdd")
    if isinstance(expression, (int, float)):
        return float(expression)
    try:
        return value(ast.parse(str(expression), mode="eval"))
    except SyntaxError:
        raise CharacterisationError(f"level {expression!r} is not a number or a sum with vdd") from None


def latches(ports):
    """The latches of a cell, found by their pin names with a common suffix."""
    found = []
    for port in ports:
        match = re.fullmatch(r"D(\d*)", port)
        if not match:
            continue
        suffix = match[1]
        names = [f"{base}{suffix}" for base in ("D", "D_N", "CLK", "CLK_N", "Q", "Q_N")]
        missing = [name for name in names if name not in ports]
        if missing:
            raise CharacterisationError(f"latch D{suffix} has no pin {', '.join(missing)}")
        found.append(Latch(*names))
    return found


def cell(entry):
    name = entry.get("name")
    for key in ("ports", "levels"):
        if key not in entry:
            raise CharacterisationError(f"cell {name} has no {key} in the signoff configuration")
    ports = entry["ports"].split()
    found = Cell(name, ports, entry["levels"], [line for line in entry.get("fixture", "").split("\n") if line.strip()],
                 entry.get("bias", {}), latches(ports))
    if not found.latches:
        raise CharacterisationError(f"cell {name} has no latch: no pin D or D0")
    for latch in found.latches:
        for pin in (latch.d, latch.d_n, latch.clk, latch.clk_n, latch.q, latch.q_n):
            if pin not in found.levels:
                raise CharacterisationError(f"cell {name}: pin {pin} has no levels")
    return found


def corner(entry):
    for key in ("name", "process", "vdd", "temp"):
        if key not in entry:
            raise CharacterisationError(f"a corner has no {key}")
    return Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                  entry.get("hbt", "typ"), entry.get("res", "typ"), entry.get("cap", "typ"),
                  entry.get("params", {}), entry.get("lib", ""))


def settings(root, path):
    root = Path(root)
    own = read_toml(root / path)
    try:
        configuration = signoff_configuration(root, own["configuration"])
        cells = {entry["name"]: entry for entry in configuration.get("cell", [])}
        chosen = []
        for name in own["cells"]:
            if name not in cells:
                raise CharacterisationError(f"cell {name} is not in {own['configuration']}")
            chosen.append(cell(cells[name]))
        corners = {entry["name"]: corner(entry) for entry in configuration.get("corner", [])}
        return Settings(root, own["netlist"], own["lef"], chosen, corners,
                        [value * 1e-12 for value in own["tables"]["slews_ps"]],
                        [value * 1e-15 for value in own["tables"]["loads_ff"]],
                        tuple(value * 1e-12 for value in own["constraint"]["range_ps"]), int(own["constraint"]["steps"]),
                        own["run"]["fixed_slew_ps"] * 1e-12, own["run"]["settle_ps"] * 1e-12,
                        own["run"]["step_ps"] * 1e-12, own["run"]["max_step_ps"] * 1e-12, own["run"]["options"],
                        nodesets(own.get("nodeset", {}), [each.name for each in chosen]))
    except KeyError as error:
        raise CharacterisationError(f"{path}: no setting {error}") from None


def nodesets(table, names):
    """Start values of inner nodes, a table of levels for each characterised cell."""
    for name, nodes in table.items():
        if name not in names:
            raise CharacterisationError(f"nodeset for {name}, which is not characterised")
        if not isinstance(nodes, dict) or not nodes:
            raise CharacterisationError(f"nodeset for {name} is not a table of nodes and levels")
        for node_name, value in nodes.items():
            if not re.fullmatch(r"[a-z][a-z0-9_]*", node_name):
                raise CharacterisationError(f"nodeset for {name}: {node_name!r} is not a lower-case node name")
            level(value, 0.0)
    return table


def header(corner, pdk_root=None):
    """Model sections, temperature and parameters of a corner, each section checked to exist."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharacterisationError("PDK_ROOT is not set")
    folder = Path(pdk_root) / MODEL_FOLDER
    sections = [("cornerMOSlv.lib", f"mos_{corner.process}"), ("cornerMOShv.lib", f"mos_{corner.process}"),
                ("cornerRES.lib", f"res_{corner.res}"), ("cornerCAP.lib", f"cap_{corner.cap}"),
                ("cornerHBT.lib", f"hbt_{corner.hbt}"), ("cornerDIO.lib", f"dio_{corner.process}")]
    lines = [f"* {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
             f"hbt {corner.hbt}, res {corner.res}, cap {corner.cap}"]
    for name, section in sections:
        path = folder / name
        if not path.is_file():
            raise CharacterisationError(f"corner {corner.name}: no model file {path}")
        found = re.search(rf"(?im)^\s*\.lib\s+{re.escape(section)}\s*$", path.read_text())
        if not found:
            raise CharacterisationError(f"corner {corner.name}: {name} has no model section {section}")
        lines.append(f".lib {path} {section}")
    lines += [f".include {folder / 'sg13g2_bondpad.lib'}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    lines += [f".param {key}={value:g}" for key, value in corner.params.items()]
    return lines
