# ---------------------------------------------------------------------------
# passive.py    poly resistor and MIM figures at each corner
# ---------------------------------------------------------------------------
"""The kit's passive devices at each process corner and temperature.

The specification pairs each process corner with a passive corner.  Res
and cap are both high at ss and sf, both low at ff and typical at tt.  The
specification does not name fs, which takes low like ff, as its nfet is
fast.  The kit pairs its passive corners with typical transistors only, so
ngspice decks load the cards of the process corner's section of the
combined library with whole paths, and with the passive corner's files in
place of the nominal ones (model_lines), as sign-off loads a corner.

The passive table, build/tables/passive.json, holds one batch-ngspice run
of those models at each corner and temperature.  Each run measures both
0.35 um poly resistors at five lengths and four MIM plates.  A resistor is
fitted as a straight line in length, ohms per um of body plus a term for
its two ends, and a plate as an area, a perimeter and a corner term.  The
reader evaluates those fits inside the span of lengths and plates that the
run measured.
"""

import functools
import hashlib
import json
import math
import os
import pathlib
import re
import sys
import threading
import time

import numpy as np

from namsa import netlist, runner
from namsa.char import build, grid
from namsa.runner import RunError

# passive corner that each process corner takes, as the specification pairs them
PASSIVE_CORNERS = {"tt": "typ", "ss": "high", "sf": "high", "ff": "low", "fs": "low"}

# ---------------------------------------------------------------------------
# Table settings
# ---------------------------------------------------------------------------
RESISTOR_MODELS      = netlist.RESISTOR_MODELS
RESISTOR_WIDTH_UM    = netlist.RESISTOR_WIDTH_UM
RESISTOR_LENGTHS_UM  = (0.5, 2.0, 10.0, 40.0, 100.0)
MIM_MODEL            = netlist.MIM_MODEL
# three squares fix area, perimeter and corner terms, and the strip checks them
MIM_PLATES_UM        = ((5.0, 5.0), (20.0, 20.0), (80.0, 80.0), (5.0, 80.0))
MIM_FREQUENCY_HZ     = 1.0e6
# Measure the resistors at 1 mV, because the body of res_xhigh_po has a
# voltage coefficient that would bend its line at larger drive.
TEST_V               = 1.0e-3
LENGTH_GRID_UM       = 0.01
# largest misfit of a line or plane fit, as a share of the measured value
FIT_LIMIT            = 1.0e-6
# largest step between a stored fit and the fit of its stored points
STORED_FIT_LIMIT     = 1.0e-9

TABLE_NAME  = "passive.json"
FOLDER      = grid.ROOT / "build/tables"
FORMAT      = 1
GENERATOR   = "namsa/passive.py, namsa tables --passive"
DECK        = "passive.sp"
END_MARK    = "NAMSA-PASSIVE-END"
OHMS_MARK   = "PASSIVE-OHMS"
MIM_MARK    = "PASSIVE-MIM"


class PassiveError(ValueError):
    pass


class StalePassiveError(PassiveError):
    pass


# ---------------------------------------------------------------------------
# Model lines
# ---------------------------------------------------------------------------
SECTION_START = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
SECTION_END   = re.compile(r"^\s*\.endl\b", re.IGNORECASE)
INCLUDE_CARD  = re.compile(r"^\s*\.inc(?:lude)?\s+(?:\"([^\"]+)\"|'([^']+)'|(\S+))\s*$",
                           re.IGNORECASE)
LIB_CARD      = re.compile(r"^\s*\.lib\s+(?:\"([^\"]+)\"|'([^']+)'|(\S+))\s+(\S+)\s*$",
                           re.IGNORECASE)


def check_corner(corner):
    """Raise PassiveError on a corner that the specification does not pair."""
    if corner not in PASSIVE_CORNERS:
        raise PassiveError(f"unknown corner {corner!r}, known are {' '.join(PASSIVE_CORNERS)}")


