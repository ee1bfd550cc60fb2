import numpy as np
import pytest

from measure import post, response, spectrum
from measure.wrdata import MeasureError


def butterworth(frequency, fc, gain=-0.94):
    s = 1j * frequency / fc
    return gain / (s * s + np.sqrt(2) * s + 1)


def write_ac(path, frequency, value):
    np.savetxt(path, np.column_stack([frequency, value.real, value.imag]))


def write_response(folder, scale=1.0, wrong=None, offset=0.004):
    for name in ("slow", "fast"):
        (folder / f"offset_{name}_8.txt").write_text(f"{offset} {-offset / 2}\n")
    for name in ("slow", "fast"):
        for code in response.CODES:
            fc = code * response.STEP_HZ[name] * scale
            if (name, code) == wrong:
                fc *= 1.1
            f = np.logspace(np.log10(fc / 30), np.log10(fc * 4), 400)
            write_ac(folder / f"response_{name}_{code}.txt", f, butterworth(f, fc))


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_response_figures_nominal(tmp_path, capsys):
    write_response(tmp_path)
    post.response_figures(str(tmp_path))
    values = figures(capsys)
    assert values["fc_ratio_error_pct"] == pytest.approx(0, abs=0.1)
    assert values["fc_error_pct"] == pytest.approx(0, abs=0.1)
    assert values["fc_min_khz"] == pytest.approx(74.32, rel=2e-3)
    assert values["fc_max_mhz"] == pytest.approx(3.982, rel=2e-3)
    assert values["overlap_pct"] == pytest.approx(15.8, abs=0.3)
    assert values["peaking_max_db"] == pytest.approx(0, abs=0.01)


def test_response_figures_one_code_off(tmp_path, capsys):
    write_response(tmp_path, wrong=("fast", 15))
    post.response_figures(str(tmp_path))
    values = figures(capsys)
    assert values["fc_ratio_error_pct"] == pytest.approx(10, abs=0.3)
    assert values["fc_ratio_error_slow_pct"] == pytest.approx(0, abs=0.1)


def test_response_figures_missing_code(tmp_path):
    write_response(tmp_path)
    (tmp_path / "response_slow_48.txt").unlink()
    with pytest.raises(MeasureError):
        post.response_figures(str(tmp_path))


def test_tone_phasor_amplitude_and_sign():
    t = np.linspace(0, 40e-6, 40001)
    up = spectrum.tone_phasor(t, 0.3 * np.sin(2 * np.pi * 1e5 * t), 10e-6, 2, 1e5)
    down = spectrum.tone_phasor(t, -0.6 * np.sin(2 * np.pi * 1e5 * t), 10e-6, 2, 1e5)
    assert abs(up) == pytest.approx(0.3, rel=1e-3)
    assert abs(down) == pytest.approx(0.6, rel=1e-3)
    assert np.angle(down / up) == pytest.approx(np.pi, abs=1e-3) or \
        np.angle(down / up) == pytest.approx(-np.pi, abs=1e-3)


def main_record(path, fast_db=-3.5, slow_db=-3.5, gain_db=-0.53, bump=0.1):
    """A main bench record on the bench's own times: three tones, and a common-mode bump that
    decays with 1 us from the range change."""
    times = post.deck_params(post.MAIN_TIMES)
    t_load2, t_load3 = times["t_load2"], times["t_load3"]
    t = np.arange(0, times["t_stop"], 5e-9)
    amplitude = np.where(t < t_load2, 10 ** (gain_db / 20),
                         np.where(t < t_load3, 10 ** (fast_db / 20), 10 ** (slow_db / 20)))
    f = np.where(t < t_load2, times["f1"], np.where(t < t_load3, times["f2"], times["f3"]))
    start = np.where(t < t_load2, 0, np.where(t < t_load3, t_load2, t_load3))
    vin = times["amp"] * np.sin(2 * np.pi * f * (t - start))
    vout = -amplitude * vin
    change = t_load3 + times["t_edge"]
    vcm = 1.65 + bump * np.exp(-np.clip(t - change, 0, None) / 1e-6) * (t > change)
    np.savetxt(path, np.column_stack([t, vin, t, vout, t, vcm]))


