# ---------------------------------------------------------------------------
# mismatch.py    Pelgrom offset of the LDO's amplifier
# ---------------------------------------------------------------------------
"""Input-referred offset sigma of the LDO amplifier, and its Monte Carlo run.

The threshold mismatch of each flavour is read from the kit.  The matching
constant comes from the global model file (sw_mm_vth0_<model>), and the way a
flavour applies it comes from its subcircuit in the fet model file, whose
delvto expression is evaluated for one unit draw at the device's geometry.
The kit's nfet_01v8 scales the whole threshold shift, mismatch included, by a
width and length factor, so its effective constant exceeds the global one.
The thick-oxide nfet_g5v0d10v5 adds its draw after that factor, so its
constant is the global one at every geometry.
The kit defines no current-factor (mobility) mismatch for the fet flavours,
and its oxide mismatch term is commented out in every fet subcircuit, so the
offset holds threshold terms only.  A flavour whose subcircuit applies any
other active sw_mm_ term is refused rather than modelled in part.

With fb joined to vout the amplifier is a unity-gain follower, so the vout
error equals the input-referred offset times T/(1+T), which is the offset
itself for a high loop gain T.

A run is made at tt_mm and 27 C, at the vdd, load, vref and ibias of a
Condition.  The defaults are those of the first committed run, and a spec
gives the middle of its vdd pair, its largest iload, its vout and its iref.
The run file's header states the condition, and read_run refuses a header
whose condition line does not parse.
"""

import argparse
import ast
import dataclasses
import decimal
import functools
import hashlib
import math
import pathlib
import re
import statistics
import sys
import time

from namsa import netlist, runner, spec
from namsa.runner import NUMBER, RunError

ROOT = pathlib.Path(__file__).resolve().parents[1]

# ---------------------------------------------------------------------------
# Kit files and flavours
# ---------------------------------------------------------------------------

GLOBAL_FILE = "continuous/models_global.spice"
FET_FILE    = "continuous/models_fet.spice"
PREFIX      = "sky130_fd_pr__"

FLAVOURS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "nfet_g5v0d10v5")

# ---------------------------------------------------------------------------
# Amplifier devices, input and its load on each side
# ---------------------------------------------------------------------------

SIDES = (("XMin_d", "XMld_d"),
         ("XMin_o", "XMld_o"))

# ---------------------------------------------------------------------------
# Monte Carlo condition
# ---------------------------------------------------------------------------

CORNER     = "tt"
TEMP_C     = 27
VDD_V      = 1.35
LOAD_A     = 1.0e-3
VREF_V     = 1.0
IREF_A     = 1.0e-6
CELL       = "cells/ldo.spice"


class MismatchError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Run condition
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Condition:
    """Supply, load, reference and bias current of a run, in V and A."""
    vdd:   float
    load:  float
    vref:  float
    iref:  float

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value <= 0:
                raise MismatchError(f"{field.name} must be a positive finite number, "
                                    f"got {value!r}")


DEFAULT_CONDITION = Condition(VDD_V, LOAD_A, VREF_V, IREF_A)


def spec_condition(normalised):
    """Middle vdd, largest iload, vout and iref of a normalised spec."""
    low, high = normalised["vdd"]
    return Condition((low + high) / 2, normalised["iload"][1],
                     normalised["vout"], normalised["iref"])


def spec_file_condition(path):
    """Condition of a spec YAML, read through namsa.spec.load."""
    try:
        return spec_condition(spec.load(path))
    except spec.SpecError as error:
        raise MismatchError(str(error)) from None


# ---------------------------------------------------------------------------
# Condition line of a run file header
# ---------------------------------------------------------------------------
# Currents are written in mA and uA by exact decimal scaling, so that the
# line parses back to the same floats and still reads 1 mA for 1.0e-3 A.

CONDITION_LINE = re.compile(rf"{CORNER}_mm {TEMP_C} C, vdd ({NUMBER}) V, "
                            rf"load ({NUMBER}) mA, vref ({NUMBER}) V, "
                            rf"ibias ({NUMBER}) uA, fb joined to vout")
MILLI = 3
MICRO = 6


def _scaled_text(value, exponent):
    figure = decimal.Decimal(repr(value)).scaleb(exponent).normalize()
    return format(figure, "f")


