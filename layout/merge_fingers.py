"""Writes Magic's extraction of the DCCA core with the fingers of each transistor merged into one device.

    python3 layout/merge_fingers.py build/extracted/dcca.spice build/extracted/dcca_merged.spice

Magic extracts each gate finger as a transistor of its own, so the drawn core simulates as 480
transistors against 252 in the schematic, and each operating point of the whole filter took about
twice as long. Fingers in parallel, with one model, one length, one finger width and the same
gate, bulk and pair of source and drain nets, are one device with a finger count: ng is the number
of fingers merged, and their widths, junction areas and perimeters add. The kit's model divides w
by ng, so each finger keeps its drawn width and its narrow-width effects. The kit scales each
device's mismatch by its whole area (sqrt(m*l*w)), so the merged device draws the mismatch of the
schematic's device. Every other line, the capacitors of the extraction included, is copied
unchanged. The output is generated; it is written under build/ and never committed.
"""
import sys

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(Exception):
    pass


def number(text):
    """A SPICE number with an optional one-letter scale, as Magic writes them."""
    body, suffix = (text[:-1], text[-1].lower()) if text[-1:].isalpha() else (text, "")
    if suffix not in SCALE:
        raise MergeError(f"unknown scale in {text!r}")
    try:
        return float(body) * SCALE[suffix]
    except ValueError as error:
        raise MergeError(f"not a number: {text!r}") from error


def parse_mos(words):
    """(nets, model, parameters) of one extracted transistor line."""
    name, drain, gate, source, bulk, model = words[:6]
    params = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep:
            raise MergeError(f"{name}: unparsed word {word!r}")
        params[key.lower()] = value
    missing = [key for key in SUMMED + ("l",) if key not in params]
    if missing:
        raise MergeError(f"{name}: no {', '.join(missing)}")
    if "m" in params:
        raise MergeError(f"{name}: a multiplier m is not expected in Magic's output")
    return (drain, gate, source, bulk), model, params


def finger_count(name, params):
    """The fingers that one extracted line stands for: its ng, or one."""
    if "ng" not in params:
        return 1
    count = number(params["ng"])
    if count < 1 or count != int(count):
        raise MergeError(f"{name}: ng={params['ng']} is not a whole number of fingers")
    return int(count)


def merge(lines):
    """The netlist's lines with parallel fingers merged; returns (lines, fingers, devices)."""
    out, groups, order = [], {}, []
    fingers = 0
    inside = False
    for line in lines:
        words = line.split()
        low = words[0].lower() if words else ""
        if low == ".subckt":
            inside = True
        elif low == ".ends":
            for key in order:
                out.append(format_device(groups[key]))
            order, groups = [], {}
            inside = False
        if line.startswith("+"):
            raise MergeError("continuation lines are not expected in Magic's output")
        if inside and low.startswith("x") and len(words) > 5 and words[5] in MOS_MODELS:
            (drain, gate, source, bulk), model, params = parse_mos(words)
            count = finger_count(words[0], params)
            # the finger width in the key keeps fingers of other widths apart, to the nanometre
            finger_w = round(number(params["w"]) / count * 1e9)
            key = (model, gate, bulk, frozenset((drain, source)), number(params["l"]), finger_w,
                   tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED + ("l", "ng"))))
            fingers += count
            if key not in groups:
                groups[key] = {"name": words[0], "nets": (drain, gate, source, bulk), "model": model,
                               "l": params["l"], "other": key[6], "ng": 0, **{k: 0.0 for k in SUMMED}}
                order.append(key)
            groups[key]["ng"] += count
            for k in SUMMED:
                groups[key][k] += number(params[k])
            continue
        out.append(line)
    if inside:
        raise MergeError("no .ends")
    devices = sum(1 for line in out if line.split()[:1] and line.split()[0].lower().startswith("x")
                  and len(line.split()) > 5 and line.split()[5] in MOS_MODELS)
    return out, fingers, devices


def format_device(group):
    drain, gate, source, bulk = group["nets"]
    summed = " ".join(f"{k}={group[k]:.6g}" for k in ("ad", "pd", "as", "ps", "w"))
    other = "".join(f" {k}={v}" for k, v in group["other"])
    return (f"{group['name']} {drain} {gate} {source} {bulk} {group['model']} {summed} l={group['l']} "
            f"ng={group['ng']}{other}")


def main(argv):
    if len(argv) != 3:
        print("usage: python3 layout/merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.read().splitlines()
        merged, fingers, devices = merge(lines)
        if fingers == 0:
            raise MergeError(f"{argv[1]}: no transistors")
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    header = [f"* generated by layout/merge_fingers.py from {argv[1]}: {fingers} extracted fingers "
              f"merged into {devices} transistors, each with its finger count ng, every other line as extracted"]
    with open(argv[2], "w") as handle:
        handle.write("\n".join(header + merged) + "\n")
    print(f"{argv[2]}: {fingers} fingers merged into {devices} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