def _section_cards(path, section):
    """Cards of one library section, includes with whole paths, called sections written out."""
    cards, inside, found = [], False, False
    for line in path.read_text(errors="replace").splitlines():
        start = SECTION_START.match(line)
        if start and not inside and start.group(1).lower() == section.lower():
            inside = found = True
            continue
        if not inside:
            continue
        if SECTION_END.match(line):
            inside = False
            continue
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        include, lib = INCLUDE_CARD.match(line), LIB_CARD.match(line)
        if include:
            name = next(group for group in include.groups() if group)
            cards.append(f".include {path.parent / name}")
        elif lib:
            name = next(group for group in lib.groups()[:3] if group)
            cards += _section_cards(path.parent / name, lib.group(4))
        else:
            cards.append(stripped)
    if not found:
        raise PassiveError(f"{path} has no section {section!r}")
    if inside:
        raise PassiveError(f"{path} section {section!r} has no .endl")
    return cards


def model_lines(corner, mismatch=False, library=None):
    """ngspice lines that load the kit's models of a process corner with its passive corner.

    The lines are the cards of the corner's section of the combined library
    (its _mm section where `mismatch` is set), with whole include paths and
    res_nom, cap_nom and res_typical__cap_typical replaced by the passive
    corner's files.  `library` replaces the kit's combined library.
    """
    check_corner(corner)
    library = pathlib.Path(library or runner.kit_library()).absolute()
    section = corner + ("_mm" if mismatch else "")
    text = "\n".join(_section_cards(library, section))
    passive = PASSIVE_CORNERS[corner]
    if passive != "typ":
        if "res_nom" not in text or "cap_nom" not in text:
            raise PassiveError(f"section {section} of {library.name} names no nominal "
                               f"passive corner to replace")
        text = text.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
        text = text.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}")
    lines = text.split("\n") if text else []
    for line in lines:
        include = INCLUDE_CARD.match(line)
        if include and not pathlib.Path(include.group(3)).is_file():
            raise PassiveError(f"section {section} of {library.name} reads "
                               f"{include.group(3)}, which does not exist")
    return lines


def model_files(lines):
    """Every file that model lines read, nested includes too, in read order."""
    files, pending = [], []
    for line in lines:
        include = INCLUDE_CARD.match(line)
        if include:
            pending.append((pathlib.Path(include.group(3)), None))
    while pending:
        path, section = pending.pop(0)
        path = path.resolve()
        if not path.is_file():
            raise PassiveError(f"the models read {path}, which does not exist")
        if path in files and section is None:
            continue
        if path not in files:
            files.append(path)
        body = (_raw_section(path, section) if section
                else path.read_text(errors="replace").splitlines())
        for line in body:
            include, lib = build.INCLUDE.match(line), build.LIB.match(line)
            # ngspice resolves a nested include against the including file
            if include:
                name = next(group for group in include.groups() if group)
                pending.append((path.parent / name, None))
            elif lib:
                name = next(group for group in lib.groups()[:3] if group)
                pending.append((path.parent / name, lib.group(4)))
    return files


def _raw_section(path, section):
    try:
        return build._section_lines(path, section)
    except RunError as error:
        raise PassiveError(str(error)) from None


def model_hash(corner):
    """sha256 over the model lines of a corner and every file they read."""
    lines = model_lines(corner)
    base = runner.kit_library().resolve().parent
    digest = hashlib.sha256()
    digest.update(f"corner {corner} passive {PASSIVE_CORNERS[corner]}\n".encode())
    for path in model_files(lines):
        digest.update(os.path.relpath(path, base).encode() + b"\0")
        digest.update(path.read_bytes() + b"\0")
    return digest.hexdigest()


# ---------------------------------------------------------------------------
# Conditions and commands
# ---------------------------------------------------------------------------

def condition_key(corner, temp_c):
    """Key of a condition in the table, as the command line writes it, e.g. ss:-40."""
    return f"{corner}:{float(temp_c):g}"


def check_conditions(conditions):
    """(corner, temp_c) pairs, checked, without repeats, in the given order."""
    checked = []
    for corner, temp_c in conditions:
        check_corner(corner)
        if isinstance(temp_c, bool) or not isinstance(temp_c, (int, float)) \
                or not math.isfinite(temp_c):
            raise PassiveError(f"temperature {temp_c!r} is not a number")
        pair = (corner, float(temp_c))
        if pair not in checked:
            checked.append(pair)
    return checked


def build_command(conditions=None, folder=None):
    """The namsa command that builds the passive table, or adds the given conditions."""
    words = ["namsa", "tables", "--passive"]
    if conditions:
        words += ["--condition"] + [condition_key(*pair) for pair in conditions]
    if folder is not None and pathlib.Path(folder).absolute() != FOLDER:
        words += ["--folder", str(folder)]
    return " ".join(words)


