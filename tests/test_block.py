import re
from pathlib import Path

import numpy as np
import pytest

from measure import block
from measure.wrdata import MeasureError

ROOT = Path(__file__).resolve().parents[1]

CELLS = """\
.subckt half x z vdd vss
xsrc z g vdd vdd sg13_hv_pmos w=2u l=1u
+ as=1p ad=1p
xsink z g vss vss sg13_hv_nmos w=1u l=1u $ sizing note
xamp ga x vss vss sg13_hv_nmos w=1u l=1u
vboost_n ga g dc 0
iboost_n vss g dc 0
.ends half
.subckt dut xp xn zp zn vdd vss
xhp xp zp vdd vss half
xhn xn zn vdd vss half
xcas zp b zn vss sg13_hv_nmos w=1u l=1u
xcap zp vss cap_cmim w=5u l=5u
.ends dut
"""

DECK = """\
test bench
.include cells.spice
vzp zp 0 0
vzn zn 0 0
xdut xp xn zp zn vdd vss dut
.control
op
.endc
.end
"""


def write_deck(folder, cells=CELLS):
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(DECK)
    return str(folder / "run.sp")


def test_flatten_names_nets_as_ngspice(tmp_path):
    leaves = block.flatten(block.logical_lines(write_deck(tmp_path)))
    paths = {leaf.path: leaf for leaf in leaves}
    assert paths["xdut.xhp.xsrc"].nets == ["zp", "xdut.xhp.g", "vdd", "vdd"]
    assert paths["xdut.xhn.vboost_n"].kind == "v"
    assert block.source_name(paths["xdut.xhn.vboost_n"]) == "v.xdut.xhn.vboost_n"
    assert block.device_name(paths["xdut.xcas"]) == "n.xdut.xcas.nsg13_hv_nmos"


def test_z_terminals_take_the_sign_of_each_terminal(tmp_path):
    leaves = block.flatten(block.logical_lines(write_deck(tmp_path)))
    terms = dict(block.z_terminals(leaves, "zp"))
    # a pmos drain sources current into Z, an nmos drain sinks it, an nmos source sources it
    assert terms == {"n.xdut.xhp.xsrc.nsg13_hv_pmos": 1, "n.xdut.xhp.xsink.nsg13_hv_nmos": -1,
                     "n.xdut.xcas.nsg13_hv_nmos": -1}
    assert dict(block.z_terminals(leaves, "zn"))["n.xdut.xcas.nsg13_hv_nmos"] == 1


def printed_currents(leaves, source, sink, cascode, ammeter):
    values = {}
    for port, currents in (("zp", (source, sink, cascode)), ("zn", (source, sink, cascode))):
        for (device, _), value in zip(block.z_terminals(leaves, port), currents):
            values[f"@{device}[ids]"] = value
    values["i(vzp)"] = ammeter
    values["i(vzn)"] = ammeter
    return values


def test_z_current_sums_what_enters(tmp_path, capsys):
    lines = block.logical_lines(write_deck(tmp_path))
    leaves = block.flatten(lines)
    # zp: 30 uA in from the pmos, 20 uA out through the nmos, 9 uA out through the cascode
    printed = printed_currents(leaves, 30e-6, 20e-6, 9e-6, -1e-6)
    printed["@n.xdut.xhn.xsrc.nsg13_hv_pmos[ids]"] = 12e-6
    printed["@n.xdut.xhn.xsink.nsg13_hv_nmos[ids]"] = 21e-6
    printed["i(vzn)"] = 0.0
    block.z_current_figures(leaves, block.dut_ports(lines), block.AMMETERS, printed)
    out = capsys.readouterr().out
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}
    assert values["dc_into_zp_ua"] == pytest.approx(30)
    # on zn the cascode's source adds 9 uA to the 12 from the pmos
    assert values["dc_into_zn_ua"] == pytest.approx(21)
    assert values["dc_into_z_ua"] == pytest.approx(30)


