# ngspice decks of batched transient runs

import re
from dataclasses import dataclass, field
from pathlib import Path

from characterize import config
from characterize.waves import CharacterisationError

RAMP_SHARE = 0.6


@dataclass
class Edge:
    """A differential input pair switching: pin moves to value and its complement the other way."""
    pin: str
    middle: float
    slew: float
    value: int


@dataclass
class Run:
    name: str
    stop: float
    start: dict
    edges: list = field(default_factory=list)
    loads: dict = field(default_factory=dict)


def node(pin):
    return pin.lower()


def source(pin):
    return f"v_{pin.lower()}"


def ramp(slew):
    """Whole duration of a straight ramp whose 20 to 80% time is the slew."""
    return slew / RAMP_SHARE


def fixture_subcircuits(lines):
    """Subcircuits that the fixture's X lines instantiate."""
    names = []
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower().startswith("x") and words[-1] not in names:
            names.append(words[-1])
    return names


class Bench:
    """A cell at a corner with every input on a PWL source and a load on every output."""

    def __init__(self, settings, cell, corner, latch):
        self.settings, self.cell, self.corner, self.latch = settings, cell, corner, latch
        self.vdd = corner.vdd
        self.levels = {pin: tuple(config.level(value, self.vdd) for value in pair) for pin, pair in cell.levels.items()}
        self.complement = {}
        for other in cell.latches:
            for true, false in other.pairs().items():
                self.complement[true] = false
        self.inputs = [pin for other in cell.latches for pin in (other.d, other.clk)]
        self.outputs = [pin for other in cell.latches for pin in (other.q, other.q_n)]

    def probed(self):
        """Bias ports left open to the fixture, which reach the cell through a 0 V probe."""
        return [port for port, value in self.cell.bias.items() if str(value) == "open"]

    def current_held(self, port):
        """Whether a fixture current source holds a probed port, so a voltage probe would see no AC current."""
        for line in self.cell.fixture:
            words = [word for word in line.split() if "=" not in word]
            if words and words[0].lower().startswith("i") and port in words[1:3]:
                return True
        return False

    def own_probed(self):
        """The probed ports of this latch, by the suffix of its pin names."""
        suffix = self.latch.d[1:]
        return [port for port in self.probed() if port[len(port.rstrip("0123456789")):] == suffix]

    def netlists(self):
        root = self.settings.root
        paths = [root / self.settings.netlist.format(cell=self.cell.name)]
        paths += [root / self.settings.netlist.format(cell=name) for name in fixture_subcircuits(self.cell.fixture)]
        for path in paths:
            if not path.is_file():
                raise CharacterisationError(f"no netlist at {path}")
        return paths

    def input_level(self, pin, value):
        low, high = self.levels[pin]
        return high if value else low

    def waveform(self, pin, start, edges):
        """PWL points of one pin of a differential pair from its pair's start value and edges."""
        true = pin if pin in self.complement else next(key for key, value in self.complement.items() if value == pin)
        invert = pin != true
        value = start[true] ^ invert
        points = [(0.0, self.input_level(pin, value))]
        for edge in sorted((edge for edge in edges if edge.pin == true), key=lambda edge: edge.middle):
            target = edge.value ^ invert
            if target == value:
                raise CharacterisationError(f"edge of {true} at {edge.middle * 1e12:.1f} ps does not change it")
            half_ramp = ramp(edge.slew) / 2
            if edge.middle - half_ramp <= points[-1][0]:
                raise CharacterisationError(f"edges of {true} overlap at {edge.middle * 1e12:.1f} ps")
            points += [(edge.middle - half_ramp, self.input_level(pin, value)),
                       (edge.middle + half_ramp, self.input_level(pin, target))]
            value = target
        points.append((1e-6, self.input_level(pin, value)))
        return points

    def pins(self):
        latch = self.latch
        return [latch.d, latch.d_n, latch.clk, latch.clk_n, latch.q, latch.q_n]

    def vectors(self):
        pins = self.pins()
        return ([f"v({node(pin)})" for pin in pins]
                + [f"i({source(pin)})" for pin in pins[:4]] + ["i(v_cell_vcc)", "i(v_cell_vee)"])

    def names(self):
        """Column names of the waveform files, in the order of vectors()."""
        pins = self.pins()
        return pins + [f"i:{pin}" for pin in pins[:4]] + ["i:VCC", "i:VEE"]

    def circuit(self, start, title):
        """Models, netlists, the cell with its fixture, supplies, input sources at start and output loads."""
        corner = self.corner
        probed = self.probed()
        nodes = []
        for port in self.cell.ports:
            nodes.append({"VCC": "vcc_cell", "VEE": "vee_cell"}.get(port, f"{node(port)}_cell" if port in probed else node(port)))
        lines = [f"* {title}", *config.header(corner)]
        lines += [f'.include "{path}"' for path in self.netlists()]
        lines += [f"xdut {' '.join(nodes)} {self.cell.name}",
                  f"v_vcc vcc 0 {self.vdd:g}", "v_vee vee 0 0",
                  "v_cell_vcc vcc vcc_cell 0", "v_cell_vee vee_cell vee 0", *self.cell.fixture]
        for port, value in self.cell.bias.items():
            if port in probed:
                lines.append(f"v_probe_{node(port)} {node(port)} {node(port)}_cell dc 0 ac 0")
                if self.current_held(port):
                    lines.append(f"i_inject_{node(port)} 0 {node(port)}_cell dc 0 ac 0")
            else:
                lines.append(f"v_{node(port)} {node(port)} 0 {config.level(value, self.vdd):g}")
        for pin in self.inputs:
            for each in (pin, self.complement[pin]):
                points = " ".join(f"{time:.6g} {value:.6g}" for time, value in self.waveform(each, start, []))
                lines.append(f"{source(each)} {node(each)} 0 pwl({points})")
        lines += [f"c_{node(pin)} {node(pin)} 0 0" for pin in self.outputs]
        lines += self.nodeset()
        lines.append(f".option {self.settings.options}")
        return lines

    def nodeset(self):
        """Start values of the cell's inner nodes that the settings name, each checked against its netlist."""
        nodes = self.settings.nodesets.get(self.cell.name, {})
        if not nodes:
            return []
        text = self.netlists()[0].read_text().lower()
        missing = [name for name in nodes if not re.search(rf"(?<![\w.]){re.escape(name)}(?![\w.])", text)]
        if missing:
            raise CharacterisationError(f"{self.cell.name} has no node {', '.join(missing)} for its nodeset")
        values = " ".join(f"v(xdut.{name})={config.level(value, self.vdd):.4f}" for name, value in nodes.items())
        return [f".nodeset {values}"]

    def text(self, runs, idle, title):
        """A deck that runs each transient and writes its vectors to NAME.txt.

        idle holds the start values of the pairs that no run sets, the other latches of the cell."""
        settings = self.settings
        start = dict(idle)
        start.update(runs[0].start)
        lines = self.circuit(start, title)
        lines += [".control", "set wr_singlescale", "save " + " ".join(self.vectors())]
        for run in runs:
            state = dict(idle)
            state.update(run.start)
            if set(run.start) != {self.latch.d, self.latch.clk}:
                raise CharacterisationError(f"run {run.name} does not start both input pairs of its latch")
            for pin in (self.latch.d, self.latch.d_n, self.latch.clk, self.latch.clk_n):
                points = " ".join(f"{time:.6g} {value:.6g}" for time, value in self.waveform(pin, state, run.edges))
                lines.append(f"alter @{source(pin)}[pwl] = [ {points} ]")
            for pin in (self.latch.q, self.latch.q_n):
                lines.append(f"alter c_{node(pin)} = {run.loads.get(pin, 0.0):.6g}")
            lines += [f"tran {settings.step:.6g} {run.stop:.6g} 0 {settings.max_step:.6g}",
                      f"wrdata {run.name}.txt {' '.join(self.vectors())}", "destroy all"]
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"


