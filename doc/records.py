"""Writes doc/model_records.rst and doc/thd_model.png from the records bench's run folders.

Usage: python3 doc/records.py build/records/spec/records
"""
import datetime
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import response  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402
from model import records  # noqa: E402
from model.blocks import NOISE_CODE  # noqa: E402
from model.simulate import RANGES  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
NOISE_CODES = (8, 16, 32, 63)
THD_AMPLITUDES = (0.5, 1.0, 1.5, 2.0)
BENCH_COMMAND = ("signoff sim model/records.toml records --corner tt,ss_hot,ss_cold,ff_cold -j 2 "
                 "--out build/records")
PAGE_COMMAND = "python3 doc/records.py build/records/spec/records"


def load(folder, corners=CORNERS):
    """Every table of every corner, checked for the codes and amplitudes that the tables show."""
    loaded = {}
    for corner in corners:
        path = os.path.join(folder, corner)
        sweep = records.read_table(os.path.join(path, "sweep.csv"), records.SWEEP_FIELDS)
        noise = records.read_table(os.path.join(path, "noise.csv"), records.NOISE_FIELDS)
        thd = records.read_table(os.path.join(path, "thd.csv"), records.THD_FIELDS)
        for name, rows in (("sweep", sweep), ("noise", noise)):
            for range_name in RANGES:
                codes = sorted(int(row["code"]) for row in rows if row["range"] == range_name)
                if codes != list(records.CODES):
                    raise MeasureError(f"{corner}: {name} of the {range_name} range lacks codes")
        amplitudes = [row["amplitude_vppd"] for row in thd]
        for amplitude in THD_AMPLITUDES:
            if amplitude not in amplitudes:
                raise MeasureError(f"{corner}: no THD at {amplitude} Vppd")
        loaded[corner] = {"sweep": sweep, "noise": noise, "thd": thd}
    return loaded


def corner_summary(rows, range_name):
    own = [row for row in rows if row["range"] == range_name]
    worst = max(own, key=lambda row: abs(row["fc_error_pct"]))
    peak = max(own, key=lambda row: row["peaking_db"])
    return {"fc_min_khz": min(row["fc_hz"] for row in own) / 1e3,
            "fc_max_khz": max(row["fc_hz"] for row in own) / 1e3,
            "error_pct": worst["fc_error_pct"], "error_code": int(worst["code"]),
            "peaking_db": peak["peaking_db"], "peaking_code": int(peak["code"])}


def lookup(rows, key, value, **match):
    for row in rows:
        if all(row[name] == wanted for name, wanted in match.items()):
            return row[key]
    raise MeasureError(f"no row with {match}")


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def text(loaded, date, commit):
    corners = list(loaded)
    lines = ["Model records", "=============", "",
             f"This page was generated on {date} from commit {commit} by ``{BENCH_COMMAND}``",
             f"followed by ``{PAGE_COMMAND}``, the two steps of ``make records``.", "",
             "Every figure is the model's view. The model is built from block runs at each corner, with the",
             "extracted DCCA core, and no run of the whole transistor filter enters it. The fc error",
             "of a code is its corner frequency against the code times the step of its range",
             f"({response.STEP_HZ['slow'] / 1e3:g} kHz slow, {response.STEP_HZ['fast'] / 1e3:g} kHz fast).", ""]

    lines += ["Corner frequency", "----------------", "",
              "Every code from 8 to 63 of both ranges was computed. The error and the peaking are the",
              "worst over those codes, with the code where each occurred.", ""]
    rows = []
    for corner in corners:
        for range_name in RANGES:
            summary = corner_summary(loaded[corner]["sweep"], range_name)
            rows.append([corner, range_name, f"{summary['fc_min_khz']:.1f}", f"{summary['fc_max_khz']:.1f}",
                         f"{summary['error_pct']:+.2f} (code {summary['error_code']})",
                         f"{summary['peaking_db']:.4f} (code {summary['peaking_code']})"])
    lines += table(["corner", "range", "fc min, kHz", "fc max, kHz", "worst fc error, %",
                    "worst peaking, dB"], rows)
    every = [corner_summary(loaded[corner]["sweep"], name) for corner in corners for name in RANGES]
    lines += [f"Over the corners, fc runs from {min(s['fc_min_khz'] for s in every):.1f} kHz to "
              f"{max(s['fc_max_khz'] for s in every) / 1e3:.3f} MHz.", ""]

    lines += ["Output noise", "------------", "",
              "Output noise is integrated from 10 kHz to 4 MHz at the differential output. The DCCA and",
              f"buffer densities are those of the block noise run at code {NOISE_CODE} and are applied",
              "unchanged at every code without interpolation, since the block noise run is made at one",
              "code only. The resistor noise is taken at each corner's temperature.", ""]
    rows = []
    for corner in corners:
        for range_name in RANGES:
            noise = loaded[corner]["noise"]
            rows.append([corner, range_name] + [
                f"{lookup(noise, 'noise_uvrms', None, range=range_name, code=float(code)):.0f}"
                for code in NOISE_CODES])
    lines += table(["corner", "range"] + [f"code {code}, uVrms" for code in NOISE_CODES], rows)

    lines += ["Distortion", "----------", "",
              f"THD is taken at {records.THD_HZ / 1e3:g} kHz in the fast range at code {records.THD_CODE}.",
              "The DCCA's pin-to-Z and Z-voltage curves and the buffers' transfer curves come from DC",
              "sweeps of the blocks with their filter loads at the same corner. Each curve is fitted by",
              f"an odd polynomial up to order {records.ODD_ORDER}, and the half filter is solved by harmonic",
              f"balance over {records.HARMONICS} harmonics with the linear model at each harmonic.",
              "Nonlinearity with memory (loop gain of the buffers falling with frequency, junction",
              "charge) is not modelled, so these figures hold the share of the DC curves only.", ""]
    rows = []
    for amplitude in THD_AMPLITUDES:
        rows.append([f"{amplitude:g}"] + [
            f"{lookup(loaded[corner]['thd'], 'thd_dbc', None, amplitude_vppd=amplitude):.1f}"
            for corner in corners])
    lines += table(["amplitude, Vppd"] + [f"{corner}, dBc" for corner in corners], rows)
    lines += [".. image:: thd_model.png", ""]
    return "\n".join(lines)


def plot(loaded, output):
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=90)
    for corner, tables in loaded.items():
        amplitude = [row["amplitude_vppd"] for row in tables["thd"]]
        thd = [row["thd_dbc"] for row in tables["thd"]]
        axes.plot(amplitude, thd, marker="o", label=corner)
    axes.set_xlabel("output amplitude (Vppd)")
    axes.set_ylabel("THD (dBc)")
    axes.set_title(f"Model THD, {records.THD_HZ / 1e3:g} kHz, fast range, code {records.THD_CODE}")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise MeasureError("git rev-parse failed")
    return result.stdout.strip()


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        loaded = load(argv[1])
        page = text(loaded, datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"), commit())
    except MeasureError as error:
        print(f"records error: {error}", file=sys.stderr)
        return 1
    with open("doc/model_records.rst", "w") as handle:
        handle.write(page)
    plot(loaded, "doc/thd_model.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