def test_z_current_against_the_ammeter(tmp_path):
    lines = block.logical_lines(write_deck(tmp_path))
    leaves = block.flatten(lines)
    # a device that the reading missed leaves the sum 5 uA away from the ammeter
    printed = printed_currents(leaves, 30e-6, 20e-6, 9e-6, 4e-6)
    with pytest.raises(MeasureError):
        block.z_current_figures(leaves, block.dut_ports(lines), block.AMMETERS, printed)
    del printed["i(vzp)"]
    with pytest.raises(MeasureError):
        block.z_current_figures(leaves, block.dut_ports(lines), block.AMMETERS, printed)


def test_resistor_on_z_is_refused(tmp_path):
    cells = CELLS.replace("xcap zp vss cap_cmim w=5u l=5u", "xres zp vss vss rppd w=1u l=5u")
    leaves = block.flatten(block.logical_lines(write_deck(tmp_path, cells)))
    with pytest.raises(MeasureError):
        block.z_terminals(leaves, "zp")


BOOST_CELLS = """\
.subckt dcca_half x zown vdd vss
xsn on tn vss vss sg13_hv_nmos w=2u l=1u
xcn tn gn1 on vss sg13_hv_nmos w=12u l=0.5u
+ ng=2
xgn gn1 on vss vss sg13_hv_nmos w=4u l=2u
xcgn1 gn1 vss cap_cmim w=15u l=15u
xsnd dn tnd vss vss sg13_hv_nmos w=1u l=0.5u
xcnd tnd gn2 dn vss sg13_hv_nmos w=12u l=0.5u
xgnd gn2 dn vss vss sg13_hv_nmos w=4u l=2u
xsp op tp vdd vdd sg13_hv_pmos w=6u l=1u
xcp tp gp1 op vdd sg13_hv_pmos w=32u l=0.5u
xgp gp1 op vdd vdd sg13_hv_pmos w=12u l=2u $ sizing note
xspd dp tpd vdd vdd sg13_hv_pmos w=3u l=0.5u
xcpd tpd gp2 dp vdd sg13_hv_pmos w=32u l=0.5u
xgpd gp2 dp vdd vdd sg13_hv_pmos w=12u l=2u
xk1 zown tn x vss sg13_hv_nmos w=2u l=1u
.ends dcca_half
.subckt dcca xp xn zp zn vdd vss
xhp xp zp vdd vss dcca_half
xhn xn zn vdd vss dcca_half
.ends dcca
"""

BOOST_DECK = """\
test bench
.lib models.lib tt
.include cells.spice
vzp zp 0 0
vzn zn 0 0
xdut xp xn zp zn vdd vss
+ dcca
.control
op
.endc
.end
"""


def write_boost_deck(folder, cells=BOOST_CELLS):
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(BOOST_DECK)
    return str(folder / "run.sp")


