import numpy as np

from measure.wrdata import MeasureError

# 1 / (64 * 2 pi * R * C) with R = 8 kOhm, C = 4.92 pF (fast) and 6.8 * C (slow)
STEP_HZ = {"fast": 63.2e3, "slow": 9.29e3}
CODES = (8, 9, 15, 16, 31, 32, 48, 63)


def passband_db(frequency, response, points=5):
    """Reference level: mean gain of the lowest points, in dB."""
    if len(frequency) < points + 2:
        raise MeasureError("too few points for a passband level")
    return float(np.mean(20 * np.log10(np.abs(response[:points]))))


def corner_frequency(frequency, response, drop_db=3.0103):
    """First frequency where the gain falls drop_db under the passband, log-interpolated."""
    gain = 20 * np.log10(np.abs(response))
    level = passband_db(frequency, response) - drop_db
    below = np.nonzero(gain < level)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("the response never crosses its -3 dB level")
    k = below[0]
    g0, g1 = gain[k - 1], gain[k]
    f0, f1 = np.log10(frequency[k - 1]), np.log10(frequency[k])
    return float(10 ** (f0 + (level - g0) * (f1 - f0) / (g1 - g0)))


def peaking_db(frequency, response):
    """Largest gain over the passband level, never below zero."""
    gain = 20 * np.log10(np.abs(response))
    return max(0.0, float(np.max(gain) - passband_db(frequency, response)))


def ratio_error_pct(codes, corners):
    """Largest error of fc_i/fc_j against code_i/code_j over every pair, in percent."""
    if len(codes) != len(corners) or len(codes) < 2:
        raise MeasureError("need two or more codes with one corner frequency each")
    normalised = np.asarray(corners, dtype=float) / np.asarray(codes, dtype=float)
    if np.any(normalised <= 0):
        raise MeasureError("corner frequency not positive")
    return float((normalised.max() / normalised.min() - 1) * 100)


def step_error_pct(codes, corners, step_hz):
    """Largest deviation of fc from code times the range's step, in percent."""
    expected = np.asarray(codes, dtype=float) * step_hz
    return float(np.max(np.abs(np.asarray(corners) / expected - 1)) * 100)


def overlap_pct(slow_top_hz, fast_bottom_hz):
    """Slow range at code 63 over fast range at code 8, less one."""
    return (slow_top_hz / fast_bottom_hz - 1) * 100
