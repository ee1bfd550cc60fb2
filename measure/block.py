"""Figures of the dcca block bench that depend on the DCCA's device names."""
import fnmatch
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

from measure import loop
from measure.wrdata import MeasureError, emit, read_ac, read_text

DUT = "xdut"
Z_PORTS = ("zp", "zn")

# current that a positive ids sends from the drain into its node
MOS_SIGN = {"sg13_hv_nmos": -1, "sg13_hv_pmos": 1}

# noise groups, as patterns of instance paths below the DCCA
NOISE_GROUPS = {
    "error_amplifier": ["xh?.xa1", "xh?.xa2", "xh?.xa3", "xh?.xa4", "xh?.xra3", "xh?.xra4", "xh?.xat", "xh?.xatc",
                        "xh?.xrz", "xh?.xcc"],
    "followers": ["xh?.xtp", "xh?.xdp", "xh?.xmp", "xh?.xdn", "xh?.xtn", "xh?.xmn"],
    "ladders": ["xh?.xln.*", "xh?.xlp.*"],
    "ladder_terminals": ["xh?.xgn", "xh?.xgnl", "xh?.xcgn1", "xh?.xgnd", "xh?.xgndl", "xh?.xcgn2",
                         "xh?.xgp", "xh?.xgpl", "xh?.xcgp1", "xh?.xgpd", "xh?.xgpdl", "xh?.xcgp2"],
    "copies": ["xh?.xsn", "xh?.xsn2", "xh?.xcn", "xh?.xsnd", "xh?.xsnd2", "xh?.xcnd",
               "xh?.xsp", "xh?.xsp2", "xh?.xcp", "xh?.xspd", "xh?.xspd2", "xh?.xcpd",
               "xh?.xz1", "xh?.xk1", "xh?.xz2", "xh?.xk2", "xh?.xzp1", "xh?.xkp1", "xh?.xzp2", "xh?.xkp2",
               "xh?.xpd", "xh?.xpdk", "xh?.xpo", "xh?.xpok", "xh?.xnd", "xh?.xndk", "xh?.xno", "xh?.xnok"],
    "terminal_bias": ["xh?.xfn", "xh?.xfnd", "xh?.xfp", "xh?.xfpd", "xh?.xrfn", "xh?.xrfnd", "xh?.xrfp", "xh?.xrfpd",
                      "xfbs", "xfb", "xrfb", "xfbps", "xfbp", "xrfbp"],
    "z_sources": ["xzr", "xzrr", "xzrs", "xzpr", "xzpa", "xzpak", "xzpb", "xzpbr", "xzpbk",
                  "xznr", "xzna", "xznak", "xznb", "xznbr", "xznbk"],
    "bias_lines": ["xbd", "xbns", "xbn", "xbhs", "xbh", "xphs", "xph", "xbpcs", "xbpc", "xbncs", "xbnc",
                   "xtcs", "xtc", "xcb*", "xcns", "xcnr", "xcng", "xcps", "xcpr", "xcpg"],
}

# weights to the filter's differential output: Z1 current times R, Z2 times R sqrt 2, X1 voltage
# times 3.36, X2 times 1.41, for both DCCAs together
R_OHM = 8e3
X1_WEIGHT = 3.36
X2_WEIGHT = 1.41
NOISE_RUNS = ("z", "x1", "x2")

# boost loops: probes, settings and the frequency of the lag
BOOST_CODES = (8, 32, 63)
# 1 Vppd at the output leaves 0.25 V on R at each side, whose current reaches X at fc
FULL_SIGNAL_A = 31e-6
FULL_SIGNAL_CODES = (8, 63)
LAG_HZ = 10e6
BOOST_SWEEP = "dec 10 1e6 1e10"

# Probes cannot sit in the drawn cell, so the boost runs take a copy of the DCCA written at run
# time with each terminal loop broken at the gate that the reference device drives: label,
# reference device (gate on the terminal) and the device whose gate its drain drives.
BOOST_TERMINALS = {"n_out": ("xgn", "xcn"), "n_dump": ("xgnd", "xcnd"),
                   "p_out": ("xgp", "xcp"), "p_dump": ("xgpd", "xcpd")}
BOOST_HALF = "dcca_half"
BOOST_CELL = "dcca"
PROBED_SUFFIX = "_boost"

SCRIPT = "block_probes.cir"
Z_CURRENT_FILE = "z_current.txt"
AMMETERS = ("vzp", "vzn")