def test_main_times_windows_lie_inside_their_tones():
    times = post.deck_params(post.MAIN_TIMES)
    assert times["f2"] == pytest.approx(12 * 63.2e3) and times["f3"] == pytest.approx(12 * 9.29e3)
    assert times["w1_start"] + times["w1_periods"] / times["f1"] <= times["t_load2"] + 1e-12
    assert times["t_load2"] < times["w2_start"]
    assert times["w2_start"] + times["w2_periods"] / times["f2"] <= times["t_load3"]
    assert times["t_load3"] < times["w3_start"]
    assert times["w3_start"] + times["w3_periods"] / times["f3"] <= times["t_stop"]
    assert times["t_load3"] < times["t_settled"] < times["t_stop"]


def test_deck_params_refuses_an_unparsed_line(tmp_path):
    path = tmp_path / "times.inc"
    path.write_text("* times\n.param t_a=2u\n.param t_b={t_a+1u}\n")
    with pytest.raises(MeasureError, match="not a plain .param line"):
        post.deck_params(str(path))


def test_deck_params_reads_suffixes(tmp_path):
    path = tmp_path / "times.inc"
    path.write_text(".param a=2u\n\n.param b=758.4k\n.param c=1.5meg\n.param d=30n\n")
    assert post.deck_params(str(path)) == pytest.approx({"a": 2e-6, "b": 758.4e3, "c": 1.5e6, "d": 30e-9})


def test_main_figures(tmp_path, capsys):
    main_record(tmp_path / "main_out.txt")
    post.main_figures(str(tmp_path))
    values = figures(capsys)
    assert values["gain_db"] == pytest.approx(-0.53, abs=0.02)
    assert values["gain_c12_fast_db"] == pytest.approx(-3.5, abs=0.05)
    # 100 mV decaying with 1 us falls under 20 mV after ln(5) us
    assert values["recovery_us"] == pytest.approx(np.log(5), abs=0.02)


@pytest.mark.parametrize("fast_db, slow_db", [(-9.1, -3.5), (-3.5, -0.6)])
def test_main_figures_wrong_code_prints_no_gain(tmp_path, capsys, fast_db, slow_db):
    main_record(tmp_path / "main_out.txt", fast_db=fast_db, slow_db=slow_db)
    with pytest.raises(MeasureError):
        post.main_figures(str(tmp_path))
    assert "gain_db" not in capsys.readouterr().out


# vdd of the startup bench at tt, with its in-range steps and dip from 245 us
STARTUP_VDD = [(0, 0), (10e-6, 3.3), (100e-6, 3.3), (101e-6, 0), (115e-6, 0), (215e-6, 3.3), (245e-6, 3.3),
               (246e-6, 3.0), (248e-6, 3.0), (249e-6, 3.4), (252e-6, 3.4), (253e-6, 3.0), (255e-6, 3.0),
               (256e-6, 3.6), (259e-6, 3.6), (260e-6, 3.0), (276e-6, 3.0), (277e-6, 3.6), (281e-6, 3.6),
               (282e-6, 3.3), (286e-6, 3.3), (286.5e-6, 0), (289e-6, 0), (289.5e-6, 3.3)]


def startup_record(path, excursion=0.3, tau=1e-6, steps=True):
    t = np.arange(0, 346e-6, 50e-9)
    vcm = np.where(t < 75e-6, 1.66, 1.62)
    vcm = np.where(t >= 100e-6, 1.65, vcm)
    change = t > post.RANGE_LOAD_S
    vcm[change] -= excursion * np.exp(-(t[change] - post.RANGE_LOAD_S) / tau)
    vout = np.zeros_like(t)
    np.savetxt(path, np.column_stack([t, vcm, t, vout, t, np.full_like(t, 4.2e-3)]))
    # hold asserted for 12 us after the dip, switch gate at vdd while held
    times, levels = zip(*STARTUP_VDD)
    vdd = np.interp(t, times, levels) if steps else np.full_like(t, 3.3)
    hold = np.where((t > post.DIP_END_S) & (t < post.DIP_END_S + 12e-6), vdd, 0.0)
    slow = hold.copy()
    vcm_inner = vdd / 2
    np.savetxt(path.parent / "startup_hold.txt",
               np.column_stack([t, hold, t, slow, t, vcm_inner, t, vdd]))


