import csv
import sys

import numpy as np

from measure import response
from measure.wrdata import MeasureError, emit, read_tran
from model import bench, blocks, filter, noise, simulate
from model.filter import NODES, Equations
from model.passives import Drawn

CODES = bench.ALL_CODES
THD_CODE = 32
THD_HZ = 100e3
THD_AMPLITUDES_VPPD = (0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0)
HARMONICS = 9
SAMPLES = 64
ODD_ORDER = 9
DCCA_DRIVE_UA = 400
BUFFER_SWEEP_V = 0.6

SWEEP_FIELDS = ("range", "code", "fc_hz", "nominal_hz", "fc_error_pct", "peaking_db")
NOISE_FIELDS = ("range", "code", "density_code", "noise_uvrms")
THD_FIELDS = ("amplitude_vppd", "thd_dbc", "h3_dbc", "h5_dbc", "dcca_ua_peak", "buffer_v_peak")


def write_table(path, fields, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(fields)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])


def read_table(path, fields):
    """Rows of one records table as dicts, every field present and numeric past the first."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines or tuple(lines[0]) != tuple(fields):
        raise MeasureError(f"{path}: header is not {','.join(fields)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(fields):
            raise MeasureError(f"{path}:{number}: {len(line)} fields, expected {len(fields)}")
        row = {}
        for key, text in zip(fields, line):
            if key == "range":
                if text not in simulate.RANGES:
                    raise MeasureError(f"{path}:{number}: unknown range {text!r}")
                row[key] = text
                continue
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path}:{number}: {key} is not a number") from None
            if not np.isfinite(value):
                raise MeasureError(f"{path}:{number}: {key} is not finite")
            row[key] = value
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return rows


# code sweep and noise

def code_sweep(parts):
    rows = []
    for name in simulate.RANGES:
        for code in CODES:
            fc, peaking = filter.corner_and_peaking(parts, code, name == "slow")
            nominal = code * response.STEP_HZ[name]
            rows.append((name, code, float(fc), nominal, float((fc / nominal - 1) * 100), float(peaking)))
    return rows


def noise_sweep(parts, densities, kelvin):
    """Output noise at every code; the block densities are the ones taken at NOISE_CODE."""
    frequency = noise.band_grid()
    rows = []
    for name in simulate.RANGES:
        for code in CODES:
            total, _ = noise.output_density(parts, densities, kelvin, code, name == "slow", frequency)
            rows.append((name, code, blocks.NOISE_CODE, noise.integrated_uvrms(frequency, total)))
    return rows


# large-signal curves

def dcca_deck(setting, drawn, title, code, z_lines):
    """The DCCA at one code with its X1 load and a differential DC current into that load."""
    lines = simulate.deck_head(setting, title) + blocks.supplies() + blocks.DCCA_BIAS
    lines.append("idiff load_n load_p dc 0")
    for side in ("p", "n"):
        lines += blocks.x1_load(drawn, side, f"load_{side}")
        lines.append(f"vx{side} load_{side} x{side} dc 0")
        lines += z_lines[side]
    lines += simulate.code_sources(code, setting.vdd)
    lines.append(blocks.DCCA_INSTANCE)
    return lines


def dcca_curve_run(setting, drawn, code=THD_CODE):
    """Z current against pin current with Z held at VCM, then against Z voltage with no drive."""
    # the order of the elements is kept as in the AC run, since another order left a singular
    # matrix in the first operating point
    held = {side: [f"vz{side} vcm z{side} dc 0"] for side in ("p", "n")}
    lines = dcca_deck(setting, drawn, "dcca transfer curve for the model", code, held)
    # driven past the pin's class-AB limit, beyond which the rest of the drive goes into the load
    lines += [".control", "save i(vxp) i(vxn) i(vzp) i(vzn)",
              f"dc idiff {-DCCA_DRIVE_UA}u {DCCA_DRIVE_UA}u {DCCA_DRIVE_UA / 100:.6g}u",
              "let ix = (i(vxp) - i(vxn))/2",
              "let iz = (i(vzp) - i(vzn))/2",
              "wrdata dcca_curve.txt ix iz", ".endc"]
    simulate.run(setting, "dcca_curve", lines, ["dcca_curve.txt"])
    _, (ix, iz) = read_tran(setting.path("dcca_curve.txt"), vectors=2)

    driven = {"p": ["vzp vcm zp dc 0"], "n": ["ezn drive_n vcm vcm zp 1", "vzn drive_n zn dc 0"]}
    lines = dcca_deck(setting, drawn, "dcca output curve for the model", code, driven)
    lines += [".control", "save zp zn i(vzp) i(vzn)",
              f"dc vzp {-BUFFER_SWEEP_V} {BUFFER_SWEEP_V} {BUFFER_SWEEP_V / 100:.6g}",
              "let vz = (v(zp) - v(zn))/2",
              "let iz = (i(vzp) - i(vzn))/2",
              "wrdata dcca_z_curve.txt vz iz", ".endc"]
    simulate.run(setting, "dcca_z_curve", lines, ["dcca_z_curve.txt"])
    _, (vz, iz_out) = read_tran(setting.path("dcca_z_curve.txt"), vectors=2)
    # the Z sweep runs from high to low half voltage, so it is turned for the fit
    return ix, iz, vz[::-1], iz_out[::-1]


def buffer_curve_run(setting, drawn):
    """Both buffer pairs in unity gain with their loads and CMFB, a differential DC input."""
    lines = simulate.deck_head(setting, "buffer transfer curves for the model") + blocks.supplies()
    lines += ["vdiff in_bp_p vcm dc 0", "ebpn in_bp_n vcm in_bp_p vcm -1",
              "eoutp in_out_p vcm in_bp_p vcm 1", "eoutn in_out_n vcm in_bp_p vcm -1"]
    for stage in ("bp", "out"):
        for side in ("p", "n"):
            node = f"{stage}_{side}"
            lines += [f"x{node} in_{node} {node} {node} vdd 0 bias_{node} buffer",
                      f"ibias_{node} bias_{node} 0 10u"]
            lines += blocks.buffer_loads(drawn, stage, side, node)
        lines += [f"xcmfb_{stage} {stage}_p {stage}_n vcm cmc_{stage} vdd 0 biascm_{stage} cmfb",
                  f"ibiascm_{stage} biascm_{stage} 0 10u"]
    step = BUFFER_SWEEP_V / 100
    lines += [".control", "save in_bp_p in_bp_n bp_p bp_n out_p out_n",
              f"dc vdiff {-BUFFER_SWEEP_V} {BUFFER_SWEEP_V} {step:.6g}",
              "let vin = (v(in_bp_p) - v(in_bp_n))/2",
              "let vbp = (v(bp_p) - v(bp_n))/2",
              "let vout = (v(out_p) - v(out_n))/2",
              "wrdata buffer_curve.txt vin vbp vout", ".endc"]
    simulate.run(setting, "buffer_curve", lines, ["buffer_curve.txt"])
    _, (vin, vbp, vout) = read_tran(setting.path("buffer_curve.txt"), vectors=3)
    return vin, vbp, vout


class OddCurve:
    """An odd polynomial through a DC transfer curve, and what it adds to its own slope at zero."""

    def __init__(self, x, y, order=ODD_ORDER, name="curve"):
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        if len(x) < order + 2 or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise MeasureError(f"{name}: too few or non-finite points")
        self.name = name
        self.span = float(np.max(np.abs(x)))
        self.limit = min(-x.min(), x.max())
        if self.limit <= 0:
            raise MeasureError(f"{name}: the sweep does not pass through zero")
        # a differential half is odd, so its even part and offset are dropped
        powers = np.arange(1, order + 1, 2)
        basis = (x[:, None] / self.span) ** powers
        self.coefficients = np.linalg.lstsq(basis, y - np.interp(0.0, x, y), rcond=None)[0]
        self.powers = powers
        fitted = basis @ self.coefficients
        scale = np.max(np.abs(fitted))
        self.fit_error = float(np.max(np.abs(fitted - (y - np.interp(0.0, x, y)))) / scale)
        self.slope = float(self.coefficients[0] / self.span)
        if not self.slope > 0:
            raise MeasureError(f"{name}: slope at zero {self.slope:.4g} is not positive")

    def value(self, x):
        return ((np.asarray(x)[..., None] / self.span) ** self.powers) @ self.coefficients

    def excess(self, x):
        if np.max(np.abs(x)) > self.limit:
            raise MeasureError(f"{self.name}: swing {np.max(np.abs(x)):.4g} is past the sweep's {self.limit:.4g}")
        return self.value(x) - self.slope * np.asarray(x)


# half filter with memoryless nonlinear blocks

class Curves:
    """The large-signal curves of one corner: DCCA pin to Z, DCCA Z conductance, both buffers."""

    def __init__(self, pin, output, bandpass, buffer_out):
        self.pin = pin
        self.output = output
        self.bandpass = bandpass
        self.buffer_out = buffer_out

    @classmethod
    def linear(cls):
        line = np.linspace(-1, 1, 21)
        return cls(*(OddCurve(line, line, name=name) for name in ("dcca", "dcca_z", "buffer_bp", "buffer_out")))

    def all(self):
        return (self.pin, self.output, self.bandpass, self.buffer_out)


def harmonic_thd(parts, curves, amplitude_vppd, code=THD_CODE, tone=THD_HZ,
                 harmonics=HARMONICS, samples=SAMPLES, iterations=60, tolerance=1e-9):
    """THD of the fast range by harmonic balance: the linear model at each harmonic, with the
    curves' departures from their slopes fed back as drives until they settle."""
    frequency = tone * np.arange(1, harmonics + 1)
    system = Equations(parts, code, False, frequency)
    values = system.values
    gain = filter.transfer(parts, code, False, [tone])[0]
    drive_in = amplitude_vppd / 2 / 2 / abs(gain)

    index = {node: k for k, node in enumerate(NODES)}
    phase = 2 * np.pi * np.outer(np.arange(samples) / samples, np.arange(1, harmonics + 1))

    def waveform(phasors):
        return np.real(np.exp(1j * phase) @ phasors)

    def phasors(wave):
        return 2 * np.fft.rfft(wave)[1:harmonics + 1] / samples

    dcca_excess = np.zeros((2, harmonics), dtype=complex)
    buffer_excess = np.zeros((2, harmonics), dtype=complex)
    previous = None
    for _ in range(iterations):
        drive = np.zeros_like(system.signal)
        drive[0] += system.signal[0] * drive_in
        drive[:, index["z1"]] -= dcca_excess[0]
        drive[:, index["z2"]] -= dcca_excess[1]
        drive[:, index["x1"]] += values["y_q"] * buffer_excess[0] + values["y_r"] * buffer_excess[1]
        drive[:, index["x2"]] -= values["y_2"] * buffer_excess[0]
        nodes = system.solve(drive[:, :, None])[:, :, 0]
        output = values["b2"] * nodes[:, index["z2"]] + buffer_excess[1]

        pins = [waveform(nodes[:, index[name]]) for name in ("i1", "i2")]
        inputs = [waveform(nodes[:, index[name]]) for name in ("z1", "z2")]
        dcca_excess = np.array([phasors(curves.pin.excess(pin) + curves.output.excess(value))
                                for pin, value in zip(pins, inputs)])
        buffer_excess = np.array([phasors(curve.excess(value)) for curve, value in
                                  zip((curves.bandpass, curves.buffer_out), inputs)])
        if previous is not None and np.max(np.abs(output - previous)) < tolerance * abs(output[0]):
            break
        previous = output
    else:
        raise MeasureError(f"harmonic balance did not settle at {amplitude_vppd} Vppd")

    fundamental = abs(output[0])
    distortion = np.sqrt(np.sum(np.abs(output[1:]) ** 2))
    return {"thd_dbc": float(20 * np.log10(distortion / fundamental + 1e-30)),
            "h3_dbc": float(20 * np.log10(abs(output[2]) / fundamental + 1e-30)),
            "h5_dbc": float(20 * np.log10(abs(output[4]) / fundamental + 1e-30)),
            "dcca_ua_peak": float(max(np.max(np.abs(pin)) for pin in pins) * 1e6),
            "buffer_v_peak": float(max(np.max(np.abs(value)) for value in inputs))}


