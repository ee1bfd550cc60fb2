"""Draws doc/response_tt.png from the response bench's run folder.

Usage: python3 doc/plot_response.py build/signoff/spelf.sim.response/spec/response/tt
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.response import CODES  # noqa: E402
from measure.wrdata import read_ac  # noqa: E402


def main(folder, output="doc/response_tt.png"):
    figure, axes = plt.subplots(figsize=(8, 4.5), dpi=90)
    for name, colour in (("slow", "tab:blue"), ("fast", "tab:red")):
        for code in CODES:
            frequency, gain = read_ac(os.path.join(folder, f"response_{name}_{code}.txt"))
            axes.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=colour, linewidth=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("SPELF at tt, codes 8 to 63, slow (blue) and fast (red) range")
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_ylim(-8, 1)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:])