def test_prepare_breaks_each_terminal_loop(tmp_path):
    deck = write_boost_deck(tmp_path)
    block.prepare(str(tmp_path), deck)
    path = tmp_path / block.SCRIPT
    script = path.read_text().splitlines()
    assert f".lib {tmp_path}/models.lib tt" in script
    assert f".include {tmp_path}/cells.spice" in script
    assert "xdut xp xn zp zn vdd vss dcca_boost" in script

    # the driven gate moves; the reference drain, its load and its capacitor stay on gn1
    assert "xcn tn boost_n_out on vss sg13_hv_nmos w=12u l=0.5u ng=2" in script
    assert "xgn gn1 on vss vss sg13_hv_nmos w=4u l=2u" in script
    assert "xcgn1 gn1 vss cap_cmim w=15u l=15u" in script
    assert "vboost_n_out gn1 boost_n_out dc 0" in script
    assert "iboost_n_out 0 boost_n_out dc 0" in script
    assert "xcpd tpd boost_p_dump dp vdd sg13_hv_pmos w=32u l=0.5u" in script

    loops = block.probed_loops(str(path))
    names = {f"{half}_{label}" for half in ("xhp", "xhn") for label in block.BOOST_TERMINALS}
    assert {item.name for item in loops} == names
    found = {item.name: item for item in loops}
    assert found["xhn_p_out"].gate == "xdut.xhn.boost_p_out"
    assert found["xhp_n_dump"].voltage == "v.xdut.xhp.vboost_n_dump"
    assert found["xhp_n_dump"].current == "i.xdut.xhp.iboost_n_dump"

    # the boost runs come first, then the bench's own circuit gives the Z current
    assert "wrdata boost_xhn_n_out_c8_full_v.txt v(xdut.xhn.boost_n_out)" in script
    assert "wrdata boost_xhp_p_dump_c63_i.txt i(v.xdut.xhp.vboost_p_dump)" in script
    last = max(k for k, line in enumerate(script) if line.startswith("wrdata"))
    assert script[last + 1:].index("remcirc") < script[last + 1:].index("op")
    assert "print @n.xdut.xhp.xk1.nsg13_hv_nmos[ids] > z_current.txt" in script[last:]

    # code 32 sets bit 5 alone
    at = script.index("wrdata boost_xhp_n_out_c32_v.txt v(xdut.xhp.boost_n_out)")
    codes = [line for line in script[:at] if line.startswith("alter vb")][-12:]
    assert "alter vb5 dc = $vv" in codes and "alter vbn5 dc = 0" in codes
    assert "alter vb4 dc = 0" in codes and "alter vbn0 dc = $vv" in codes

    # the bench's netlist is read as it was
    assert (tmp_path / "cells.spice").read_text() == BOOST_CELLS
    leaves = block.flatten(block.logical_lines(deck))
    assert not [leaf for leaf in leaves if leaf.kind in "vi"]


@pytest.mark.parametrize("old, new", [
    ("xcnd tnd gn2 dn vss sg13_hv_nmos w=12u l=0.5u\n", ""),
    ("xgp gp1 op vdd vdd", "xgq gp1 op vdd vdd"),
    ("xcp tp gp1 op vdd", "xcp tp gp3 op vdd"),
    ("xgpd gp2 dp vdd vdd", "xgpd gp2 tpd vdd vdd"),
    ("xcgn1 gn1 vss cap_cmim", "xcn2 boost_n_out vss cap_cmim"),
    ("xhp xp zp vdd vss dcca_half\nxhn xn zn vdd vss dcca_half\n", ""),
])
def test_boost_probe_insertion_fails_on_a_changed_netlist(tmp_path, old, new):
    assert old in BOOST_CELLS
    deck = write_boost_deck(tmp_path, BOOST_CELLS.replace(old, new))
    with pytest.raises(MeasureError):
        block.prepare(str(tmp_path), deck)
    assert not (tmp_path / block.SCRIPT).exists()


def test_the_dcca_carries_four_boost_loops_in_each_half():
    lines = block.logical_lines(str(ROOT / "circuits" / "dcca.sp"), title=False)
    ports = block.subcircuits(lines)["dcca"][0]
    product = block.flatten(lines + [" ".join(["xdut"] + ports + ["dcca"])])
    assert not [leaf for leaf in product if leaf.kind in "vi"]

    probed = lines + block.probed_subcircuits(lines) + [" ".join(["xdut"] + ports + ["dcca_boost"])]
    loops = block.boost_loops(block.flatten(probed))
    assert len(loops) == 8
    found = {item.name: item for item in loops}
    assert found["xhp_n_out"].gate == "xdut.xhp.boost_n_out"
    leaves = {leaf.path: leaf for leaf in block.flatten(probed)}
    assert leaves["xdut.xhp.vboost_n_out"].nets == ["xdut.xhp.gn1", "xdut.xhp.boost_n_out"]
    assert leaves["xdut.xhn.xcp"].nets[1] == "xdut.xhn.boost_p_out"
    assert leaves["xdut.xhn.xcgp1"].nets[0] == "xdut.xhn.gp1"


