import os
import resource
import sys

from measure import response
from measure.wrdata import MeasureError, emit, read_ac
from model import blocks, filter, noise, passives, simulate, walk

ALL_CODES = range(8, 64)
NOISE_GROUPS = {"resistors": ("source", "rin", "rq", "r", "r2"), "dcca_x": ("dcca1_x", "dcca2_x"),
                "dcca_z": ("dcca1_z", "dcca2_z"), "buffers": ("buffer_bp", "buffer_out")}


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure_parts(setting):
    drawn = passives.Drawn(setting.root)
    resistors, cf = blocks.passive_run(setting, drawn)
    bank = blocks.capbank_run(setting)
    buffers = blocks.buffer_run(setting, drawn)
    dcca = blocks.dcca_run(setting, drawn)
    densities = blocks.noise_run(setting, drawn)
    parts = filter.Parts(drawn.source, resistors["rin"], resistors["rq"], resistors["r"], resistors["r2"],
                         cf, bank, dcca, buffers["bp"], buffers["out"], drawn.wire_x1, drawn.wire_x2,
                         drawn.wire_z)
    return parts, densities


def block_figures(parts):
    for key in ("rin", "rq", "r", "r2"):
        emit(f"{key}_kohm", getattr(parts, key).resistance / 1e3)
    emit("cf_pf", parts.cf * 1e12)
    for name, slow in (("slow", True), ("fast", False)):
        emit(f"c_{name}_pf", parts.bank.capacitance(slow) * 1e12)
    emit("switch_ohm", parts.bank.switch)
    emit("rx_ohm", parts.dcca.rx)
    emit("lx_uh", parts.dcca.lx * 1e6)
    emit("cz_pf", parts.dcca.cz * 1e12)
    emit("weight_residual_pct", parts.dcca.weight_residual * 100)
    for code in simulate.CODES:
        emit(f"dcca_gain_error_c{code}_pct", parts.dcca.error(code) * 100)
    for code in (8, 63):
        emit(f"dcca_delay_c{code}_ns", parts.dcca.delay(code, 1e6) * 1e9)
    for name, part in (("bp", parts.bandpass), ("out", parts.output)):
        emit(f"buffer_{name}_delay_ns", part.delay * 1e9)
        emit(f"buffer_{name}_gain_error_pct", (1 - part.gain) * 100)


def agreement(folder, parts, outputs):
    """Model against transistors on each code's own sweep, and the largest relative error."""
    errors = []
    for output in outputs:
        _, name, code = os.path.splitext(output)[0].split("_")
        code = int(code)
        frequency, gain = read_ac(os.path.join(folder, output))
        measured = response.corner_frequency(frequency, gain)
        predicted = response.corner_frequency(frequency, filter.transfer(parts, code, name == "slow", frequency))
        error = predicted / measured - 1
        errors.append(abs(error))
        emit(f"fc_{name}_c{code}_khz", measured / 1e3)
        emit(f"fc_model_{name}_c{code}_khz", predicted / 1e3)
    return max(errors) * 100


def noise_figures(parts, densities, kelvin):
    """Output noise of the model at the noise row's setting, in total and by group."""
    frequency = noise.band_grid()
    total, shares = noise.output_density(parts, densities, kelvin, blocks.NOISE_CODE, False, frequency)
    for group, names in NOISE_GROUPS.items():
        emit(f"noise_{group}_uvrms", noise.integrated_uvrms(frequency, sum(shares[name] for name in names)))
    emit("noise_uvrms", noise.integrated_uvrms(frequency, total))


def worst_peaking(parts):
    worst = 0.0
    for name in simulate.RANGES:
        for code in ALL_CODES:
            _, peaking = filter.corner_and_peaking(parts, code, name == "slow")
            worst = max(worst, peaking)
    return worst


def main():
    try:
        setting = simulate.Setting.from_environment()
        parts, densities = measure_parts(setting)
        emit("block_cpu_s", child_cpu_s())
        block_figures(parts)
        noise_figures(parts, densities, setting.temp + 273.15)
        peaking = worst_peaking(parts)

        outputs = walk.filter_response(setting)
        emit("cpu_s", child_cpu_s())
        emit("fc_error_pct", agreement(setting.folder, parts, outputs))
        emit("peaking_max_db", peaking)
    except MeasureError as error:
        print(f"model error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
