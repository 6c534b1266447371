# ngspice runs and extracted netlists for the benches

import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"(?im)^(?:error|.*\berror:|.*\bfatal\b|.*could not find|.*unknown subckt|.*no such vector|.*simulation\(s\) aborted|.*doAnalyses:)")
# SPICE scale suffixes in um
SCALE_UM = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}
FAILED_MEASURE = re.compile(r"(?im)^\s*(?:meas\w*\s+\w+\s+(\w+)\b.*\bfailed|(\w+)\s*=\s*failed)")


class BenchError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict

    def emitters(self):
        """Nx of an npn13G2, which must be a positive integer."""
        value = self.params.get("nx")
        if value is None:
            raise BenchError(f"{self.name}: npn13G2 without Nx")
        if not re.fullmatch(r"[1-9]\d*", value):
            raise BenchError(f"{self.name}: Nx={value} is not a positive integer")
        return int(value)

    def width_um(self):
        """Drawn width w in um, which must be a positive number with an optional SPICE scale."""
        value = self.params.get("w")
        if value is None:
            raise BenchError(f"{self.name}: {self.model} without w")
        match = re.fullmatch(rf"({NUMBER})([munp]?)", value.lower())
        if not match or float(match[1]) <= 0:
            raise BenchError(f"{self.name}: w={value} is not a positive width")
        return float(match[1]) * SCALE_UM[match[2]]


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list

    def npn(self):
        return [device for device in self.devices if device.model.lower().startswith("npn13g2")]

    def find(self, name):
        for device in self.devices:
            if device.name.lower() == name.lower():
                return device
        raise BenchError(f"subcircuit {self.name} has no device {name}")


def read_netlist(path):
    """Subcircuits of a SPICE netlist, with their X devices and parameters."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no netlist at {path}")
    text = re.sub(r"\n\+", " ", path.read_text())
    found, current = {}, None
    for number, line in enumerate(text.split("\n"), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise BenchError(f"{path}:{number}: .subckt without a name")
            current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word], [])
            found[current.name.lower()] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(nodes) < 2:
                raise BenchError(f"{path}:{number}: device line without nodes: {line.strip()}")
            current.devices.append(Device(words[0], nodes[:-1], nodes[-1], params))
    return found


def subcircuit(netlist, name):
    try:
        return netlist[name.lower()]
    except KeyError:
        raise BenchError(f"the netlist has no subcircuit {name}") from None


def net(node):
    """The net a piece of extracted wiring belongs to (Q__label0xt0 is on Q)."""
    return node.split("__")[0]


def environment():
    """Header, netlist and conditions that signoff passes to a command bench."""
    names = ("HEADER", "NETLIST", "DIR", "VDD", "TEMP", "CORNER", "VDD_CMOS")
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(f"SIGNOFF_{name}" for name in missing) + " unset")
    values = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    try:
        for name in ("vdd", "temp", "vdd_cmos"):
            values[name] = float(values[name])
    except ValueError:
        raise BenchError(f"garbled conditions: vdd {values['vdd']!r}, temp {values['temp']!r}, "
                         f"vdd_cmos {values['vdd_cmos']!r}") from None
    return values


def run(deck, folder, name, may_fail=()):
    """Run one ngspice deck in batch mode, single-threaded, and return what it printed. The measures
    named in may_fail may fail without voiding the run; values() still refuses them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)

    # Say when a transient starts and ends, so that a long bench shows its progress in its log.
    transient = re.search(r"(?im)^\s*tran\s", deck) is not None
    if transient:
        print(f"  ngspice {folder.name}/{name}: transient started", flush=True)
    start = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    if transient:
        print(f"  ngspice {folder.name}/{name}: transient ended after {time.monotonic() - start:.1f} s", flush=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(output)
    if done.returncode != 0:
        raise BenchError(f"ngspice stopped with exit code {done.returncode} on {path}: {first_error(output) or 'no message'}")
    if error := first_error(output, may_fail):
        raise BenchError(f"ngspice on {path}: {error}")
    return output


def first_error(output, may_fail=()):
    """The whole line of the first error that ngspice printed, leaving out the failure of a measure in may_fail."""
    allowed = re.compile(rf"(?i)^error: measure\s+({'|'.join(map(re.escape, may_fail))})\s") if may_fail else None
    for match in ERROR.finditer(output):
        start = output.rfind("\n", 0, match.start()) + 1
        end = output.find("\n", match.start())
        line = output[start:None if end < 0 else end].strip()
        if not (allowed and allowed.match(line)):
            return line
    return ""


def operating_point(path):
    """Node voltages of an ASCII raw file of one operating point, device-internal nodes left out."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no operating point at {path}")
    lines = path.read_text().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + index].split() for index in range(count)]
        start = lines.index("Values:") + 1
        numbers = " ".join(lines[start:]).split()
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path}: not an ASCII raw file") from None
    if points != 1:
        raise BenchError(f"{path}: {points} points, not one operating point")
    if bad := next((fields for fields in names if len(fields) != 3), None):
        raise BenchError(f"{path}: unparsable variable line {' '.join(bad)!r}")
    if len(numbers) != count + 1:
        raise BenchError(f"{path}: {count} variables but {len(numbers) - 1} values")
    found = {}
    for (_, name, kind), number in zip(names, numbers[1:]):
        match = re.fullmatch(r"v\((.+)\)", name)
        if kind != "voltage" or not match or "#" in name:
            continue
        try:
            found[match[1]] = float(number)
        except ValueError:
            raise BenchError(f"{path}: {name} has the value {number!r}") from None
    if not found:
        raise BenchError(f"{path}: no node voltage")
    return found


def values(output, names):
    """The measurements printed as 'name = number', each exactly once."""
    found = {}
    for name in names:
        failed = [match for match in FAILED_MEASURE.finditer(output) if (match[1] or match[2]).lower() == name.lower()]
        if failed:
            raise BenchError(f"measurement {name} failed: {failed[0][0].strip()}")
        lines = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(.*)$", output)
        if not lines:
            raise BenchError(f"ngspice printed no measurement {name}")
        if len(lines) > 1:
            raise BenchError(f"ngspice printed {name} {len(lines)} times")
        match = re.fullmatch(rf"({NUMBER})(?:\s+(?:at|from|targ|trig)\s*=.*)?", lines[0].strip())
        if not match:
            raise BenchError(f"unparsable line for {name}: {lines[0].strip()!r}")
        found[name] = float(match[1])
    return found


def figure(name, value):
    """Print one figure for signoff."""
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def fail(error):
    print(f"bench failed: {error}", file=sys.stderr)
    return 1