def test_startup_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    startup_record(tmp_path / "startup_out.txt")
    post.startup_figures(str(tmp_path))
    values = figures(capsys)
    assert values["cm_error_powerup_mv"] == pytest.approx(10, abs=0.01)
    assert values["cm_error_mv"] == pytest.approx(30, abs=0.01)
    assert values["idd_ma"] == pytest.approx(4.2)
    # 0.3 V decaying with 1 us enters the 20 mV band after ln(15) us
    assert values["range_recovery_us"] == pytest.approx(np.log(15), abs=0.06)
    assert values["range_cm_peak_mv"] == pytest.approx(300, abs=10)
    assert values["range_cm_error_mv"] == pytest.approx(0, abs=0.01)
    assert values["inrange_hold_max_v"] == 0
    assert values["inrange_slow_max_v"] == 0
    assert values["hold_release_us"] == pytest.approx(12, abs=0.1)
    assert values["slow_held_min_v"] == pytest.approx(3.3)


def edit_hold(folder, column, start, stop, value):
    data = np.loadtxt(folder / "startup_hold.txt")
    window = (data[:, 0] >= start) & (data[:, 0] < stop)
    data[window, column] = value
    np.savetxt(folder / "startup_hold.txt", data)


def test_startup_hold_never_asserted_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    startup_record(tmp_path / "startup_out.txt")
    edit_hold(tmp_path, 1, 0, 1, 0.0)
    with pytest.raises(MeasureError):
        post.startup_figures(str(tmp_path))


# hold asserted for 2 us after the step to 3.6 V, then the switch gate as well
@pytest.mark.parametrize("column", [1, 3])
def test_startup_hold_in_range_fails(tmp_path, monkeypatch, column):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    startup_record(tmp_path / "startup_out.txt")
    edit_hold(tmp_path, column, 257e-6, 259e-6, 3.6)
    with pytest.raises(MeasureError):
        post.startup_figures(str(tmp_path))


def test_startup_without_steps_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    startup_record(tmp_path / "startup_out.txt", steps=False)
    with pytest.raises(MeasureError):
        post.startup_figures(str(tmp_path))


def test_startup_hold_only_at_low_vdd_fails(tmp_path, capsys, monkeypatch):
    # asserted after the dip only while vdd is at 2.5 V, so slow_held_min_v has no sample
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    startup_record(tmp_path / "startup_out.txt")
    edit_hold(tmp_path, 7, post.DIP_END_S, post.DIP_END_S + 12e-6, 2.5)
    with pytest.raises(MeasureError):
        post.startup_figures(str(tmp_path))
    assert "slow_held_min_v" not in capsys.readouterr().out


def test_startup_not_settled_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    startup_record(tmp_path / "startup_out.txt", tau=10e-6)
    with pytest.raises(MeasureError):
        post.startup_figures(str(tmp_path))


def test_startup_short_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    t = np.arange(0, 100e-6, 50e-9)
    np.savetxt(tmp_path / "startup_out.txt",
               np.column_stack([t, np.full_like(t, 1.65), t, np.zeros_like(t), t, np.full_like(t, 4e-3)]))
    with pytest.raises(MeasureError):
        post.startup_figures(str(tmp_path))


@pytest.mark.parametrize("offset, fails", [(0.099, False), (0.101, True), (-0.101, True)])
def test_offset_leaves_room_for_signal(tmp_path, offset, fails):
    write_response(tmp_path, offset=offset)
    if fails:
        with pytest.raises(MeasureError):
            post.response_figures(str(tmp_path))
    else:
        post.response_figures(str(tmp_path))


def test_offset_file_garbled(tmp_path):
    write_response(tmp_path)
    (tmp_path / "offset_fast_8.txt").write_text("0.01\n")
    with pytest.raises(MeasureError):
        post.response_figures(str(tmp_path))


