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
    measured = loop.tian_loop_gain(*probed(gain, output_r, input_z))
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


@pytest.mark.parametrize("order", [1, -1])
def test_transfer_peaking(order):
    f = np.logspace(3, 8, 2001)
    s = 1j * f / 1e6
    q = 1.0
    transfer = 1 / (s * s + s / q + 1)
    expected = 20 * np.log10(q / np.sqrt(1 - 1 / (4 * q * q)))
    assert loop.transfer_peaking_db(f, order * transfer) == pytest.approx(expected, abs=5e-3)