def _scaled_value(text, exponent):
    return float(decimal.Decimal(text).scaleb(-exponent))


def run_condition(condition=DEFAULT_CONDITION):
    """Condition line of a run file header."""
    return (f"{CORNER}_mm {TEMP_C} C, vdd {condition.vdd!r} V, "
            f"load {_scaled_text(condition.load, MILLI)} mA, vref {condition.vref!r} V, "
            f"ibias {_scaled_text(condition.iref, MICRO)} uA, fb joined to vout")


def parse_condition(text, where="run file"):
    """Condition of a header's condition line, or MismatchError."""
    match = CONDITION_LINE.fullmatch(text.strip())
    if not match:
        raise MismatchError(f"{where}: condition {text!r} is not of the form "
                            f"{run_condition()!r}")
    vdd, load, vref, iref = match.groups()
    try:
        return Condition(float(vdd), _scaled_value(load, MILLI), float(vref),
                         _scaled_value(iref, MICRO))
    except MismatchError as error:
        raise MismatchError(f"{where}: condition {error}") from None


def header_condition(header, where="run file"):
    """Condition of a run file header as read_run returns it."""
    if "condition" not in header:
        raise MismatchError(f"{where}: header has no condition")
    return parse_condition(header["condition"], where)


# ---------------------------------------------------------------------------
# Kit paths
# ---------------------------------------------------------------------------

def kit_files():
    """Global and fet model files of the kit named by PDK_ROOT."""
    combined = runner.kit_library().parent
    return combined / GLOBAL_FILE, combined / FET_FILE


def model_name(flavour):
    """Kit model name of a flavour, short or full name accepted."""
    short = flavour[len(PREFIX):] if flavour.startswith(PREFIX) else flavour
    if short not in FLAVOURS:
        raise MismatchError(f"unknown flavour {flavour!r}, known: {', '.join(FLAVOURS)}")
    return PREFIX + short


# ---------------------------------------------------------------------------
# SPICE expression evaluator
# ---------------------------------------------------------------------------
# names are case-insensitive in SPICE, so text is lower-cased before parsing

FUNCTIONS = {"sqrt": math.sqrt, "abs": abs, "max": max, "min": min, "exp": math.exp}
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
             ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b,
             ast.Pow: lambda a, b: a ** b}


class Expression:
    """Evaluate kit parameter expressions with one standard normal draw."""

    def __init__(self, definitions, where):
        self.definitions = {name.lower(): text for name, text in definitions.items()}
        self.where = where

    def value(self, name, draw):
        self.draws = 0
        self.cache = {}
        result = self._name(name.lower(), draw, ())
        return result, self.draws

    def _name(self, name, draw, stack):
        if name in self.cache:
            return self.cache[name]
        if name in stack:
            raise MismatchError(f"{self.where}: parameter {name} refers to itself")
        if name not in self.definitions:
            raise MismatchError(f"{self.where}: parameter {name} is not defined")
        text = self.definitions[name].strip()
        if text.startswith("{") and text.endswith("}"):
            text = text[1:-1]
        text = text.strip("'").strip()
        try:
            tree = ast.parse(text.lower(), mode="eval")
        except SyntaxError:
            raise MismatchError(f"{self.where}: cannot parse {name} = {text!r}") from None
        result = self._node(tree.body, draw, stack + (name,), name)
        self.cache[name] = result
        return result

    def _node(self, node, draw, stack, name):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) \
                and not isinstance(node.value, bool):
            return self._real(float(node.value), name)
        if isinstance(node, ast.Name):
            return self._name(node.id, draw, stack)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = self._node(node.operand, draw, stack, name)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            left  = self._node(node.left, draw, stack, name)
            right = self._node(node.right, draw, stack, name)
            return self._apply(OPERATORS[type(node.op)], (left, right), name)
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name):
            arguments = [self._node(argument, draw, stack, name) for argument in node.args]
            if node.func.id == "agauss":
                if len(arguments) != 3 or node.keywords:
                    raise MismatchError(f"{self.where}: agauss in {name} needs 3 arguments")
                self.draws += 1
                return self._apply(lambda nominal, variation, sigmas:
                                   nominal + variation / sigmas * draw, arguments, name)
            if node.func.id in FUNCTIONS:
                if node.keywords:
                    raise MismatchError(f"{self.where}: {node.func.id} in {name} takes "
                                        f"no named arguments")
                return self._apply(FUNCTIONS[node.func.id], arguments, name)
        raise MismatchError(f"{self.where}: unsupported term in {name}: {ast.dump(node)[:60]}")

    def _apply(self, function, arguments, name):
        # Domain faults in kit text are refused here, so that no Python error
        # and no complex or infinite value leaves the evaluator.
        try:
            result = function(*arguments)
        except (ArithmeticError, ValueError, TypeError) as error:
            raise MismatchError(f"{self.where}: cannot evaluate {name}: {error}") from None
        if isinstance(result, bool) or not isinstance(result, (int, float)):
            raise MismatchError(f"{self.where}: {name} is not a real number")
        return self._real(float(result), name)

    def _real(self, value, name):
        if not math.isfinite(value):
            raise MismatchError(f"{self.where}: {name} is not finite")
        return value


