import copy
import math
import os
import re
import sys

from measure import post
from measure.wrdata import MeasureError, emit, read_text
from model import simulate

# The whole filter's operating point takes about 2000 gmin iterations from ngspice's junction
# guesses. Each setting here starts from the previous setting's solution by .nodeset on every
# node, with the code lines and the level shifters set to the new state, and direct Newton then
# converges in a few iterations. A setting whose Newton fails falls back to gmin stepping, which
# costs time and leaves the answer as it is.
FALLBACK_SIGNS = ("Starting dynamic gmin stepping", "Starting gmin stepping", "Starting source stepping")
ITERATIONS = re.compile(r"^Total iterations = (\d+)\s*$", re.MULTILINE)
CODE_BITS = 6
SHIFTER = "xdut.xls{bit}"
RANGE_SHIFTER = "xdut.xlsr"
# the shifters' outputs, true and complement, for a code bit and for the range
CODE_OUTPUTS = ("xdut.b{bit}", "xdut.bn{bit}")
RANGE_OUTPUTS = ("xdut.slow", "xdut.slown")
CODE_LINES = ("c{bit}", "cn{bit}")
RANGE_LINES = ("range", "rangen")
# a mismatch sample's header loads the kit's _mismatch model sections
MISMATCH_SECTION = re.compile(r"^(\.lib\s+\S+\s+\S+?)_mismatch[ \t]*$", re.MULTILINE | re.IGNORECASE)


class Step:
    """One setting of the walk: a code and a range."""

    def __init__(self, code, slow, measured=True):
        if not 0 <= code < 2 ** CODE_BITS:
            raise MeasureError(f"code {code} out of range")
        self.code = code
        self.slow = bool(slow)
        # a step that is not measured only carries the solution on to the next one
        self.measured = measured

    @property
    def range(self):
        return "slow" if self.slow else "fast"

    @property
    def name(self):
        return f"{self.range}_{self.code}"

    def bit(self, bit):
        return (self.code >> bit) & 1


def read_solution(path):
    """Node voltages of an operating point written by ngspice's write in ascii, device nodes left out."""
    text = read_text(path)
    head, separator, values = text.partition("Values:\n")
    if not separator or "Variables:\n" not in head:
        raise MeasureError(f"{path}: not an ascii raw file")
    names = []
    for line in head.split("Variables:\n", 1)[1].splitlines():
        fields = line.split()
        if len(fields) != 3 or not fields[0].isdigit():
            raise MeasureError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    fields = values.split()
    if len(fields) != len(names) + 1 or fields[0] != "0":
        raise MeasureError(f"{path}: {len(fields) - 1} values for {len(names)} variables")
    try:
        numbers = [float(field) for field in fields[1:]]
    except ValueError as error:
        raise MeasureError(f"{path}: not a number") from error
    solution = {}
    for name, value in zip(names, numbers):
        if not (name.startswith("v(") and name.endswith(")")) or "#" in name:
            continue
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is not finite")
        solution[name[2:-1]] = value
    if not solution:
        raise MeasureError(f"{path}: no node voltages")
    return solution


def shifter_nodes(solution, prefix):
    return {node[len(prefix) + 1:]: value for node, value in solution.items() if node.startswith(prefix + ".")}


def copy_shifter(solution, guess, target, donor, target_outputs, donor_outputs):
    """Puts the target shifter's nodes and outputs in the guess at the donor's solved values."""
    inside = shifter_nodes(solution, donor)
    if set(inside) != set(shifter_nodes(solution, target)):
        raise MeasureError(f"shifters {target} and {donor} differ in their nodes")
    for node, value in inside.items():
        guess[f"{target}.{node}"] = value
    for mine, theirs in zip(target_outputs, donor_outputs):
        guess[mine] = solution[theirs]


def retarget(solution, previous, step, core):
    """The previous step's solution with code lines, range lines and shifters in the new step's state.

    A shifter that changes state takes the nodes of a code shifter already in that state. The
    range shifter's slow state is the code shifters' state 1.
    """
    guess = dict(solution)
    changed = [bit for bit in range(CODE_BITS) if step.bit(bit) != previous.bit(bit)]
    for bit in changed:
        donors = [other for other in range(CODE_BITS) if previous.bit(other) == step.bit(bit)]
        if not donors:
            raise MeasureError(f"no shifter in state {step.bit(bit)} at {previous.name} to start {step.name}")
        copy_shifter(solution, guess, SHIFTER.format(bit=bit), SHIFTER.format(bit=donors[0]),
                     [node.format(bit=bit) for node in CODE_OUTPUTS],
                     [node.format(bit=donors[0]) for node in CODE_OUTPUTS])
    if step.slow != previous.slow:
        state = int(step.slow)
        donors = [other for other in range(CODE_BITS) if previous.bit(other) == state]
        if not donors:
            raise MeasureError(f"no shifter in state {state} at {previous.name} to start {step.name}")
        copy_shifter(solution, guess, RANGE_SHIFTER, SHIFTER.format(bit=donors[0]), RANGE_OUTPUTS,
                     [node.format(bit=donors[0]) for node in CODE_OUTPUTS])
    for bit in range(CODE_BITS):
        true, complement = (line.format(bit=bit) for line in CODE_LINES)
        guess[true] = core * step.bit(bit)
        guess[complement] = core * (1 - step.bit(bit))
    guess[RANGE_LINES[0]] = core * step.slow
    guess[RANGE_LINES[1]] = core * (1 - step.slow)
    return guess


