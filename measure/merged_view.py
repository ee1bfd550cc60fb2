"""The DCCA netlist that the filter benches simulate against Magic's extraction with its fingers apart.

    python3 -m measure.merged_view build/extracted/dcca.spice

A command bench of signoff/spelf.toml. The filter benches simulate the drawn core as the netlist
that signoff supplies for the dcca cell, build/extracted/dcca_merged.spice, which
layout/merge_fingers.py writes from Magic's extraction by merging the fingers of each transistor.
This bench runs the DCCA alone twice, once on that netlist and once on the extraction it was
merged from, with the filter's X1 loads of benches/dcca_gain.sp (its circuit lines, its control
section left out), and prints the current gain at 10 kHz at codes 8 and 63 of each. The figure
gain_error_pct is the largest difference of the two, in percent of the extraction's gain. A run
that cannot be read, or whose operating point did not converge, fails.
"""
import os
import re
import sys

from measure.block import logical_lines, subcircuits
from measure.wrdata import MeasureError, emit, read_text
from model.simulate import Setting, code_lines, run

CODES = (8, 63)
CELL = "dcca"
GAIN_BENCH = os.path.join("benches", "dcca_gain.sp")


def circuit_lines(path):
    """The lines of a deck between its title and its control section."""
    lines = read_text(path).splitlines()[1:]
    body = []
    for line in lines:
        if line.strip().lower().startswith((".control", ".end")):
            break
        body.append(line)
    if not any(line.lower().startswith("xdut") for line in body):
        raise MeasureError(f"{path}: no xdut before its control section")
    return body


def subcircuit_names(path):
    """The subcircuits that a netlist defines, read by the dcca block bench's own parser."""
    return list(subcircuits(logical_lines(path, title=False)))


def control_lines(vdd):
    lines = [".control", "set numdgt=12", "op"]
    for code in CODES:
        lines += code_lines(code, vdd)
        lines += ["ac lin 1 1e4 1e4",
                  f"let gain_c{code} = real((i(vzp) - i(vzn))/(i(vxp) - i(vxn)))",
                  f"print gain_c{code}",
                  "destroy all"]
    return lines + [".endc"]


def gains(text, name):
    found = {}
    for code in CODES:
        match = re.search(rf"^gain_c{code} = (\S+)\s*$", text, re.MULTILINE)
        if not match:
            raise MeasureError(f"{name}: no gain printed at code {code}")
        try:
            found[code] = float(match.group(1))
        except ValueError as error:
            raise MeasureError(f"{name}: gain at code {code} not a number: {match.group(1)!r}") from error
        if not found[code] > 0:
            raise MeasureError(f"{name}: gain at code {code} is {found[code]}, not positive")
    return found


def simulate(setting, name, netlist, body):
    lines = [f"dcca current gain, {name} view", f".include {setting.header}", f".include {netlist}"]
    lines += body + control_lines(setting.vdd)
    return gains(run(setting, name, lines, []), name)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.merged_view EXTRACTED.spice", file=sys.stderr)
        return 2
    try:
        setting = Setting.from_environment()
        fingers = os.path.abspath(argv[1])
        if CELL not in subcircuit_names(fingers):
            raise MeasureError(f"{fingers}: no subcircuit {CELL}")
        body = circuit_lines(os.path.join(setting.root, GAIN_BENCH))
        merged = simulate(setting, "merged", setting.netlist, body)
        apart = simulate(setting, "fingers", fingers, body)
        worst = 0.0
        for code in CODES:
            emit(f"gain_c{code}_merged", merged[code])
            emit(f"gain_c{code}_fingers", apart[code])
            worst = max(worst, abs(merged[code] / apart[code] - 1) * 100)
        emit("gain_error_pct", worst)
    except MeasureError as error:
        print(f"merged_view: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