# ---------------------------------------------------------------------------
# Kit file text
# ---------------------------------------------------------------------------
# The design loop asks for the same kit files many times, so their lines are
# kept, keyed by path, size and modification time so that an edit is seen.

def _lines(path):
    path = pathlib.Path(path)
    stat = path.stat()
    return _cached_lines(str(path), stat.st_size, stat.st_mtime_ns)


@functools.lru_cache(maxsize=16)
def _cached_lines(path, size, mtime_ns):
    return tuple(pathlib.Path(path).read_text(errors="replace").splitlines())


# ---------------------------------------------------------------------------
# Global file, matching constants
# ---------------------------------------------------------------------------

PARAMETER = re.compile(r"^\+?\s*(sw_\w+)\s*=\s*(\{[^}]*\}|\S+)")


def read_global(path):
    """Every sw_ parameter of the global model file, as expression text."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MismatchError(f"no global model file at {path}")
    definitions = {}
    for line in _lines(path):
        match = PARAMETER.match(line.strip())
        if match:
            definitions[match.group(1).lower()] = match.group(2)
    return definitions


def matching_constant(flavour, global_path):
    """Threshold matching constant of a flavour in V um, from the global file."""
    model = model_name(flavour)
    key = f"sw_mm_vth0_{model}"
    definitions = read_global(global_path)
    if key not in definitions:
        raise MismatchError(f"{global_path}: no {key}, the kit gives no threshold "
                            f"matching constant for {model}")
    value, draws = Expression(definitions, str(global_path)).value(key, 0.0)
    if draws or not math.isfinite(value) or value <= 0:
        raise MismatchError(f"{global_path}: {key} = {definitions[key]!r} is not a "
                            f"positive constant")
    return value


# ---------------------------------------------------------------------------
# Fet file, subcircuit of a flavour
# ---------------------------------------------------------------------------

ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s=]+)")


def subcircuit(fet_path, model):
    """Header, .param and transistor statements of a flavour's subcircuit."""
    fet_path = pathlib.Path(fet_path)
    if not fet_path.is_file():
        raise MismatchError(f"no fet model file at {fet_path}")
    # The design loop asks for the same subcircuits thousands of times, so
    # each file's parse is kept while its size and time stay the same.
    status = fet_path.stat()
    return list(_subcircuit(str(fet_path.resolve()), status.st_mtime_ns, status.st_size, model))


@functools.lru_cache(maxsize=64)
def _subcircuit(path, mtime_ns, size, model):
    fet_path = pathlib.Path(path)
    statements = []
    inside = False
    for line in _lines(fet_path):
        stripped = line.strip()
        fields = stripped.lower().split()
        if not inside:
            if len(fields) > 1 and fields[0] == ".subckt" and fields[1] == model:
                inside = True
                statements.append(stripped)
            continue
        if not stripped or stripped.startswith("*"):
            continue
        if fields[0] in (".model", ".ends"):
            break
        if stripped.startswith("+"):
            statements[-1] += " " + stripped[1:]
        else:
            statements.append(stripped)
    if not statements:
        raise MismatchError(f"{fet_path}: no subcircuit {model}")
    return tuple(statements)


