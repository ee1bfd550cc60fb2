import os

import numpy as np

from measure.wrdata import MeasureError
from model import netlist

RESISTORS = {"rin": "xrin", "rq": "xrq", "r": "xr", "r2": "xr2"}


class Drawn:
    """Passive geometry and wire loads as the filter's netlists draw them."""

    def __init__(self, root):
        spelf = netlist.read(os.path.join(root, "circuits", "spelf.sp"))
        integrator = netlist.read(os.path.join(root, "circuits", "integrator.sp"))
        fixture = netlist.read(os.path.join(root, "benches", "fixture.inc"))

        self.resistors = {key: symmetric(spelf, "rppd", name) for key, name in RESISTORS.items()}
        self.cf = symmetric(spelf, "cap_cmim", "xcf")

        wire = {name: integrator.capacitance("integrator", f"cwire_{name}p") for name in ("x", "z", "out")}
        self.wire_x1 = spelf.capacitance("spelf", "cwire_x1p") + wire["x"]
        self.wire_x2 = spelf.capacitance("spelf", "cwire_x2p") + wire["x"]
        self.wire_z = wire["z"]
        self.wire_bp = spelf.capacitance("spelf", "cwire_bpp") + wire["out"]
        self.wire_out = spelf.capacitance("spelf", "cbot_cf_p") + wire["out"]

        self.source = fixture.resistance("", "rsp")
        self.load = fixture.capacitance("", "cloadp")


def symmetric(spelf, model, name):
    positive = spelf.device("spelf", f"{name}_p", model)
    negative = spelf.device("spelf", f"{name}_n", model)
    if positive != negative:
        raise MeasureError(f"{name}_p and {name}_n differ, and the model is one half of the filter")
    return positive


def instance(name, nodes, model, geometry):
    values = " ".join(f"{key}={value:.6g}" for key, value in geometry.items())
    return f"{name} {' '.join(nodes)} {model} {values}"


class Resistor:
    """rppd as a pi: R between its ends, half its parasitic capacitance at each."""

    def __init__(self, resistance, end_capacitance):
        self.resistance = resistance
        self.end_capacitance = end_capacitance


class Capbank:
    """Bank at one Z node: the fast value, and in the slow range the units behind their switches."""

    def __init__(self, fast, units, switch):
        self.fast = fast
        self.units = units
        self.switch = switch

    def admittance(self, s, slow):
        if not slow:
            return s * self.fast
        return s * self.fast + s * self.units / (1 + s * self.units * self.switch)

    def capacitance(self, slow):
        return self.fast + (self.units if slow else 0.0)


class Passives:
    def __init__(self, drawn, resistors, cf, bank):
        self.drawn = drawn
        self.resistors = resistors
        self.cf = cf
        self.bank = bank


def fit_resistor(frequency, drive, through):
    """R from the through current at the lowest point, end capacitance from the highest."""
    resistance = 1 / through[0].real
    omega = 2 * np.pi * frequency[-1]
    end = (drive[-1] - through[-1]).imag / omega
    if not (np.isfinite(resistance) and resistance > 0 and end >= 0):
        raise MeasureError(f"resistor fit gave R = {resistance:.4g} Ohm, end C = {end:.4g} F")
    return Resistor(resistance, end)


def fit_capacitor(frequency, through):
    capacitance = through[0].imag / (2 * np.pi * frequency[0])
    if not (np.isfinite(capacitance) and capacitance > 0):
        raise MeasureError(f"capacitor fit gave {capacitance:.4g} F")
    return capacitance


def fit_capbank(frequency, fast, slow, low=1e4, high=1e6):
    """Bank admittances of both ranges: C at the low point, switch resistance at the high one."""
    k_low = int(np.argmin(abs(frequency - low)))
    k_high = int(np.argmin(abs(frequency - high)))
    omega_low = 2 * np.pi * frequency[k_low]
    omega_high = 2 * np.pi * frequency[k_high]
    c_fast = fast[k_low].imag / omega_low
    units = slow[k_low].imag / omega_low - c_fast
    added = slow[k_high] - fast[k_high]
    switch = added.real / (omega_high * units) ** 2
    if not (c_fast > 0 and units > 0 and switch >= 0):
        raise MeasureError(f"capbank fit gave C = {c_fast:.4g} F, units {units:.4g} F, switch {switch:.4g} Ohm")
    return Capbank(c_fast, units, switch)
