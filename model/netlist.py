import re

from measure.post import SPICE_SCALE
from measure.wrdata import MeasureError

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)[a-z]*$", re.IGNORECASE)
BRACED = re.compile(r"^\{\s*(\w+)\s*\}$")


def number(text, params=None):
    """A SPICE value: a number with its scale suffix, or a braced parameter name."""
    text = text.strip()
    braced = BRACED.match(text)
    if braced:
        name = braced.group(1).lower()
        if params is None or name not in params:
            raise MeasureError(f"unknown parameter {text}")
        return number(params[name], params)
    match = NUMBER.match(text)
    if not match:
        raise MeasureError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SPICE_SCALE[match.group(2).lower()]


def logical_lines(text):
    """Lines with continuations joined and comments removed, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = re.split(r";| \$ |\s\$$", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("continuation before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


class Element:
    def __init__(self, name, nodes, model, values):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.values = values

    def __repr__(self):
        return f"Element({self.name}, {self.nodes}, {self.model}, {self.values})"


class Netlist:
    """Top-level parameters and the elements of each subcircuit of one SPICE file."""

    def __init__(self, text, source="netlist"):
        self.source = source
        self.params = {}
        self.cells = {"": {}}
        cell = ""
        for line in logical_lines(text):
            tokens = line.split()
            keyword = tokens[0]
            if keyword == ".param":
                for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
                    self.params[name] = value
            elif keyword == ".subckt":
                cell = tokens[1]
                self.cells[cell] = {}
            elif keyword == ".ends":
                cell = ""
            elif not keyword.startswith("."):
                self.cells[cell][keyword] = self.element(tokens)

    def element(self, tokens):
        name = tokens[0]
        values = {}
        plain = []
        for token in tokens[1:]:
            if "=" in token:
                key, value = token.split("=", 1)
                values[key] = value
            else:
                plain.append(token)
        if name[0] == "x":
            return Element(name, plain[:-1], plain[-1], values)
        return Element(name, plain[:2], None, {"value": plain[2]} if len(plain) > 2 else values)

    def find(self, cell, name):
        try:
            return self.cells[cell][name]
        except KeyError:
            raise MeasureError(f"{self.source}: no {name} in subcircuit {cell}") from None

    def value(self, element, key):
        if key not in element.values:
            raise MeasureError(f"{self.source}: {element.name} has no {key}")
        return number(element.values[key], self.params)

    def device(self, cell, name, model):
        """Geometry of one kit device, every value resolved to a number."""
        element = self.find(cell, name)
        if element.model != model:
            raise MeasureError(f"{self.source}: {name} is {element.model}, not {model}")
        return {key: self.value(element, key) for key in element.values}

    def capacitance(self, cell, name):
        element = self.find(cell, name)
        if name[0] != "c":
            raise MeasureError(f"{self.source}: {name} is not a capacitor")
        return self.value(element, "value")

    def resistance(self, cell, name):
        element = self.find(cell, name)
        if name[0] != "r":
            raise MeasureError(f"{self.source}: {name} is not a resistor")
        return self.value(element, "value")


def read(path):
    try:
        with open(path) as handle:
            return Netlist(handle.read(), path)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
