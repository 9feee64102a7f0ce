# ---------------------------------------------------------------------------
# bench.py    the LDO benches run on a cell netlist
# ---------------------------------------------------------------------------
"""Run the decks of benches/ on a cell netlist, as signoff runs them.

signoff runs each deck of signoff/ldo.toml on the extracted cell, after it
has put the kit's models, the temperature, {vdd} and the cell in front of
it.  This module does the same for the schematic netlist, so that the tests
and the prediction study run the very decks that sign-off runs.

Several benches merge into one deck, one ngspice run, as the study needs
(the plan, section 6.11): their circuits go in one after another, their
.param lines become one line, and their control blocks run in turn.  Each
deck keeps its own element and node names (a suffix per bench), and a
merge refuses two decks that share one.

A run fails on a non-zero ngspice exit (a bench that refuses its
measurement quits with status 1), on an ngspice error line, on a figure
printed more or fewer times than its bench prints it, and on a figure
that is not a finite number.  No figure is ever read as zero.
"""

import dataclasses
import math
import pathlib
import re

from namsa import passive, runner
from namsa.runner import NUMBER, RunError

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH_FOLDER = ROOT / "benches"

# ---------------------------------------------------------------------------
# Benches and the figures each prints, in print order
# ---------------------------------------------------------------------------
# loop prints pm_deg at iload_lo, iload_mid and iload_hi and ugf_mhz at
# iload_hi; psrr and startup print once per load end
FIGURES = {
    "loop":    (("pm_deg", 3), ("ugf_mhz", 1)),
    "dc":      (("err_mv", 1), ("loadreg_mv", 1), ("iq_ua", 1)),
    "dropout": (("dropout_mv", 1),),
    "psrr":    (("psrr_db", 2),),
    "step":    (("undershoot_mv", 1),),
    "settle":  (("settled_loadreg_mv", 1),),
    "startup": (("overshoot_mv", 2), ("settle_us", 2)),
}
BENCHES = tuple(FIGURES)

END_MARK = "BENCH-DONE"
BENCH_END = "BENCH-END-"
REFUSAL = re.compile(r"^(\w+): error: ")

# the kit's own ngspice settings (libs.tech/ngspice/spinit), under which
# signoff runs the benches too: in HSPICE compatibility every dc point is a
# whole operating point
INIT = ("set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa")


class BenchError(RunError):
    pass


# ---------------------------------------------------------------------------
# Deck parts
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Deck:
    name:      str
    params:    dict        # name -> text of the value
    csparams:  list        # .csparam lines
    circuit:   list        # element lines, continuations joined
    control:   list        # lines between .control and .endc
    nodesets:  list = dataclasses.field(default_factory=list)   # .nodeset lines


PARAM_ITEM = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")


def _logical_lines(text, where):
    """Lines of a deck without its title, comments and blanks, continuations joined."""
    lines = []
    for raw in text.splitlines()[1:]:
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"{where}: a continuation line follows no line")
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
    return lines


def parse_deck(name, text):
    """Split a bench deck into its parameters, circuit and control block."""
    params, csparams, nodesets, circuit, control = {}, [], [], [], []
    inside = done = False
    for line in _logical_lines(text, name):
        lowered = line.lower()
        if lowered == ".control":
            if inside or done:
                raise BenchError(f"{name}: more than one .control block")
            inside = True
        elif lowered == ".endc":
            if not inside:
                raise BenchError(f"{name}: .endc without .control")
            inside, done = False, True
        elif inside:
            control.append(line)
        elif lowered == ".end":
            break
        elif lowered.startswith(".param"):
            body = line[len(".param"):].strip()
            items = PARAM_ITEM.findall(body)
            if not items or PARAM_ITEM.sub("", body).strip():
                raise BenchError(f"{name}: cannot read {line!r}")
            for key, value in items:
                params[key.lower()] = value
        elif lowered.startswith(".csparam"):
            csparams.append(line)
        elif lowered.startswith(".nodeset"):
            nodesets.append(line)
        elif lowered.startswith((".lib", ".include", ".temp", ".option")):
            raise BenchError(f"{name}: the deck names {line.split()[0]}, which the runner supplies")
        elif line.startswith("."):
            raise BenchError(f"{name}: unexpected card {line.split()[0]}")
        else:
            circuit.append(line)
    if inside:
        raise BenchError(f"{name}: .control has no .endc")
    if not done:
        raise BenchError(f"{name}: the deck has no control block")
    return Deck(name, params, csparams, circuit, control, nodesets)


def read_deck(name, folder=BENCH_FOLDER):
    path = pathlib.Path(folder) / f"{name}.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"bench {name}: {error}") from None
    return parse_deck(name, text)


# element letter -> count of node fields after the name
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "e": 4, "g": 4, "f": 2,
               "h": 2, "d": 2, "m": 4}


def element_nodes(line):
    """Nodes of one element line; an X line's are its fields before the subcircuit."""
    fields = line.split()
    letter = fields[0][0].lower()
    if letter == "x":
        positional = [field for field in fields[1:] if "=" not in field]
        return positional[:-1]
    if letter not in NODE_COUNTS:
        raise BenchError(f"element {fields[0]}: unknown element kind")
    return fields[1:1 + NODE_COUNTS[letter]]


# ---------------------------------------------------------------------------
# Merged deck
# ---------------------------------------------------------------------------

def _value_text(value):
    if isinstance(value, str):
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or \
            not math.isfinite(value):
        raise BenchError(f"parameter value {value!r} is not a finite number")
    return f"{value:.9g}"


