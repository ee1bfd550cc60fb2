import numpy as np

from measure.wrdata import MeasureError


def tian_loop_gain(return_v, forward_v, probe_i, inject_i=1.0):
    """Loop gain from Middlebrook's double injection.

    return_v, forward_v: node voltages on the driven and the driving side of the
    series probe with the voltage injected; probe_i: current through the series
    probe, from the return side to the forward side, with the current injected
    into the forward side.
    """
    voltage_ratio = -np.asarray(return_v) / np.asarray(forward_v)
    probe_i = np.asarray(probe_i)
    # T = (Tv Ti - 1) / (Tv + Ti + 2) with Ti = -i / (inject + i), cleared of the
    # division so that a gate input (inject + i = 0) gives T = Tv
    total = inject_i + probe_i
    return (voltage_ratio * probe_i + total) / (probe_i - (voltage_ratio + 2) * total)

def phase_margin_deg(frequency, gain):
    """Phase margin at the first unity crossing of the loop gain."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain under one at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to one")
    k = below[0]
    # a loop that starts with positive feedback starts at -180 deg, so its margin is negative
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.ceil(phase[0] / (2 * np.pi))
    weight = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    crossing = phase[k - 1] + weight * (phase[k] - phase[k - 1])
    return float(180 + np.degrees(crossing))


def unity_frequency(frequency, gain):
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("no unity crossing")
    k = below[0]
    weight = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    return float(np.exp(np.log(frequency[k - 1]) + weight * np.log(frequency[k] / frequency[k - 1])))


def transfer_peaking_db(frequency, transfer, points=3):
    """Largest rise of |transfer| over its low-frequency value, never below zero."""
    magnitude = np.abs(transfer)
    reference = np.mean(magnitude[:points])
    if reference <= 0:
        raise MeasureError("zero transfer at low frequency")
    return max(0.0, float(20 * np.log10(magnitude.max() / reference)))