def write_psrr(folder, frequency):
    signal = butterworth(frequency, 2e6)
    supply = 1e-3 * (1 + 1j * frequency / 1e5)
    write_ac(folder / "psrr_signal.txt", frequency, signal)
    write_ac(folder / "psrr_supply.txt", frequency, supply)
    return signal, supply


def test_psrr_taken_at_1mhz_not_first_point(tmp_path, capsys):
    frequency = np.logspace(4, 7, 31)
    signal, supply = write_psrr(tmp_path, frequency)
    post.psrr_figures(str(tmp_path))
    values = figures(capsys)
    # the supply gain rises tenfold a decade above 100 kHz, so 1 MHz sits 20 dB under 100 kHz
    at_1mhz = 20 * np.log10(abs(signal[20]) / abs(supply[20]))
    assert frequency[0] == pytest.approx(1e4)
    assert values["psrr_db"] == pytest.approx(at_1mhz, abs=1e-3)
    assert values["psrr_db"] == pytest.approx(39.16, abs=0.02)
    assert values["psrr_100k_db"] - values["psrr_db"] == pytest.approx(17.2, abs=0.3)


def test_psrr_worst_over_the_band(tmp_path, capsys):
    frequency = np.logspace(4, 7, 31)
    signal, supply = write_psrr(tmp_path, frequency)
    post.psrr_figures(str(tmp_path))
    values = figures(capsys)
    # the butterworth falls and the supply gain rises, so the worst sits at 10 MHz
    assert values["psrr_worst_khz"] == pytest.approx(1e4)
    assert values["psrr_worst_db"] == pytest.approx(-8.50, abs=0.02)
    # against the passband gain of 0.94 the supply's rise to 0.1 at 10 MHz leaves 19.5 dB
    assert values["psrr_worst_passband_khz"] == pytest.approx(1e4)
    assert values["psrr_worst_passband_db"] == pytest.approx(19.46, abs=0.02)

    # a supply peak at 20 kHz, 30 dB above its neighbours, is the worst and leaves 1 MHz alone
    supply = supply.copy()
    supply[3] *= 10 ** 1.5 * 1e3
    write_ac(tmp_path / "psrr_supply.txt", frequency, supply)
    post.psrr_figures(str(tmp_path))
    peaked = figures(capsys)
    assert peaked["psrr_worst_khz"] == pytest.approx(19.95, rel=1e-3)
    assert peaked["psrr_worst_db"] == pytest.approx(
        20 * np.log10(abs(signal[3]) / abs(supply[3])), abs=1e-3)
    assert peaked["psrr_db"] == values["psrr_db"]


def test_psrr_sweep_short_of_10mhz(tmp_path):
    write_psrr(tmp_path, np.logspace(4, 6.5, 26))
    with pytest.raises(MeasureError):
        post.psrr_figures(str(tmp_path))


def test_psrr_without_a_point_near_1mhz(tmp_path):
    write_psrr(tmp_path, np.array([1e5, 2e5, 5e5, 1.5e6, 3e6]))
    with pytest.raises(MeasureError):
        post.psrr_figures(str(tmp_path))


def test_psrr_swapped_files_give_negative(tmp_path, capsys):
    frequency = np.logspace(4, 7, 31)
    write_psrr(tmp_path, frequency)
    signal = (tmp_path / "psrr_signal.txt").read_text()
    (tmp_path / "psrr_signal.txt").write_text((tmp_path / "psrr_supply.txt").read_text())
    (tmp_path / "psrr_supply.txt").write_text(signal)
    post.psrr_figures(str(tmp_path))
    assert figures(capsys)["psrr_db"] < 0


def write_startup(folder, vout_rest):
    startup_record(folder / "startup_out.txt")
    data = np.loadtxt(folder / "startup_out.txt")
    data[data[:, 0] > 20e-6, 3] = vout_rest
    np.savetxt(folder / "startup_out.txt", data)


@pytest.mark.parametrize("vout_rest, fails", [(0.09, False), (-0.09, False), (0.11, True),
                                               (-3.2, True), (3.2, True)])
