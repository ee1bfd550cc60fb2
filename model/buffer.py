import numpy as np

from measure.wrdata import MeasureError
from model.dcca import fit_delay, fit_shunt


class Buffer:
    """Unity-gain buffer into its own load: a gain, a delay and an input capacitance."""

    def __init__(self, gain, delay, input_capacitance):
        self.gain = gain
        self.delay = delay
        self.input_capacitance = input_capacitance

    @classmethod
    def ideal(cls):
        return cls(1.0, 0.0, 0.0)

    def transfer(self, s):
        return self.gain * np.exp(-s * self.delay)

    def input_admittance(self, s):
        return s * self.input_capacitance


def fit(frequency, vin, vout, iin):
    transfer = vout / vin
    gain = transfer[0].real
    if not (np.isfinite(gain) and 0.5 < gain < 1.5):
        raise MeasureError(f"buffer gain {gain:.4g} is not near one")
    _, capacitance = fit_shunt(frequency, iin / vin)
    return Buffer(gain, fit_delay(frequency, transfer), capacitance)