def test_unpaired_boost_probe_fails(tmp_path):
    cells = CELLS.replace("iboost_n vss g dc 0", "iboost_m vss g dc 0")
    leaves = block.flatten(block.logical_lines(write_deck(tmp_path, cells)))
    with pytest.raises(MeasureError):
        block.boost_loops(leaves)


def test_netlist_without_probes_fails(tmp_path):
    cells = CELLS.replace("vboost_n ga g dc 0\niboost_n vss g dc 0\n", "")
    deck = write_deck(tmp_path, cells)
    assert block.boost_loops(block.flatten(block.logical_lines(deck))) == []
    with pytest.raises(MeasureError):
        block.probed_loops(deck)


def write_ac(path, frequency, value):
    np.savetxt(path, np.column_stack([frequency, value.real, value.imag]))


def two_pole_loop(frequency, gain=100, first=1e6, second=1e9):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def write_boost(folder, name, loop_gain):
    """Double injection records of a loop whose gate draws no current: the current probe
    gives -1, and the forward node -1/(1+T)."""
    frequency = np.logspace(6, 10, 41)
    for setting, _, _ in block.boost_settings():
        stem = folder / f"boost_{name}_{setting}"
        gain = loop_gain(frequency)
        write_ac(str(stem) + "_v.txt", frequency, -1 / (1 + gain))
        write_ac(str(stem) + "_i.txt", frequency, -np.ones_like(frequency, dtype=complex))
    return frequency


def test_boost_margin_and_lag(tmp_path, capsys):
    write_boost(tmp_path, "xhp_n", two_pole_loop)
    item = block.BoostLoop("xhp_n", "v.xdut.xhp.vboost_n", "i.xdut.xhp.iboost_n", "xdut.xhp.g")
    block.boost_figures(str(tmp_path), [item])
    out = capsys.readouterr().out
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}
    # unity near 100 MHz, so the second pole at 1 GHz takes about 5.7 deg
    assert values["boost_xhp_n_c8_pm_deg"] == pytest.approx(84.9, abs=0.3)
    t = two_pole_loop(np.array([10e6]))[0]
    lag = -np.angle(t / (1 + t)) / (2 * np.pi * 10e6) * 1e9
    assert lag == pytest.approx(1.57, abs=0.05)
    assert values["boost_xhp_n_c63_lag_ns"] == pytest.approx(lag, rel=0.02)
    assert values["boost_xhp_n_full_lag_ns"] == pytest.approx(lag, rel=0.02)
    assert values["boost_pm_min_deg"] == pytest.approx(84.9, abs=0.3)


def test_boost_record_missing_fails(tmp_path):
    write_boost(tmp_path, "xhp_n", two_pole_loop)
    (tmp_path / "boost_xhp_n_c8_full_i.txt").unlink()
    item = block.BoostLoop("xhp_n", "v.xdut.xhp.vboost_n", "i.xdut.xhp.iboost_n", "xdut.xhp.g")
    with pytest.raises(MeasureError):
        block.boost_figures(str(tmp_path), [item])


GROUPS = {"amp": ["xh?.xamp"], "z": ["xh?.xsrc", "xh?.xsink", "xcas"]}


def noise_record(values):
    total = np.sqrt(sum(value ** 2 for name, value in values.items()))
    record = {"onoise_total": total}
    record.update({f"onoise_total_{name}": value for name, value in values.items()})
    return record


def test_group_noise_weights(capsys):
    z = noise_record({"n.xdut.xhp.xsrc.nsg13_hv_pmos": 1e-12, "n.xcmc.nsg13_hv_nmos": 1e-13})
    x1 = noise_record({"n.xdut.xhp.xamp.nsg13_hv_nmos": 10e-6})
    x2 = noise_record({"n.xdut.xhp.xamp.nsg13_hv_nmos": 20e-6})
    power, bench = block.group_noise({"z": z, "x1": x1, "x2": x2}, GROUPS)
    # 1 pA rms of Z1 and Z2 current: 8 kOhm times sqrt 2, then sqrt 2 more for Z2
    assert np.sqrt(power["z"]) * 1e6 == pytest.approx(8e3 * 1e-12 * np.sqrt(6) * 1e6)
    assert np.sqrt(power["amp"]) == pytest.approx(np.hypot(3.36 * 10e-6, 1.41 * 20e-6))
    assert np.sqrt(bench) == pytest.approx(8e3 * 1e-13 * np.sqrt(6))