def test_startup_stuck_output_fails(tmp_path, capsys, monkeypatch, vout_rest, fails):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    write_startup(tmp_path, vout_rest)
    if fails:
        with pytest.raises(MeasureError):
            post.startup_figures(str(tmp_path))
        assert "cm_error_mv" not in capsys.readouterr().out
    else:
        post.startup_figures(str(tmp_path))
        assert figures(capsys)["offset_mv"] == pytest.approx(vout_rest * 1e3)


def write_stability(folder, inductance=2e-6, pin_peak=False):
    """A DCCA whose input is r + sL with a flat transfer to Z, loaded as at X1.

    Against the pin current the transfer is flat; against the loads' Norton current it peaks
    where the input inductance resonates with the load capacitance.
    """
    frequency = np.logspace(3, 9, 61)
    s = 2j * np.pi * frequency
    admittances = [1 / 8e3, 1 / 5.66e3, 1 / 8e3, s * 1.3e-12]
    far = [0.5 + 0j, 0.2 - 0.1j, -0.7 + 0.05j, -0.7 + 0.05j]
    input_z = 20 + s * inductance
    for name, code in post.STABILITY_SETTINGS:
        for stage in ("xint1", "xint2"):
            columns = {}
            for side, sign in (("p", 1), ("n", -1)):
                node = sum(y * v * sign for y, v in zip(admittances, far)) / \
                    (sum(admittances) + 1 / input_z)
                currents = [y * (v * sign - node) for y, v in zip(admittances, far)]
                pin = node / input_z
                columns[side] = pin
                rows = []
                for current, v in zip(currents, far):
                    for vector in (current, v * sign * np.ones_like(s), node):
                        rows += [frequency, vector.real, vector.imag]
                np.savetxt(folder / f"loads_{name}_{code}_{stage}_{side}.txt", np.column_stack(rows))
            gain = code / 64 * (1 + (s / 2e8 if pin_peak else 0))
            vectors = [columns["p"], columns["n"], gain * columns["p"] / 2, gain * columns["n"] / 2]
            np.savetxt(folder / f"dcca_{name}_{code}_{stage}.txt",
                       np.column_stack([c for v in vectors for c in (frequency, v.real, v.imag)]))
            probes = ("bp", "bn", "cm", "ap") if (name, code) == post.BUFFER_SETTING else ("cm",)
            for probe in probes:
                write_loop(folder, f"loop_{name}_{code}_{stage}_{probe}", frequency)
    write_loop(folder, "loop_servo", frequency)


def write_loop(folder, stem, frequency):
    s = 2j * np.pi * frequency
    loop_gain = 1e3 / (1 + s / 2e3) / (1 + s / 2e8)
    # forward side of the series probe, and a current that makes Ti equal Tv
    forward = -1 / (1 + loop_gain)
    current = -loop_gain / (1 + loop_gain)
    write_ac(folder / f"{stem}_v.txt", frequency, forward)
    write_ac(folder / f"{stem}_i.txt", frequency, current)


def load_peaking_db(inductance):
    frequency = np.logspace(3, 9, 61)
    s = 2j * np.pi * frequency
    load = 1 / 8e3 + 1 / 5.66e3 + 1 / 8e3 + s * 1.3e-12
    input_z = 20 + s * inductance
    divider = np.abs(1 / (1 + input_z * load))
    return 20 * np.log10(divider[frequency >= 20e3].max() / np.mean(divider[(frequency >= 20e3) & (frequency <= 1e6)]))


@pytest.mark.parametrize("inductance", [1e-6, 4e-6])
def test_dcca_peaking_against_the_loads_current(tmp_path, capsys, inductance):
    write_stability(tmp_path, inductance)
    post.stability_figures(str(tmp_path))
    values = figures(capsys)
    expected = load_peaking_db(inductance)
    assert expected > 1
    assert values["dcca_peaking_db"] == pytest.approx(expected, abs=0.05)
    assert values["dcca_pin_peaking_fast_c63_xint1_db"] == pytest.approx(0, abs=1e-6)


def test_dcca_peaking_missing_load_file(tmp_path):
    write_stability(tmp_path)
    (tmp_path / "loads_fast_63_xint2_n.txt").unlink()
    with pytest.raises(MeasureError):
        post.stability_figures(str(tmp_path))