def subcircuit_parameters(fet_path, model):
    """Parameter definitions of a subcircuit, delvto of its transistor included."""
    statements = subcircuit(fet_path, model)
    definitions = {}
    transistor = None
    for statement in statements:
        head = statement.split()[0].lower()
        if head == ".subckt":
            # header defaults follow the four terminals
            definitions.update(ASSIGNMENT.findall(" ".join(statement.split()[6:])))
        elif head == ".param":
            definitions.update(ASSIGNMENT.findall(statement[len(".param"):]))
        elif head == f"m{model}":
            transistor = statement
    if transistor is None:
        raise MismatchError(f"{fet_path}: subcircuit {model} has no transistor m{model}")
    instance = dict(ASSIGNMENT.findall(transistor))
    if "delvto" not in instance:
        raise MismatchError(f"{fet_path}: transistor of {model} has no delvto")
    definitions["delvto"] = instance["delvto"]
    return {name.lower(): text for name, text in definitions.items()}, statements


def active_terms(fet_path, model):
    """sw_mm_ parameters that a flavour's subcircuit uses outside comments."""
    _, statements = subcircuit_parameters(fet_path, model)
    return sorted(set(re.findall(r"sw_mm_\w+", " ".join(statements).lower())))


# ---------------------------------------------------------------------------
# Threshold sigma of one device
# ---------------------------------------------------------------------------

SWITCHES = ("mismatch_factor", "mc_mm_switch")
SECTION_PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def section_switches(library=None, section=None):
    """mismatch_factor and mc_mm_switch as the library's Monte Carlo section sets them."""
    library = pathlib.Path(library) if library is not None else runner.kit_library()
    section = section or f"{CORNER}_mm"
    if not library.is_file():
        raise MismatchError(f"no model library at {library}")
    status = library.stat()
    return dict(_section_switches(str(library.resolve()), status.st_mtime_ns, status.st_size,
                                  section))


@functools.lru_cache(maxsize=16)
def _section_switches(path, mtime_ns, size, section):
    library = pathlib.Path(path)
    values, inside, found = {}, False, False
    for line in _lines(library):
        fields = line.split()
        if fields[:1] == [".lib"] and len(fields) == 2 and fields[1].lower() == section:
            inside = found = True
            continue
        if inside and fields[:1] == [".endl"]:
            break
        match = SECTION_PARAMETER.match(line.strip()) if inside else None
        if match and match.group(1).lower() in SWITCHES:
            if not re.fullmatch(NUMBER, match.group(2)):
                raise MismatchError(f"{library.name}: {match.group(1)} in section {section} "
                                    f"is {match.group(2)!r}, not a number")
            values[match.group(1).lower()] = match.group(2)
    if not found:
        raise MismatchError(f"{library.name} has no section {section}")
    missing = [name for name in SWITCHES if name not in values]
    if missing:
        raise MismatchError(f"{library.name}: section {section} sets no {missing[0]}")
    return values


