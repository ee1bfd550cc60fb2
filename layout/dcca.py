import math
import os
import random
import re
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

SCHEMATIC = sys.argv[1] if len(sys.argv) > 1 else "circuits/dcca.sp"
OUTPUT = sys.argv[2] if len(sys.argv) > 2 else "build/gds/dcca.gds"
TOP = "dcca"

MAX_FINGER = 10.0
UNIT_GAP = 0.5
SEGMENT_GAP = 3.5
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.3
TRACK_SPACE = 0.4
NOMINAL_PITCH = 25.0
ARRAY_HEIGHT_COST = 30.0
SEEDS = (1, 2, 3)
CROSSING_WEIGHT = 3.0
STUB = 0.2
TIE_REACH = 14.0
LONG_RESISTOR = 12.0
PAD = 0.4

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Metal4.pin": (50, 2), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}


# netlist

def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+\d.eE]+)(meg|[fpnumk])?", text.lower())
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_subcircuits(path):
    lines = []
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subcircuits, current = {}, None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = subcircuits[words[1]] = {"ports": words[2:], "elements": []}
        elif key == ".ends":
            current = None
        elif current is not None:
            current["elements"].append(words)
    return subcircuits


def flatten(subcircuits, name, nets, prefix, devices, ladder=None):
    body = subcircuits[name]
    local = dict(zip(body["ports"], nets))
    for words in body["elements"]:
        if not words[0].lower().startswith("x"):
            print(f"note: {prefix}{words[0]} is an ideal element and is not drawn", file=sys.stderr)
            continue
        params = {k.lower(): v for k, v in (w.split("=") for w in words if "=" in w)}
        plain = [w for w in words[1:] if "=" not in w]
        model, pins = plain[-1], plain[:-1]
        mapped = [local.get(p) or local.setdefault(p, prefix + p) for p in pins]
        path = prefix + words[0]
        if model in subcircuits:
            inner = path if model.startswith("ladder") else ladder
            flatten(subcircuits, model, mapped, path + ".", devices, inner)
        else:
            # m multiplies a MOS width, and repeats a capacitor or resistor in parallel
            copies = int(params.get("m", "1"))
            wide = model.startswith("sg13_hv")
            for copy in range(1 if wide else copies):
                devices.append({"name": path + (f".m{copy}" if copy else ""), "model": model, "pins": mapped,
                                "ladder": ladder, "w": value(params.get("w", "0")) * 1e6 * (copies if wide else 1),
                                "l": value(params.get("l", "0")) * 1e6, "b": int(params.get("b", "0"))})


# devices as drawn units

