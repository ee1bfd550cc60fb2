import numpy as np

from measure.wrdata import MeasureError


def resample_uniform(time, value, start, periods, frequency, points_per_period):
    """Samples at an exact integer number of points per period, for a coherent FFT."""
    count = periods * points_per_period
    grid = start + np.arange(count) / (points_per_period * frequency)
    if time[0] > grid[0] or time[-1] < grid[-1]:
        raise MeasureError("the transient does not cover the analysis window")
    return np.interp(grid, time, value)


def tone_phasor(time, value, start, periods, frequency, points_per_period=256):
    """Complex amplitude of one tone over a whole number of its periods."""
    samples = resample_uniform(time, value, start, periods, frequency, points_per_period)
    phase = 2 * np.pi * np.arange(len(samples)) / points_per_period
    return complex(2 * np.mean(samples * np.exp(-1j * phase)))


def harmonics(samples, periods, count):
    """Amplitudes of the fundamental and of harmonics 2..count of a coherent record."""
    spectrum = np.abs(np.fft.rfft(samples)) * 2 / len(samples)
    bins = [periods * n for n in range(1, count + 1)]
    if bins[-1] >= len(spectrum):
        raise MeasureError("too few samples for the harmonics asked")
    return spectrum[bins]


def thd_dbc(samples, periods, count=7):
    """Total harmonic distortion in dBc from harmonics 2..count."""
    amplitude = harmonics(samples, periods, count)
    if amplitude[0] <= 0:
        raise MeasureError("no fundamental")
    distortion = np.sqrt(np.sum(amplitude[1:] ** 2))
    return float(20 * np.log10(max(distortion, 1e-30) / amplitude[0]))


def value_at(frequency, values, target, tolerance=0.01):
    """The point of a sweep at target; fails when no point lies within tolerance of it."""
    frequency = np.asarray(frequency)
    k = int(np.argmin(np.abs(frequency / target - 1)))
    if abs(frequency[k] / target - 1) > tolerance:
        raise MeasureError(f"no point within {tolerance:.0%} of {target:g} Hz")
    return values[k]


def rejection_db(signal_gain, supply_gain):
    """Signal gain over supply gain, in dB."""
    if supply_gain == 0 or signal_gain == 0:
        raise MeasureError("a zero gain cannot be compared")
    return float(20 * np.log10(abs(signal_gain) / abs(supply_gain)))
