import numpy as np

from measure.wrdata import MeasureError
from model.filter import NODES, Equations

BOLTZMANN = 1.380649e-23
BAND_HZ = (10e3, 4e6)


class Densities:
    """Noise of the blocks as one-sided densities of their differential half (A^2/Hz, V^2/Hz).

    A differential half is half the difference of the two sides, so a source of density S on
    each side, uncorrelated, gives S/2."""

    def __init__(self, frequency, dcca_x, dcca_z, buffer):
        self.frequency = np.asarray(frequency, dtype=float)
        self.dcca_x = np.asarray(dcca_x, dtype=float)
        self.dcca_z = np.asarray(dcca_z, dtype=float)
        self.buffer = np.asarray(buffer, dtype=float)
        for name in ("dcca_x", "dcca_z", "buffer"):
            values = getattr(self, name)
            if values.shape != self.frequency.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
                raise MeasureError(f"noise density {name} is not one finite value a frequency")

    @classmethod
    def silent(cls):
        return cls([1.0, 1e12], [0, 0], [0, 0], [0, 0])

    def at(self, name, frequency):
        scale = np.log(self.frequency)
        return np.exp(np.interp(np.log(frequency), scale, np.log(getattr(self, name) + 1e-60)))


def resistor_density(resistance, kelvin):
    return 4 * BOLTZMANN * kelvin / resistance / 2


def sources(parts, densities, kelvin, system, frequency):
    """Each source as (name, drive of the unknowns, direct term at the output, density)."""
    count = len(frequency)
    index = {node: k for k, node in enumerate(NODES)}
    values = system.values
    listed = []

    def drive(entries):
        vector = np.zeros((count, len(NODES)), dtype=complex)
        for node, weight in entries.items():
            vector[:, index[node]] = weight
        return vector

    zero = np.zeros(count)
    if parts.source > 0:
        listed.append(("source", drive({"inp": 1}), zero, resistor_density(parts.source, kelvin)))
    listed.append(("rin", drive({"inp": 1, "x1": -1}), zero, resistor_density(parts.rin.resistance, kelvin)))
    listed.append(("rq", drive({"x1": 1}), zero, resistor_density(parts.rq.resistance, kelvin)))
    listed.append(("r", drive({"x1": 1}), zero, resistor_density(parts.r.resistance, kelvin)))
    listed.append(("r2", drive({"x2": 1}), zero, resistor_density(parts.r2.resistance, kelvin)))

    x_noise = densities.at("dcca_x", frequency)
    z_noise = densities.at("dcca_z", frequency)
    listed.append(("dcca1_x", drive({"i1": 1}), zero, x_noise))
    listed.append(("dcca2_x", drive({"i2": 1}), zero, x_noise))
    listed.append(("dcca1_z", drive({"z1": 1}), zero, z_noise))
    listed.append(("dcca2_z", drive({"z2": 1}), zero, z_noise))

    # a buffer's input noise moves its output, which every load of that output sees
    b1, b2 = values["b1"], values["b2"]
    buffer_noise = densities.at("buffer", frequency)
    listed.append(("buffer_bp", drive({"x1": values["y_q"] * b1, "x2": -values["y_2"] * b1}), zero,
                   buffer_noise))
    listed.append(("buffer_out", drive({"x1": values["y_r"] * b2}), b2, buffer_noise))
    return listed


def output_density(parts, densities, kelvin, code, slow, frequency):
    """Differential output noise density (V^2/Hz) in total and by source."""
    frequency = np.asarray(frequency, dtype=float)
    system = Equations(parts, code, slow, frequency)
    listed = sources(parts, densities, kelvin, system, frequency)
    drives = np.stack([entry[1] for entry in listed], axis=2)
    voltages = system.solve(drives)
    b2 = system.values["b2"]
    shares = {}
    for k, (name, _, direct, density) in enumerate(listed):
        gain = b2 * voltages[:, NODES.index("z2"), k] + direct
        # the differential output is twice the half's output
        shares[name] = 4 * np.abs(gain) ** 2 * density
    return sum(shares.values()), shares


def integrated_uvrms(frequency, density, band=BAND_HZ):
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if inside.sum() < 2:
        raise MeasureError("too few points in the noise band")
    area = np.sum(np.diff(frequency[inside]) * (density[inside][1:] + density[inside][:-1]) / 2)
    return float(np.sqrt(area) * 1e6)


def band_grid(points_per_decade=50, band=BAND_HZ):
    decades = np.log10(band[1] / band[0])
    return np.logspace(np.log10(band[0]), np.log10(band[1]), int(round(decades * points_per_decade)) + 1)
