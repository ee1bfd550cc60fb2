import os

from measure.wrdata import MeasureError, read_ac, read_vectors
from model import buffer, dcca, noise, passives, simulate
from model.passives import instance

DCCA_CODES = (8, 9, 10, 15, 16, 31, 32, 48, 63)
Z_CODES = (8, 63)
SWEEP = "ac dec 20 1e4 1e8"
NOISE_CODE = 63
NOISE_SWEEP = "dec 20 1e4 4e6"


# bias of a DCCA alone, and the DCCA with each error amplifier wired straight to its follower
DCCA_BIAS = ["vgref vg 0 {vdd}",
             "ibias bias 0 10u",
             "icmc vdd cmc 10u",
             "xcmc cmc cmc 0 0 sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u"]
DCCA_INSTANCE = ("xdut xp xn zp zn ap an ap an cmc b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vcm vg "
                 "vdd 0 bias dcca")


def supplies():
    return ["vdd vdd 0 {vdd}", "vcm vcm 0 {vdd/2}"]


def passive_run(setting, drawn):
    """Each rppd as drawn, driven at one end about VCM with the other end held; Cf likewise."""
    lines = simulate.deck_head(setting, "passives for the model") + supplies()
    vectors = []
    for key, geometry in drawn.resistors.items():
        lines += [f"v{key}_a {key}_a vcm dc 0 ac 1",
                  instance(f"x{key}", [f"{key}_a", f"{key}_b", "0"], "rppd", geometry),
                  f"v{key}_b {key}_b vcm dc 0"]
        vectors += [f"i(v{key}_a)", f"i(v{key}_b)"]
    lines += ["vcf_a cf_a vcm dc 0 ac 1",
              instance("xcf", ["cf_a", "cf_b"], "cap_cmim", drawn.cf),
              "vcf_b cf_b vcm dc 0"]
    vectors.append("i(vcf_b)")
    lines += [".control", "ac dec 1 1e3 1e7", f"wrdata passives.txt {' '.join(vectors)}", ".endc"]
    simulate.run(setting, "passives", lines, ["passives.txt"])
    return read_passives(setting.folder, list(drawn.resistors))


def read_passives(folder, keys):
    frequency, currents = read_ac(os.path.join(folder, "passives.txt"), vectors=2 * len(keys) + 1)
    resistors = {}
    for k, key in enumerate(keys):
        # the drive's current leaves through its source, so its sign is turned
        resistors[key] = passives.fit_resistor(frequency, -currents[2 * k], currents[2 * k + 1])
    cf = passives.fit_capacitor(frequency, currents[-1])
    return resistors, cf


def capbank_run(setting):
    """Both ranges, each bank driven by a current about VCM; slow takes the gate rail at VDD."""
    lines = simulate.deck_head(setting, "capbank for the model") + supplies()
    for name, gate in (("fast", "0"), ("slow", "{vdd}")):
        lines += [f"xbank_{name} top_{name} gate_{name} 0 capbank",
                  f"vgate_{name} gate_{name} 0 {gate}",
                  f"rbias_{name} top_{name} vcm 1g",
                  f"itest_{name} 0 top_{name} dc 0 ac 1"]
    lines += [".control", SWEEP, "wrdata capbank.txt v(top_fast) v(top_slow)", ".endc"]
    simulate.run(setting, "capbank", lines, ["capbank.txt"])
    return read_capbank(setting.folder)


def read_capbank(folder):
    frequency, (fast, slow) = read_ac(os.path.join(folder, "capbank.txt"), vectors=2)
    return passives.fit_capbank(frequency, 1 / fast - 1e-9, 1 / slow - 1e-9)


def x1_load(drawn, side, node):
    """The X1 load of one side: Rin and the source, R and Cf, Rq, wiring; far ends on VCM."""
    return [instance(f"xrin_{side}", [node, f"src_{side}", "0"], "rppd", drawn.resistors["rin"]),
            f"rsrc_{side} src_{side} vcm {drawn.source:.6g}",
            instance(f"xr_{side}", [node, "vcm", "0"], "rppd", drawn.resistors["r"]),
            instance(f"xrq_{side}", [node, "vcm", "0"], "rppd", drawn.resistors["rq"]),
            instance(f"xcf_{side}", [node, "vcm"], "cap_cmim", drawn.cf),
            f"cwire_{side} {node} 0 {drawn.wire_x1:.6g}"]