def spiceinit(folder, pdk_root):
    """The .spiceinit that loads the kit's compact models, one thread a run."""
    osdi = sorted((Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise CharacterisationError(f"no OSDI models under {pdk_root}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", *(f"osdi {path}" for path in osdi)]
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def static_deck(bench, states, idle, title, frequency):
    """Cell supply current at each input state, and the capacitance of each open bias port by AC at frequency.

    Each state is a name and a dict of pair values; the deck echoes iNAME = and cPORT = lines."""
    start = dict(idle)
    start.update(states[0][1] if states else {bench.latch.d: 0, bench.latch.clk: 1})
    lines = bench.circuit(start, title) + [".control"]
    for name, state in states:
        values = dict(idle)
        values.update(state)
        for pin in bench.inputs:
            for each in (pin, bench.complement[pin]):
                level = bench.waveform(each, values, [])[0][1]
                lines.append(f"alter @{source(each)}[pwl] = [ 0 {level:.6g} 1e-6 {level:.6g} ]")
        lines += ["op", f'echo "i{name} = $&i(v_cell_vcc)"', "destroy all"]
    for port in bench.own_probed():
        # A port on an ideal current source takes an injected current, and its admittance is 1 / v.
        if bench.current_held(port):
            source_name, admittance = f"i_inject_{node(port)}", f"1 / v({node(port)}_cell)"
        else:
            source_name, admittance = f"v_probe_{node(port)}", f"i(v_probe_{node(port)}) / v({node(port)}_cell)"
        lines += [f"alter @{source_name}[acmag] = 1", f"ac lin 1 {frequency:g} {frequency:g}",
                  f'let c_{node(port)} = imag({admittance}) / (2 * pi * {frequency:g})',
                  f'echo "c{port} = $&c_{node(port)}"', "destroy all", f"alter @{source_name}[acmag] = 0"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"
