import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "tb"))
import logic  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def tree_copy(tmp_path, old=None, new=None):
    """The RTL and bench copied under tmp_path, with one edit to the RTL."""
    for path in logic.SOURCES:
        os.makedirs(tmp_path / os.path.dirname(path), exist_ok=True)
        shutil.copy(os.path.join(ROOT, path), tmp_path / path)
    if old is not None:
        rtl = tmp_path / "rtl" / "spelf_ctrl.sv"
        text = rtl.read_text()
        assert old in text
        rtl.write_text(text.replace(old, new))
    return str(tmp_path)


# parsing

def test_clean_output():
    assert logic.parse(case("logic_ok.txt")) == {"checks": 1636, "failures": 0, "reset_unknowns": 0}


def test_failing_output_keeps_each_count_apart():
    counts = logic.parse(case("logic_failing.txt"))
    assert (counts["failures"], counts["reset_unknowns"]) == (3, 12)


@pytest.mark.parametrize("name, message", [
    ("logic_missing.txt", "no reset_unknowns"),
    ("logic_garbled.txt", "garbled"),
    ("logic_repeated.txt", "more than once"),
])
def test_bad_output_fails(name, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.parse(case(name))


@pytest.mark.parametrize("line", ["failures = -1", "failures = 2.0", "failures: 0", "failures = 0 0",
                                  "failures ="])
def test_garbled_count_fails(line):
    text = case("logic_ok.txt").replace("failures = 0", line)
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.parse(text)


def test_no_checks_fails():
    with pytest.raises(logic.LogicError, match="no checks"):
        logic.parse(case("logic_ok.txt").replace("checks = 1636", "checks = 0"))


def test_empty_output_fails():
    with pytest.raises(logic.LogicError, match="no checks, failures, reset_unknowns"):
        logic.parse("")


# the bench on the RTL

def test_bench_passes_on_the_rtl(tmp_path):
    counts = logic.parse(logic.simulate(str(tmp_path / "build")))
    assert counts["failures"] == 0
    assert counts["reset_unknowns"] == 0
    assert counts["checks"] > 1000


def test_bench_catches_code_7_through_the_clamp(tmp_path):
    root = tree_copy(tmp_path, "(code_in < CODE_MIN)", "(code_in < 6'd7)")
    counts = logic.parse(logic.simulate(str(tmp_path / "build"), root))
    assert counts["failures"] > 0
    assert counts["reset_unknowns"] == 0


def test_bench_counts_an_output_left_out_of_reset(tmp_path):
    root = tree_copy(tmp_path, "code_n <= ~CODE_MIN;", "")
    counts = logic.parse(logic.simulate(str(tmp_path / "build"), root))
    assert counts["reset_unknowns"] > 0
    assert counts["failures"] > 0


def test_compile_error_fails(tmp_path):
    root = tree_copy(tmp_path, "endmodule", "")
    with pytest.raises(logic.LogicError, match="iverilog exited"):
        logic.simulate(str(tmp_path / "build"), root)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.LogicError, match="iverilog is not installed"):
        logic.simulate(str(tmp_path / "build"))


def test_bench_that_never_ends_times_out(tmp_path, monkeypatch):
    root = tree_copy(tmp_path)
    bench = tmp_path / "tb" / "spelf_ctrl_tb.sv"
    bench.write_text(bench.read_text().replace("$finish;", "forever #10;"))
    monkeypatch.setattr(logic, "TIMEOUT_S", 1)
    with pytest.raises(logic.LogicError, match="vvp did not finish"):
        logic.simulate(str(tmp_path / "build"), root)


def test_main_prints_the_two_figures(tmp_path, capsys):
    assert logic.main(["logic.py", str(tmp_path / "build")]) == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 0", "reset_unknowns = 0"]