def nodeset_lines(guess, nodes):
    """One .nodeset card a node; the guess must name exactly the deck's nodes."""
    extra = sorted(set(guess) - set(nodes))
    if extra:
        raise MeasureError(f"the solution names {len(extra)} nodes that the deck lacks, such as {extra[0]}")
    missing = sorted(set(nodes) - set(guess))
    if missing:
        raise MeasureError(f"the solution lacks {len(missing)} nodes of the deck, such as {missing[0]}")
    return [f".nodeset v({node})={guess[node]:.10g}" for node in nodes]


def nominal_header(text):
    """A mismatch sample's header with the same corner's sections without mismatch, or None where
    the header draws no mismatch."""
    nominal, count = MISMATCH_SECTION.subn(r"\1", text)
    return nominal if count else None


def setting_lines(step, core):
    """Control lines that put a step's code and range on the sources of benches/fixture.inc."""
    lines = simulate.code_lines(step.code, core, ("vc{bit}", "vcn{bit}"))
    lines += [f"alter vrange dc = {core * step.slow:.6g}",
              f"alter vrangen dc = {core * (1 - step.slow):.6g}"]
    return lines


def predecessor(done, step):
    """Which solved step the next one starts from: the same code in the other range where a code
    shifter can lend the range shifter its new state, since a change of range moves fewer nodes
    than a change of code, and the last one otherwise."""
    for solved in done:
        if solved.code == step.code and solved.slow != step.slow and \
                any(solved.bit(bit) == int(step.slow) for bit in range(CODE_BITS)):
            return solved
    return done[-1]


