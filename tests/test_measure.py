import numpy as np
import pytest

from measure import response, spectrum
from measure.wrdata import MeasureError, read_ac

CASES = "tests/cases"


def butterworth(frequency, fc, q=1 / np.sqrt(2), gain=-1.0):
    s = 1j * frequency / fc
    return gain / (s * s + s / q + 1)


def grid(fc, decades=2, per_decade=200):
    return np.logspace(np.log10(fc) - decades, np.log10(fc) + 1, (decades + 1) * per_decade + 1)


# corner frequency

@pytest.mark.parametrize("fc", [74.3e3, 506e3, 3.98e6])
def test_corner_of_butterworth(fc):
    f = grid(fc)
    assert response.corner_frequency(f, butterworth(f, fc)) == pytest.approx(fc, rel=2e-3)


def test_corner_tells_a_factor_of_two():
    f = grid(1e6)
    measured = response.corner_frequency(f, butterworth(f, 2e6))
    assert measured == pytest.approx(2e6, rel=2e-3)
    assert abs(measured / 1e6 - 1) > 0.5


def test_corner_ignores_sign_and_gain():
    f = grid(1e6)
    plus = response.corner_frequency(f, butterworth(f, 1e6, gain=0.5))
    minus = response.corner_frequency(f, butterworth(f, 1e6, gain=-0.5))
    assert plus == pytest.approx(minus, rel=1e-9)


def test_corner_missing_crossing_fails():
    f = np.logspace(3, 4, 50)
    with pytest.raises(MeasureError):
        response.corner_frequency(f, butterworth(f, 1e6))


# peaking

def test_peaking_of_butterworth_is_zero():
    f = grid(1e6)
    assert response.peaking_db(f, butterworth(f, 1e6)) == pytest.approx(0, abs=1e-3)


def test_peaking_of_q_one():
    q = 1.0
    expected = 20 * np.log10(q / np.sqrt(1 - 1 / (4 * q * q)))
    f = np.logspace(4, 7, 3001)
    assert response.peaking_db(f, butterworth(f, 1e6, q=q)) == pytest.approx(expected, abs=5e-3)


# ratio, step, overlap

def test_ratio_error_exact_codes():
    codes = list(response.CODES)
    assert response.ratio_error_pct(codes, [63.2e3 * c for c in codes]) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_ratio_error_picks_worst_in_both_orders(order):
    codes = [8, 16, 32, 63][::order]
    corners = [8 * 1.00, 16 * 1.01, 32 * 0.97, 63 * 1.02][::order]
    assert response.ratio_error_pct(codes, corners) == pytest.approx((1.02 / 0.97 - 1) * 100)


def test_ratio_error_garbled():
    with pytest.raises(MeasureError):
        response.ratio_error_pct([8, 16], [1.0])
    with pytest.raises(MeasureError):
        response.ratio_error_pct([8, 16], [1.0, -2.0])


@pytest.mark.parametrize("order", [1, -1])
def test_step_error_picks_worst_in_both_orders(order):
    codes = [8, 63][::order]
    corners = [8 * 63.2e3 * 0.96, 63 * 63.2e3 * 1.03][::order]
    assert response.step_error_pct(codes, corners, 63.2e3) == pytest.approx(4.0)


def test_overlap_sign():
    assert response.overlap_pct(585e3, 506e3) == pytest.approx(15.61, abs=0.01)
    assert response.overlap_pct(506e3, 585e3) < 0


# harmonics

def sine(periods=4, points=512, amplitudes=(0.5, 0.0, 0.005, 0.0005)):
    t = np.arange(periods * points) / points
    return sum(a * np.sin(2 * np.pi * (n + 1) * t + 0.3 * n) for n, a in enumerate(amplitudes))


def test_thd_known_harmonics():
    expected = 20 * np.log10(np.hypot(0.005, 0.0005) / 0.5)
    assert spectrum.thd_dbc(sine(), 4) == pytest.approx(expected, abs=0.01)


def test_thd_tells_a_factor_of_two():
    low = spectrum.thd_dbc(sine(amplitudes=(0.5, 0.0025)), 4)
    high = spectrum.thd_dbc(sine(amplitudes=(0.5, 0.005)), 4)
    assert high - low == pytest.approx(6.02, abs=0.01)


def test_resample_window_outside_fails():
    t = np.linspace(0, 1e-5, 100)
    with pytest.raises(MeasureError):
        spectrum.resample_uniform(t, np.sin(t), 0.5e-5, 4, 1e5, 64)


def test_rejection_sign():
    assert spectrum.rejection_db(1.0, 0.01) == pytest.approx(40.0)
    assert spectrum.rejection_db(0.01, 1.0) == pytest.approx(-40.0)
    with pytest.raises(MeasureError):
        spectrum.rejection_db(1.0, 0.0)


# files written by ngspice

def test_read_ac_ok():
    f, h = read_ac(f"{CASES}/ac_ok.txt")
    assert f[1] == 1e4 and h[1] == pytest.approx(0.9999 - 0.01414j)


@pytest.mark.parametrize("name", ["ac_garbled", "ac_nan", "ac_text", "ac_empty", "ac_missing"])
def test_read_ac_bad_input_fails(name):
    with pytest.raises(MeasureError):
        read_ac(f"{CASES}/{name}.txt")


def test_read_ac_two_vectors(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text(" 1e3 1 0 1e3 0 2\n 1e4 0.5 0 1e4 0 1\n")
    f, (first, second) = read_ac(path, vectors=2)
    assert first[1] == 0.5 and second[0] == 2j


def test_read_ac_two_vectors_misaligned(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text(" 1e3 1 0 2e3 0 2\n 1e4 0.5 0 1e4 0 1\n")
    with pytest.raises(MeasureError):
        read_ac(path, vectors=2)