def kind(device):
    return {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos", "cap_cmim": "cap", "rppd": "res"}[device["model"]]


def fingers(width):
    count = max(1, math.ceil(width / MAX_FINGER - 1e-9))
    while abs(width / count * 100 - round(width / count * 100)) > 1e-6:
        count += 1
    return count


def split(device):
    count = fingers(device["w"]) if kind(device) in ("nmos", "pmos") else 1
    return [dict(device, w=round(device["w"] / count, 3)) for _ in range(count)]


def interleave(group):
    # follower pairs, terminal twins and mirrors: units of one width, spread over each other
    widths = [round(d["w"] * 1000) for d in group]
    unit = math.gcd(*widths)
    parts = 1
    while unit % parts or (unit // parts) % 10 or unit / parts > MAX_FINGER * 1000:
        parts += 1
    unit //= parts
    while min(widths) < 2 * unit and unit % 20 == 0 and unit >= 1000 and sum(widths) // (unit // 2) <= 32:
        unit //= 2
    counts = [w // unit for w in widths]
    if len(group) == 1 or unit < 400 or sum(counts) > 32:
        return [u for d in group for u in split(d)]
    total = sum(counts)
    # mirrored about the middle, so twins read A B B A
    slots = sorted(((k + 0.5) * total / n, i if (k + 0.5) * total / n < total / 2 else -i)
                   for i, n in enumerate(counts) for k in range(n))
    return [dict(group[abs(i)], w=unit / 1000) for _, i in slots]


def mos_groups(devices):
    # devices on one gate line; their bodies may differ where a PMOS has its own well
    groups = {}
    for device in devices:
        gate = device["pins"][1]
        key = (kind(device), gate, device["l"], device["name"].rpartition(".")[0])
        groups.setdefault(key, []).append(device)
    return groups


# drawing

class Drawing:
    def __init__(self, dry=False):
        self.dry = dry
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(TOP)
        self.layers = {k: self.layout.layer(*v) for k, v in LAYERS.items()}
        self.cells = {}
        self.pins = []
        self.blocked = []

    def pcell(self, name, params):
        if self.dry:
            return None
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def place(self, cell, x, y):
        if self.dry:
            return
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def box(self, layer, x0, y0, x1, y1):
        if self.dry:
            return
        self.top.shapes(self.layers[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, lower, upper, x, y):
        names = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        for index in range(names.index(lower), names.index(upper)):
            self.square(f"Via{index + 1}", x, y, 0.19)
        for name in names[names.index(lower):names.index(upper) + 1]:
            if name == "Metal1":
                self.square(name, x, y, 0.31)
            elif name == "Metal2":
                self.box(name, x - STUB / 2, y - 0.145, x + STUB / 2, y + 0.145)
            else:
                self.square(name, x, y, PAD)
                if name == "Metal4":
                    self.blocked.append((x, y))

    def pin(self, net, x, y, lower="Metal1"):
        # a terminal rises on Metal2 to its own net's track in the channel above the row
        if lower != "Metal2":
            self.via(lower, "Metal2", x, y)
        self.pins.append((net, x, y))


def draw_mos(drawing, unit, x, y, pins):
    cell = drawing.pcell("nmosHV" if unit["kind"] == "nmos" else "pmosHV",
                         {"w": f"{unit['w']:.3f}u", "l": f"{unit['l']:.3f}u", "ng": 1})
    drawing.place(cell, x, y)
    w, l = unit["w"], unit["l"]
    d, g, s = pins
    left, right, gate = x + 0.15, x + 0.34 + l + 0.11 + 0.08, x + 0.34 + l / 2

    drawing.box("Metal1", left - 0.08, y + w, left + 0.08, y + w + 0.4)
    drawing.box("Metal1", right - 0.08, y + w, right + 0.08, y + w + 0.4)
    drawing.pin(d, left, y + w + 0.255)
    drawing.pin(s, right, y + w + 0.255)

    # gate contact below the channel, clear of Activ by more than Cnt.e
    drawing.box("GatPoly", x + 0.34, y, x + 0.34 + l, y - 0.54)
    drawing.square("Cont", gate, y - 0.36, 0.16)
    drawing.pin(g, gate, y - 0.36)
    unit["gate"] = (gate, y - 0.36)
    return 0.68 + l


def draw_cap(drawing, unit, x, y, pins):
    w, l = unit["w"], unit["l"]
    drawing.place(drawing.pcell("cmim", {"w": f"{w:.3f}u", "l": f"{l:.3f}u"}), x, y)
    top, bottom = pins[:2]

    drawing.box("Metal5", x - 0.6, y + l, x + 0.4, y + l + 2.2)
    drawing.via("Metal2", "Metal5", x - 0.1, y + l + 1.9)
    drawing.pin(bottom, x - 0.1, y + l + 1.9, "Metal2")

    column = x + w - 0.33 - 0.82
    drawing.box("TopMetal1", column - 0.82, y + l - 2.0, column + 0.82, y + l + 3.7)
    drawing.square("Metal5", column, y + l + 3.0, 0.62)
    drawing.square("TopVia1", column, y + l + 3.0, 0.42)
    drawing.via("Metal2", "Metal5", column, y + l + 3.0)
    drawing.pin(top, column, y + l + 3.0, "Metal2")
    return w


def draw_res(drawing, unit, x, y, pins):
    w, l = unit["w"], unit["l"]
    params = {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "b": unit["b"]}
    if lying(unit):
        # turned on its side, so a long body does not set the height of its row
        right = x + 0.6 + l + 0.43
        cell = drawing.pcell("rppd", params)
        if not drawing.dry:
            drawing.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(right, y + 0.2))))
        drawing.pin(pins[0], right - l - 0.28, y + 0.2 + w / 2)
        drawing.pin(pins[1], right + 0.28, y + 0.2 + w / 2)
        return l + 2.0
    drawing.place(drawing.pcell("rppd", params), x + 1.2, y + 0.43)
    drawing.pin(pins[0], x + 1.2 + w / 2, y + 0.43 + l + 0.28)
    drawing.box("Metal1", x, y, x + 1.3, y + 0.3)
    drawing.pin(pins[1], x + 0.3, y + 0.15)
    return w + 1.2


DRAW = {"nmos": draw_mos, "pmos": draw_mos, "cap": draw_cap, "res": draw_res}


def lying(unit):
    return unit["kind"] == "res" and unit["l"] > LONG_RESISTOR


def height(unit):
    if lying(unit):
        return unit["w"] + 0.9
    return {"nmos": unit["w"], "pmos": unit["w"], "cap": unit["l"] + 3.7, "res": unit["l"] + 0.9}[unit["kind"]]


def tap(drawing, kind, net, x, y, length):
    # one strip under the whole row keeps every device within the latch-up distance of a tie
    cell = drawing.pcell("ntap1" if kind == "pmos" else "ptap1", {"w": f"{length:.2f}u", "l": "1u"})
    drawing.place(cell, x, y)
    drawing.pin(net, x + 0.6, y + 0.5)


def width(unit):
    if unit["kind"] in ("nmos", "pmos"):
        return 0.68 + unit["l"] + UNIT_GAP
    if lying(unit):
        return unit["l"] + 2.0 + 3.0
    return unit["w"] + (1.2 if unit["kind"] == "res" else 0.0) + 3.0


def draw_row(drawing, row, y0):
    # A row holds segments of any kind, each with its own body net, tie strip and well. Units hang from
    # the top of the row, so every drain and source sits just under the channel; ladder units are centred
    # on one line instead, so the N and P ladders share their centroid.
    start, first_block = len(drawing.pins), len(drawing.blocked)
    y = y0 + 2.4
    units = [u for segment in row["segments"] for u in segment["units"]]
    ceiling = y + row.get("height", max(map(height, units)))
    top = ceiling + 0.6
    dropped = set()
    for segment in row["segments"]:
        left = segment["x"]
        x = first = left + 1.5
        previous = None
        for unit in segment["units"]:
            pins = unit["pins"]
            mos = unit["kind"] in ("nmos", "pmos")
            drop = (row["ladder"] + height(unit)) / 2 if unit.get("ladder") else height(unit)
            base = ceiling - drop
            if mos:
                # no closer to the channel than the latch-up distance to the tie strip allows
                base = min(base, y + TIE_REACH - height(unit))
            # a finger turns round where that lets it share a terminal net with the finger on its left
            if mos and previous and pins[2] == previous[1][2] and pins[0] != previous[1][2]:
                pins = [pins[2], pins[1], pins[0]]
            DRAW[unit["kind"]](drawing, unit, x, base, pins)
            if mos and previous and previous[1][2] == pins[0] and previous[0]["w"] == unit["w"] \
                    and previous[3] == base:
                pin_y = base + unit["w"] + 0.255
                drawing.box("Metal2", previous[2] - STUB / 2, pin_y - 0.145, x + 0.15 + STUB / 2, pin_y + 0.145)
                dropped.add((round(x + 0.15, 3), round(pin_y, 3)))
            previous = (unit, pins, x + 0.53 + unit["l"], base) if mos else None
            unit["centre"] = (x + (width(unit) - UNIT_GAP) / 2, base + height(unit) / 2)
            unit["base"] = base
            x += width(unit)
        last = x - UNIT_GAP
        if segment["kind"] == "pmos":
            # pSD bridges each gap between fingers, which would otherwise leave a notch
            for unit, after in zip(segment["units"], segment["units"][1:]):
                gap = unit["centre"][0] + (width(unit) - UNIT_GAP) / 2
                low = max(unit["base"], after["base"]) - 0.4
                high = min(unit["base"] + unit["w"], after["base"] + after["w"]) + 0.4
                drawing.box("pSD", gap - 0.2, low, gap + UNIT_GAP + 0.2, high)
        tap(drawing, segment["kind"], segment["body"], left, y0, last + 0.5 - left)
        if segment["kind"] in ("nmos", "pmos"):
            drawing.box("ThickGateOx", first - 0.8, y - 1.0, last + 0.8, top + 0.2)
        if segment["kind"] == "pmos":
            drawing.box("NWell", left - 0.5, y0 - 0.5, last + 1.0, top + 0.4)
    pins = [p for p in drawing.pins[start:] if (round(p[1], 3), round(p[2], 3)) not in dropped]
    pins = gate_bars(drawing, pins, row)
    return {"top": top - y0, "pins": pins, "nets": sorted({p[0] for p in pins}),
            "blocked": drawing.blocked[first_block:]}


def gate_bars(drawing, pins, row):
    # Neighbouring gates of one net are joined on Metal2 under the row, and only the middle one rises to
    # the channel. Gate pins are the only terminals below the devices, so the bar meets nothing else.
    gates = {(u["pins"][1], round(u["gate"][0], 3)) for s in row["segments"] for u in s["units"] if "gate" in u}
    runs, kept = [], []
    for pin in pins:
        if (pin[0], round(pin[1], 3)) not in gates:
            kept.append(pin)
        elif runs and runs[-1][-1][0] == pin[0] and pin[1] - runs[-1][-1][1] < 6.0 and pin[2] == runs[-1][-1][2]:
            runs[-1].append(pin)
        else:
            runs.append([pin])
    for run in runs:
        if len(run) > 1:
            drawing.box("Metal2", run[0][1] - STUB / 2, run[0][2] - 0.145, run[-1][1] + STUB / 2, run[0][2] + 0.145)
        kept.append(run[len(run) // 2])
    return kept


def segment_width(segment):
    return 1.5 + sum(map(width, segment["units"])) + SEGMENT_GAP


def span(segments):
    return sum(map(segment_width, segments))


def lay_out(segments, left):
    for segment in segments:
        segment["x"] = left
        left += segment_width(segment)
    return segments


def merge(segments):
    # neighbours of one kind and body share a tie strip and a well
    merged = []
    for segment in segments:
        if merged and (merged[-1]["kind"], merged[-1]["body"]) == (segment["kind"], segment["body"]):
            merged[-1] = dict(merged[-1], units=merged[-1]["units"] + segment["units"])
        else:
            merged.append(dict(segment))
    return merged


# placement

def series_order(units):
    # Depth first along the ladder's own nets, short branches first, so a leg's fixed unit, switches and the
    # next series unit come in a row and most internal nets span a few columns.
    links = {}
    for unit in units:
        for net in {unit["pins"][0], unit["pins"][2]}:
            links.setdefault(net, []).append(unit["name"])
    local = {n for n, names in links.items() if len(names) <= 3}
    by_name = {u["name"]: u for u in units}
    names_in_order = [u["name"] for u in units]

    def neighbours(name, free, closed=()):
        unit = by_name[name]
        nets = {unit["pins"][0], unit["pins"][2]} & local - set(closed)
        return [m for n in sorted(nets) for m in links[n] if m in free]

    def reach(name, free, closed=()):
        # units reachable without going back through the nets of the unit before
        seen, todo = {name}, [name]
        while todo:
            for other in neighbours(todo.pop(), free, closed):
                if other not in seen:
                    seen.add(other)
                    todo.append(other)
        return len(seen)

    free = set(by_name)
    # start at the ladder's input, on the side with the shorter branch
    start = min((u["name"] for u in units if units[0]["pins"][0] in (u["pins"][0], u["pins"][2])),
                key=lambda n: (reach(n, free), n))
    order, stack = [], [start]
    free.discard(start)
    order.append(start)
    while free:
        while stack and not neighbours(stack[-1], free):
            stack.pop()
        closed = {by_name[stack[-1]]["pins"][0], by_name[stack[-1]]["pins"][2]} if stack else set()
        options = neighbours(stack[-1], free) if stack else sorted(free)
        chosen = min(options, key=lambda n: (reach(n, free, closed), names_in_order.index(n)))
        free.discard(chosen)
        order.append(chosen)
        stack.append(chosen)
    return [by_name[n] for n in order]


def ladder_rows(ladders, polarity):
    names = sorted(ladders)
    assert len(names) == 2, f"expected two {polarity} ladders, found {names}"
    first, second = ([dict(u, pins=u["pins"][:3]) for u in ladders[n]] for n in names)
    count = len(first)
    assert len(second) == count, f"{names} differ in size"

    # Each ladder's series order runs through the lower row and on through the upper one. One ladder takes
    # the even columns of the lower row and the odd ones of the upper, the other the rest.
    # With an odd unit count each ladder keeps one more unit in one row, so its own centroid sits 1/(2 count)
    # of its row spacing off the centre (printed below) while the pair's centroid is exact.
    lower = [first.pop(0) if col % 2 == 0 else second.pop(0) for col in range(count)]
    upper = [second.pop(0) if col % 2 == 0 else first.pop(0) for col in range(count)]
    net = "vss" if polarity == "nmos" else "vdd"
    rows = []
    for units in (lower, upper):
        dummy = dict(units[0], name="dummy", pins=[net, net, net])
        rows.append({"kind": polarity, "segments": [{"kind": polarity, "body": net,
                                                     "units": [dummy] + units + [dict(dummy)]}]})
    return rows


def blocks_of(devices):
    # a block is a list of segments that stay side by side: one gate line, or one capacitor or resistor
    blocks = []
    for group in mos_groups([d for d in devices if d["kind"] in ("nmos", "pmos")]).values():
        runs = []
        for unit in interleave(group):
            unit = dict(unit, pins=unit["pins"][:3], body=unit["pins"][3])
            # units in wells of their own alternate, each run of one body in its own well
            if runs and runs[-1]["body"] == unit["body"]:
                runs[-1]["units"].append(unit)
            else:
                runs.append({"kind": unit["kind"], "body": unit["body"], "units": [unit]})
        blocks.append(runs)
    for device in devices:
        if device["kind"] in ("cap", "res"):
            blocks.append([{"kind": device["kind"], "body": "vss", "units": [dict(device, pins=device["pins"][:2])]}])
    return blocks


def names(block):
    return tuple(sorted(u["name"].split(".", 1)[-1] for segment in block for u in segment["units"]))


def block_nets(block):
    nets = {n for segment in block for u in segment["units"] for n in u["pins"]}
    return (nets | {segment["body"] for segment in block}) - {"vdd", "vss"}


def unit_places(row, y):
    places = []
    for segment in row["segments"]:
        x = segment["x"] + 1.5
        for unit in segment["units"]:
            places.append((x + width(unit) / 2, y, set(unit["pins"])))
            x += width(unit)
    return places


def place_half(blocks, attractors, inner, netmap, weight):
    # Greedy growth outward from the centre: the block most tied to what is placed goes next, to the row
    # where its nets are nearest. Nets shared with the other half also count its mirror image.
    places = {}

    def add(net, x, y):
        places.setdefault(net, []).append((x, y))

    for x, y, nets in attractors:
        for net in nets:
            add(net, x, y)
    frontier = dict(inner)
    placed = {r: [] for r in frontier}
    pending = list(blocks)
    while pending:
        def pull(block):
            return sum(weight(n) for n in block_nets(block) if n in places)

        block = max(pending, key=lambda b: (pull(b), span(b), names(b)))
        pending.remove(block)
        size = span(block)
        best = None
        for r in frontier:
            x, y = frontier[r] - size / 2, r * NOMINAL_PITCH
            cost = 0.3 * abs(x)
            for net in block_nets(block):
                if net in places:
                    mx = sum(p[0] for p in places[net]) / len(places[net])
                    my = sum(p[1] for p in places[net]) / len(places[net])
                    cost += weight(net) * (abs(x - mx) + abs(y - my))
            if best is None or cost < best[0]:
                best = (cost, r, x, y)
        _, r, x, y = best
        frontier[r] -= size
        placed[r].append(block)
        for net in block_nets(block):
            add(net, x, y)
            if net in netmap:
                add(netmap[net], -x, y)
    return placed, places


def place_shared(blocks, places, rows, weight):
    # Blocks of the top level go on the centre line, in the free row where their nets are nearest. A block
    # there pushes both halves of its row outward, which the width term charges.
    widths = {r: 0.0 for r in rows}
    placed = {r: [] for r in rows}
    pending = list(blocks)
    while pending:
        block = max(pending, key=lambda b: (sum(weight(n) for n in block_nets(b) if n in places), span(b), names(b)))
        pending.remove(block)
        best = None
        for r in rows:
            y = r * NOMINAL_PITCH
            cost = 0.3 * (widths[r] + span(block))
            for net in block_nets(block):
                if net in places:
                    mx = sum(p[0] for p in places[net]) / len(places[net])
                    my = sum(p[1] for p in places[net]) / len(places[net])
                    cost += weight(net) * (abs(mx) + abs(y - my))
            if best is None or cost < best[0]:
                best = (cost, r)
        r = best[1]
        widths[r] += span(block)
        placed[r].append(block)
        for net in block_nets(block):
            places.setdefault(net, []).append((0.0, r * NOMINAL_PITCH))
    return placed


def improve(placed, shared, centre, attractors, netmap, weight, moves=20000):
    # Annealing on the half-perimeter of every net, the other half taken as the mirror image. A move takes
    # one block of a half, or of the centre line, to another place in any row.
    fixed = {}
    for x, y, nets in attractors:
        for net in nets:
            box = fixed.setdefault(net, [x, x, y, y])
            box[:] = [min(box[0], x), max(box[1], x), min(box[2], y), max(box[3], y)]
    nets_of, sizes, tall = {}, {}, {}
    for blocks in list(placed.values()) + list(shared.values()):
        for block in blocks:
            nets_of[id(block)] = [(n, weight(n), netmap.get(n)) for n in block_nets(block)]
            sizes[id(block)] = span(block)
            tall[id(block)] = max(height(u) for segment in block for u in segment["units"])
    ladder_edge = {r: row["segments"][0]["x"] for r, row in centre.items()}

    def cost():
        boxes = {n: list(b) for n, b in fixed.items()}
        total = 0.0

        def add(net, x, y):
            box = boxes.get(net)
            if box is None:
                boxes[net] = [x, x, y, y]
            else:
                box[:] = [min(box[0], x), max(box[1], x), min(box[2], y), max(box[3], y)]

        for r in placed:
            y = r * NOMINAL_PITCH
            middle = sum(sizes[id(b)] for b in shared.get(r, []))
            x = -middle / 2
            for block in shared.get(r, []):
                for net, _, _ in nets_of[id(block)]:
                    add(net, x + sizes[id(block)] / 2, y)
                x += sizes[id(block)]
            edge = ladder_edge.get(r, -middle / 2)
            for block in placed[r]:
                size = sizes[id(block)]
                centre_x = edge - size / 2
                for net, _, twin in nets_of[id(block)]:
                    add(net, centre_x, y)
                    if twin:
                        add(twin, -centre_x, y)
                edge -= size
            total += 0.05 * (middle / 2 - edge)
        # a tall block in a ladder row stretches all of them, and every net that crosses the array
        total += ARRAY_HEIGHT_COST * max([tall[id(b)] for r in ladder_edge for b in placed[r]] or [0.0])
        weights = {}
        for blocks in list(placed.values()) + list(shared.values()):
            for block in blocks:
                for net, w, _ in nets_of[id(block)]:
                    weights[net] = w
        for net, w in weights.items():
            box = boxes[net]
            total += w * (box[1] - box[0] + box[3] - box[2])
        return total

    # a few fixed seeds, keeping the best end state
    start = ({r: list(b) for r, b in placed.items()}, {r: list(b) for r, b in shared.items()})
    best = None
    for seed in SEEDS:
        placed.update({r: list(b) for r, b in start[0].items()})
        shared.update({r: list(b) for r, b in start[1].items()})
        anneal(placed, shared, cost, random.Random(seed), moves)
        final = cost()
        if best is None or final < best[0]:
            best = (final, {r: list(b) for r, b in placed.items()}, {r: list(b) for r, b in shared.items()})
    placed.update(best[1])
    shared.update(best[2])


def anneal(placed, shared, cost, chance, moves):
    current = cost()
    rows = list(placed)
    free_rows = [r for r in shared]
    for step in range(moves):
        temperature = 20.0 * (1 - step / moves) + 0.05
        table = placed if chance.random() < 0.8 or not free_rows else shared
        sources = [r for r in (rows if table is placed else free_rows) if table[r]]
        source = chance.choice(sources)
        index = chance.randrange(len(table[source]))
        block = table[source].pop(index)
        target = chance.choice(rows if table is placed else free_rows)
        place = chance.randrange(len(table[target]) + 1)
        table[target].insert(place, block)
        trial = cost()
        if trial <= current or chance.random() < math.exp((current - trial) / temperature):
            current = trial
        else:
            table[target].pop(place)
            table[source].insert(index, block)


def mirror(block, counterparts):
    twin = counterparts[names(block)]
    return [dict(segment, units=segment["units"][::-1]) for segment in twin[::-1]]


def plan(devices, subcircuits):
    ladders = {"nmos": {}, "pmos": {}}
    parts = {}
    for device in devices:
        device["kind"] = kind(device)
        body = {"nmos": 3, "res": 2}.get(device["kind"])
        if body is not None and len(device["pins"]) > body:
            assert device["pins"][body] == "vss", f"{device['name']}: body off the substrate"
        if device["ladder"] and device["kind"] in ladders:
            ladders[device["kind"]].setdefault(device["ladder"], []).append(device)
        else:
            parts.setdefault(device["name"].rpartition(".")[0].split(".")[0], []).append(device)
    for ladder in ladders.values():
        for units in ladder.values():
            assert all(u["pins"][3] == ("vss" if u["kind"] == "nmos" else "vdd") for u in units)
            units[:] = series_order(units)

    # N rows outside the P rows, so both kinds share one centre line
    lower_n, upper_n = ladder_rows(ladders["nmos"], "nmos")
    lower_p, upper_p = ladder_rows(ladders["pmos"], "pmos")
    array = [lower_n, lower_p, upper_p, upper_n]
    tallest = max(height(r["segments"][0]["units"][0]) for r in array)
    centre = {}
    for index, row in enumerate(array):
        row["array"] = True
        lay_out(row["segments"], -span(row["segments"]) / 2)
        centre[index] = row

    halves = sorted(p for p in parts if p)
    assert len(halves) == 2, f"expected two halves, found {halves}"
    left_name, right_name = halves
    netmap = half_netmap(subcircuits, left_name, right_name)
    uses = {}
    for device in devices:
        for net in set(device["pins"]):
            uses[net] = uses.get(net, 0) + 1

    # the Z nodes run from one half to the other, so they weigh more
    crossing = {n for n, m in netmap.items() if m != n and m in netmap}

    def weight(net):
        if net in crossing:
            return CROSSING_WEIGHT
        return 1.0 if uses.get(net, 0) <= 12 else 0.1

    # the halves first, around the ladders, then the shared bias and Z sources between them
    low, high = min(centre) - 3, max(centre) + 3
    inner = {r: (centre[r]["segments"][0]["x"] if r in centre else 0.0) for r in range(low, high + 1)}
    attractors = [p for r, row in centre.items() for p in unit_places(row, r * NOMINAL_PITCH)]
    left_blocks = blocks_of(parts[left_name])
    counterparts = {names(b): b for b in blocks_of(parts[right_name])}
    missing = [names(b) for b in left_blocks if names(b) not in counterparts]
    assert not missing, f"halves differ: {missing}"
    placed, places = place_half(left_blocks, attractors, inner, netmap, weight)
    free = [r for r in range(low, high + 1) if r not in centre]
    shared = place_shared(blocks_of(parts.get("", [])), places, free, weight)
    improve(placed, shared, centre, attractors, netmap, weight)
    for r, blocks in shared.items():
        if blocks:
            segments = merge([s for block in blocks for s in block])
            centre[r] = {"segments": lay_out(segments, -span(segments) / 2)}

    rows = []
    for r in range(low, high + 1):
        middle = centre.get(r, {"segments": []})
        left = merge([s for block in placed[r][::-1] for s in block])
        right = merge([s for block in placed[r] for s in mirror(block, counterparts)])
        if not (left or middle["segments"] or right):
            continue
        edge = middle["segments"][0]["x"] if middle["segments"] else 0.0
        lay_out(left, edge - span(left))
        lay_out(right, edge + span(middle["segments"]))
        rows.append(dict(middle, segments=left + middle["segments"] + right))
    # ladder rows keep one shape, so their units stay on one pitch
    ceiling = max(height(u) for row in rows if row.get("array") for s in row["segments"] for u in s["units"])
    for row in rows:
        row["ladder"] = tallest
        if row.get("array"):
            row["height"] = ceiling
    return rows, array


def half_netmap(subcircuits, left_name, right_name):
    # the top level's nets as the two halves see them: zp of one half is zn of the other
    calls = {}
    for words in subcircuits[TOP]["elements"]:
        calls[words[0]] = [w for w in words[1:] if "=" not in w][:-1]
    netmap = {}
    for mine, theirs in zip(calls[left_name], calls[right_name]):
        netmap[mine] = theirs
    return netmap


# routing

def trunk_columns(infos, ports):
    rows_of, places, blocked = {}, {}, []
    for index, info in enumerate(infos):
        for net in info["nets"]:
            rows_of.setdefault(net, []).append(index)
        for net, x, _ in info["pins"]:
            places.setdefault(net, []).append(x)
        blocked += [(x, index) for x, _ in info["blocked"]]
    taken, columns = {}, {}
    # longest trunks first, each on the free column nearest the middle of its own terminals
    for net in sorted(rows_of, key=lambda n: (min(rows_of[n]) - max(rows_of[n]), n)):
        if len(rows_of[net]) < 2 and net not in ports:
            continue
        low, high = min(rows_of[net]), max(rows_of[net])
        xs = sorted(places[net])
        home = round(xs[len(xs) // 2] / TRACK_PITCH)
        for step in range(100000):
            column = home + (step + 1) // 2 * (1 if step % 2 else -1)
            x = column * TRACK_PITCH
            if any(low <= top and bottom <= high for bottom, top in taken.get(column, [])):
                continue
            if any(abs(x - bx) < 0.6 and low <= row <= high for bx, row in blocked):
                continue
            taken.setdefault(column, []).append((low, high))
            columns[net] = x
            break
    return columns


def pack(info, trunks):
    # nets of many terminals take the lowest tracks, then the short ones, then the rails; nets apart along
    # the row share one
    spans = []
    for net in info["nets"]:
        xs = [x for n, x, _ in info["pins"] if n == net] + ([trunks[net]] if net in trunks else [])
        low, high = min(xs) - 0.3, max(max(xs), min(xs) + 0.6) + 0.3
        rail = net in ("vdd", "vss")
        spans.append(((rail, -len(xs) if len(xs) >= 5 and not rail else 0, high - low), low, high, net))
    tracks, assigned = [], {}
    for _, low, high, net in sorted(spans):
        for index, used in enumerate(tracks):
            if all(high + TRACK_SPACE <= a or b + TRACK_SPACE <= low for a, b in used):
                used.append((low, high))
                break
        else:
            index = len(tracks)
            tracks.append([(low, high)])
        assigned[net] = (index, low, high)
    info["tracks"] = assigned
    info["count"] = len(tracks)


def row_step(info):
    return info["top"] + 1.5 + info["count"] * TRACK_PITCH + 2.0


def route(drawing, infos, ys, trunks, ports):
    levels = {}
    for info, y in zip(infos, ys):
        for net, (index, low, high) in info["tracks"].items():
            track = y + info["top"] + 1.5 + index * TRACK_PITCH
            drawing.box("Metal3", low, track - TRACK_WIDTH / 2, high, track + TRACK_WIDTH / 2)
            for n, x, y_pin in info["pins"]:
                if n == net:
                    drawing.box("Metal2", x - STUB / 2, y + y_pin - 0.145, x + STUB / 2, track + 0.145)
                    drawing.square("Via2", x, track, 0.19)
            if net in trunks:
                drawing.square("Via3", trunks[net], track, 0.19)
                levels.setdefault(net, []).append(track)

    for net, x in trunks.items():
        low, high = min(levels[net]) - 0.3, max(levels[net]) + 0.3
        drawing.box("Metal4", x - TRACK_WIDTH / 2, low, x + TRACK_WIDTH / 2, high)
        if net in ports:
            drawing.box("Metal4.pin", x - TRACK_WIDTH / 2, high - 0.6, x + TRACK_WIDTH / 2, high)
            drawing.top.shapes(drawing.layers["Metal4.pin"]).insert(db.DText(net, db.DTrans(x, high - 0.3)))


def report_centroids(array):
    units = [u for row in array for u in row["segments"][0]["units"]]
    centre = [sum(u["centre"][i] for u in units) / len(units) for i in (0, 1)]
    for name in sorted({u["ladder"] for u in units if u["name"] != "dummy"}):
        own = [u["centre"] for u in units if u["ladder"] == name and u["name"] != "dummy"]
        x, y = (sum(c[i] for c in own) / len(own) - centre[i] for i in (0, 1))
        print(f"{name}: centroid {x:+.2f}, {y:+.2f} um from the array centre")


def main():
    # a failed run must not leave an older layout behind for the checks to judge
    if os.path.exists(OUTPUT):
        os.remove(OUTPUT)
    subcircuits = read_subcircuits(SCHEMATIC)
    ports = subcircuits[TOP]["ports"]
    devices = []
    flatten(subcircuits, TOP, ports, "", devices)
    rows, array = plan(devices, subcircuits)

    # pins first, from a dry pass, so the tracks can be packed before the rows get their heights
    dry = Drawing(dry=True)
    infos = [draw_row(dry, row, 0.0) for row in rows]
    present = {n for info in infos for n in info["nets"]}
    missing = [p for p in ports if p not in present]
    assert not missing, f"ports with no device terminal: {missing}"
    trunks = trunk_columns(infos, ports)
    for info in infos:
        pack(info, trunks)

    # ladder rows keep one pitch, so the N and P ladders share one centroid
    pitch = max(row_step(info) for row, info in zip(rows, infos) if row.get("array"))
    ys, y = [], 0.0
    for row, info in zip(rows, infos):
        ys.append(y)
        y += pitch if row.get("array") else row_step(info)

    drawing = Drawing()
    for row, info, y in zip(rows, infos, ys):
        drawn = draw_row(drawing, row, y)
        assert [p[:2] for p in drawn["pins"]] == [p[:2] for p in info["pins"]]
    report_centroids(array)
    route(drawing, infos, ys, trunks, ports)

    os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
    drawing.layout.write(OUTPUT)
    box = drawing.top.dbbox()
    print(f"{TOP}: {len(devices)} devices in {len(rows)} rows, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