def dcca_run(setting, drawn, codes=DCCA_CODES, z_codes=Z_CODES):
    """The DCCA with the X1 load: pin current to Z current and pin voltage at each code, Z
    admittance at two codes. Z is held at VCM through ammeters, as the capbank holds it in AC."""
    lines = simulate.deck_head(setting, "dcca for the model") + supplies() + DCCA_BIAS
    for side, sign in (("p", 1), ("n", -1)):
        lines += x1_load(drawn, side, f"load_{side}")
        lines += [f"i{side} 0 load_{side} dc 0 ac {sign}",
                  f"vx{side} load_{side} x{side} dc 0",
                  f"vz{side} vcm z{side} dc 0 ac 0 {0 if sign > 0 else 180}"]
    for bit in range(6):
        lines += [f"vb{bit} b{bit} 0 0", f"vbn{bit} bn{bit} 0 0"]
    lines.append(DCCA_INSTANCE)

    vdd = setting.vdd
    lines += [".control", "save xp xn zp zn i(vxp) i(vxn) i(vzp) i(vzn)"]
    outputs = []
    for code in codes:
        output = f"dcca_c{code}.txt"
        outputs.append(output)
        lines += simulate.code_lines(code, vdd)
        lines += [SWEEP,
                  "let ix = (i(vxp) - i(vxn))/2",
                  "let iz = (i(vzp) - i(vzn))/2",
                  "let vx = (v(xp) - v(xn))/2",
                  f"wrdata {output} ix iz vx",
                  "destroy all"]
    lines += ["alter ip acmag = 0", "alter in acmag = 0", "alter vzp acmag = 1", "alter vzn acmag = 1"]
    for code in z_codes:
        output = f"dcca_z_c{code}.txt"
        outputs.append(output)
        lines += simulate.code_lines(code, vdd)
        lines += [SWEEP,
                  "let iz = (i(vzp) - i(vzn))/2",
                  "let vz = (v(zp) - v(zn))/2",
                  f"wrdata {output} iz vz",
                  "destroy all"]
    lines.append(".endc")
    simulate.run(setting, "dcca", lines, outputs)
    return read_dcca(setting.folder, codes, z_codes)


def read_dcca(folder, codes=DCCA_CODES, z_codes=Z_CODES):
    transfers = {}
    for code in codes:
        frequency, (ix, iz, vx) = read_ac(os.path.join(folder, f"dcca_c{code}.txt"), vectors=3)
        transfers[code] = (frequency, ix, iz, vx)
    outputs = {}
    for code in z_codes:
        frequency, (iz, vz) = read_ac(os.path.join(folder, f"dcca_z_c{code}.txt"), vectors=2)
        outputs[code] = (frequency, iz, vz)
    return dcca.fit(transfers, outputs)


def buffer_loads(drawn, stage, side, node):
    if stage == "out":
        return [instance(f"xr_{stage}{side}", [node, "vcm", "0"], "rppd", drawn.resistors["r"]),
                instance(f"xcf_{stage}{side}", ["vcm", node], "cap_cmim", drawn.cf),
                f"cload_{stage}{side} {node} 0 {drawn.load + drawn.wire_out:.6g}"]
    return [instance(f"xr2_{stage}{side}", [node, "vcm", "0"], "rppd", drawn.resistors["r2"]),
            instance(f"xrq_{stage}{side}", [node, "vcm", "0"], "rppd", drawn.resistors["rq"]),
            f"cload_{stage}{side} {node} 0 {drawn.wire_bp:.6g}"]


