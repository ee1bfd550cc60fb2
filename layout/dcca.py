import math
import os
import re
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

SCHEMATIC = sys.argv[1] if len(sys.argv) > 1 else "circuits/dcca.sp"
OUTPUT = sys.argv[2] if len(sys.argv) > 2 else "build/gds/dcca.gds"
TOP = "dcca"

MAX_FINGER = 5.0
ROW_WIDTH = 90.0
UNIT_GAP = 1.0
SEGMENT_GAP = 3.5
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
STUB = 0.2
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
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(TOP)
        self.layers = {k: self.layout.layer(*v) for k, v in LAYERS.items()}
        self.cells = {}
        self.pins = []
        self.blocked = []

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def box(self, layer, x0, y0, x1, y1):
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
    drawing.place(drawing.pcell("rppd", params), x + 1.2, y + 0.43)
    drawing.pin(pins[0], x + 1.2 + w / 2, y + 0.43 + l + 0.28)
    drawing.box("Metal1", x, y, x + 1.3, y + 0.3)
    drawing.pin(pins[1], x + 0.3, y + 0.15)
    return w + 1.2


DRAW = {"nmos": draw_mos, "pmos": draw_mos, "cap": draw_cap, "res": draw_res}


def height(unit):
    return {"nmos": unit["w"], "pmos": unit["w"], "cap": unit["l"] + 3.7, "res": unit["l"] + 0.9}[unit["kind"]]


def tap(drawing, kind, net, x, y, length):
    # one strip under the whole row keeps every device within the latch-up distance of a tie
    cell = drawing.pcell("ntap1" if kind == "pmos" else "ptap1", {"w": f"{length:.2f}u", "l": "1u"})
    drawing.place(cell, x, y)
    drawing.pin(net, x + 0.6, y + 0.5)


def width(unit):
    if unit["kind"] in ("nmos", "pmos"):
        return 0.68 + unit["l"] + UNIT_GAP
    return unit["w"] + (1.2 if unit["kind"] == "res" else 0.0) + 3.0


def draw_row(drawing, row, y0, x0=0.0, lift=0.0):
    # a row holds segments of one device kind, each with its own body net, tie strip and well
    start = len(drawing.pins)
    y = y0 + 2.4 + lift
    units = [u for segment in row["segments"] for u in segment["units"]]
    top = y + max(map(height, units)) + 0.6
    x = x0
    for segment in row["segments"]:
        left = x
        x = first = left + 1.5
        for unit in segment["units"]:
            DRAW[unit["kind"]](drawing, unit, x, y, unit["pins"])
            unit["centre"] = (x + (width(unit) - UNIT_GAP) / 2, y + height(unit) / 2)
            x += width(unit)
        last = x - UNIT_GAP
        tap(drawing, row["kind"], segment["body"], left, y0, last + 0.5 - left)
        if row["kind"] in ("nmos", "pmos"):
            drawing.box("ThickGateOx", first - 0.8, y - 1.0, last + 0.8, top + 0.2)
        if row["kind"] == "pmos":
            drawing.box("NWell", left - 0.5, y0 - 0.5, last + 1.0, top + 0.4)
        x = last + SEGMENT_GAP
    pins = drawing.pins[start:]
    return {"right": x - SEGMENT_GAP + 0.5, "top": top, "pins": pins, "nets": sorted({p[0] for p in pins})}


def row_step(row):
    units = [u for segment in row["segments"] for u in segment["units"]]
    nets = {n for u in units for n in u["pins"]} | {s["body"] for s in row["segments"]}
    return 2.4 + max(map(height, units)) + 0.6 + 1.5 + len(nets) * TRACK_PITCH + 2.0


def segment_width(segment):
    return 1.5 + sum(map(width, segment["units"])) + SEGMENT_GAP


# placement

def ladder_rows(ladders, polarity):
    names = sorted(ladders)
    assert len(names) == 2, f"expected two {polarity} ladders, found {names}"
    first, second = ([dict(u, pins=u["pins"][:3]) for u in ladders[n]] for n in names)
    count = len(first)
    assert len(second) == count, f"{names} differ in size"

    # One ladder takes the even columns of the lower row and the odd ones of the upper, the other the rest.
    # With an odd unit count each ladder keeps one more unit in one row, so its own centroid sits 1/(2 count)
    # of its row spacing off the centre (printed below) while the pair's centroid is exact.
    lower = [first.pop(0) if col % 2 == 0 else second.pop(0) for col in range(count)]
    upper = [second.pop(0) if col % 2 == 0 else first.pop(0) for col in range(count)]
    net = "vss" if polarity == "nmos" else "vdd"
    rows = []
    for units in (lower, upper):
        dummy = dict(units[0], name="dummy", pins=[net, net, net])
        rows.append({"kind": polarity, "segments": [{"body": net, "units": [dummy] + units + [dict(dummy)]}]})
    return rows


