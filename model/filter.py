import numpy as np

from measure import response
from model.buffer import Buffer
from model.dcca import Dcca
from model.passives import Capbank, Resistor

POINTS_PER_DECADE = 400


class Parts:
    """Every block of one half of the filter; the other half mirrors it."""

    def __init__(self, source, rin, rq, r, r2, cf, bank, dcca, bandpass, output, wire_x1=0.0,
                 wire_x2=0.0, wire_z=0.0):
        self.source = source
        self.rin = rin
        self.rq = rq
        self.r = r
        self.r2 = r2
        self.cf = cf
        self.bank = bank
        self.dcca = dcca
        self.bandpass = bandpass
        self.output = output
        self.wire_x1 = wire_x1
        self.wire_x2 = wire_x2
        self.wire_z = wire_z

    @classmethod
    def ideal(cls, resistance, capacitance, q=1 / np.sqrt(2), rin=None):
        """Textbook blocks: w0 = alpha/(R C), Q = Rq/R, gain -R/Rin."""
        def plain(value):
            return Resistor(value, 0.0)
        return cls(0.0, plain(rin or resistance), plain(q * resistance), plain(resistance),
                   plain(resistance), 0.0, Capbank(capacitance, 0.0, 0.0), Dcca.ideal(), Buffer.ideal(),
                   Buffer.ideal())

    def z_admittance(self, slow, s, buffer):
        return (self.dcca.output_admittance(s) + self.bank.admittance(s, slow)
                + buffer.input_admittance(s) + s * self.wire_z)

    def nominal_hz(self, code, slow):
        """Corner frequency of the ideal loop with these R and C, for the sweep's placement."""
        return code / 64 / (2 * np.pi * self.r.resistance * self.bank.capacitance(slow))


NODES = ("inp", "x1", "i1", "z1", "x2", "i2", "z2")


class Equations:
    """Nodal equations of one half of the filter at each frequency.

    Unknowns: inp, x1, pin current 1, z1, x2, pin current 2, z2. The DCCA sinks alpha times
    its pin current at Z, and R2 is crossed, so the band-pass voltage reaches X2 inverted.
    The buffers are voltage sources of their Z node, so their loads are currents into X."""

    def __init__(self, parts, code, slow, frequency):
        self.matrix, self.signal, self.values = equations(parts, code, slow, frequency)

    def solve(self, drive):
        """Node values for drives of shape (frequencies, unknowns, cases)."""
        return np.linalg.solve(self.matrix, drive)


def transfer(parts, code, slow, frequency):
    """Vout/Vin of the differential filter."""
    system = Equations(parts, code, slow, frequency)
    voltages = system.solve(system.signal[:, :, None])[:, :, 0]
    return system.values["b2"] * voltages[:, NODES.index("z2")]


def equations(parts, code, slow, frequency):
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * frequency
    b1 = parts.bandpass.transfer(s)
    b2 = parts.output.transfer(s)
    alpha = parts.dcca.gain(code, s)
    zx = parts.dcca.pin_impedance(s)
    y_in = 1 / parts.rin.resistance
    y_q = 1 / parts.rq.resistance
    y_r = 1 / parts.r.resistance + s * parts.cf
    y_2 = 1 / parts.r2.resistance
    x1_shunt = s * (parts.rin.end_capacitance + parts.rq.end_capacitance + parts.r.end_capacitance
                    + parts.wire_x1)
    x2_shunt = s * (parts.r2.end_capacitance + parts.wire_x2)

    matrix = np.zeros((len(s), 7, 7), dtype=complex)
    drive = np.zeros((len(s), 7), dtype=complex)
    inp, x1, i1, z1, x2, i2, z2 = range(7)

    # input node
    if parts.source > 0:
        matrix[:, inp, inp] = 1 / parts.source + y_in + s * parts.rin.end_capacitance
        matrix[:, inp, x1] = -y_in
        drive[:, inp] = 1 / parts.source
    else:
        matrix[:, inp, inp] = 1
        drive[:, inp] = 1

    # x1 node and pin
    matrix[:, x1, inp] = -y_in
    matrix[:, x1, x1] = y_in + y_q + y_r + x1_shunt
    matrix[:, x1, z1] = -y_q * b1
    matrix[:, x1, z2] = -y_r * b2
    matrix[:, x1, i1] = 1
    matrix[:, i1, x1] = 1
    matrix[:, i1, i1] = -zx

    # z1
    matrix[:, z1, i1] = alpha
    matrix[:, z1, z1] = parts.z_admittance(slow, s, parts.bandpass)

    # x2 node and pin, R2 from the other side
    matrix[:, x2, x2] = y_2 + x2_shunt
    matrix[:, x2, z1] = y_2 * b1
    matrix[:, x2, i2] = 1
    matrix[:, i2, x2] = 1
    matrix[:, i2, i2] = -zx

    # z2
    matrix[:, z2, i2] = alpha
    matrix[:, z2, z2] = parts.z_admittance(slow, s, parts.output)

    values = {"s": s, "b1": b1, "b2": b2, "y_q": y_q, "y_r": y_r, "y_2": y_2}
    return matrix, drive, values


def sweep(parts, code, slow):
    nominal = parts.nominal_hz(code, slow)
    start, stop = nominal / 6, nominal * 1.7
    points = int(np.ceil(np.log10(stop / start) * POINTS_PER_DECADE)) + 1
    return np.logspace(np.log10(start), np.log10(stop), points)


def corner_and_peaking(parts, code, slow, frequency=None):
    if frequency is None:
        frequency = sweep(parts, code, slow)
    gain = transfer(parts, code, slow, frequency)
    return response.corner_frequency(frequency, gain), response.peaking_db(frequency, gain)
