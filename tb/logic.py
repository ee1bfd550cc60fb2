"""Runs the self-checking Icarus bench of spelf_ctrl and prints its failures and reset unknowns.

    python3 tb/logic.py [BUILD_FOLDER]

Without a folder it builds in $SIGNOFF_DIR when signoff runs it, else in build/tb.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ("rtl/spelf_ctrl.sv", "tb/spelf_ctrl_tb.sv")
TOP = "spelf_ctrl_tb"
SUMMARY = ("checks", "failures", "reset_unknowns")
TIMEOUT_S = 300

SUMMARY_START = re.compile(r"\s*(" + "|".join(SUMMARY) + r")\b")
SUMMARY_LINE = re.compile(r"(" + "|".join(SUMMARY) + r") = (0|[1-9][0-9]*)")


class LogicError(Exception):
    pass


def parse(text):
    """The bench's summary counts by name; every name exactly once, as a plain count."""
    counts = {}
    for line in text.splitlines():
        if not SUMMARY_START.match(line):
            continue
        match = SUMMARY_LINE.fullmatch(line.strip())
        if not match:
            raise LogicError(f"garbled summary line: {line!r}")
        name, value = match.groups()
        if name in counts:
            raise LogicError(f"{name} printed more than once")
        counts[name] = int(value)
    missing = [name for name in SUMMARY if name not in counts]
    if missing:
        raise LogicError(f"no {', '.join(missing)} line in the bench's output")
    if counts["checks"] == 0:
        raise LogicError("the bench made no checks")
    return counts


def run(command, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise LogicError(f"{what} is not installed: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"{what} did not finish in {TIMEOUT_S} s") from error
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout)
        raise LogicError(f"{what} exited with {result.returncode}")
    return result.stdout


def simulate(folder, root=ROOT):
    """Compiles the tree at root and runs its bench in folder; returns what vvp printed."""
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, TOP + ".vvp")
    sources = [os.path.join(root, path) for path in SOURCES]
    run(["iverilog", "-g2012", "-Wall", "-o", image, "-s", TOP, *sources], "iverilog")

    # -n keeps a stray $stop from waiting for input
    output = run(["vvp", "-n", image], "vvp")
    with open(os.path.join(folder, TOP + ".log"), "w") as handle:
        handle.write(output)
    return output


def main(argv):
    if len(argv) > 2:
        print("usage: python3 tb/logic.py [BUILD_FOLDER]", file=sys.stderr)
        return 2
    if len(argv) == 2:
        folder = os.path.abspath(argv[1])
    else:
        folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "tb")
    try:
        output = simulate(folder)
        counts = parse(output)
    except LogicError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for line in output.splitlines():
        if line.startswith("mismatch"):
            print(line, file=sys.stderr)
    print(f"failures = {counts['failures']}")
    print(f"reset_unknowns = {counts['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
