import pytest

from measure.wrdata import MeasureError
from model import walk

CASES = "tests/cases"
CORE = 1.2
VG = 3.3


def shifter(prefix, state):
    """Nodes of one level shifter and its outputs in a state, with a value unique to its name."""
    nodes = {f"{prefix}.latch": VG * state, f"{prefix}.latchn": VG * (1 - state), f"{prefix}.rest_mid": 0.1 + state}
    return nodes


def solution_at(step):
    solution = {"vdd": VG, "outp": 1.65, "range": CORE * step.slow, "rangen": CORE * (1 - step.slow)}
    for bit in range(6):
        state = step.bit(bit)
        solution.update(shifter(f"xdut.xls{bit}", state))
        solution[f"xdut.b{bit}"] = VG * state
        solution[f"xdut.bn{bit}"] = VG * (1 - state)
        solution[f"c{bit}"] = CORE * state
        solution[f"cn{bit}"] = CORE * (1 - state)
    solution.update(shifter("xdut.xlsr", int(step.slow)))
    solution["xdut.slow"] = VG * step.slow
    solution["xdut.slown"] = VG * (1 - step.slow)
    return solution


# solution files

def test_solution_keeps_node_voltages_only():
    solution = walk.read_solution(f"{CASES}/walk_solution_ok.txt")
    assert solution == {"vdd": 3.3, "xdut.b0": 3.3, "xdut.xls0.latch": 3.29, "outp": 1.65}


@pytest.mark.parametrize("name", ["walk_solution_garbled.txt", "walk_solution_short.txt", "walk_no_such.txt",
                                  "ac_ok.txt"])
def test_bad_solution_fails(name):
    with pytest.raises(MeasureError):
        walk.read_solution(f"{CASES}/{name}")


def test_nodesets_refuse_a_node_the_deck_lacks():
    guess = {"vdd": 3.3, "outp": 1.65, "xdut.gone": 0.5}
    with pytest.raises(MeasureError, match="deck lacks"):
        walk.nodeset_lines(guess, ["outp", "vdd"])


def test_nodesets_refuse_a_missing_node():
    with pytest.raises(MeasureError, match="lacks 1 nodes"):
        walk.nodeset_lines({"vdd": 3.3}, ["outp", "vdd"])


def test_nodeset_cards():
    assert walk.nodeset_lines({"vdd": 3.3, "outp": 1.65}, ["outp", "vdd"]) == [
        ".nodeset v(outp)=1.65", ".nodeset v(vdd)=3.3"]


# starting a code from another

@pytest.mark.parametrize("before, after", [(8, 16), (15, 16), (8, 9), (31, 32), (48, 63)])
def test_retarget_matches_the_new_code(before, after):
    start, step = walk.Step(before, True), walk.Step(after, True)
    guess = walk.retarget(solution_at(start), start, step, CORE)
    assert guess == pytest.approx(solution_at(step))


@pytest.mark.parametrize("slow", [True, False])
def test_retarget_changes_range(slow):
    start, step = walk.Step(8, slow), walk.Step(8, not slow)
    guess = walk.retarget(solution_at(start), start, step, CORE)
    assert guess == pytest.approx(solution_at(step))


def test_retarget_leaves_the_previous_solution():
    start = walk.Step(8, True)
    solution = solution_at(start)
    walk.retarget(solution, start, walk.Step(16, True), CORE)
    assert solution == solution_at(start)


def test_retarget_needs_a_donor():
    start = walk.Step(63, True)
    solution = solution_at(start)
    with pytest.raises(MeasureError, match="no shifter"):
        walk.retarget(solution, start, walk.Step(63, False), CORE)


def test_retarget_refuses_unlike_shifters():
    start = walk.Step(8, True)
    solution = solution_at(start)
    del solution["xdut.xls0.rest_mid"]
    with pytest.raises(MeasureError, match="differ"):
        walk.retarget(solution, start, walk.Step(9, True), CORE)


def test_fast_range_starts_from_slow_of_the_same_code():
    done = [walk.Step(code, True) for code in (8, 9, 63)]
    assert walk.predecessor(done, walk.Step(8, False)) is done[0]
    assert walk.predecessor(done, walk.Step(15, True)) is done[-1]


def test_code_with_no_lender_starts_from_the_last_step():
    done = [walk.Step(code, True) for code in (8, 63)] + [walk.Step(8, False)]
    start = walk.predecessor(done, walk.Step(63, False))
    assert start is done[-1]
    walk.retarget(solution_at(start), start, walk.Step(63, False), CORE)


def test_step_names_and_bits():
    step = walk.Step(37, False)
    assert step.name == "fast_37"
    assert [step.bit(bit) for bit in range(6)] == [1, 0, 1, 0, 0, 1]
    with pytest.raises(MeasureError):
        walk.Step(64, True)


def test_body_is_the_control_section(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* title\n.include x\n\n.control\nac dec 1 1 2\n.endc\n.end\n")
    assert walk.read_body(str(deck)) == ["ac dec 1 1 2"]
    deck.write_text("* title\n.end\n")
    with pytest.raises(MeasureError):
        walk.read_body(str(deck))


MISMATCH_HEADER = """* tt sample 1
.lib /kit/models/cornerMOShv.lib mos_tt_mismatch
.lib /kit/models/cornerRES.lib res_typ_mismatch
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 reltol=1e-4
.param vdd=3.3
"""


def test_nominal_header_drops_only_the_mismatch():
    nominal = walk.nominal_header(MISMATCH_HEADER)
    assert "_mismatch" not in nominal
    assert ".lib /kit/models/cornerMOShv.lib mos_tt\n" in nominal
    assert ".lib /kit/models/cornerRES.lib res_typ\n" in nominal
    assert nominal.replace("mos_tt\n", "mos_tt_mismatch\n").replace("res_typ\n", "res_typ_mismatch\n") == \
        MISMATCH_HEADER


def test_nominal_header_of_a_nominal_run_is_none():
    assert walk.nominal_header(MISMATCH_HEADER.replace("_mismatch", "")) is None


def test_an_unmeasured_step_runs_no_body(monkeypatch):
    """The walk passes a step that is not measured only its operating point."""
    calls = []

    class Setting:
        vdd_core = CORE
        header = "header.spice"

    def solve(self, name, step, nodesets, control, outputs, setting=None):
        calls.append((name, list(control), list(outputs)))
        return solution_at(step), 12, False

    monkeypatch.setattr(walk.Walk, "solve", solve)
    monkeypatch.setattr(walk.Walk, "nominal", lambda self, step: None)
    steps = [walk.Step(32, False, measured=False), walk.Step(63, False)]
    runner = walk.Walk(Setting(), ["noise v(outp,outn) vsp dec 50 10k 4meg"])
    runner.run(steps, lambda step: ["noise_total.txt"])
    assert [name for name, _, _ in calls] == ["seed_fast_32", "walk_fast_32", "walk_fast_63"]
    assert calls[1][1:] == ([], [])
    assert calls[2][1][-1] == "noise v(outp,outn) vsp dec 50 10k 4meg" and calls[2][2] == ["noise_total.txt"]
