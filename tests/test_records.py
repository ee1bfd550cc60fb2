import importlib.util
import os
import shutil

import numpy as np
import pytest

from measure import response
from measure.wrdata import MeasureError
from model import filter, noise, passives, records

CASES = "tests/cases"
R = 8e3
C = 4.92e-12


def load_doc_script():
    spec = importlib.util.spec_from_file_location("doc_records", "doc/records.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def step_parts(resistance=R):
    """Ideal blocks whose corner frequency is exactly code times each range's step at R."""
    fast = 1 / (64 * 2 * np.pi * R * response.STEP_HZ["fast"])
    slow = 1 / (64 * 2 * np.pi * R * response.STEP_HZ["slow"])
    parts = filter.Parts.ideal(resistance, fast)
    parts.bank = passives.Capbank(fast, slow - fast, 0.0)
    return parts


def cubic_buffer(k, span=1.0):
    line = np.linspace(-span, span, 201)
    linear = records.OddCurve(line, line, name="linear")
    return records.Curves(linear, linear, linear, records.OddCurve(line, line + k * line ** 3, name="cubic"))


def error_transfer(u, q=1 / np.sqrt(2)):
    """Output over an error added at the output buffer, ideal loop, u = f/f0."""
    s = 1j * u
    return (s * s + s / q) / (s * s + s / q + 1)


# code sweep

def test_sweep_of_exact_steps_has_no_error():
    rows = records.code_sweep(step_parts())
    assert len(rows) == 2 * len(records.CODES)
    assert max(abs(row[4]) for row in rows) < 0.1
    assert max(row[5] for row in rows) < 1e-3


def test_twice_the_resistance_halves_every_corner():
    rows = records.code_sweep(step_parts(2 * R))
    assert all(row[4] == pytest.approx(-50, abs=0.1) for row in rows)


def test_noise_sweep_names_the_density_code():
    parts = filter.Parts.ideal(R, C)
    rows = records.noise_sweep(parts, noise.Densities.silent(), 300.0)
    assert {row[2] for row in rows} == {63}
    fast = {row[1]: row[3] for row in rows if row[0] == "fast"}
    # resistor noise only: the band holds more of a wider filter
    assert fast[63] > fast[8] > 0


# curves

def test_odd_curve_recovers_slope_and_cubic():
    x = np.linspace(-0.5, 0.5, 101)
    curve = records.OddCurve(x, 2 * x - 0.4 * x ** 3 + 0.01 * x ** 2 + 3e-3)
    assert curve.slope == pytest.approx(2.0, rel=1e-6)
    assert curve.excess(np.array([0.25]))[0] == pytest.approx(-0.4 * 0.25 ** 3, rel=1e-3)


def test_swing_past_the_sweep_fails():
    x = np.linspace(-0.5, 0.5, 101)
    with pytest.raises(MeasureError):
        records.OddCurve(x, x).excess(np.array([0.6]))


def test_inverted_curve_fails():
    x = np.linspace(-0.5, 0.5, 101)
    with pytest.raises(MeasureError):
        records.OddCurve(x, -x)


def test_garbled_curve_fails():
    x = np.linspace(-0.5, 0.5, 101)
    y = x.copy()
    y[10] = np.nan
    with pytest.raises(MeasureError):
        records.OddCurve(x, y)


# harmonic balance

def test_linear_blocks_give_no_distortion():
    result = records.harmonic_thd(filter.Parts.ideal(R, C), records.Curves.linear(), 1.0)
    assert result["thd_dbc"] < -200


def test_output_cubic_is_shaped_by_the_loop():
    parts = filter.Parts.ideal(R, C)
    k, amplitude = 0.05, 1.0
    result = records.harmonic_thd(parts, cubic_buffer(k), amplitude)
    half = amplitude / 4
    u = 3 * records.THD_HZ / parts.nominal_hz(records.THD_CODE, False)
    expected = 20 * np.log10(abs(error_transfer(u)) * k * half ** 2 / 4)
    assert result["h3_dbc"] == pytest.approx(expected, abs=0.3)
    assert result["buffer_v_peak"] == pytest.approx(half, rel=0.01)


def test_twice_the_amplitude_adds_twelve_db_of_third():
    parts = filter.Parts.ideal(R, C)
    low = records.harmonic_thd(parts, cubic_buffer(0.05), 0.5)
    high = records.harmonic_thd(parts, cubic_buffer(0.05), 1.0)
    assert high["h3_dbc"] - low["h3_dbc"] == pytest.approx(20 * np.log10(4), abs=0.1)


def test_swing_past_the_curves_fails():
    with pytest.raises(MeasureError):
        records.harmonic_thd(filter.Parts.ideal(R, C), cubic_buffer(0.5, span=0.1), 1.0)


# tables

def test_table_round_trip(tmp_path):
    path = tmp_path / "sweep.csv"
    records.write_table(path, records.SWEEP_FIELDS, [("fast", 8, 5.2e5, 5.056e5, 2.85, 1e-3)])
    rows = records.read_table(path, records.SWEEP_FIELDS)
    assert rows == [{"range": "fast", "code": 8.0, "fc_hz": 5.2e5, "nominal_hz": 5.056e5,
                     "fc_error_pct": 2.85, "peaking_db": 1e-3}]


def test_known_table_reads():
    rows = records.read_table(os.path.join(CASES, "records_thd_ok.csv"), records.THD_FIELDS)
    assert [row["thd_dbc"] for row in rows] == [-125.5, -111.1]


@pytest.mark.parametrize("case, fields", [("records_thd_garbled.csv", records.THD_FIELDS),
                                          ("records_sweep_short.csv", records.SWEEP_FIELDS),
                                          ("records_thd_ok.csv", records.SWEEP_FIELDS),
                                          ("ac_empty.txt", records.THD_FIELDS),
                                          ("records_missing.csv", records.THD_FIELDS)])
def test_bad_tables_fail(case, fields):
    with pytest.raises(MeasureError):
        records.read_table(os.path.join(CASES, case), fields)


# generated page

def write_corner(folder, thd_case="records_thd_ok.csv"):
    os.makedirs(folder)
    sweep, noise_rows = [], []
    for name in ("slow", "fast"):
        for code in records.CODES:
            nominal = code * response.STEP_HZ[name]
            sweep.append((name, code, nominal * 1.02, nominal, 2.0, 1e-3))
            noise_rows.append((name, code, 63, 1000.0 / code))
    records.write_table(os.path.join(folder, "sweep.csv"), records.SWEEP_FIELDS, sweep)
    records.write_table(os.path.join(folder, "noise.csv"), records.NOISE_FIELDS, noise_rows)
    rows = [(amplitude, -100 + 10 * amplitude, -100.0, -120.0, 1.0, 0.1) for amplitude in
            load_doc_script().THD_AMPLITUDES]
    records.write_table(os.path.join(folder, "thd.csv"), records.THD_FIELDS, rows)


def test_page_takes_each_corner(tmp_path):
    doc = load_doc_script()
    write_corner(tmp_path / "tt")
    loaded = doc.load(str(tmp_path), corners=("tt",))
    page = doc.text(loaded, "2026-01-01", "abc1234")
    assert "commit abc1234" in page and "make records" in page
    assert "   * - tt\n     - fast\n     - 515.7" in page
    assert "     - 125\n" in page and "     - 16\n" in page
    assert "     - -90.0\n" in page


def test_page_refuses_a_missing_corner(tmp_path):
    doc = load_doc_script()
    write_corner(tmp_path / "tt")
    with pytest.raises(MeasureError):
        doc.load(str(tmp_path), corners=("tt", "ss_hot"))


def test_page_refuses_a_missing_code(tmp_path):
    doc = load_doc_script()
    write_corner(tmp_path / "tt")
    path = tmp_path / "tt" / "noise.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError):
        doc.load(str(tmp_path), corners=("tt",))


def test_page_refuses_a_missing_amplitude(tmp_path):
    doc = load_doc_script()
    write_corner(tmp_path / "tt")
    shutil.copy(os.path.join(CASES, "records_thd_ok.csv"), tmp_path / "tt" / "thd.csv")
    with pytest.raises(MeasureError):
        doc.load(str(tmp_path), corners=("tt",))
