import numpy as np

from measure.wrdata import MeasureError


def double_injection_loop_gain(return_v, forward_v, probe_i, inject_i=1.0):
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


def last_unity_crossing(gain):
    """Index k of the last fall of |gain| through one, between points k-1 and k.

    Inside the filter a buffer's loop gain is held low at low frequency by the filter's own
    loops, so the crossing that sets the margin is the last one, not the first.
    """
    magnitude = np.abs(gain)
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if falls.size == 0:
        raise MeasureError("the loop gain never falls through one")
    return int(falls[-1]) + 1


def crossing_weight(magnitude, k):
    return np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))


def phase_margin_deg(frequency, gain):
    """Phase margin at the last unity crossing; a loop of the wrong sign comes out negative."""
    k = last_unity_crossing(gain)
    magnitude = np.abs(gain)
    before, after = np.angle(gain[k - 1]), np.angle(gain[k])
    after = before + np.angle(np.exp(1j * (after - before)))
    phase = before + crossing_weight(magnitude, k) * (after - before)
    phase = np.degrees(phase) % 360 - 360
    return float(180 + phase)


def unity_frequency(frequency, gain):
    k = last_unity_crossing(gain)
    weight = crossing_weight(np.abs(gain), k)
    return float(np.exp(np.log(frequency[k - 1]) + weight * np.log(frequency[k] / frequency[k - 1])))


def transfer_peaking_db(frequency, transfer, band):
    """Largest rise of |transfer| above its mean over the reference band, never below zero."""
    low, high = band
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two points in the reference band")
    magnitude = np.abs(transfer)
    reference = np.mean(magnitude[inside])
    if reference <= 0:
        raise MeasureError("zero transfer in the reference band")
    return max(0.0, float(20 * np.log10(magnitude[frequency >= low].max() / reference)))