def merge(decks, values=None):
    """One deck body of several benches, with `values` written over their parameters.

    Every name in `values` must be a parameter of some deck, and two decks
    that give one parameter different defaults, or share an element or a
    node other than ground, are refused.
    """
    params, csparams, circuit, control = {}, [], [], []
    owners, node_owners = {}, {}
    for deck in decks:
        for key, value in deck.params.items():
            if key in params and params[key] != value:
                raise BenchError(f"{deck.name}: parameter {key} = {value} differs from "
                                 f"{params[key]} of another bench")
            params[key] = value
        for line in deck.csparams:
            if line not in csparams:
                csparams.append(line)
        for line in deck.circuit:
            element = line.split()[0].lower()
            if element in owners:
                raise BenchError(f"{deck.name}: element {element} is also in {owners[element]}")
            owners[element] = deck.name
            for node in element_nodes(line):
                node = node.lower()
                if node == "0":
                    continue
                owner = node_owners.setdefault(node, deck.name)
                if owner != deck.name:
                    raise BenchError(f"{deck.name}: node {node} is also in {owner}")
        circuit += deck.circuit + deck.nodesets
        control += deck.control + [f"echo {BENCH_END}{deck.name}"]
    for key, value in (values or {}).items():
        if key.lower() not in params:
            raise BenchError(f"no bench of {', '.join(deck.name for deck in decks)} "
                             f"takes parameter {key}")
        params[key.lower()] = _value_text(value)
    param_line = ".param " + " ".join(f"{key}={value}" for key, value in params.items())
    return [param_line] + csparams + circuit + [".control"] + control + \
        [f"echo {END_MARK}", ".endc", ".end"]


def deck_text(benches, cell, corner, temp_c, vdd, values=None, folder=BENCH_FOLDER,
              library=None):
    """Whole deck: title, the kit's corner, the cell, {vdd} and the merged benches.

    The corner's models come with its passive corner, as model_lines writes them.
    """
    decks = [read_deck(name, folder) for name in benches]
    head = [f"* benches {' '.join(benches)}, {corner} {temp_c:g} C {vdd:g} V",
            *passive.model_lines(corner, library=library),
            f".include {pathlib.Path(cell).resolve()}",
            f".temp {temp_c:g}",
            ".option klu noinit reltol=1e-4",
            f".param vdd={_value_text(vdd)}"]
    return "\n".join(head + merge(decks, values)) + "\n"


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

FIGURE_LINE = re.compile(r"^(\w+)\s+=\s+(\S+)$")


def figures(log, benches):
    """{figure: [values in print order]} of the benches' printed figures.

    Each figure must be printed as many times as its bench prints it, as a
    finite number.
    """
    expected = {figure: count for name in benches for figure, count in FIGURES[name]}
    found = {figure: [] for figure in expected}
    for number, line in enumerate(log.splitlines(), 1):
        match = FIGURE_LINE.match(line.strip())
        if not match or match.group(1).lower() not in expected:
            continue
        text = match.group(2)
        if not re.fullmatch(NUMBER, text):
            raise BenchError(f"log line {number}: {match.group(1)} = {text!r} is not a number")
        value = float(text)
        if not math.isfinite(value):
            raise BenchError(f"log line {number}: {match.group(1)} is not finite")
        found[match.group(1).lower()].append(value)
    for figure, count in expected.items():
        if len(found[figure]) != count:
            raise BenchError(f"{figure} printed {len(found[figure])} times, "
                             f"its bench prints it {count} times")
    return found


def run(folder, benches, cell, corner, temp_c, vdd, values=None, bench_folder=BENCH_FOLDER,
        timeout=runner.TIMEOUT_S):
    """Run the merged benches once in `folder`; return their figures.

    Any failure, a bench's refusal among them, raises BenchError.
    """
    found, failure = run_partial(folder, benches, cell, corner, temp_c, vdd, values,
                                 bench_folder, timeout)
    if failure:
        raise BenchError(failure)
    return found


def run_partial(folder, benches, cell, corner, temp_c, vdd, values=None,
                bench_folder=BENCH_FOLDER, timeout=runner.TIMEOUT_S):
    """Run the merged benches once; return (figures of the finished benches, failure).

    A bench that refuses its measurement quits the run, so the benches
    before it have finished and keep their figures, and it and those after
    it have none.  Any other failure (an ngspice error line, a crash, a
    time-out) leaves no bench finished.  `failure` is None when every bench
    finished.
    """
    text = deck_text(benches, cell, corner, temp_c, vdd, values, bench_folder)
    try:
        log = runner.run_deck(folder, "bench.sp", text, end_mark=END_MARK, timeout=timeout,
                              init=INIT)
    except RunError as error:
        path = pathlib.Path(folder) / "ngspice.log"
        log = path.read_text() if path.is_file() else ""
        refused = refusal(log, benches)
        if refused is None:
            return {}, " ".join(str(error).split())
        name, line = refused
        done = list(benches[:benches.index(name)])
        marks = set(finished(log))
        if any(bench_name not in marks for bench_name in done):
            return {}, f"{line}, and a bench before it left no end mark"
        return figures(log, done), line
    return figures(log, benches), None


def finished(log):
    """Names of the benches whose end marks a log holds, in order."""
    return [line.strip()[len(BENCH_END):] for line in log.splitlines()
            if line.strip().startswith(BENCH_END)]


def refusal(log, benches):
    """(bench, line) of the one refusal of a log whose only error lines it is, else None."""
    errors = [line.strip() for line in log.splitlines() if runner.ERROR_LINE.search(line)]
    refusals = [line for line in errors if REFUSAL.match(line)]
    if len(refusals) != 1 or len(errors) != 1:
        return None
    name = REFUSAL.match(refusals[0]).group(1)
    if name not in benches:
        return None
    return name, refusals[0]
