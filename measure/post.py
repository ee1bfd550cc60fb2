"""Bench post scripts: read what a deck wrote in $SIGNOFF_DIR and print figures."""
import os
import re
import sys

import numpy as np

from measure import loop, response, spectrum
from measure.wrdata import MeasureError, emit, read_ac, read_text, read_tran


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


# ngspice falls back to a transient from zero when every stepping method fails, and that leaves
# slow nodes such as VCM unsettled, so figures from such a run are refused
FAILED_OPERATING_POINT = ("source stepping failed", "Transient op started")


def require_converged(folder):
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            log = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for sign in FAILED_OPERATING_POINT:
        if sign in log:
            raise MeasureError(f"an operating point did not converge ({sign!r} in run.log)")


# a buffer takes vcm +-0.3 V, and 1 Vppd adds 0.25 V to each side
BUFFER_RANGE_V = 0.3
SIGNAL_PEAK_V = 0.25


def require_signal_room(offset, what):
    """Fails where half a differential offset and the signal peak leave the buffer's input range."""
    if abs(offset) / 2 + SIGNAL_PEAK_V > BUFFER_RANGE_V:
        raise MeasureError(f"{what} of {offset * 1e3:.1f} mV leaves no room for the signal "
                           "in the buffer's input range")


def offset_figures(folder):
    """Differential offsets of both integrators at code 8; fails where offset and signal clip."""
    for name in ("slow", "fast"):
        path = os.path.join(folder, f"offset_{name}_8.txt")
        try:
            with open(path) as handle:
                fields = handle.read().split()
            offsets = [float(field) for field in fields]
        except (OSError, ValueError) as error:
            raise MeasureError(f"cannot read {path}: {error}") from error
        if len(offsets) != 2 or not np.all(np.isfinite(offsets)):
            raise MeasureError(f"{path}: expected two offsets")
        for stage, offset in zip(("bp", "out"), offsets):
            emit(f"offset_{stage}_{name}_c8_mv", offset * 1e3)
            require_signal_room(offset, f"{stage} offset at {name} code 8")


def response_figures(folder):
    offset_figures(folder)
    corners = {}
    peaking = []
    for name in ("slow", "fast"):
        for code in response.CODES:
            frequency, gain = read_ac(os.path.join(folder, f"response_{name}_{code}.txt"))
            fc = response.corner_frequency(frequency, gain)
            corners[name, code] = fc
            peaking.append(response.peaking_db(frequency, gain))
            emit(f"fc_{name}_c{code}_khz", fc / 1e3)

    codes = list(response.CODES)
    ratio = {name: response.ratio_error_pct(codes, [corners[name, c] for c in codes])
             for name in ("slow", "fast")}
    step = {name: response.step_error_pct(codes, [corners[name, c] for c in codes],
                                          response.STEP_HZ[name])
            for name in ("slow", "fast")}

    emit("fc_ratio_error_slow_pct", ratio["slow"])
    emit("fc_ratio_error_fast_pct", ratio["fast"])
    emit("fc_ratio_error_pct", max(ratio.values()))
    emit("fc_min_khz", corners["slow", 8] / 1e3)
    emit("fc_max_mhz", corners["fast", 63] / 1e6)
    emit("overlap_pct", response.overlap_pct(corners["slow", 63], corners["fast", 8]))
    emit("peaking_max_db", max(peaking))
    emit("fc_error_pct", max(step.values()))


PSRR_HZ = 1e6


def psrr_figures(folder):
    frequency, signal = read_ac(os.path.join(folder, "psrr_signal.txt"))
    supply_frequency, supply = read_ac(os.path.join(folder, "psrr_supply.txt"))
    if not np.array_equal(frequency, supply_frequency):
        raise MeasureError("signal and supply sweeps differ")
    signal_gain = spectrum.value_at(frequency, signal, PSRR_HZ)
    supply_gain = spectrum.value_at(frequency, supply, PSRR_HZ)
    emit("signal_gain_db", 20 * np.log10(abs(signal_gain)))
    emit("supply_gain_db", 20 * np.log10(abs(supply_gain)))
    emit("psrr_100k_db", spectrum.rejection_db(spectrum.value_at(frequency, signal, 1e5),
                                               spectrum.value_at(frequency, supply, 1e5)))
    emit("psrr_db", spectrum.rejection_db(signal_gain, supply_gain))

    # worst over the band that the switching logic beside the filter fills with ripple
    band = (frequency >= 1e4 * 0.999) & (frequency <= 1e7 * 1.001)
    if frequency[0] > 1e4 * 1.01 or frequency[-1] < 1e7 * 0.99:
        raise MeasureError("the sweeps do not cover 10 kHz to 10 MHz")
    if np.any(supply[band] == 0) or np.any(signal[band] == 0):
        raise MeasureError("a zero gain cannot be compared")
    rejection = 20 * np.log10(np.abs(signal[band]) / np.abs(supply[band]))
    worst = int(np.argmin(rejection))
    emit("psrr_worst_db", rejection[worst])
    emit("psrr_worst_khz", frequency[band][worst] / 1e3)

    # the same against the passband gain at 10 kHz, since above fc the signal falls as well
    passband = abs(spectrum.value_at(frequency, signal, 1e4))
    referred = 20 * np.log10(passband / np.abs(supply[band]))
    worst = int(np.argmin(referred))
    emit("psrr_worst_passband_db", referred[worst])
    emit("psrr_worst_passband_khz", frequency[band][worst] / 1e3)


