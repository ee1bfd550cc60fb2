import os
import subprocess

from measure.post import FAILED_OPERATING_POINT
from measure.wrdata import MeasureError

CODES = (8, 9, 15, 16, 31, 32, 48, 63)
RANGES = ("slow", "fast")

# ngspice prints these on a fault that does not always end the run
ERROR_SIGNS = ("Error", "error:", "Fatal", "singular matrix", "Timestep too small", "timestep too small")


class Setting:
    """Where one corner's runs take their models, cells and folder from."""

    def __init__(self, root, folder, header, netlist, vdd, vdd_core, temp=27.0):
        self.temp = temp
        self.vdd = vdd
        self.vdd_core = vdd_core
        self.root = os.path.abspath(root)
        self.folder = os.path.abspath(folder)
        self.header = os.path.abspath(header)
        self.netlist = os.path.abspath(netlist)

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDD_CORE",
                 "SIGNOFF_TEMP")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise MeasureError(f"not set: {', '.join(missing)}")
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
            vdd_core = float(os.environ["SIGNOFF_VDD_CORE"])
            temp = float(os.environ["SIGNOFF_TEMP"])
        except ValueError as error:
            raise MeasureError(f"corner setting not a number: {error}") from error
        return cls(os.getcwd(), os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                   os.environ["SIGNOFF_NETLIST"], vdd, vdd_core, temp)

    def path(self, name):
        return os.path.join(self.folder, name)


def deck_head(setting, title):
    return [title, f".include {setting.header}", f".include {setting.netlist}"]


def run(setting, name, lines, outputs):
    """Runs one deck in the corner's folder and checks that it wrote every output."""
    deck = setting.path(f"{name}.sp")
    log = setting.path(f"{name}.log")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n.end\n")
    for output in outputs:
        if os.path.exists(setting.path(output)):
            os.remove(setting.path(output))

    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=setting.folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    check_log(name, text)
    for output in outputs:
        if not os.path.exists(setting.path(output)):
            raise MeasureError(f"{name}: no {output} written, see {log}")
    return text


def check_log(name, text):
    """Refuses a run whose operating point fell back to a transient, or that printed an error."""
    for sign in FAILED_OPERATING_POINT:
        if sign in text:
            raise MeasureError(f"{name}: an operating point did not converge ({sign!r} in its log)")
    for sign in ERROR_SIGNS:
        if sign in text:
            raise MeasureError(f"{name}: {sign!r} in its log")


def code_lines(code, high, sources=("vb{bit}", "vbn{bit}")):
    """alter lines that put a code on the bit sources, true and complement."""
    lines = []
    for bit in range(6):
        level = (code >> bit) & 1
        true, complement = (source.format(bit=bit) for source in sources)
        lines.append(f"alter {true} dc = {high * level:.6g}")
        lines.append(f"alter {complement} dc = {high * (1 - level):.6g}")
    return lines


def code_sources(code, high):
    """DC bit sources vb0..vb5 and vbn0..vbn5 that hold a code, true and complement."""
    lines = []
    for bit in range(6):
        level = (code >> bit) & 1
        lines += [f"vb{bit} b{bit} 0 {high * level:.6g}",
                  f"vbn{bit} bn{bit} 0 {high * (1 - level):.6g}"]
    return lines


def fixture_lines(setting):
    """benches/fixture.inc with its $ROOT resolved, since a deck run here is not rewritten."""
    path = os.path.join(setting.root, "benches", "fixture.inc")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    return text.replace("$ROOT", setting.root).splitlines()
