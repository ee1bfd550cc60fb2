"""Draws doc/noise_tt.png from the noise bench's run folder.

Usage: python3 doc/plot_noise.py build/signoff/spelf.sim.noise/spec/noise/tt
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.wrdata import read_tran  # noqa: E402


def main(folder, output="doc/noise_tt.png"):
    frequency, density = read_tran(os.path.join(folder, "noise_density.txt"))

    figure, axes = plt.subplots(figsize=(8, 4.5), dpi=80)
    axes.loglog(frequency, density * 1e9, linewidth=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/sqrt(Hz))")
    axes.set_title("differential output noise at tt, fast range, code 63")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:])