def thd_figures(folder, tone_hz=100e3, settle=5, periods=4):
    time, value = read_tran(os.path.join(folder, "thd_out.txt"))
    start = settle / tone_hz
    samples = spectrum.resample_uniform(time, value, start, periods, tone_hz, 256)
    fundamental = spectrum.harmonics(samples, periods, 1)[0]
    emit("out_vppd", 2 * fundamental)
    emit("thd_dbc", spectrum.thd_dbc(samples, periods))


MAIN_TIMES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches",
                          "main_times.inc")
# code 12 at its nominal corner: -3 dB and -0.53 dB from the source, the passives moving fc by up to 25%
CORNER_TONE_DB = (-7.5, -1.2)
RECOVERY_BAND_V = 0.02
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9,
               "p": 1e-12, "f": 1e-15}
PARAM_LINE = re.compile(r"^\.param\s+(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf]?)\s*$",
                        re.IGNORECASE)


def deck_params(path):
    """The .param lines of a bench's include file, one plain number with its SPICE suffix a line.

    Comments and blank lines are skipped; any other line is refused, so that the deck and its
    figures cannot read the file differently."""
    params = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        match = PARAM_LINE.match(text)
        if not match:
            raise MeasureError(f"{path}:{number}: not a plain .param line: {text}")
        name, value, suffix = match.groups()
        params[name.lower()] = float(value) * SPICE_SCALE[suffix.lower()]
    return params


def tone_gain_db(time, vin, vout, start, periods, frequency):
    out = spectrum.tone_phasor(time, vout, start, periods, frequency)
    source = spectrum.tone_phasor(time, vin, start, periods, frequency)
    return 20 * np.log10(abs(out) / abs(source))


def recovery_time(time, value, event, settled_from):
    """Time after event until value stays within the band of its settled mean."""
    final = np.mean(value[time >= settled_from])
    outside = np.nonzero((time > event) & (np.abs(value - final) > RECOVERY_BAND_V))[0]
    return 0.0 if outside.size == 0 else float(time[outside[-1]] - event)


def whole(periods):
    if periods != int(periods) or periods < 1:
        raise MeasureError(f"a tone window of {periods} periods is not a whole number of periods")
    return int(periods)


def main_figures(folder, times_path=MAIN_TIMES):
    times = deck_params(times_path)
    time, (vin, vout, vcm) = read_tran(os.path.join(folder, "main_out.txt"), vectors=3)
    gain = tone_gain_db(time, vin, vout, times["w1_start"], whole(times["w1_periods"]), times["f1"])
    fast = tone_gain_db(time, vin, vout, times["w2_start"], whole(times["w2_periods"]), times["f2"])
    slow = tone_gain_db(time, vin, vout, times["w3_start"], whole(times["w3_periods"]), times["f3"])
    emit("gain_c12_fast_db", fast)
    emit("gain_c12_slow_db", slow)
    low, high = CORNER_TONE_DB
    for name, value in (("code 12 fast", fast), ("code 12 slow", slow)):
        if not low <= value <= high:
            raise MeasureError(f"{name} gives {value:.2f} dB at its nominal corner, "
                               f"outside {low} to {high} dB: the code or range did not arrive")
    range_change = times["t_load3"] + times["t_edge"]
    emit("recovery_us", recovery_time(time, vcm, range_change, times["t_settled"]) * 1e6)
    emit("gain_db", gain)


# the second run of the startup bench follows the first in the same transient
FIRST_RUN_END_S = 100e-6
INRANGE_S = (245e-6, 286e-6)
INRANGE_SPAN_V = (3.05, 3.55)
DIP_END_S = 289.5e-6
RANGE_LOAD_S = 328.03e-6
SETTLED_WINDOW_S = 5e-6