def read_body(path):
    """A bench's control lines for one step, between .control and .endc of its deck."""
    text = read_text(path)
    match = re.search(r"^\.control\s*$(.*?)^\.endc\s*$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasureError(f"{path}: no .control section")
    return match.group(1).strip("\n").splitlines()


class Walk:
    """Runs a bench's body once per step, each step's deck started from the last solution."""

    def __init__(self, setting, body, params=()):
        self.setting = setting
        self.body = body
        # .param lines after the fixture's, which they override
        self.params = list(params)
        self.nodes = None
        self.solutions = {}
        self.done = []
        self.iterations = {}
        self.fallbacks = {}
        self.seed_fallback = None

    def deck(self, step, nodesets, control, setting=None):
        lines = simulate.deck_head(setting or self.setting, f"spelf walk, {step.range} code {step.code}")
        lines += simulate.fixture_lines(self.setting) + self.params
        if nodesets:
            # direct Newton from the nodesets; the sign-off options skip it
            lines += [".option noopiter=0"] + nodesets
        lines += [".control",
                  "set filetype=ascii",
                  # at 1e-4 the whole filter's operating point failed to converge at ff_cold
                  "option reltol=1e-3"]
        lines += setting_lines(step, self.setting.vdd_core)
        lines += control
        lines.append(".endc")
        return lines

    def solve(self, name, step, nodesets, control, outputs, setting=None):
        solution = f"solution_{name}.raw"
        control = ["op", "rusage totiter", f"write {solution}"] + control
        text = simulate.run(self.setting, name, self.deck(step, nodesets, control, setting),
                            [solution] + outputs)
        counts = ITERATIONS.findall(text)
        if not counts:
            raise MeasureError(f"{name}: no iteration count in its log")
        fallback = any(sign in text for sign in FALLBACK_SIGNS)
        return read_solution(self.setting.path(solution)), int(counts[0]), fallback

    def nominal(self, step):
        """In a mismatch sample, the first step's solution without mismatch, or None.

        Mismatch moves the solution by millivolts, and direct Newton from the nominal solution
        takes a few iterations where ngspice's own method took up to 3900 and in some samples
        never converged. Where the nominal operating point itself fails, the seed starts from
        the junction guesses as in a nominal run.
        """
        header = nominal_header(read_text(self.setting.header))
        if header is None:
            return None
        path = self.setting.path("header_nominal.spice")
        with open(path, "w") as handle:
            handle.write(header)
        setting = copy.copy(self.setting)
        setting.header = path
        try:
            solution, count, _ = self.solve(f"nominal_{step.name}", step, [], [], [], setting)
        except MeasureError as error:
            print(f"note: the nominal operating point failed ({error}); the seed starts from "
                  "ngspice's junction guesses")
            return None
        self.iterations["nominal"] = count
        return solution

    def seed(self, step):
        """The first step's operating point: from the nominal solution in a mismatch sample, else
        by ngspice's own method from its junction guesses."""
        nominal = self.nominal(step)
        nodesets = nodeset_lines(nominal, sorted(nominal)) if nominal else []
        solution, count, fallback = self.solve(f"seed_{step.name}", step, nodesets, [], [])
        if nominal and sorted(solution) != sorted(nominal):
            raise MeasureError(f"seed_{step.name}: its solution differs in nodes from the nominal one")
        self.nodes = sorted(solution)
        self.iterations["seed"] = count
        self.seed_fallback = fallback if nominal else None
        return solution

    def run(self, steps, outputs):
        for step in steps:
            if not self.done:
                start, solution = step, self.seed(step)
            else:
                start = predecessor(self.done, step)
                solution = self.solutions[start.name]
            guess = retarget(solution, start, step, self.setting.vdd_core)
            variables = [f"set range = {step.range}", f"set step = {step.code}",
                         f"set slowrange = {int(step.slow)}"]
            control, written = (variables + self.body, outputs(step)) if step.measured else ([], [])
            solved, count, fallback = self.solve(f"walk_{step.name}", step, nodeset_lines(guess, self.nodes),
                                                 control, written)
            if sorted(solved) != self.nodes:
                raise MeasureError(f"walk_{step.name}: its solution differs in nodes from the seed's")
            self.solutions[step.name] = solved
            self.iterations[step.name] = count
            self.fallbacks[step.name] = fallback
            self.done.append(step)

    def report(self):
        if "nominal" in self.iterations:
            emit("op_iterations_nominal", self.iterations["nominal"])
        emit("op_iterations_seed", self.iterations["seed"])
        if self.seed_fallback is not None:
            emit("op_fallback_seed", int(self.seed_fallback))
        for step in self.done:
            emit(f"op_iterations_{step.name}", self.iterations[step.name])
            emit(f"op_fallback_{step.name}", int(self.fallbacks[step.name]))
        emit("op_fallbacks", sum(self.fallbacks.values()) + int(bool(self.seed_fallback)))


RESPONSE_STEPS = [Step(code, slow) for slow in (True, False) for code in (8, 9, 15, 16, 31, 32, 48, 63)]
STABILITY_STEPS = [Step(code, slow) for slow in (True, False) for code in (8, 63)]
# the supply sweep's operating point starts from the signal sweep's
PSRR_STEPS = [Step(32, False)]
THD_STEPS = [Step(32, False)]
# code 63's operating point from the junction guesses failed at ss_hot; fast 32's converges
NOISE_STEPS = [Step(32, False, measured=False), Step(63, False)]
# -0.53 dB from the source, so 1.063 Vppd in gives 1 Vppd out
THD_PARAMS = [".param tone_amp=0.5315"]


def response_outputs(step):
    offsets = [f"offset_{step.range}_8.txt"] if step.code == 8 else []
    return [f"response_{step.range}_{step.code}.txt"] + offsets


def stability_outputs(step):
    return [f"dcca_{step.range}_{step.code}_{stage}.txt" for stage in ("xint1", "xint2")]


def psrr_outputs(step):
    return ["psrr_signal.txt", "psrr_supply.txt"]


def thd_outputs(step):
    return ["thd_out.txt"]


def noise_outputs(step):
    return ["noise_density.txt"]


BENCHES = {"response": (RESPONSE_STEPS, response_outputs, post.response_figures, []),
           "stability": (STABILITY_STEPS, stability_outputs, post.stability_figures, []),
           "psrr": (PSRR_STEPS, psrr_outputs, post.psrr_figures, []),
           "thd": (THD_STEPS, thd_outputs, post.thd_figures, THD_PARAMS),
           "noise": (NOISE_STEPS, noise_outputs, post.noise_figures, [])}


def walk_bench(setting, deck, steps, outputs, params=()):
    """Runs a bench deck's control section at each step; returns the walk for its report."""
    walk = Walk(setting, read_body(os.path.join(setting.root, deck)), params)
    walk.run(steps, outputs)
    return walk


def filter_response(setting, codes=simulate.CODES):
    """The response bench's sweeps at each code of both ranges, for the model's comparison."""
    steps = [Step(code, name == "slow") for name in simulate.RANGES for code in codes]
    walk_bench(setting, "benches/response.sp", steps, response_outputs)
    return [f"response_{step.range}_{step.code}.txt" for step in steps]


def main(argv):
    if len(argv) != 3 or argv[1] not in BENCHES:
        print(f"usage: python3 -m model.walk {{{','.join(BENCHES)}}} DECK", file=sys.stderr)
        return 2
    steps, outputs, figures, params = BENCHES[argv[1]]
    try:
        setting = simulate.Setting.from_environment()
        walk_bench(setting, argv[2], steps, outputs, params).report()
        figures(setting.folder)
    except MeasureError as error:
        print(f"walk error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