def test_device_sources_replace_its_total():
    record = {"onoise_total": 5e-9, "onoise_total_n.xdut.xa.nsg13_hv_nmos": 9e-9,
              "onoise_total_n.xdut.xa.nsg13_hv_nmos_flicker": 3e-9,
              "onoise_total_n.xdut.xa.nsg13_hv_nmos_idid": 4e-9}
    power = block.device_noise(record)
    assert power == {"n.xdut.xa.nsg13_hv_nmos": pytest.approx(25e-18)}
    record["onoise_total"] = 9e-9
    with pytest.raises(MeasureError):
        block.device_noise(record)


def test_plain_devices_share_the_remainder():
    # sources give 25e-18; the two resistors print 36e-18 and 12e-18 where 24e-18 is left
    record = {"onoise_total": 7e-9, "onoise_total_n.xdut.xa.nsg13_hv_nmos": 9e-9,
              "onoise_total_n.xdut.xa.nsg13_hv_nmos_flicker": 3e-9,
              "onoise_total_n.xdut.xa.nsg13_hv_nmos_idid": 4e-9,
              "onoise_total_n.xdut.xr1.nr1": 6e-9, "onoise_total_n.xdut.xr2.nr1": np.sqrt(12) * 1e-9}
    power = block.device_noise(record)
    assert power["n.xdut.xr1.nr1"] == pytest.approx(18e-18)
    assert power["n.xdut.xr2.nr1"] == pytest.approx(6e-18)
    # a remainder above what the resistors print is refused
    record["onoise_total"] = 9e-9
    with pytest.raises(MeasureError):
        block.device_noise(record)


@pytest.mark.parametrize("device", ["n.xdut.xhp.xother.nsg13_hv_nmos", "n.xdut.xcas.nsg13_hv_nmos"])
def test_device_in_no_group_or_two_fails(device):
    groups = dict(GROUPS, extra=["xcas"])
    z = noise_record({device: 1e-12})
    with pytest.raises(MeasureError):
        block.group_noise({"z": z, "x1": z, "x2": z}, groups)


def test_raw_reader(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text("Title: t\nPlotname: Integrated Noise\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
                    "Variables:\n\t0\tv(onoise_total)\tvoltage\n\t1\ti(onoise_total_r1)\tcurrent\n"
                    "Values:\n 0\t2.0e-06\n\t1.5e-06\n")
    assert block.read_raw_values(str(path)) == {"onoise_total": 2e-6, "onoise_total_r1": 1.5e-6}
    path.write_text("Title: t\nNo. Variables: 2\n")
    with pytest.raises(MeasureError):
        block.read_raw_values(str(path))


def test_every_device_of_the_dcca_has_one_group():
    lines = block.logical_lines(str(ROOT / "circuits" / "dcca.sp"), title=False)
    ports = block.subcircuits(lines)["dcca"][0]
    lines.append(" ".join(["xdut"] + ports + ["dcca"]))
    leaves = [leaf for leaf in block.flatten(lines) if leaf.kind == "x"]
    assert len(leaves) > 200
    for leaf in leaves:
        assert block.noise_group(leaf.path) is not None


def test_benches_draw_cf_as_the_filter():
    side = re.search(r"\.param cf_side=(\S+)", (ROOT / "circuits" / "spelf.sp").read_text()).group(1)
    for bench in ("dcca.sp", "buffer.sp"):
        text = (ROOT / "benches" / bench).read_text()
        assert re.search(r"cf_side=(\S+)", text).group(1) == side