def threshold_sigma(flavour, l_um, finger_width_um, fingers, kit=None, switches=None):
    """Threshold sigma in V of one device of `fingers` fingers, as the kit draws it.

    The kit divides its constant by sqrt(l * w * mult).  Passing the finger
    count as mult gives the whole gate area, one draw for the device.
    mismatch_factor and mc_mm_switch come from the library's tt_mm section
    unless `switches` gives them.
    """
    model = model_name(flavour)
    for value, label in ((l_um, "length"), (finger_width_um, "finger width")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise MismatchError(f"{model}: {label} must be positive, got {value!r}")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise MismatchError(f"{model}: finger count must be a positive integer, got {fingers!r}")
    global_path, fet_path = kit if kit is not None else kit_files()
    # The design loop asks for the same devices at every operating point,
    # so sigmas are kept, keyed by the kit files' size and modification time
    # as their lines are, so that an edit is seen.
    files = (_stamp(global_path, "global"), _stamp(fet_path, "fet"))
    fixed = tuple(sorted((switches if switches is not None else section_switches()).items()))
    return _threshold_sigma(model, float(l_um), float(finger_width_um), fingers, files, fixed,
                            switches is None)


def _stamp(path, kind):
    """(path, size, mtime_ns) of a kit file, or MismatchError where it is missing."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MismatchError(f"no {kind} model file at {path}")
    status = path.stat()
    return str(path), status.st_size, status.st_mtime_ns


@functools.lru_cache(maxsize=4096)
def _threshold_sigma(model, l_um, finger_width_um, fingers, files, fixed, from_section):
    (global_path, *_), (fet_path, *_) = files
    global_path, fet_path = pathlib.Path(global_path), pathlib.Path(fet_path)
    switches = dict(fixed)
    flavour = model[len(PREFIX):]
    matching_constant(flavour, global_path)
    terms = active_terms(fet_path, model)
    expected = [f"sw_mm_vth0_{model}"]
    if terms != expected:
        raise MismatchError(f"{fet_path}: {model} applies mismatch terms {terms}, "
                            f"the offset model handles only {expected}")
    definitions = {name: text for name, text in read_global(global_path).items()
                   if name.startswith("sw_mm_")}
    own, _ = subcircuit_parameters(fet_path, model)
    definitions.update(own)
    definitions.update({"l": repr(float(l_um)), "w": repr(float(finger_width_um)),
                        "mult": repr(float(fingers)),
                        **switches})
    # corner and process shifts add to delvto and do not scale the draw, so
    # every other sw_ name is set to zero
    expression = Expression(_with_zeros(definitions), f"{fet_path}: {model}")
    shifts = []
    for draw in (0.0, 1.0, 2.0):
        value, draws = expression.value("delvto", draw)
        if draws != 1:
            raise MismatchError(f"{fet_path}: delvto of {model} holds {draws} random "
                                f"draws, expected one")
        shifts.append(value)
    slope = shifts[1] - shifts[0]
    if not math.isclose(shifts[2] - shifts[1], slope, rel_tol=1e-9, abs_tol=1e-15):
        raise MismatchError(f"{fet_path}: delvto of {model} is not linear in its draw")
    if slope == 0:
        raise MismatchError(f"{fet_path}: delvto of {model} draws no threshold mismatch "
                            f"with these switches ({'tt_mm section' if from_section else switches})")
    return abs(slope)


def _with_zeros(definitions):
    names = set()
    for text in definitions.values():
        names.update(re.findall(r"[a-z_]\w*", text.lower()))
    zeros = {name: "0" for name in names
             if name.startswith("sw_") and name not in definitions}
    return {**zeros, **definitions}


def effective_constant(flavour, l_um, finger_width_um, kit=None):
    """Threshold sigma times the root of the gate area, in V um."""
    sigma = threshold_sigma(flavour, l_um, finger_width_um, 1, kit)
    return sigma * math.sqrt(l_um * finger_width_um)


# ---------------------------------------------------------------------------
# Offset of the amplifier
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class DeviceGm:
    name:    str
    flavour: str
    gm:      float


@dataclasses.dataclass
class Term:
    name:       str
    model:      str
    area_um2:   float
    sigma_vt:   float
    gain:       float
    referred:   float


@dataclasses.dataclass
class Offset:
    sigma:  float
    terms:  list


def _device_gm(devices, name):
    for key, device in devices.items():
        if key.lower() == name.lower():
            gm = getattr(device, "gm", None)
            if isinstance(gm, bool) or not isinstance(gm, (int, float)) \
                    or not math.isfinite(gm) or gm <= 0:
                raise MismatchError(f"{name}: gm must be positive, got {gm!r}")
            return float(gm)
    raise MismatchError(f"operating point has no device {name}")


def offset_sigma(design, devices, kit=None, fingers_per_draw=None):
    """Input-referred offset sigma in V of the amplifier, with each term.

    devices maps instance name to an object with gm (a DeviceOP or DeviceGm).
    Each device is one draw over its whole gate area unless fingers_per_draw
    names the fingers that share a draw.
    """
    instances = {instance["name"]: instance for instance in netlist.ldo_instances(design)}
    terms = []
    for input_name, load_name in SIDES:
        gm_input = _device_gm(devices, input_name)
        for name in (input_name, load_name):
            instance = instances[name]
            params = instance["params"]
            fingers = params["nf"] if fingers_per_draw is None else fingers_per_draw
            sigma = threshold_sigma(instance["model"], params["l"], params["w"], fingers, kit)
            gain = 1.0 if name == input_name else _device_gm(devices, name) / gm_input
            terms.append(Term(name, instance["model"][len(PREFIX):],
                              params["l"] * params["w"] * params["nf"],
                              sigma, gain, gain * sigma))
    return Offset(math.sqrt(sum(term.referred ** 2 for term in terms)), terms)


def offset_text(offset):
    lines = [f"{'device':<8} {'model':<14} {'area um2':>9} {'sigma vt mV':>12} "
             f"{'gm ratio':>9} {'referred mV':>12}"]
    for term in offset.terms:
        lines.append(f"{term.name:<8} {term.model:<14} {term.area_um2:9.2f} "
                     f"{term.sigma_vt * 1e3:12.3f} {term.gain:9.3f} {term.referred * 1e3:12.3f}")
    lines.append(f"{'offset sigma, input and vout':<46} {offset.sigma * 1e3:12.3f}")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

AMPLIFIER = [name for side in SIDES for name in side]


cell_models = netlist.cell_models


def device_vector(models, name, quantity):
    instance = name.lower()
    if instance not in models:
        raise MismatchError(f"cell has no instance {name}")
    return netlist.kit_vector(f"xldo.{instance}", models[instance], quantity)


def deck_text(cell, library, seed=None, prints=(), condition=DEFAULT_CONDITION):
    seed_line = f".option seed={seed}\n" if seed is not None else ""
    lines = "\n".join(f"print {vector}" for vector in prints)
    vdd, load, vref, iref = (condition.vdd, condition.load, condition.vref, condition.iref)
    return f"""* ldo mismatch, {library} {TEMP_C} C {vdd} V {load:g} A
* generated by namsa/mismatch.py; do not edit
{seed_line}.lib {runner.kit_library()} {library}
.include {cell}
.temp {TEMP_C}
.option noinit

Vdd   vdd   0      {vdd}
Vref  vref  0      {vref}
Ibias 0     ibias  {iref}
Iload vout  0      {load}
* fb joined to vout outside the cell
XLDO  vdd 0 vref ibias vout vout ldo

.control
set num_threads=1
set numdgt=10
op
echo MISMATCH-BEGIN
{lines}
echo MISMATCH-END
.endc
.end
"""


def parse_log(text, vectors):
    """Return {vector: float} from the value block of a log, or raise MismatchError."""
    return runner.value_block(text, vectors, "MISMATCH", MismatchError)
# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def sample_vectors(models):
    return ["v(vout)"] + [device_vector(models, name, "delvto") for name in AMPLIFIER]


def run_sample(seed, cell, build, condition=DEFAULT_CONDITION):
    """vout and the amplifier's threshold shifts of one mismatch sample."""
    models = cell_models(cell)
    vectors = sample_vectors(models)
    text = deck_text(cell, f"{CORNER}_mm", seed, vectors, condition)
    log = runner.run_deck(pathlib.Path(build) / f"seed_{seed}", "sample.sp", text,
                          end_mark="MISMATCH-END")
    values = parse_log(log, vectors)
    return {"seed": seed, "vout_v": values["v(vout)"],
            **{f"delvto_{name.lower()}_v": values[vector]
               for name, vector in zip(AMPLIFIER, vectors[1:])}}


def nominal_point(cell, build, condition=DEFAULT_CONDITION):
    """vout and the amplifier's gm at tt with mismatch off."""
    models = cell_models(cell)
    vectors = ["v(vout)"] + [device_vector(models, name, "gm") for name in AMPLIFIER]
    log = runner.run_deck(pathlib.Path(build) / "nominal", "nominal.sp",
                          deck_text(cell, CORNER, None, vectors, condition),
                          end_mark="MISMATCH-END")
    values = parse_log(log, vectors)
    devices = {name: DeviceGm(name, models[name.lower()], values[vector])
               for name, vector in zip(AMPLIFIER, vectors[1:])}
    return values["v(vout)"], devices


def run_samples(seeds, cell, build, jobs=None, condition=DEFAULT_CONDITION):
    """One ngspice run per seed, at most the cores (runner.workers) at once."""
    if jobs is not None and (isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1):
        raise MismatchError(f"jobs must be a positive integer, got {jobs!r}")
    return runner.run_parallel(lambda seed: run_sample(seed, cell, build, condition),
                               seeds, jobs=jobs)


# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Summary:
    samples:     int
    mean:        float
    sigma:       float
    systematic:  float
    worst_seed:  int
    worst_error: float


def worst_sample(rows, vref=VREF_V):
    """Row of the largest |vout - vref|, ties to the lower seed."""
    if not rows:
        raise MismatchError("no samples to pick from")
    return max(rows, key=lambda row: (abs(row["vout_v"] - vref), -row["seed"]))


def summarize(rows, vref=VREF_V):
    if len(rows) < 2:
        raise MismatchError(f"a sigma needs at least 2 samples, got {len(rows)}")
    vouts = [row["vout_v"] for row in rows]
    mean = statistics.fmean(vouts)
    worst = worst_sample(rows, vref)
    return Summary(len(rows), mean, statistics.stdev(vouts), mean - vref,
                   worst["seed"], worst["vout_v"] - vref)


# ---------------------------------------------------------------------------
# Run file
# ---------------------------------------------------------------------------

COLUMNS = ["seed", "vout_v"] + [f"delvto_{name.lower()}_v" for name in AMPLIFIER]
HEADER_KEYS = ("command", "cell", "cell_sha256", "condition", "samples", "nominal_vout_v")
RULE = "# " + "-" * 75


def cell_hash(cell):
    return hashlib.sha256(pathlib.Path(cell).read_bytes()).hexdigest()


def write_run(path, rows, header):
    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise MismatchError(f"run header is missing {missing[0]}")
    lines = [RULE, f"# {pathlib.Path(path).name}    mismatch run of the LDO amplifier", RULE]
    lines += [f"# {key:<16} {header[key]}" for key in HEADER_KEYS]
    lines.append(",".join(COLUMNS))
    for row in rows:
        lines.append(",".join([str(row["seed"])] + [f"{row[column]:.10e}"
                                                    for column in COLUMNS[1:]]))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_run(path):
    """Header and rows of a run file, or MismatchError on any fault."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MismatchError(f"no run file at {path}")
    header, rows, seen_columns = {}, [], False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path.name} line {number}"
        if line.startswith("#"):
            fields = line[1:].strip().split(None, 1)
            if fields and fields[0] in HEADER_KEYS:
                if len(fields) < 2:
                    raise MismatchError(f"{where}: {fields[0]} has no value")
                if fields[0] in header:
                    raise MismatchError(f"{where}: {fields[0]} appears twice")
                header[fields[0]] = fields[1].strip()
            continue
        if not seen_columns:
            if line.split(",") != COLUMNS:
                raise MismatchError(f"{where}: column row is not {','.join(COLUMNS)}")
            seen_columns = True
            continue
        cells = line.split(",")
        if len(cells) != len(COLUMNS):
            raise MismatchError(f"{where}: {len(cells)} fields, expected {len(COLUMNS)}")
        if not re.fullmatch(r"\d+", cells[0]):
            raise MismatchError(f"{where}: seed {cells[0]!r} is not an integer")
        row = {"seed": int(cells[0])}
        for column, text in zip(COLUMNS[1:], cells[1:]):
            if not re.fullmatch(NUMBER, text):
                raise MismatchError(f"{where}: {column} {text!r} is not a number")
            row[column] = float(text)
        if any(row["seed"] == other["seed"] for other in rows):
            raise MismatchError(f"{where}: seed {row['seed']} appears twice")
        rows.append(row)
    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise MismatchError(f"{path.name}: header has no {missing[0]}")
    if not seen_columns:
        raise MismatchError(f"{path.name}: no column row")
    if not re.fullmatch(r"\d+", header["samples"]) or int(header["samples"]) != len(rows):
        raise MismatchError(f"{path.name}: header names {header['samples']} samples, "
                            f"file holds {len(rows)}")
    if not re.fullmatch(NUMBER, header["nominal_vout_v"]):
        raise MismatchError(f"{path.name}: nominal_vout_v {header['nominal_vout_v']!r} "
                            f"is not a number")
    parse_condition(header["condition"], path.name)
    return header, rows


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

CONDITION_OPTIONS = ("vdd", "load", "vref", "iref")


def condition_of(args):
    """Condition named by --spec or by the four value options."""
    given = [name for name in CONDITION_OPTIONS if getattr(args, name) is not None]
    if args.spec is not None:
        if given:
            raise MismatchError(f"--spec gives the condition, --{given[0]} cannot be "
                                f"given with it")
        return spec_file_condition(ROOT / args.spec)
    values = {name: getattr(args, name) for name in given}
    return dataclasses.replace(DEFAULT_CONDITION, **values)


def condition_options(args):
    """Condition options of a command line, as given."""
    if args.spec is not None:
        return f" --spec {args.spec}"
    return "".join(f" --{name} {getattr(args, name)!r}" for name in CONDITION_OPTIONS
                   if getattr(args, name) is not None)


def command_run(args):
    condition = condition_of(args)
    cell = (ROOT / args.cell).resolve()
    build = (ROOT / args.build).resolve()
    if not cell.is_file():
        raise MismatchError(f"cell netlist {args.cell} is missing")
    if args.samples < 2:
        raise MismatchError(f"--samples must be at least 2, got {args.samples}")
    start = time.monotonic()
    nominal_vout, _ = nominal_point(cell, build, condition)
    seeds = list(range(args.seed, args.seed + args.samples))
    rows = run_samples(seeds, cell, build, jobs=args.jobs, condition=condition)
    elapsed = time.monotonic() - start
    command = (f"python3 -m namsa.mismatch run --samples {args.samples} --seed {args.seed} "
               f"--out {args.out}" + (f" --cell {args.cell}" if args.cell != CELL else "")
               + condition_options(args))
    header = {
        "command":         command,
        "cell":            args.cell,
        "cell_sha256":     cell_hash(cell),
        "condition":       run_condition(condition),
        "samples":         str(args.samples),
        "nominal_vout_v":  f"{nominal_vout:.10e}",
    }
    write_run(ROOT / args.out, rows, header)
    summary = summarize(rows, condition.vref)
    print(f"samples              {summary.samples}")
    print(f"nominal vout         {nominal_vout:.6f} V")
    print(f"sample mean          {summary.mean:.6f} V")
    print(f"systematic error     {summary.systematic * 1e3:8.3f} mV")
    print(f"sample sigma         {summary.sigma * 1e3:8.3f} mV")
    print(f"worst sample         {summary.worst_error * 1e3:8.3f} mV at seed {summary.worst_seed}")
    print(f"run time             {elapsed:8.1f} s")
    return 0


def command_predict(args):
    condition = condition_of(args)
    cell = (ROOT / args.cell).resolve()
    design = netlist.load_design(ROOT / args.design)
    _, devices = nominal_point(cell, (ROOT / args.build).resolve(), condition)
    print(f"condition  {run_condition(condition)}")
    print(offset_text(offset_sigma(design, devices)))
    return 0


def command_constants(args):
    global_path, fet_path = kit_files()
    print(f"{'flavour':<14} {'constant mV um':>15} {'active terms'}")
    for flavour in FLAVOURS:
        constant = matching_constant(flavour, global_path)
        terms = ", ".join(active_terms(fet_path, model_name(flavour)))
        print(f"{flavour:<14} {constant * 1e3:15.3f} {terms}")
    return 0


def add_condition(command):
    command.add_argument("--spec", default=None,
                         help="spec YAML giving the four values below")
    command.add_argument("--vdd", type=float, default=None,
                         help=f"supply in V (default {VDD_V!r})")
    command.add_argument("--load", type=float, default=None,
                         help=f"load current in A (default {LOAD_A!r})")
    command.add_argument("--vref", type=float, default=None,
                         help=f"reference in V (default {VREF_V!r})")
    command.add_argument("--iref", type=float, default=None,
                         help=f"ibias current in A (default {IREF_A!r})")


def build_parser():
    parser = argparse.ArgumentParser(prog="python3 -m namsa.mismatch",
                                     description="amplifier offset of the LDO")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="fixed-seed Monte Carlo of the cell")
    run.add_argument("--samples", type=int, required=True)
    run.add_argument("--seed", type=int, required=True)
    run.add_argument("--out", required=True)
    run.add_argument("--cell", default=CELL)
    run.add_argument("--build", default="build/mismatch")
    run.add_argument("--jobs", type=int, default=None,
                     help="parallel ngspice runs, at most the cores (default all of them)")
    add_condition(run)
    predict = commands.add_parser("predict", help="Pelgrom sigma with gm from an ngspice op")
    predict.add_argument("--design", default="designs/ldo/design.yaml")
    predict.add_argument("--cell", default=CELL)
    predict.add_argument("--build", default="build/mismatch")
    add_condition(predict)
    commands.add_parser("constants", help="matching constants as parsed from the kit")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    handlers = {"run": command_run, "predict": command_predict, "constants": command_constants}
    try:
        return handlers[args.command](args)
    except (MismatchError, RunError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