def hold_figures(folder):
    """Range hold through the in-range steps and dip, its release after the brown-out dip, and the
    bank's switch gate while held."""
    time, (hold, slow, vcm, vdd) = read_tran(os.path.join(folder, "startup_hold.txt"), vectors=4)

    # in-range steps and dip, fast range
    events = (time >= INRANGE_S[0]) & (time < INRANGE_S[1])
    low, high = INRANGE_SPAN_V
    if not events.any() or np.min(vdd[events]) > low or np.max(vdd[events]) < high:
        raise MeasureError("the record holds no vdd steps across the operating range")
    emit("inrange_hold_max_v", np.max(hold[events]))
    emit("inrange_slow_max_v", np.max(slow[events]))
    if np.any(hold[events] > vdd[events] / 2):
        raise MeasureError("the range hold is asserted by a vdd step inside the operating range")
    if np.any(slow[events] > vdd[events] / 2):
        raise MeasureError("the range changes to slow during the vdd steps inside the operating range")

    # brown-out dip
    asserted = (time > DIP_END_S) & (time < RANGE_LOAD_S) & (hold > vdd / 2)
    if not asserted.any():
        raise MeasureError("the range hold is not asserted after the vdd dip")
    release = np.nonzero(asserted)[0][-1]
    if release + 1 >= time.size or time[release] >= RANGE_LOAD_S - SETTLED_WINDOW_S:
        raise MeasureError("the range hold is still asserted at the change to slow")
    held = asserted & (vdd > 0.9 * np.max(vdd[time > DIP_END_S]))
    if not held.any():
        raise MeasureError("the range hold is not asserted at full vdd after the dip")
    emit("hold_release_us", (time[release] - DIP_END_S) * 1e6)
    emit("hold_release_ratio", vcm[release] / vdd[release])
    emit("slow_held_min_v", np.min(slow[held]))


def startup_figures(folder):
    time, (vcm, vout, idd) = read_tran(os.path.join(folder, "startup_out.txt"), vectors=3)
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    first = time < FIRST_RUN_END_S
    powered = (time >= 65e-6) & (time < 75e-6)
    stepped = (time >= 95e-6) & first
    after = (time >= 75e-6) & first
    if not powered.any() or not stepped.any() or time[-1] < RANGE_LOAD_S + 2 * SETTLED_WINDOW_S:
        raise MeasureError("the transient ends before its windows")
    error_powered = abs(np.mean(vcm[powered]) - half)
    error_stepped = abs(np.mean(vcm[stepped]) - half)
    emit("cm_error_powerup_mv", error_powered * 1e3)
    emit("cm_error_step_mv", error_stepped * 1e3)
    emit("cm_step_peak_mv", np.max(np.abs(vcm[after] - half)) * 1e3)
    offset = np.mean(vout[powered])
    emit("offset_mv", offset * 1e3)
    cm_error = max(error_powered, error_stepped)
    if cm_error <= BUFFER_RANGE_V:
        require_signal_room(offset, "differential output at rest")
        require_signal_room(np.mean(vout[stepped]), "differential output after the common-mode step")
    else:
        # the buffers' inputs are outside their range, so the differential output tells
        # nothing of signal room; the common-mode error itself is the figure that fails
        print(f"note: common-mode error of {cm_error * 1e3:.1f} mV is outside the buffers' input "
              f"range of {BUFFER_RANGE_V * 1e3:.0f} mV; the signal-room check is not applied")
    emit("cm_error_mv", cm_error * 1e3)
    emit("idd_ma", np.mean(idd[powered]) * 1e3)

    # second run: recovery from the change to slow after the vdd ramp and dip
    settled_from = time[-1] - SETTLED_WINDOW_S
    settled = time >= settled_from
    recovery = max(recovery_time(time, vcm, RANGE_LOAD_S, settled_from),
                   recovery_time(time, vout, RANGE_LOAD_S, settled_from))
    drift = max(np.ptp(vcm[settled]), np.ptp(vout[settled]))
    if RANGE_LOAD_S + recovery > settled_from or drift > RECOVERY_BAND_V:
        raise MeasureError("the output has not settled after the change to slow")
    changed = time > RANGE_LOAD_S
    final = np.mean(vcm[settled])
    emit("range_cm_peak_mv", np.max(np.abs(vcm[changed] - final)) * 1e3)
    emit("range_cm_error_mv", abs(final - half) * 1e3)
    emit("range_recovery_us", recovery * 1e6)
    hold_figures(folder)


STABILITY_SETTINGS = [(name, code) for name in ("slow", "fast") for code in (8, 63)]
BUFFER_SETTING = ("fast", 63)
# at lower frequencies the filter's loops leave too little X current for a clean ratio
DCCA_BAND_HZ = (20e3, 1e6)


