import numpy as np
import pytest

from measure import loop
from measure.wrdata import MeasureError


def probed(gain, output_r, input_z):
    """Both injections of a controlled-source amplifier -gain*v(y) through output_r,
    fed back to an input of impedance input_z."""
    forward_v = -1 / (gain + 1 + output_r / input_z)
    return_v = forward_v + 1
    node_v = 1 / (1 / input_z + (gain + 1) / output_r)
    probe_i = -(gain + 1) * node_v / output_r
    return return_v, forward_v, probe_i


@pytest.mark.parametrize("input_z", [1e3, 1e5, 1e9])
def test_tian_matches_return_ratio(input_z):
    gain, output_r = 200.0, 1e3
    measured = loop.double_injection_loop_gain(*probed(gain, output_r, input_z))
    assert measured == pytest.approx(gain * input_z / (output_r + input_z), rel=1e-9)


def two_pole(frequency, dc_gain, pole1, pole2):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def test_phase_margin_two_pole():
    f = np.logspace(2, 10, 4001)
    gain = two_pole(f, 1e4, 1e4, 1e8)
    unity = loop.unity_frequency(f, gain)
    expected = 180 - np.degrees(np.arctan(unity / 1e4) + np.arctan(unity / 1e8))
    assert loop.phase_margin_deg(f, gain) == pytest.approx(expected, abs=0.2)


def test_phase_margin_tells_sign():
    f = np.logspace(2, 10, 4001)
    gain = two_pole(f, 1e4, 1e4, 1e8)
    assert loop.phase_margin_deg(f, -gain) == pytest.approx(loop.phase_margin_deg(f, gain) - 180, abs=0.5)
    with pytest.raises(MeasureError):
        loop.phase_margin_deg(f, gain / 1e5)


def test_phase_margin_takes_the_last_crossing():
    f = np.logspace(2, 10, 4001)
    # held under one at low frequency by an outer loop, as a buffer inside the filter
    outer = ((1j * f / 1e4) / (1 + 1j * f / 1e4)) ** 2
    gain = two_pole(f, 1e3, 1e4, 1e8) * outer
    plain = two_pole(f, 1e3, 1e4, 1e8)
    assert abs(gain[0]) < 1
    assert loop.phase_margin_deg(f, gain) == pytest.approx(loop.phase_margin_deg(f, plain), abs=0.5)
    assert loop.unity_frequency(f, gain) == pytest.approx(loop.unity_frequency(f, plain), rel=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_transfer_peaking(order):
    f = np.logspace(3, 9, 3001)
    s = 1j * f / 1e8
    q = 1.0
    transfer = 1 / (s * s + s / q + 1)
    expected = 20 * np.log10(q / np.sqrt(1 - 1 / (4 * q * q)))
    measured = loop.transfer_peaking_db(f, order * transfer, (2e4, 1e6))
    assert measured == pytest.approx(expected, abs=5e-3)


def test_transfer_peaking_ignores_points_below_the_band():
    f = np.logspace(3, 9, 3001)
    transfer = np.where(f < 1e4, 0.5, 1.0) / (1 + 1j * f / 1e8)
    assert loop.transfer_peaking_db(f, transfer, (2e4, 1e6)) == pytest.approx(0, abs=1e-3)
    with pytest.raises(MeasureError):
        loop.transfer_peaking_db(f, transfer, (2e9, 3e9))
