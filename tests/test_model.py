import os
import shutil
import subprocess

import numpy as np
import pytest

from measure.wrdata import MeasureError
from model import bench, blocks, buffer, dcca, filter, netlist, noise, passives, simulate

CASES = "tests/cases"
R = 8e3
C = 4.92e-12


def ideal_corner(code, capacitance=C):
    return code / 64 / (2 * np.pi * R * capacitance)


def write_ac(path, frequency, *values):
    columns = []
    for value in values:
        columns += [frequency, np.real(value), np.imag(value)]
    np.savetxt(path, np.column_stack(columns))


# textbook filter

@pytest.mark.parametrize("code", [8, 31, 63])
def test_ideal_blocks_give_butterworth_corner(code):
    fc, peaking = filter.corner_and_peaking(filter.Parts.ideal(R, C), code, False)
    assert fc == pytest.approx(ideal_corner(code), rel=1e-3)
    assert peaking < 1e-3


def test_slow_range_takes_its_bank():
    parts = filter.Parts.ideal(R, C)
    parts.bank = passives.Capbank(C, 5.8 * C, 0.0)
    fc, _ = filter.corner_and_peaking(parts, 32, True)
    assert fc == pytest.approx(ideal_corner(32, 6.8 * C), rel=1e-3)


def test_q_of_one_gives_its_peaking():
    parts = filter.Parts.ideal(R, C, q=1.0)
    f0 = ideal_corner(32)
    frequency = np.logspace(np.log10(f0 / 100), np.log10(f0 * 10), 3001)
    _, peaking = filter.corner_and_peaking(parts, 32, False, frequency)
    assert peaking == pytest.approx(20 * np.log10(1 / np.sqrt(0.75)), abs=5e-3)


def test_gain_is_minus_r_over_rin():
    parts = filter.Parts.ideal(R, C, rin=R / 2)
    gain = filter.transfer(parts, 32, False, [1.0])[0]
    assert gain.real == pytest.approx(-2.0, rel=1e-4)


def test_half_the_capacitance_doubles_the_corner():
    fc, _ = filter.corner_and_peaking(filter.Parts.ideal(R, C / 2), 16, False)
    assert fc == pytest.approx(2 * ideal_corner(16), rel=1e-3)


def test_loop_delay_raises_peaking_and_cf_takes_it_back():
    parts = filter.Parts.ideal(R, C)
    parts.output = buffer.Buffer(1.0, 6e-9, 0.0)
    _, delayed = filter.corner_and_peaking(parts, 63, False)
    parts.cf = 6e-9 / R
    _, cancelled = filter.corner_and_peaking(parts, 63, False)
    assert delayed > 0.1
    assert cancelled < 0.01


def test_swapped_loop_sign_moves_the_corner():
    parts = filter.Parts.ideal(R, C)
    parts.bandpass = buffer.Buffer(-1.0, 0.0, 0.0)
    fc, _ = filter.corner_and_peaking(parts, 32, False)
    assert abs(fc / ideal_corner(32) - 1) > 0.3


# dcca

def synthetic_dcca(folder, codes=blocks.DCCA_CODES, sign=1.0, delay=1.5e-9, rx=13.0, lx=1.2e-6,
                   cz=0.11e-12):
    frequency = np.logspace(4, 8, 81)
    s = 2j * np.pi * frequency
    weights = np.array([0.002] + [2 ** bit / 64 * (1 + 0.01 * bit) for bit in range(6)])
    for code in codes:
        ix = np.full(frequency.shape, 1e-6 + 0j)
        iz = sign * (dcca.bits(code) @ weights) * np.exp(-s * delay) * ix
        write_ac(folder / f"dcca_c{code}.txt", frequency, ix, iz, (rx + s * lx) * ix)
    for code in blocks.Z_CODES:
        vz = np.full(frequency.shape, -1.0 + 0j)
        write_ac(folder / f"dcca_z_c{code}.txt", frequency, (1e-7 + s * cz) * vz, vz)
    return weights


def test_dcca_fit_recovers_its_parameters(tmp_path):
    weights = synthetic_dcca(tmp_path)
    part = blocks.read_dcca(str(tmp_path))
    for code in (8, 21, 63):
        assert part.alpha(code) == pytest.approx(dcca.bits(code) @ weights, rel=1e-6)
        assert part.delay(code, 1e6) == pytest.approx(1.5e-9, rel=1e-2)
    assert part.error(63) == pytest.approx(dcca.bits(63) @ weights / (63 / 64) - 1, abs=1e-6)
    assert part.rx == pytest.approx(13.0, rel=1e-6)
    assert part.lx == pytest.approx(1.2e-6, rel=1e-3)
    assert part.cz == pytest.approx(0.11e-12, rel=1e-3)