def table_path(folder=None):
    return pathlib.Path(FOLDER if folder is None else folder) / TABLE_NAME


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
# Each resistor has r1 and its body at ground and a 1 mV source on r0, and
# each plate has c1 at ground and a 1 V ac source on c0, so that one op and
# one single-point ac give every figure of a condition.

def ohms_vector(model_index, length_index):
    return f"ohms_{model_index + 1}_{length_index + 1}"


def farads_vector(plate_index):
    return f"farads_{plate_index + 1}"


def _number(value):
    return f"{value:.6g}"


def deck_text(corner, temp_c):
    passive = PASSIVE_CORNERS[corner]
    lines = [
        f"* namsa passive table, {corner} {temp_c:g} C, {passive} resistors and capacitors",
        "* generated by namsa/passive.py; do not edit",
        *model_lines(corner),
        f".temp {temp_c:g}",
        ".option noinit",
        "",
        "* poly resistors",
    ]
    for model_index, model in enumerate(RESISTOR_MODELS):
        for length_index, length in enumerate(RESISTOR_LENGTHS_UM):
            node = f"r{model_index + 1}_{length_index + 1}"
            lines.append(f"V{node} {node} 0 dc {_number(TEST_V)}")
            lines.append(f"X{node} {node} 0 0 {model} l={_number(length)}")
    lines += ["", "* MIM plates"]
    for plate_index, (width, length) in enumerate(MIM_PLATES_UM):
        node = f"m{plate_index + 1}"
        lines.append(f"V{node} {node} 0 dc 0 ac 1")
        lines.append(f"X{node} {node} 0 {MIM_MODEL} w={_number(width)} l={_number(length)}")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "op",
    ]
    # resistance from each source's current, which flows into its plus node
    ohms = []
    for model_index in range(len(RESISTOR_MODELS)):
        for length_index in range(len(RESISTOR_LENGTHS_UM)):
            name = ohms_vector(model_index, length_index)
            node = f"r{model_index + 1}_{length_index + 1}"
            lines.append(f"let {name} = -{_number(TEST_V)}/i(v{node})")
            ohms.append(name)
    lines += [f"echo {OHMS_MARK}-BEGIN", *(f"print {name}" for name in ohms),
              f"echo {OHMS_MARK}-END"]
    # capacitance from the imaginary current at one frequency
    lines.append(f"ac lin 1 {_number(MIM_FREQUENCY_HZ)} {_number(MIM_FREQUENCY_HZ)}")
    farads = []
    for plate_index in range(len(MIM_PLATES_UM)):
        name = farads_vector(plate_index)
        lines.append(f"let {name} = -imag(i(vm{plate_index + 1}))"
                     f"/(2*pi*{_number(MIM_FREQUENCY_HZ)})")
        farads.append(name)
    lines += [f"echo {MIM_MARK}-BEGIN", *(f"print {name}" for name in farads),
              f"echo {MIM_MARK}-END",
              f"echo {END_MARK}", ".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Fits
# ---------------------------------------------------------------------------

def resistor_fit(lengths, ohms, where):
    """(ohms per um, end ohms) of a straight line through the points, checked for misfit."""
    lengths, ohms = np.asarray(lengths, float), np.asarray(ohms, float)
    if len(lengths) < 3 or len(ohms) != len(lengths):
        raise PassiveError(f"{where}: {len(ohms)} resistances for {len(lengths)} lengths, "
                           f"a fit needs three or more")
    if not np.all(np.isfinite(ohms)) or np.any(ohms <= 0):
        raise PassiveError(f"{where}: resistances are not all positive numbers")
    slope, intercept = np.polyfit(lengths, ohms, 1)
    misfit = np.max(np.abs(slope * lengths + intercept - ohms) / ohms)
    # The end term is the heads less the body that the model's length offset
    # removes, so it may be negative (res_xhigh_po takes 59.2 nm off each body).
    if slope <= 0:
        raise PassiveError(f"{where}: the line through the resistances falls with length")
    if misfit > FIT_LIMIT:
        raise PassiveError(f"{where}: resistances stray {misfit:.2g} from a straight line "
                           f"in length, more than {FIT_LIMIT:g}")
    return float(slope), float(intercept)


def mim_fit(plates, farads, where):
    """(F/um2, F/um of perimeter, F per plate) through the plates, checked for misfit."""
    plates, farads = np.asarray(plates, float), np.asarray(farads, float)
    if len(plates) < 4 or len(farads) != len(plates):
        raise PassiveError(f"{where}: {len(farads)} capacitances for {len(plates)} plates, "
                           f"a checked fit needs four or more")
    if not np.all(np.isfinite(farads)) or np.any(farads <= 0):
        raise PassiveError(f"{where}: capacitances are not all positive numbers")
    width, length = plates[:, 0], plates[:, 1]
    terms = np.column_stack([width * length, 2.0 * (width + length), np.ones(len(plates))])
    # fit in fF, so that the three columns weigh alike
    solution = np.linalg.lstsq(terms, farads * 1e15, rcond=None)[0] * 1e-15
    misfit = np.max(np.abs(terms @ solution - farads) / farads)
    if solution[0] <= 0:
        raise PassiveError(f"{where}: the plate fit has area term {solution[0]:g} F/um2")
    if misfit > FIT_LIMIT:
        raise PassiveError(f"{where}: capacitances stray {misfit:.2g} from the area, "
                           f"perimeter and corner fit, more than {FIT_LIMIT:g}")
    return tuple(float(value) for value in solution)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run_folder(folder, corner, temp_c):
    return pathlib.Path(folder) / "runs" / f"passive_{corner}_{temp_c:g}"


def run_condition(corner, temp_c, folder):
    """Run ngspice at one condition and return its figures as the table stores them."""
    work = run_folder(folder, corner, temp_c)
    label = f"passive {corner} {temp_c:g} C"
    try:
        log = runner.run_deck(work, DECK, deck_text(corner, temp_c), end_mark=END_MARK)
    except RunError as error:
        raise RunError(f"{label}: {error}") from None
    ohms_names = [ohms_vector(model_index, length_index)
                  for model_index in range(len(RESISTOR_MODELS))
                  for length_index in range(len(RESISTOR_LENGTHS_UM))]
    farads_names = [farads_vector(index) for index in range(len(MIM_PLATES_UM))]
    try:
        ohms = runner.value_block(log, ohms_names, OHMS_MARK, error=PassiveError)
        farads = runner.value_block(log, farads_names, MIM_MARK, error=PassiveError)
    except PassiveError as error:
        raise PassiveError(f"{label}: {work / 'ngspice.log'} {error}") from None
    resistors = {}
    for model_index, model in enumerate(RESISTOR_MODELS):
        values = [ohms[ohms_vector(model_index, length_index)]
                  for length_index in range(len(RESISTOR_LENGTHS_UM))]
        per_um, ends = resistor_fit(RESISTOR_LENGTHS_UM, values, f"{label} {model}")
        resistors[model] = {"ohms": values, "ohms_per_um": per_um, "end_ohms": ends}
    values = [farads[name] for name in farads_names]
    area, perimeter, corner_f = mim_fit(MIM_PLATES_UM, values, f"{label} {MIM_MODEL}")
    return {
        "corner":     corner,
        "temp_c":     float(temp_c),
        "passive":    PASSIVE_CORNERS[corner],
        "resistors":  resistors,
        "mim":        {"farads": values, "area_f_per_um2": area,
                       "perimeter_f_per_um": perimeter, "corner_f": corner_f},
    }


def header_of(conditions):
    return {
        "generator":            GENERATOR,
        "format":               FORMAT,
        "kit":                  str(runner.kit_library()),
        "library":              build.LIBRARY,
        "ngspice":              build.ngspice_version(),
        "conditions":           [condition_key(*pair) for pair in conditions],
        "passive_corners":      {corner: PASSIVE_CORNERS[corner] for corner, _ in conditions},
        "model_hash":           {corner: model_hash(corner)
                                 for corner in dict.fromkeys(corner for corner, _ in conditions)},
        "resistor_models":      list(RESISTOR_MODELS),
        "resistor_width_um":    RESISTOR_WIDTH_UM,
        "resistor_lengths_um":  list(RESISTOR_LENGTHS_UM),
        "test_v":               TEST_V,
        "mim_model":            MIM_MODEL,
        "mim_plates_um":        [list(plate) for plate in MIM_PLATES_UM],
        "mim_frequency_hz":     MIM_FREQUENCY_HZ,
        "command":              build_command(conditions),
    }


def store_table(path, header, figures):
    """Write the table through a part file, so a broken write leaves no table."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(path.name + ".part")
    part.write_text(json.dumps({"header": header, "figures": figures}, indent=1) + "\n")
    os.replace(part, path)


def plan(conditions, folder):
    """(conditions to run, stored figures to keep) for a table at the given conditions.

    A current table keeps its figures and runs only the conditions it lacks.
    A stale one runs its own conditions and the given ones again.  A garbled
    table raises, so that it is looked at before it is replaced.
    """
    path = table_path(folder)
    if not path.is_file():
        return list(conditions), {}
    try:
        table = load_table(path)
    except StalePassiveError:
        return check_conditions([*_stored_conditions(path), *conditions]), {}
    missing = [pair for pair in conditions if condition_key(*pair) not in table["figures"]]
    return missing, dict(table["figures"])


def _stored_conditions(path):
    """Conditions that a stored table names, or none when it cannot be read."""
    try:
        keys = json.loads(path.read_text())["header"]["conditions"]
        pairs = [(key.rpartition(":")[0], float(key.rpartition(":")[2])) for key in keys]
        return check_conditions(pairs)
    except (OSError, ValueError, KeyError, TypeError, AttributeError):
        return []


def _count(number):
    return f"{number} condition" + ("" if number == 1 else "s")


def build_table(conditions=None, folder=None, force=False, jobs=None, stream=None):
    """Build the passive table at each (corner, temp_c), or add what it lacks, and return its path.

    The default conditions are those of the MOS tables (grid.DEFAULT_CONDITIONS).
    Conditions already current are kept unless `force` is set.
    """
    conditions = check_conditions(grid.DEFAULT_CONDITIONS if conditions is None
                                  else conditions)
    stream = stream or sys.stderr
    folder = pathlib.Path(FOLDER if folder is None else folder)
    path = table_path(folder)
    if force:
        pending, kept = check_conditions([*_stored_conditions(path), *conditions]), {}
    else:
        pending, kept = plan(conditions, folder)
    if not pending:
        print(f"passive: {_count(len(kept))}, all current", file=stream, flush=True)
        return path
    jobs = min(jobs or runner.workers(), runner.workers(), len(pending))
    print(f"passive: {_count(len(pending))} to run, {len(kept)} current, {jobs} at once",
          file=stream, flush=True)
    done, lock, start = [0], threading.Lock(), time.monotonic()

    def one(pair):
        begun = time.monotonic()
        figures = run_condition(*pair, folder)
        with lock:
            done[0] += 1
            print(f"passive: {done[0]}/{len(pending)} done, {pair[0]} {pair[1]:g} C, "
                  f"{time.monotonic() - begun:.0f} s", file=stream, flush=True)
        return figures

    results = runner.run_parallel(one, pending, jobs)
    figures = dict(kept)
    for pair, result in zip(pending, results):
        figures[condition_key(*pair)] = result
    # conditions in corner order, then by temperature
    figures = dict(sorted(figures.items(), key=lambda item: (
        list(PASSIVE_CORNERS).index(item[1]["corner"]), item[1]["temp_c"])))
    every = [(entry["corner"], entry["temp_c"]) for entry in figures.values()]
    store_table(path, header_of(every), figures)
    print(f"passive: {len(pending)} runs in {time.monotonic() - start:.0f} s, wrote {path}",
          file=stream, flush=True)
    return path


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------
HEADER_FIELDS = ("generator", "format", "kit", "ngspice", "conditions", "model_hash",
                 "resistor_models", "resistor_lengths_um", "mim_model", "mim_plates_um",
                 "command")


def _garbled(path, what):
    return PassiveError(f"passive table {path} is garbled: {what}; "
                        f"`{build_command(folder=path.parent)} --force` builds it again")


def _number_list(value, count):
    return (isinstance(value, list) and len(value) == count
            and all(isinstance(item, (int, float)) and not isinstance(item, bool)
                    and math.isfinite(item) for item in value))


def _close(first, second):
    return abs(first - second) <= STORED_FIT_LIMIT * max(abs(first), abs(second))


def _check_figures(path, key, entry):
    """Raise PassiveError unless one condition's figures are whole and match their fits."""
    if not isinstance(entry, dict) or not all(name in entry for name in
                                              ("corner", "temp_c", "resistors", "mim")):
        raise _garbled(path, f"condition {key} lacks corner, temp_c, resistors or mim")
    if condition_key(entry["corner"], entry["temp_c"]) != key:
        raise _garbled(path, f"condition {key} holds {entry['corner']} {entry['temp_c']} C")
    resistors = entry["resistors"]
    for model in RESISTOR_MODELS:
        figures = resistors.get(model) if isinstance(resistors, dict) else None
        if not isinstance(figures, dict) or \
                not _number_list(figures.get("ohms"), len(RESISTOR_LENGTHS_UM)) or \
                not _number_list([figures.get("ohms_per_um"), figures.get("end_ohms")], 2):
            raise _garbled(path, f"condition {key} has no whole figures of {model}")
        try:
            fit = resistor_fit(RESISTOR_LENGTHS_UM, figures["ohms"], f"{key} {model}")
        except PassiveError as error:
            raise _garbled(path, str(error)) from None
        if not (_close(fit[0], figures["ohms_per_um"]) and _close(fit[1], figures["end_ohms"])):
            raise _garbled(path, f"condition {key}: the fit of {model} does not match "
                                 f"its resistances")
    mim = entry["mim"]
    terms = ("area_f_per_um2", "perimeter_f_per_um", "corner_f")
    if not isinstance(mim, dict) or not _number_list(mim.get("farads"), len(MIM_PLATES_UM)) \
            or not _number_list([mim.get(term) for term in terms], 3):
        raise _garbled(path, f"condition {key} has no whole figures of {MIM_MODEL}")
    try:
        fit = mim_fit(MIM_PLATES_UM, mim["farads"], f"{key} {MIM_MODEL}")
    except PassiveError as error:
        raise _garbled(path, str(error)) from None
    # the corner term is near zero, so it is held to the area term's scale
    scale = abs(fit[0])
    if not (_close(fit[0], mim["area_f_per_um2"]) and _close(fit[1], mim["perimeter_f_per_um"])
            and abs(fit[2] - mim["corner_f"]) <= 1e-6 * scale):
        raise _garbled(path, f"condition {key}: the plate fit does not match its capacitances")


def load_table(path, check_hash=True):
    """Load and check the passive table, and raise PassiveError at the first fault."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PassiveError(f"no passive table {path}; `{build_command(folder=path.parent)}` "
                           f"builds it")
    try:
        data = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise _garbled(path, f"not JSON ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("header"), dict) \
            or not isinstance(data.get("figures"), dict):
        raise _garbled(path, "no header and figures")
    header, figures = data["header"], data["figures"]
    missing = [field for field in HEADER_FIELDS if field not in header]
    if missing:
        raise _garbled(path, f"header lacks {', '.join(missing)}")
    if not isinstance(header["conditions"], list) or \
            sorted(map(str, header["conditions"])) != sorted(figures):
        raise _garbled(path, "header conditions and figures differ")
    # another format, ngspice, grid or kit makes the table stale, not garbled
    rebuild = f"`{build_command(folder=path.parent)}` builds it again"
    if header["format"] != FORMAT:
        raise StalePassiveError(f"passive table {path} has format {header['format']}, "
                                f"this namsa reads {FORMAT}; {rebuild}")
    if header["resistor_models"] != list(RESISTOR_MODELS) or \
            header["resistor_lengths_um"] != list(RESISTOR_LENGTHS_UM) or \
            header["mim_model"] != MIM_MODEL or \
            header["mim_plates_um"] != [list(plate) for plate in MIM_PLATES_UM]:
        raise StalePassiveError(f"passive table {path} holds other devices, lengths or "
                                f"plates than this namsa measures; {rebuild}")
    for key, entry in figures.items():
        _check_figures(path, key, entry)
    if check_hash:
        if header["ngspice"] != build.ngspice_version():
            raise StalePassiveError(f"passive table {path} was built by {header['ngspice']}, "
                                    f"PATH has {build.ngspice_version()}; {rebuild}")
        hashes = header["model_hash"]
        for corner in dict.fromkeys(entry["corner"] for entry in figures.values()):
            if not isinstance(hashes, dict) or hashes.get(corner) != model_hash(corner):
                raise StalePassiveError(f"passive table {path} was built from other model "
                                        f"files at {corner}; {rebuild}")
    return data


@functools.lru_cache(maxsize=8)
def _cached_table(path, stamp):
    return load_table(path)


def table(folder=None):
    """The checked passive table of a folder, read again when the file changes."""
    path = table_path(folder).absolute()
    try:
        status = path.stat()
    except FileNotFoundError:
        raise PassiveError(f"no passive table {path}; `{build_command(folder=path.parent)}` "
                           f"builds it") from None
    return _cached_table(path, (status.st_mtime_ns, status.st_size))


def figures_at(corner, temp_c, folder=None):
    """One condition's figures, or a PassiveError that names the command adding it."""
    check_corner(corner)
    if isinstance(temp_c, bool) or not isinstance(temp_c, (int, float)) \
            or not math.isfinite(temp_c):
        raise PassiveError(f"temperature {temp_c!r} is not a number")
    data = table(folder)
    key = condition_key(corner, temp_c)
    if key not in data["figures"]:
        path = table_path(folder)
        raise PassiveError(f"passive table {path} has no condition {key}; "
                           f"`{build_command([(corner, temp_c)], path.parent)}` adds it")
    return data["figures"][key]


def _resistor(model, corner, temp_c, folder):
    if model not in RESISTOR_MODELS:
        raise PassiveError(f"the passive table holds no resistor {model!r}; "
                           f"`{build_command(folder=folder)}` builds "
                           f"{' and '.join(RESISTOR_MODELS)}")
    return figures_at(corner, temp_c, folder)["resistors"][model]


def _inside(value, low, high, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PassiveError(f"{what} {value!r} is not a number")
    if not low - 1e-9 <= value <= high + 1e-9:
        raise PassiveError(f"{what} {value:g} um lies outside the {low:g} to {high:g} um "
                           f"that the passive table measured")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def ohms(model, l_um, corner, temp_c, folder=None):
    """Resistance in ohms of a 0.35 um kit poly resistor of length l_um, at a corner and temperature."""
    figures = _resistor(model, corner, temp_c, folder)
    _inside(l_um, RESISTOR_LENGTHS_UM[0], RESISTOR_LENGTHS_UM[-1], f"{model} length")
    return figures["ohms_per_um"] * float(l_um) + figures["end_ohms"]


def length_for(model, target_ohms, corner="tt", temp_c=27.0, folder=None):
    """Length in um, on the 0.01 um grid, whose resistance at the corner is nearest the target."""
    figures = _resistor(model, corner, temp_c, folder)
    if isinstance(target_ohms, bool) or not isinstance(target_ohms, (int, float)) \
            or not math.isfinite(target_ohms):
        raise PassiveError(f"target {target_ohms!r} is not a number of ohms")
    per_um, ends = figures["ohms_per_um"], figures["end_ohms"]
    low, high = RESISTOR_LENGTHS_UM[0], RESISTOR_LENGTHS_UM[-1]
    steps = round((target_ohms - ends) / per_um / LENGTH_GRID_UM)
    if not low - 1e-9 <= steps * LENGTH_GRID_UM <= high + 1e-9:
        raise PassiveError(f"{model} reaches {per_um * low + ends:.6g} to "
                           f"{per_um * high + ends:.6g} ohm at {corner} {temp_c:g} C over the "
                           f"{low:g} to {high:g} um that the passive table measured, "
                           f"not {target_ohms:g} ohm")
    # the nearest of the grid lengths either side of the rounded one
    candidates = [round((steps + offset) * LENGTH_GRID_UM, 2) for offset in (-1, 0, 1)]
    candidates = [length for length in candidates if low - 1e-9 <= length <= high + 1e-9]
    return min(candidates, key=lambda length: abs(per_um * length + ends - target_ohms))


def mim_capacitance(w_um, l_um, corner="tt", temp_c=27.0, folder=None):
    """Capacitance in farads of one cap_mim_m3_1 plate of W by L um at a corner."""
    mim = figures_at(corner, temp_c, folder)["mim"]
    sides = [side for plate in MIM_PLATES_UM for side in plate]
    _inside(w_um, min(sides), max(sides), f"{MIM_MODEL} width")
    _inside(l_um, min(sides), max(sides), f"{MIM_MODEL} length")
    w_um, l_um = float(w_um), float(l_um)
    return (mim["area_f_per_um2"] * w_um * l_um + mim["perimeter_f_per_um"] * 2 * (w_um + l_um)
            + mim["corner_f"])