def buffer_run(setting, drawn):
    """Both buffer pairs in unity gain with their loads and a CMFB each, driven about VCM.

    The far ends of R, R2, Rq and Cf sit on VCM, as the X nodes hold them in the filter."""
    lines = simulate.deck_head(setting, "buffers for the model") + supplies()
    vectors = []
    for stage in ("bp", "out"):
        for side, phase in (("p", 0), ("n", 180)):
            node = f"{stage}_{side}"
            lines += [f"vin_{node} in_{node} vcm dc 0 ac 0.5 {phase}",
                      f"x{node} in_{node} {node} {node} vdd 0 bias_{node} buffer",
                      f"ibias_{node} bias_{node} 0 10u"]
            lines += buffer_loads(drawn, stage, side, node)
        lines += [f"xcmfb_{stage} {stage}_p {stage}_n vcm cmc_{stage} vdd 0 biascm_{stage} cmfb",
                  f"ibiascm_{stage} biascm_{stage} 0 10u"]
        vectors += [f"v(in_{stage}_p)", f"v({stage}_p)", f"i(vin_{stage}_p)"]
    lines += [".control", SWEEP, f"wrdata buffers.txt {' '.join(vectors)}", ".endc"]
    simulate.run(setting, "buffers", lines, ["buffers.txt"])
    return read_buffers(setting.folder)


def read_buffers(folder):
    frequency, values = read_ac(os.path.join(folder, "buffers.txt"), vectors=6)
    parts = {}
    for k, stage in enumerate(("bp", "out")):
        vin, vout, source = values[3 * k:3 * k + 3]
        # the source's current flows into the buffer's input with its sign turned
        parts[stage] = buffer.fit(frequency, vin, vout, -source)
    return parts


def noise_run(setting, drawn):
    """Block noise as densities of the differential half: the DCCA's X voltage and Z current
    with X open at code 63, and a buffer pair's output in unity gain into its output load.

    With X open the pin carries no current, so X noise reaches Z only through the filter's
    loads, which the model adds."""
    lines = simulate.deck_head(setting, "block noise for the model") + supplies() + DCCA_BIAS
    lines += ["rxp xp vcm 1g",
              "rxn xn vcm 1g",
              "vzp vcm zp dc 0",
              "vzn vcm zn dc 0",
              "ex nx 0 xp xn 0.5",
              "vref ref 0 dc 0 ac 1",
              "rref ref 0 1k",
              "hz nz 0 poly(2) vzp vzn 0 0.5 -0.5"]
    lines += simulate.code_sources(NOISE_CODE, setting.vdd)
    lines.append(DCCA_INSTANCE)
    for side in ("p", "n"):
        lines += [f"vin_{side} in_{side} vcm dc 0",
                  f"xbuffer_{side} in_{side} out_{side} out_{side} vdd 0 bias_{side} buffer",
                  f"ibias_{side} bias_{side} 0 10u",
                  f"cload_{side} out_{side} 0 {drawn.load + drawn.wire_out:.6g}"]
    lines.append("eb nb 0 out_p out_n 0.5")

    # every node is kept, since with a save list .noise writes nothing
    lines.append(".control")
    outputs = []
    for name, node in (("x", "nx"), ("z", "nz"), ("buffer", "nb")):
        output = f"noise_{name}.txt"
        outputs.append(output)
        lines += [f"noise v({node}) vref {NOISE_SWEEP}",
                  "setplot previous",
                  f"wrdata {output} onoise_spectrum",
                  "destroy all"]
    lines.append(".endc")
    simulate.run(setting, "noise", lines, outputs)
    return read_noise(setting.folder)


def read_noise(folder):
    spectra = {}
    for name in ("x", "z", "buffer"):
        frequency, (values,) = read_vectors(os.path.join(folder, f"noise_{name}.txt"), 1, 2)
        spectra[name] = (frequency, values[:, 0] ** 2)
    frequency = spectra["x"][0]
    for name, (other, _) in spectra.items():
        if len(other) != len(frequency) or not (other == frequency).all():
            raise MeasureError(f"noise sweep of {name} differs")
    return noise.Densities(frequency, spectra["x"][1], spectra["z"][1], spectra["buffer"][1])