def test_dcca_fit_needs_codes_that_separate_the_bits(tmp_path):
    synthetic_dcca(tmp_path, codes=(8, 9, 15, 16, 31, 32, 48, 63))
    with pytest.raises(MeasureError):
        blocks.read_dcca(str(tmp_path), codes=(8, 9, 15, 16, 31, 32, 48, 63))


def test_dcca_reversed_current_fails(tmp_path):
    synthetic_dcca(tmp_path, sign=-1.0)
    with pytest.raises(MeasureError):
        blocks.read_dcca(str(tmp_path))


def test_dcca_missing_result_fails(tmp_path):
    synthetic_dcca(tmp_path)
    os.remove(tmp_path / "dcca_z_c63.txt")
    with pytest.raises(MeasureError):
        blocks.read_dcca(str(tmp_path))


def test_dcca_garbled_result_fails(tmp_path):
    synthetic_dcca(tmp_path)
    shutil.copy(os.path.join(CASES, "model_dcca_garbled.txt"), tmp_path / "dcca_c8.txt")
    with pytest.raises(MeasureError):
        blocks.read_dcca(str(tmp_path))


# buffer, capbank, resistors

def test_buffer_fit_recovers_gain_delay_and_input():
    frequency = np.logspace(4, 8, 81)
    s = 2j * np.pi * frequency
    vin = np.full(frequency.shape, 0.5 + 0j)
    part = buffer.fit(frequency, vin, 0.998 * np.exp(-s * 1.1e-9) * vin, s * 21e-15 * vin)
    assert part.gain == pytest.approx(0.998, rel=1e-6)
    assert part.delay == pytest.approx(1.1e-9, rel=1e-3)
    assert part.input_capacitance == pytest.approx(21e-15, rel=1e-3)


def test_inverted_buffer_fails():
    frequency = np.logspace(4, 8, 81)
    vin = np.full(frequency.shape, 0.5 + 0j)
    with pytest.raises(MeasureError):
        buffer.fit(frequency, vin, -vin, 0 * vin)


def test_capbank_fit_recovers_both_ranges():
    frequency = np.logspace(4, 8, 81)
    s = 2j * np.pi * frequency
    bank = passives.Capbank(4.7e-12, 28.3e-12, 7.2)
    part = passives.fit_capbank(frequency, bank.admittance(s, False), bank.admittance(s, True))
    assert part.fast == pytest.approx(4.7e-12, rel=1e-6)
    assert part.units == pytest.approx(28.3e-12, rel=1e-3)
    assert part.switch == pytest.approx(7.2, rel=2e-2)


def test_resistor_fit_and_its_sign():
    frequency = np.logspace(3, 7, 5)
    s = 2j * np.pi * frequency
    through = np.full(frequency.shape, 1 / 8e3 + 0j)
    part = passives.fit_resistor(frequency, through + s * 7e-15, through)
    assert part.resistance == pytest.approx(8e3, rel=1e-9)
    assert part.end_capacitance == pytest.approx(7e-15, rel=1e-6)
    with pytest.raises(MeasureError):
        passives.fit_resistor(frequency, -through, -through)


# netlists

def test_numbers_and_parameters():
    assert netlist.number("61.65u") == pytest.approx(61.65e-6)
    assert netlist.number("1meg") == pytest.approx(1e6)
    assert netlist.number("9f") == pytest.approx(9e-15)
    assert netlist.number("{side}", {"side": "23.4u"}) == pytest.approx(23.4e-6)
    for text, params in (("abc", None), ("{other}", {"side": "1u"}), ("{side*2}", {"side": "1u"})):
        with pytest.raises(MeasureError):
            netlist.number(text, params)


def test_drawn_values_come_from_the_circuits():
    drawn = passives.Drawn(".")
    assert drawn.resistors["rq"]["l"] == pytest.approx(43.52e-6)
    assert drawn.resistors["r"]["l"] == pytest.approx(61.65e-6)
    assert drawn.cf["w"] == pytest.approx(25.2e-6)
    assert drawn.source == pytest.approx(500)
    assert drawn.load == pytest.approx(2e-12)
    assert drawn.wire_x1 == pytest.approx(80e-15)


def test_unequal_sides_fail():
    text = (".subckt spelf a b vss\nxrq_p a x vss rppd w=2u l=43.52u b=0\n"
            "xrq_n b y vss rppd w=2u l=61.65u b=0\n.ends spelf\n")
    with pytest.raises(MeasureError):
        passives.symmetric(netlist.Netlist(text), "rppd", "xrq")