def block_rows(devices):
    # a cluster is a list of segments that stay side by side in one row
    clusters, classes = [], {}
    for group in mos_groups([d for d in devices if d["kind"] in ("nmos", "pmos")]).values():
        units = [dict(u, pins=u["pins"][:3], body=u["pins"][3]) for u in interleave(group)]
        if len({u["body"] for u in units}) == 1:
            classes.setdefault((group[0]["kind"], units[0]["body"]), []).append(units)
            continue
        # units in wells of their own alternate, each run of one body in its own well
        runs = []
        for unit in units:
            if runs and runs[-1]["body"] == unit["body"]:
                runs[-1]["units"].append(unit)
            else:
                runs.append({"kind": unit["kind"], "body": unit["body"], "units": [unit]})
        clusters.append(runs)
    for kind_name in ("cap", "res"):
        units = [dict(d, pins=d["pins"][:2]) for d in devices if d["kind"] == kind_name]
        if units:
            classes[(kind_name, "vss")] = [[u] for u in units]

    for (kind_name, body), groups in classes.items():
        segment = {"kind": kind_name, "body": body, "units": []}
        for group in sorted(groups, key=lambda g: (-len(g), g[0]["name"])):
            if segment["units"] and segment_width(dict(segment, units=segment["units"] + group)) > ROW_WIDTH:
                clusters.append([segment])
                segment = {"kind": kind_name, "body": body, "units": []}
            segment["units"] += group
        clusters.append([segment])

    rows = []
    order = {"pmos": 0, "nmos": 1, "cap": 2, "res": 3}

    def span(segments):
        return sum(map(segment_width, segments))

    for kind_name in sorted({c[0]["kind"] for c in clusters}, key=order.get):
        # first fit, widest clusters first
        pending = sorted((c for c in clusters if c[0]["kind"] == kind_name), key=lambda c: (-span(c), c[0]["body"]))
        for cluster in pending:
            for row in rows:
                if row["kind"] == kind_name and span(row["segments"] + cluster) <= ROW_WIDTH:
                    row["segments"] += cluster
                    break
            else:
                rows.append({"kind": kind_name, "segments": list(cluster)})
    return rows


def plan(devices):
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
            # alternate units go to the two rows, so every part of a ladder spans both
            units[:] = units[0::2] + units[1::2]
    lower_n, upper_n = ladder_rows(ladders["nmos"], "nmos")
    lower_p, upper_p = ladder_rows(ladders["pmos"], "pmos")
    array = [lower_n, lower_p, upper_p, upper_n]

    # one half below the ladders, the shared bias and the other half above, so ladder nets stay short
    halves = sorted(p for p in parts if p)
    below = block_rows(parts[halves[0]])[::-1] if halves else []
    above = block_rows(parts.get("", []))
    for half in halves[1:]:
        above += block_rows(parts[half])
    return below, array, above


# routing

def trunk_columns(drawing, boxes, ports):
    spans, places = {}, {}
    for row_box in boxes:
        for index, net in enumerate(row_box["nets"]):
            track = row_box["top"] + 1.5 + index * TRACK_PITCH
            spans.setdefault(net, []).append(track)
            places.setdefault(net, []).extend(x for n, x, _ in row_box["pins"] if n == net)
    limit = max(b["right"] for b in boxes)
    taken = {}
    columns = {}
    # longest trunks first, each on the free column nearest the middle of its own terminals
    for net in sorted(spans, key=lambda n: min(spans[n]) - max(spans[n])):
        if len(spans[net]) < 2 and net not in ports:
            continue
        low, high = min(spans[net]) - 0.6, max(spans[net]) + 0.6
        xs = sorted(places[net])
        home = round(xs[len(xs) // 2] / TRACK_PITCH)
        for step in range(2 * int(limit / TRACK_PITCH) + 200):
            column = home + (step + 1) // 2 * (1 if step % 2 else -1)
            x = column * TRACK_PITCH
            if x < 1.0 or x > limit + 50.0:
                continue
            if any(low < top and bottom < high for bottom, top in taken.get(column, [])):
                continue
            if any(abs(x - bx) < 0.6 and low - 0.5 < by < high + 0.5 for bx, by in drawing.blocked):
                continue
            taken.setdefault(column, []).append((low, high))
            columns[net] = x
            break
        else:
            raise RuntimeError(f"no free column for {net}")
    return columns, spans


def route(drawing, boxes, ports):
    present = {n for b in boxes for n in b["nets"]}
    missing = [p for p in ports if p not in present]
    assert not missing, f"ports with no device terminal: {missing}"
    trunks, spans = trunk_columns(drawing, boxes, ports)

    for row_box in boxes:
        for index, net in enumerate(row_box["nets"]):
            track = row_box["top"] + 1.5 + index * TRACK_PITCH
            xs = [x for n, x, _ in row_box["pins"] if n == net] + ([trunks[net]] if net in trunks else [])
            right = max(max(xs), min(xs) + 0.6)
            drawing.box("Metal3", min(xs) - 0.3, track - TRACK_WIDTH / 2, right + 0.3, track + TRACK_WIDTH / 2)
            for n, x, y in row_box["pins"]:
                if n == net:
                    drawing.box("Metal2", x - STUB / 2, y - 0.145, x + STUB / 2, track + 0.145)
                    drawing.square("Via2", x, track, 0.19)
            if net in trunks:
                drawing.square("Via3", trunks[net], track, 0.19)

    for net, x in trunks.items():
        low, high = min(spans[net]) - 0.3, max(spans[net]) + 0.3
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
    below, array, above = plan(devices)

    drawing = Drawing()
    boxes = []
    y = 0.0
    # ladder rows keep one pitch and one centre line, so the N and P ladders share one centroid
    pitch = max(map(row_step, array))
    span = max(sum(map(segment_width, r["segments"])) for r in array)
    tallest = max(height(r["segments"][0]["units"][0]) for r in array)
    for row in below + array + above:
        if row in array:
            offset = (span - sum(map(segment_width, row["segments"]))) / 2
            lift = (tallest - height(row["segments"][0]["units"][0])) / 2
            boxes.append(draw_row(drawing, row, y, offset, lift))
        else:
            boxes.append(draw_row(drawing, row, y))
        y += pitch if row in array else row_step(row)
    report_centroids(array)

    route(drawing, boxes, ports)
    os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
    drawing.layout.write(OUTPUT)
    box = drawing.top.dbbox()
    print(f"{TOP}: {len(devices)} devices in {len(boxes)} rows, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