def thd_sweep(parts, curves):
    rows = []
    for amplitude in THD_AMPLITUDES_VPPD:
        result = harmonic_thd(parts, curves, amplitude)
        rows.append((amplitude,) + tuple(result[key] for key in THD_FIELDS[1:]))
    return rows


def main():
    try:
        setting = simulate.Setting.from_environment()
        parts, densities = bench.measure_parts(setting)
        drawn = Drawn(setting.root)
        ix, iz, vz, iz_out = dcca_curve_run(setting, drawn)
        vin, vbp, vout = buffer_curve_run(setting, drawn)
        emit("block_cpu_s", bench.child_cpu_s())

        sweep = code_sweep(parts)
        write_table(setting.path("sweep.csv"), SWEEP_FIELDS, sweep)
        noise_rows = noise_sweep(parts, densities, setting.temp + 273.15)
        write_table(setting.path("noise.csv"), NOISE_FIELDS, noise_rows)

        curves = Curves(OddCurve(ix, iz, name="dcca"), OddCurve(vz, iz_out, name="dcca_z"),
                        OddCurve(vin, vbp, name="buffer_bp"), OddCurve(vin, vout, name="buffer_out"))
        thd = thd_sweep(parts, curves)
        write_table(setting.path("thd.csv"), THD_FIELDS, thd)

        for name in simulate.RANGES:
            fcs = [row[2] for row in sweep if row[0] == name]
            emit(f"fc_{name}_min_khz", min(fcs) / 1e3)
            emit(f"fc_{name}_max_khz", max(fcs) / 1e3)
        emit("fc_step_error_max_pct", max(abs(row[4]) for row in sweep))
        emit("peaking_max_db", max(row[5] for row in sweep))
        emit("noise_max_uvrms", max(row[3] for row in noise_rows))
        for curve in curves.all():
            emit(f"{curve.name}_fit_error_pct", curve.fit_error * 100)
        emit("thd_1vppd_dbc", thd[THD_AMPLITUDES_VPPD.index(1.0)][1])
    except MeasureError as error:
        print(f"records error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