def norton_current(frequency, path):
    """Current that the load branches at one X node deliver into it with X held at ground.

    The file holds each branch's current into X, the voltage of its far node and that of X.
    A branch's admittance is its current over the voltage across it.
    """
    try:
        with open(path) as handle:
            width = len(handle.readline().split())
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    # wrdata gives each complex vector three columns, and each branch has three vectors
    if width == 0 or width % 9:
        raise MeasureError(f"{path}: {width} columns, not whole branches")
    branches = width // 9
    branch_frequency, vectors = read_ac(path, vectors=3 * branches)
    if not np.array_equal(branch_frequency, frequency):
        raise MeasureError(f"{path}: sweep differs from the DCCA's")
    total = 0
    for k in range(branches):
        current, far, node = vectors[3 * k:3 * k + 3]
        total = total + current * far / (far - node)
    return total


def probed_loop_gain(stem):
    """Loop gain from the two injections written as STEM_v.txt and STEM_i.txt."""
    frequency, forward = read_ac(stem + "_v.txt")
    _, current = read_ac(stem + "_i.txt")
    # the series probe holds the return side one volt above the forward side
    return frequency, loop.double_injection_loop_gain(forward + 1, forward, current)


def stability_figures(folder):
    buffer_margins, cm_margins, x_margins, dcca_peaking = [], [], [], []
    for name, code in STABILITY_SETTINGS:
        for stage in ("xint1", "xint2"):
            frequency, (xp, xn, zp, zn) = read_ac(
                os.path.join(folder, f"dcca_{name}_{code}_{stage}.txt"), vectors=4)
            stem = os.path.join(folder, f"loads_{name}_{code}_{stage}")
            source = norton_current(frequency, stem + "_p.txt") - \
                norton_current(frequency, stem + "_n.txt")
            peaking = loop.transfer_peaking_db(frequency, (zp - zn) / source, DCCA_BAND_HZ)
            dcca_peaking.append(peaking)
            emit(f"dcca_peaking_{name}_c{code}_{stage}_db", peaking)
            emit(f"dcca_pin_peaking_{name}_c{code}_{stage}_db",
                 loop.transfer_peaking_db(frequency, (zp - zn) / (xp - xn), DCCA_BAND_HZ))

            probes = ("bp", "bn", "cm", "ap") if (name, code) == BUFFER_SETTING else ("cm",)
            for probe in probes:
                frequency, gain = probed_loop_gain(
                    os.path.join(folder, f"loop_{name}_{code}_{stage}_{probe}"))
                margin = loop.phase_margin_deg(frequency, gain)
                {"cm": cm_margins, "ap": x_margins}.get(probe, buffer_margins).append(margin)
                emit(f"pm_{name}_c{code}_{stage}_{probe}_deg", margin)
                emit(f"ugf_{name}_c{code}_{stage}_{probe}_mhz",
                     loop.unity_frequency(frequency, gain) / 1e6)

    emit("buffer_pm_deg", min(buffer_margins))
    emit("cmfb_pm_deg", min(cm_margins))
    emit("dcca_peaking_db", max(dcca_peaking))
    emit("x_loop_pm_deg", min(x_margins))

    frequency, gain = probed_loop_gain(os.path.join(folder, "loop_servo"))
    emit("servo_pm_deg", loop.phase_margin_deg(frequency, gain))
    emit("servo_ugf_hz", loop.unity_frequency(frequency, gain))


# the noise row's band
NOISE_BAND_HZ = (10e3, 4e6)


def noise_figures(folder):
    """Output noise over the row's band, integrated from the density, and the density at 10 kHz.

    A decade sweep ends on its own grid, so the sweep runs past the band and the density at the
    band's top is interpolated on log axes.
    """
    frequency, density = read_tran(os.path.join(folder, "noise_density.txt"))
    low, high = NOISE_BAND_HZ
    if frequency[0] != low or frequency[-1] < high or np.any(density <= 0):
        raise MeasureError(f"noise_density.txt: {frequency[0]:g} to {frequency[-1]:g} Hz does not "
                           f"span the band, or holds a density that is not positive")
    inside = frequency < high
    top = np.exp(np.interp(np.log(high), np.log(frequency), np.log(density)))
    band = np.append(frequency[inside], high)
    power = np.append(density[inside], top) ** 2
    emit("vn_uvrms", np.sqrt(np.sum(np.diff(band) * (power[1:] + power[:-1]) / 2)) * 1e6)
    emit("vn_10k_nv", density[0] * 1e9)


FIGURES = {"noise": noise_figures, "response": response_figures, "psrr": psrr_figures, "thd": thd_figures,
           "stability": stability_figures, "main": main_figures, "startup": startup_figures}


def main(argv):
    if len(argv) != 2 or argv[1] not in FIGURES:
        print(f"usage: python3 -m measure.post {{{','.join(FIGURES)}}}", file=sys.stderr)
        return 2
    try:
        folder = run_folder()
        require_converged(folder)
        FIGURES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