def test_dcca_peaking_garbled_load_file(tmp_path):
    write_stability(tmp_path)
    path = tmp_path / "loads_slow_8_xint1_p.txt"
    path.write_text("\n".join(line.rsplit(" ", 3)[0] for line in path.read_text().splitlines()))
    with pytest.raises(MeasureError):
        post.stability_figures(str(tmp_path))


@pytest.mark.parametrize("log, fails", [("Note: Dynamic gmin stepping completed\n", False),
                                        ("Warning: source stepping failed\n", True),
                                        ("Note: Transient op started\n", True)])
def test_failed_operating_point_refused(tmp_path, monkeypatch, log, fails):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("Circuit: spelf\n" + log)
    write_psrr(tmp_path, np.logspace(4, 7, 31))
    assert post.main(["post", "psrr"]) == (1 if fails else 0)


def test_missing_run_log_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_psrr(tmp_path, np.logspace(4, 7, 31))
    assert post.main(["post", "psrr"]) == 1


def test_startup_common_mode_out_of_range_fails_on_its_figure(tmp_path, capsys, monkeypatch):
    """A common mode outside the buffers' input range prints its failing error, not a refusal."""
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    write_startup(tmp_path, -0.15)
    data = np.loadtxt(tmp_path / "startup_out.txt")
    data[data[:, 0] < post.FIRST_RUN_END_S, 1] = 0.6
    np.savetxt(tmp_path / "startup_out.txt", data)
    post.startup_figures(str(tmp_path))
    out = capsys.readouterr().out
    assert "signal-room check is not applied" in out
    values = {name: float(value) for name, value in
              (line.split(" = ") for line in out.splitlines() if " = " in line)}
    assert values["cm_error_mv"] == pytest.approx(1050, abs=1)


def test_startup_common_mode_in_range_still_refuses_offset(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    write_startup(tmp_path, -0.15)
    data = np.loadtxt(tmp_path / "startup_out.txt")
    data[data[:, 0] < post.FIRST_RUN_END_S, 1] = 1.65 - 0.25
    np.savetxt(tmp_path / "startup_out.txt", data)
    with pytest.raises(MeasureError):
        post.startup_figures(str(tmp_path))


def write_noise(folder, band=(10e3, 4.2e6), density=2.2e-7):
    frequency = np.logspace(np.log10(band[0]), np.log10(band[1]), 131)
    np.savetxt(folder / "noise_density.txt", np.column_stack([frequency, np.full_like(frequency, density)]))


def test_noise_figures(tmp_path, capsys):
    write_noise(tmp_path)
    post.noise_figures(str(tmp_path))
    values = figures(capsys)
    # a flat density over exactly 10 kHz to 4 MHz
    assert values["vn_uvrms"] == pytest.approx(2.2e-7 * np.sqrt(4e6 - 10e3) * 1e6, rel=1e-6)
    assert values["vn_10k_nv"] == pytest.approx(220)


def test_noise_integral_of_a_sloped_density(tmp_path, capsys):
    frequency = np.logspace(4, np.log10(4.2e6), 131)
    np.savetxt(tmp_path / "noise_density.txt", np.column_stack([frequency, 1e-5 / np.sqrt(frequency)]))
    post.noise_figures(str(tmp_path))
    # 1/f power: 1e-10 ln(400)
    assert figures(capsys)["vn_uvrms"] == pytest.approx(np.sqrt(1e-10 * np.log(400)) * 1e6, rel=1e-3)


@pytest.mark.parametrize("band", [(1e3, 4.2e6), (10e3, 3.98e6)])
def test_noise_sweep_not_spanning_the_band_fails(tmp_path, band):
    write_noise(tmp_path, band=band)
    with pytest.raises(MeasureError):
        post.noise_figures(str(tmp_path))


@pytest.mark.parametrize("density", [0.0, np.nan])
def test_noise_bad_density_fails(tmp_path, density):
    write_noise(tmp_path, density=density)
    with pytest.raises(MeasureError):
        post.noise_figures(str(tmp_path))


def test_noise_without_files_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.noise_figures(str(tmp_path))
