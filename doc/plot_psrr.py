"""Draws doc/psrr_tt.png from the psrr bench's run folders of one corner.

Usage: python3 doc/plot_psrr.py build/signoff/spelf/spec/psrr tt
"""
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.wrdata import read_ac  # noqa: E402


def main(bench_folder, corner, output="doc/psrr_tt.png"):
    samples = sorted(glob.glob(os.path.join(bench_folder, f"{corner}_sample_*")))
    # a sample whose operating point did not converge wrote no sweep and is left out
    folders = [folder for folder in samples if os.path.exists(os.path.join(folder, "psrr_supply.txt"))]
    if not folders:
        raise SystemExit(f"no {corner} samples with sweeps in {bench_folder}")

    figure, axes = plt.subplots(figsize=(8, 4.5), dpi=90)
    for folder in folders:
        frequency, signal = read_ac(os.path.join(folder, "psrr_signal.txt"))
        _, supply = read_ac(os.path.join(folder, "psrr_supply.txt"))
        axes.semilogx(frequency, 20 * np.log10(np.abs(signal) / np.abs(supply)), linewidth=1,
                      label=os.path.basename(folder).replace(f"{corner}_", ""))
    axes.axhline(40, color="black", linewidth=0.8, linestyle="--")
    axes.axvline(1e6, color="grey", linewidth=0.5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("rejection (dB)")
    axes.set_title(f"supply rejection at {corner}, fast range, code 32, "
                   f"{len(folders)} of {len(samples)} mismatch samples")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=4)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:])