def test_damping_fault_draws_rq_at_r(tmp_path):
    os.makedirs(tmp_path / "circuits")
    shutil.copy("circuits/spelf.sp", tmp_path / "circuits")
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i",
                    os.path.abspath("tests/faults/rq_at_r.patch")], check=True)
    spelf = netlist.read(str(tmp_path / "circuits" / "spelf.sp"))
    for side in "pn":
        assert spelf.device("spelf", f"xrq_{side}", "rppd") == spelf.device("spelf", f"xr_{side}", "rppd")


# runs and comparison

@pytest.mark.parametrize("text", ["Note: Transient op started\n", "Error: unknown subckt\n",
                                  "Warning: source stepping failed\n"])
def test_failed_runs_are_refused(text):
    with pytest.raises(MeasureError):
        simulate.check_log("filter", "Circuit: x\n" + text)


def test_clean_log_passes():
    simulate.check_log("filter", "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


@pytest.mark.parametrize("wrong", [("slow", 9), ("fast", 48)])
def test_agreement_takes_the_worst_code(tmp_path, wrong, capsys):
    parts = filter.Parts.ideal(R, C)
    parts.bank = passives.Capbank(C, 5.8 * C, 0.0)
    outputs = []
    for name, code, scale in (("slow", 9, 1.0), ("fast", 48, 1.0)):
        if (name, code) == wrong:
            scale = 1.02
        fc = ideal_corner(code, 6.8 * C if name == "slow" else C) * scale
        frequency = np.logspace(np.log10(fc / 6), np.log10(fc * 1.7), 120)
        u = 1j * frequency / fc
        write_ac(tmp_path / f"filter_{name}_{code}.txt", frequency, -1 / (u * u + np.sqrt(2) * u + 1))
        outputs.append(f"filter_{name}_{code}.txt")
    assert bench.agreement(str(tmp_path), parts, outputs) == pytest.approx(100 / 1.02 * 0.02, rel=1e-2)


def test_agreement_missing_response_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench.agreement(str(tmp_path), filter.Parts.ideal(R, C), ["filter_fast_8.txt"])


# noise

def test_resistor_noise_of_the_ideal_filter():
    parts = filter.Parts.ideal(R, C)
    total, shares = noise.output_density(parts, noise.Densities.silent(), 300.0, 32, False, [100.0])
    # Rin, Rq and R reach the output through R, R2 through R*R2/Rq; both sides add
    expected = 2 * 4 * noise.BOLTZMANN * 300.0 * R * (1 + np.sqrt(2) + 1 + 2)
    assert total[0] == pytest.approx(expected, rel=1e-3)
    assert shares["r2"][0] == pytest.approx(2 * 4 * noise.BOLTZMANN * 300.0 * R * 2, rel=1e-3)


def test_z_noise_reaches_the_output_through_r():
    parts = filter.Parts.ideal(R, C)
    densities = noise.Densities([1.0, 1e12], [0, 0], [1e-24, 1e-24], [0, 0])
    _, shares = noise.output_density(parts, densities, 300.0, 32, False, [100.0])
    # a half's Z current at Z1 gives R times it at the output, at Z2 R times sqrt 2
    assert shares["dcca1_z"][0] == pytest.approx(4 * R ** 2 * 1e-24, rel=1e-3)
    assert shares["dcca2_z"][0] == pytest.approx(4 * 2 * R ** 2 * 1e-24, rel=1e-3)


def test_flat_density_integrates_over_the_band():
    frequency = noise.band_grid()
    density = np.full(frequency.shape, 1e-16)
    assert noise.integrated_uvrms(frequency, density) == pytest.approx(np.sqrt(1e-16 * (4e6 - 1e4)) * 1e6,
                                                                      rel=1e-6)


def test_garbled_noise_result_fails(tmp_path):
    frequency = np.logspace(4, np.log10(4e6), 53)
    for name in ("x", "z", "buffer"):
        np.savetxt(tmp_path / f"noise_{name}.txt", np.column_stack([frequency, np.full(53, 1e-8)]))
    assert blocks.read_noise(str(tmp_path)).dcca_z[0] == pytest.approx(1e-16)
    shutil.copy(os.path.join(CASES, "model_noise_garbled.txt"), tmp_path / "noise_z.txt")
    with pytest.raises(MeasureError):
        blocks.read_noise(str(tmp_path))


def test_bench_without_its_corner_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "not set" in capsys.readouterr().err