@dataclass
class Leaf:
    path: str
    model: str
    nets: list
    kind: str = "x"


def joined_lines(raw):
    """Netlist lines with comments dropped and continuations joined."""
    lines = []
    for text in raw:
        stripped = text.split(" $ ")[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def logical_lines(path, title=True, seen=None):
    """Lines of a deck with continuations joined, comments dropped and includes followed;
    .control sections and .lib lines are left out."""
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        return []
    seen.add(path)
    raw = read_text(path).lower().splitlines()

    lines = joined_lines(raw[1:] if title else raw)

    result, control = [], False
    for line in lines:
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif control or line.startswith(".lib"):
            continue
        elif line.startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            result += logical_lines(os.path.join(os.path.dirname(path), name), False, seen)
        else:
            result.append(line)
    return result


def positional(tokens):
    """Tokens before the first parameter assignment."""
    fields = []
    for token in tokens:
        if "=" in token:
            break
        fields.append(token)
    return fields


def subcircuits(lines):
    table, current = {}, None
    for line in lines:
        tokens = line.split()
        if tokens[0] == ".subckt":
            ports = positional(tokens[2:])
            current = table[tokens[1]] = (ports, [])
        elif tokens[0] == ".ends":
            current = None
        elif current is not None:
            current[1].append(line)
    return table


def flatten(lines, root=DUT):
    """Every kit device and every independent source below the instance root, with its nets
    named as ngspice names them."""
    table = subcircuits(lines)
    outside, body = 0, []
    for line in lines:
        if line.startswith(".subckt"):
            outside += 1
        elif line.startswith(".ends"):
            outside -= 1
        elif outside == 0 and line.split()[0] == root:
            body.append(line)
    if len(body) != 1:
        raise MeasureError(f"the deck holds {len(body)} instances named {root}")

    leaves = []

    def expand(line, prefix, nets):
        tokens = line.split()
        name = tokens[0]
        path = f"{prefix}.{name}" if prefix else name
        if name[0] == "x":
            fields = positional(tokens[1:])
            model, connected = fields[-1], [nets(node) for node in fields[:-1]]
            if model in table:
                ports, inner = table[model]
                if len(ports) != len(connected):
                    raise MeasureError(f"{path}: {len(connected)} nets for {len(ports)} ports of {model}")
                mapping = dict(zip(ports, connected))
                for child in inner:
                    expand(child, path, lambda node, m=mapping, p=path: m.get(node, global_net(node, p)))
            else:
                leaves.append(Leaf(path, model, connected, "x"))
        elif name[0] in "vi":
            leaves.append(Leaf(path, name[0], [nets(node) for node in tokens[1:3]], name[0]))

    expand(body[0], "", lambda node: node)
    return leaves


def global_net(node, prefix):
    return node if node in ("0", "gnd") else f"{prefix}.{node}"


def dut_ports(lines, root=DUT):
    """Net of each port of the instance root, by the port's name in its subcircuit."""
    table = subcircuits(lines)
    outside = 0
    for line in lines:
        if line.startswith(".subckt"):
            outside += 1
        elif line.startswith(".ends"):
            outside -= 1
        elif outside == 0 and line.split()[0] == root:
            fields = positional(line.split()[1:])
            ports = table[fields[-1]][0]
            return dict(zip(ports, fields[:-1]))
    raise MeasureError(f"no instance {root} in the deck")


def device_name(leaf):
    """ngspice's name of the device inside a kit subcircuit instance."""
    if leaf.model in MOS_SIGN:
        return f"n.{leaf.path}.n{leaf.model}"
    raise MeasureError(f"{leaf.path}: no device name known for {leaf.model}")


def source_name(leaf):
    head, _, tail = leaf.path.rpartition(".")
    return f"{leaf.kind}.{head}.{tail}" if head else tail


def relative(path, root=DUT):
    return path[len(root) + 1:] if path.startswith(root + ".") else path


# DC current into Z

def z_terminals(leaves, z_net):
    """(device, sign) for every current that flows into the Z net, a MOS drain or source."""
    terms = []
    for leaf in leaves:
        if leaf.kind != "x" or z_net not in leaf.nets:
            continue
        if leaf.model in MOS_SIGN:
            drain, source = leaf.nets[0], leaf.nets[2]
            # a positive ids leaves an nmos drain for its source and a pmos drain for its node
            sign = MOS_SIGN[leaf.model]
            if drain == z_net:
                terms.append((device_name(leaf), sign))
            if source == z_net:
                terms.append((device_name(leaf), -sign))
        elif leaf.model != "cap_cmim":
            raise MeasureError(f"{leaf.path} ({leaf.model}) on {z_net} carries a DC current "
                               "that the bench does not read")
    if not terms:
        raise MeasureError(f"no device on {z_net}")
    return terms


def z_current_lines(leaves, ports, ammeters):
    lines = []
    for port, ammeter in zip(Z_PORTS, ammeters):
        for device, _ in z_terminals(leaves, ports[port]):
            lines.append(f"print @{device}[ids] >> {Z_CURRENT_FILE}")
        lines.append(f"print i({ammeter}) >> {Z_CURRENT_FILE}")
    lines[0] = lines[0].replace(">>", ">")
    return lines


def read_printed(path):
    """Values that ngspice's print wrote, by name."""
    lines = read_text(path).splitlines()
    values = {}
    for line in lines:
        name, _, value = line.partition(" = ")
        try:
            values[name.strip()] = float(value)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable line {line!r}") from error
    return values


def z_current_figures(leaves, ports, ammeters, printed):
    """DC current entering each Z node; fails where the devices do not add up to the ammeter,
    which catches a device that the netlist reading missed."""
    largest = 0
    for port, ammeter in zip(Z_PORTS, ammeters):
        try:
            currents = [sign * printed[f"@{device}[ids]"] for device, sign in z_terminals(leaves, ports[port])]
            reading = printed[f"i({ammeter})"]
        except KeyError as error:
            raise MeasureError(f"no DC current of {error} was printed") from error
        entering = sum(value for value in currents if value > 0)
        # the ammeter carries the node's net current out to the bench's vcm
        if abs(sum(currents) + reading) > 0.01 * entering + 1e-9:
            raise MeasureError(f"the devices on {port} give {sum(currents) * 1e6:.3f} uA, "
                               f"the ammeter {-reading * 1e6:.3f} uA")
        emit(f"dc_into_{port}_ua", entering * 1e6)
        largest = max(largest, entering)
    emit("dc_into_z_ua", largest * 1e6)


# boost loops

@dataclass
class BoostLoop:
    name: str
    voltage: str
    current: str
    gate: str


def boost_loops(leaves):
    """Boost loops by their probe pairs vboost_L and iboost_L, each pair in one subcircuit."""
    sources = {(relative(leaf.path).rpartition(".")[0], leaf.path.rpartition(".")[2]): leaf
               for leaf in leaves if leaf.kind in "vi"}
    loops = []
    for (where, name), leaf in sorted(sources.items()):
        if leaf.kind != "v" or not name.startswith("vboost_"):
            continue
        label = name[len("vboost_"):]
        partner = sources.get((where, "iboost_" + label))
        if partner is None:
            raise MeasureError(f"{leaf.path} has no iboost_{label} beside it")
        gate = leaf.nets[1]
        if partner.nets[1] != gate:
            raise MeasureError(f"{partner.path} does not feed the gate net of {leaf.path}")
        loops.append(BoostLoop("_".join(filter(None, [where.replace(".", "_"), label])),
                               source_name(leaf), source_name(partner), gate))
    orphans = [leaf.path for (where, name), leaf in sources.items() if name.startswith("iboost_")
               and (where, "vboost_" + name[len("iboost_"):]) not in sources]
    if orphans:
        raise MeasureError(f"{', '.join(orphans)} without a vboost probe")
    return loops


def mos_fields(line):
    """Drain, gate, source, bulk and model of a kit MOS instance line; None for any other line."""
    fields = positional(line.split()[1:])
    if len(fields) != 5 or fields[4] not in MOS_SIGN:
        return None
    return fields


def probe_boost_loops(body, terminals=BOOST_TERMINALS):
    """Lines of a subcircuit body with a probe pair in each terminal loop: the driven gate moves
    to a net of its own, fed from the reference drain through vboost_L and by iboost_L."""
    lines = list(body)
    names = {line.split()[0]: k for k, line in enumerate(lines)}
    used = {net for line in lines for net in positional(line.split()[1:])}
    for label, (reference, driven) in terminals.items():
        fields = {}
        for name in (reference, driven):
            if name not in names:
                raise MeasureError(f"boost loop {label}: no device {name}")
            fields[name] = mos_fields(lines[names[name]])
            if fields[name] is None:
                raise MeasureError(f"boost loop {label}: {name} is not a kit MOS")
        drain, terminal = fields[reference][0], fields[reference][1]
        if fields[driven][1] != drain:
            raise MeasureError(f"boost loop {label}: the drain {drain} of {reference} is not the gate of {driven}")
        if fields[driven][2] != terminal:
            raise MeasureError(f"boost loop {label}: the gate {terminal} of {reference} is not the source of {driven}")
        gate = f"boost_{label}"
        for taken in (gate, f"vboost_{label}", f"iboost_{label}"):
            if taken in used or taken in names:
                raise MeasureError(f"boost loop {label}: {taken} is already in the subcircuit")

        tokens = lines[names[driven]].split()
        tokens[2] = gate
        lines[names[driven]] = " ".join(tokens)
        lines += [f"vboost_{label} {drain} {gate} dc 0", f"iboost_{label} 0 {gate} dc 0"]
    return lines


def subcircuit_header(lines, name):
    for line in lines:
        tokens = line.split()
        if tokens[0] == ".subckt" and tokens[1] == name:
            return tokens[2:]
    raise MeasureError(f"no subcircuit {name} in the netlist")


def probed_subcircuits(lines, half=BOOST_HALF, cell=BOOST_CELL, suffix=PROBED_SUFFIX):
    """Definitions of the probed half and of a cell that uses it, under the names with suffix."""
    table = subcircuits(lines)
    for name in (half, cell):
        if name not in table:
            raise MeasureError(f"no subcircuit {name} in the netlist")
        if name + suffix in table:
            raise MeasureError(f"the netlist already defines {name + suffix}")

    body = []
    for line in table[cell][1]:
        tokens = line.split()
        fields = positional(tokens[1:])
        if tokens[0][0] == "x" and fields[-1] == half:
            tokens[len(fields)] = half + suffix
        body.append(" ".join(tokens))
    if body == table[cell][1]:
        raise MeasureError(f"{cell} holds no instance of {half}")

    result = []
    for name, inner in ((half, probe_boost_loops(table[half][1])), (cell, body)):
        result.append(" ".join([".subckt", name + suffix] + subcircuit_header(lines, name)))
        result += inner
        result.append(f".ends {name + suffix}")
    return result


def deck_netlist(deck, root=DUT, cell=BOOST_CELL, suffix=PROBED_SUFFIX):
    """The deck's own lines outside its control section, continuations joined, include paths
    made absolute, and the instance root moved to the probed cell."""
    folder = os.path.dirname(os.path.abspath(deck))
    # case is kept, since include paths are read as written
    lines = joined_lines(read_text(deck).splitlines()[1:])

    result, control, found = [], False, 0
    for line in lines:
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".control":
            control = True
        elif head == ".endc":
            control = False
        elif control or head == ".end":
            continue
        elif head in (".include", ".inc", ".lib") and len(tokens) >= 2:
            tokens[1] = os.path.join(folder, tokens[1].strip("'\""))
            result.append(" ".join(tokens))
        elif head == root:
            fields = positional(tokens[1:])
            if fields[-1].lower() != cell:
                raise MeasureError(f"{root} is an instance of {fields[-1]}, not of {cell}")
            tokens[len(fields)] = cell + suffix
            result.append(" ".join(tokens))
            found += 1
        else:
            result.append(line)
    if found != 1:
        raise MeasureError(f"the deck holds {found} instances named {root}")
    return result


def boost_settings():
    settings = [(f"c{code}", code, 0.0) for code in BOOST_CODES]
    for code in FULL_SIGNAL_CODES:
        settings.append((f"c{code}_full", code, FULL_SIGNAL_A))
        settings.append((f"c{code}_fullneg", code, -FULL_SIGNAL_A))
    return settings


def code_lines(code):
    lines = []
    for bit in range(6):
        high = (code >> bit) & 1
        lines.append(f"alter vb{bit} dc = {'$vv' if high else '0'}")
        lines.append(f"alter vbn{bit} dc = {'0' if high else '$vv'}")
    return lines


def boost_lines(loops):
    lines = ["alter ixp acmag = 0", "alter ixn acmag = 0"]
    for setting, code, current in boost_settings():
        lines += code_lines(code)
        lines += [f"alter ixp dc = {current:g}", f"alter ixn dc = {-current:g}"]
        for item in loops:
            stem = f"boost_{item.name}_{setting}"
            lines += [f"alter {item.voltage} acmag = 1",
                      f"ac {BOOST_SWEEP}",
                      f"wrdata {stem}_v.txt v({item.gate})",
                      "destroy all",
                      f"alter {item.voltage} acmag = 0",
                      f"alter {item.current} acmag = 1",
                      f"ac {BOOST_SWEEP}",
                      f"wrdata {stem}_i.txt i({item.voltage})",
                      "destroy all",
                      f"alter {item.current} acmag = 0"]
    lines += code_lines(63)
    lines += ["alter ixp dc = 0", "alter ixn dc = 0", "alter ixp acmag = 1", "alter ixn acmag = -1"]
    return lines


def boost_figures(folder, loops):
    margins, lags = [], []
    for item in loops:
        worst = {}
        for setting, _, _ in boost_settings():
            stem = os.path.join(folder, f"boost_{item.name}_{setting}")
            frequency, forward = read_ac(stem + "_v.txt")
            current_frequency, current = read_ac(stem + "_i.txt")
            if not np.array_equal(frequency, current_frequency):
                raise MeasureError(f"{stem}: the two injections differ in frequency")
            # the series probe holds the amplifier's side one volt above the gate
            gain = loop.double_injection_loop_gain(forward + 1, forward, current)
            margin = loop.phase_margin_deg(frequency, gain)
            lag = boost_lag_ns(frequency, gain)
            if setting.endswith(("full", "fullneg")):
                worst["margin"] = min(worst.get("margin", margin), margin)
                worst["lag"] = max(worst.get("lag", lag), lag)
                continue
            emit(f"boost_{item.name}_{setting}_pm_deg", margin)
            emit(f"boost_{item.name}_{setting}_lag_ns", lag)
            margins.append(margin)
            lags.append(lag)
        emit(f"boost_{item.name}_full_pm_deg", worst["margin"])
        emit(f"boost_{item.name}_full_lag_ns", worst["lag"])
        margins.append(worst["margin"])
        lags.append(worst["lag"])
    emit("boost_pm_min_deg", min(margins))
    emit("boost_lag_max_ns", max(lags))


def boost_lag_ns(frequency, gain):
    """Delay that the loop's finite gain adds to its closed-loop response, T/(1+T), at LAG_HZ."""
    if not frequency[0] < LAG_HZ < frequency[-1]:
        raise MeasureError(f"the sweep does not hold {LAG_HZ:g} Hz")
    phase = np.unwrap(np.angle(gain / (1 + gain)))
    at = np.interp(np.log(LAG_HZ), np.log(frequency), phase)
    return float(-at / (2 * np.pi * LAG_HZ) * 1e9)


# noise by group

def noise_group(path, groups=NOISE_GROUPS, root=DUT):
    """The one group whose patterns match a DCCA instance path; None for the bench's own devices."""
    if not path.startswith(root + "."):
        return None
    inner = relative(path, root)
    found = [group for group, patterns in groups.items()
             if any(fnmatch.fnmatchcase(inner, pattern) for pattern in patterns)]
    if len(found) != 1:
        raise MeasureError(f"{path} matches {len(found)} noise groups ({', '.join(found) or 'none'})")
    return found[0]


def instance_path(device):
    """Instance path of a noisy device from ngspice's name: n.xdut.xhp.xa1.nsg13_hv_pmos gives
    xdut.xhp.xa1, a device of the bench itself keeps its name."""
    if "." not in device:
        return device
    parts = device.split(".")
    return ".".join(parts[1:-1])


def read_raw_values(path):
    """Names and values of an ASCII rawfile of one point, as ngspice's write gives it."""
    lines = read_text(path).splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [re.sub(r"^[vi]\((.*)\)$", r"\1", lines[start + k].split()[1]) for k in range(count)]
        begin = lines.index("Values:") + 1
        fields = " ".join(lines[begin:]).split()
        values = [float(text) for text in fields[1:1 + count]]
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasureError(f"{path}: not an ASCII rawfile of ngspice") from error
    if points != 1 or len(values) != count:
        raise MeasureError(f"{path}: expected one point of {count} values")
    return dict(zip(names, values))


def device_noise(values):
    """Integrated noise power of each device, checked against the total."""
    prefix = "onoise_total_"
    if "onoise_total" not in values:
        raise MeasureError("no onoise_total in the noise record")
    devices = {name[len(prefix):]: value for name, value in values.items() if name.startswith(prefix)}
    if not devices:
        raise MeasureError("no device noise in the noise record")
    owners = {}
    for name in devices:
        owner = next((other for other in devices if other != name and name.startswith(other + "_")), None)
        if owner is not None:
            owners[name] = owner
    # The integrated total of a PSP device in ngspice's noise2 plot exceeds the sum of its
    # sources, which do add up to onoise_total, so a device with sources is taken as their sum.
    power = {name: 0.0 for name in devices if name not in owners}
    for name, value in devices.items():
        if name in owners:
            power[owners[name]] += value ** 2
    plain = [name for name in power if name not in owners.values()]
    for name in plain:
        power[name] = devices[name] ** 2

    # The rppd devices list no sources, and their integrated totals run high like the PSP
    # totals, so they share what the sourced devices leave of onoise_total, in proportion to
    # their printed totals. A remainder outside zero to their printed sum is refused.
    total = values["onoise_total"] ** 2
    printed = sum(power[name] for name in plain)
    remainder = total - (sum(power.values()) - printed)
    if printed > 0 and -0.01 * total < remainder <= printed * 1.01:
        scale = max(remainder, 0.0) / printed
        for name in plain:
            power[name] *= scale
    if not np.isclose(sum(power.values()), total, rtol=0.01, atol=1e-40):
        raise MeasureError("the devices' noise does not add up to the total")
    return power


def group_noise(records, groups=NOISE_GROUPS):
    """Output noise power of each group from the three records, with the architecture's weights."""
    # hzd gives the differential Z current over sqrt 2, so Z1 weighs 2 R^2 in power and Z2 4 R^2
    weights = {"z": 6 * R_OHM ** 2, "x1": X1_WEIGHT ** 2, "x2": X2_WEIGHT ** 2}
    power = {group: 0.0 for group in groups}
    bench = 0.0
    for run in NOISE_RUNS:
        for device, value in device_noise(records[run]).items():
            group = noise_group(instance_path(device), groups)
            share = weights[run] * value
            if group is None:
                bench += share
            else:
                power[group] += share
    return power, bench


def noise_figures(folder):
    records = {run: read_raw_values(os.path.join(folder, f"noise_{run}.raw")) for run in NOISE_RUNS}
    power, bench = group_noise(records)
    for group, value in power.items():
        emit(f"noise_{group}_uv", np.sqrt(value) * 1e6)
    emit("noise_dcca_uv", np.sqrt(sum(power.values())) * 1e6)
    emit("noise_bench_uv", np.sqrt(bench) * 1e6)


# The deck calls prepare and then figures from its run folder. prepare reads the netlist that
# the run got and writes the circuit that the deck sources: the bench with the probed DCCA, whose
# control lines run the boost loops and then return to the bench's own circuit for its Z current.
# figures reads the boost loops from that same file.

def probed_loops(path):
    loops = boost_loops(flatten(logical_lines(path)))
    if not loops:
        raise MeasureError(f"{path} holds no boost loop")
    return loops


def write_lines(path, lines):
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def prepare(folder, deck):
    lines = logical_lines(deck)
    leaves = flatten(lines)
    ports = dut_ports(lines)
    path = os.path.join(folder, SCRIPT)
    netlist = ["* dcca bench with boost-loop probes, written by measure.block"]
    netlist += deck_netlist(deck) + probed_subcircuits(lines)

    # the loops are read back from the written netlist, as figures reads them
    write_lines(path, netlist + [".end"])
    control = [".control"] + boost_lines(probed_loops(path))
    control += ["remcirc", "op"] + z_current_lines(leaves, ports, AMMETERS) + [".endc", ".end"]
    write_lines(path, netlist + control)


def figures(folder, deck):
    lines = logical_lines(deck)
    leaves = flatten(lines)
    printed = read_printed(os.path.join(folder, Z_CURRENT_FILE))
    z_current_figures(leaves, dut_ports(lines), AMMETERS, printed)
    noise_figures(folder)
    boost_figures(folder, probed_loops(os.path.join(folder, SCRIPT)))


def main(argv):
    steps = {"prepare": prepare, "figures": figures}
    if len(argv) != 3 or argv[1] not in steps:
        print("usage: python3 -m measure.block {prepare,figures} DECK", file=sys.stderr)
        return 2
    try:
        steps[argv[1]](os.getcwd(), argv[2])
    except MeasureError as error:
        print(f"Error: measure.block: {error}")
        sys.stdout.flush()
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
