"""Tests of measure/merged_view.py on printed text and small decks, with no simulation."""
import pytest

from measure import merged_view
from measure.wrdata import MeasureError


def test_gains_are_read_at_each_code():
    text = "noise\ngain_c8 = 1.257e-01\ngain_c63 = 9.9006e-01\n"
    assert merged_view.gains(text, "run") == {8: pytest.approx(0.1257), 63: pytest.approx(0.99006)}


@pytest.mark.parametrize("text, message", [
    ("gain_c8 = 0.1\n", "no gain printed at code 63"),
    ("gain_c8 = 0.1\ngain_c63 = nan-ish\n", "not a number"),
    ("gain_c8 = 0.1\ngain_c63 = -1\n", "not positive"),
])
def test_a_missing_or_bad_gain_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        merged_view.gains(text, "run")


def test_circuit_lines_stop_at_the_control_section(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nvdd vdd 0 3\nxdut a b dcca\n.control\nop\n.endc\n.end\n")
    assert merged_view.circuit_lines(str(deck)) == ["vdd vdd 0 3", "xdut a b dcca"]
    deck.write_text("title\nvdd vdd 0 3\n.control\n.endc\n")
    with pytest.raises(MeasureError, match="no xdut"):
        merged_view.circuit_lines(str(deck))


def test_the_gain_bench_has_the_sources_that_the_control_lines_read():
    body = "\n".join(merged_view.circuit_lines("benches/dcca_gain.sp")).lower()
    for source in ("vzp", "vzn", "vxp", "vxn", "vb0", "vbn5"):
        assert f"\n{source} " in "\n" + body


def test_an_extraction_without_the_cell_fails(tmp_path, monkeypatch):
    fingers = tmp_path / "other.spice"
    fingers.write_text(".subckt other a\n.ends other\n")
    assert merged_view.subcircuit_names(str(fingers)) == ["other"]
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    for name in ("SIGNOFF_VDD", "SIGNOFF_VDD_CORE", "SIGNOFF_TEMP"):
        monkeypatch.setenv(name, "1")
    assert merged_view.main(["merged_view", str(fingers)]) == 1
