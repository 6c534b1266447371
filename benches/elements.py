# Resistor values and hand figures from extracted netlists

import math

from benches import spice
from benches.spice import BenchError

# VBE of an npn13G2 at 1.5 mA an emitter in the typical model, at -40, 27 and 125 C
VBE_TABLE = [(-40.0, 0.95), (27.0, 0.90), (125.0, 0.82)]
BOLTZMANN_OVER_Q = 8.617333e-5


def vbe_hand(temp):
    """VBE of the table at a temperature, linear between its points."""
    points = VBE_TABLE
    if not points[0][0] <= temp <= points[-1][0]:
        raise BenchError(f"{temp} C is outside the VBE table ({points[0][0]:g} to {points[-1][0]:g} C)")
    for (t1, v1), (t2, v2) in zip(points, points[1:]):
        if t1 <= temp <= t2:
            return v1 + (v2 - v1) * (temp - t1) / (t2 - t1)


def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + 273.15)


def hold_edge(temp, load_ohm):
    """Latch current in A at which an ideal cross-coupled pair with loads RL stops being bistable, 2 VT / RL."""
    if load_ohm <= 0:
        raise BenchError(f"load resistance {load_ohm} ohm")
    return 2 * thermal_voltage(temp) / load_ohm


def follower_current(base, resistor, temp, emitters=1):
    """Hand value of the current of an npn whose emitter resistor sees base - VBE, with VBE moved from the table's 1.5 mA."""
    current = (base - vbe_hand(temp)) / resistor
    for _ in range(2):
        if current <= 0:
            raise BenchError(f"{base:.3f} V on the base leaves no current in {resistor:.0f} ohm")
        vbe = vbe_hand(temp) - thermal_voltage(temp) * math.log(1.5e-3 * emitters / current)
        current = (base - vbe) / resistor
    return current


def tail_resistor(latch):
    """Emitter resistor of a latch's tail transistor XQT."""
    return resistor(latch, spice.net(latch.find("XQT").nodes[2]), "VEE")


def resistor(circuit, first, second, model="rppd"):
    """The one resistor of a model between two nets of a subcircuit, in either order."""
    found = [device for device in circuit.devices if device.model.lower() == model
             and {spice.net(node) for node in device.nodes[:2]} == {first, second}]
    if len(found) != 1:
        raise BenchError(f"{circuit.name}: {len(found)} {model} resistors between {first} and {second}, not one")
    return found[0]


def resistances(conditions, devices, folder):
    """Ohms of resistor instances at the run's corner and temperature, each simulated alone at 0.1 V."""
    if not devices:
        raise BenchError("no resistor to measure")
    lines = [f"* resistor values at {conditions['temp']} C", f".include {conditions['header']}"]
    for index, device in enumerate(devices):
        params = " ".join(f"{key}={value}" for key, value in device.params.items())
        lines += [f"vr{index} a{index} 0 0.1", f"xr{index} a{index} 0 0 {device.model} {params}"]
    lines += [".control", "op", *(f'echo "r{index} = $&vr{index}#branch"' for index in range(len(devices))), ".endc", ".end"]
    output = spice.run("\n".join(lines) + "\n", folder, "resistors")
    found = spice.values(output, [f"r{index}" for index in range(len(devices))])
    ohms = []
    for index in range(len(devices)):
        current = -found[f"r{index}"]
        if current <= 0:
            raise BenchError(f"resistor {devices[index].name} draws no current at 0.1 V")
        ohms.append(0.1 / current)
    return ohms
