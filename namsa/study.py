# ---------------------------------------------------------------------------
# study.py    predicted against simulated figures, case by case
# ---------------------------------------------------------------------------
"""The prediction study of the plan, section 6.11.

Each case is a regulator specification: specs/ldo.yaml, whose design is the
committed designs/ldo/design.yaml that `make resize` holds equal to a new
sizing, and every YAML file of tests/cases/study, which the study sizes
again into build/study/CASE.  Each design's netlist is then simulated at
the schematic level with the benches of benches/ (loop, dc, dropout, psrr,
step, settle, startup) merged into one ngspice run per case and corner,
with the loads looped inside the run.  The corners are tt at 27 C and the
middle of the spec's supply pair, ss and sf at -40 C and the lowest
supply, and ff at 125 C and the highest supply.  A spec with an external
load capacitance cload has its phase margin taken at zero and at each
non-zero value of ldo.cload_values, as the design loop judges it.  The
merged run holds the loop bench at cload_ext 0, and the loop bench alone
runs once more at each non-zero value, since its figures keep their names
and counts.

The predictors are compared with the simulation within the plan's bounds.

  figure           predicted by            simulated by                 bound
  amp_current      dcop.py, 5 loads        dc bench iq_ua               25 %
  phase_margin     lti.py, 3 loads, cload  loop bench pm_deg, cload_ext 8 deg
  psrr             lti.py, 2 loads         psrr bench psrr_db           3 dB
  load_regulation  dcop.py, load ends      settle bench, settled tran   25 % or 0.5 mV
  vout_error       dcop.py, 5 loads        dc bench err_mv              2 mV
  offset_sigma     mismatch.py at tt       committed 40-sample run      25 %

A figure misses when any of its conditions lies outside the bound, or when
either side has no value there (no regulated state, a run that failed or a
stale mismatch run); a missing value is never read as zero.  Each miss is
a row `study:CASE:FIGURE` of signoff/pending with both values at its worst
condition.  `namsa study` fails on a miss that the list lacks and on a
listed row that no longer misses, and on a doc/study.rst that differs from
the one it writes; `namsa study --update` writes both.
"""

import concurrent.futures
import dataclasses
import math
import pathlib
import re
import statistics

import yaml

from namsa import bench, dcop, lti, mismatch, netlist, runner
from namsa import spec as specs
from namsa.blocks import ldo

ROOT = pathlib.Path(__file__).resolve().parents[1]

# ---------------------------------------------------------------------------
# Study settings
# ---------------------------------------------------------------------------
CASE_FOLDER   = "tests/cases/study"
BUILD_FOLDER  = "build/study"
PENDING       = "signoff/pending"
DOC           = "doc/study.rst"
SPEC_CASE     = ("ldo", "specs/ldo.yaml", "designs/ldo/design.yaml", "cells/ldo.spice")
MISMATCH_FILE = "{name}.mismatch.csv"

# corner, temperature C, supply of the spec's pair
CORNERS = (("tt", 27.0, "middle"), ("ss", -40.0, "lowest"), ("sf", -40.0, "lowest"),
           ("ff", 125.0, "highest"))

AC_GRID = lti.log_grid(1.0, 1.0e9, 10)

# parameters of the loop bench that a spec sets, beside cload_ext
LOOP_PARAMETERS = ("vref", "iref", "iload_lo", "iload_mid", "iload_hi")

# figure, unit, bound, relative bound, least absolute bound
BOUNDS = {
    "amp_current":     ("uA",  None, 0.25, None),
    "phase_margin":    ("deg", 8.0,  None, None),
    "psrr":            ("dB",  3.0,  None, None),
    "load_regulation": ("mV",  None, 0.25, 0.5),
    "vout_error":      ("mV",  2.0,  None, None),
    "offset_sigma":    ("mV",  None, 0.25, None),
}
FIGURES = tuple(BOUNDS)
PREFIX = "study:"


class StudyError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Case:
    name:      str
    spec_path: str          # relative to the root
    design:    str
    cell:      str
    reason:    str
    sized:     bool         # the study sizes it, else the committed design stands


def reason_line(path):
    """The case's one-line reason, its first line after '# study case:'."""
    first = pathlib.Path(path).read_text().splitlines()[:1]
    if not first or not first[0].startswith("# study case: "):
        raise StudyError(f"{path}: the first line must be '# study case: REASON'")
    return first[0][len("# study case: "):].strip()


def cases(root=ROOT, case_folder=CASE_FOLDER, build=BUILD_FOLDER):
    """specs/ldo.yaml and every case of the case folder, by name."""
    root = pathlib.Path(root)
    name, spec_path, design, cell = SPEC_CASE
    found = [Case(name, spec_path, design, cell,
                  "the first release's specification, as committed", False)]
    paths = sorted((root / case_folder).glob("*.yaml"))
    if not paths:
        raise StudyError(f"no case in {case_folder}")
    for path in paths:
        case = path.stem
        if case == name:
            raise StudyError(f"{path}: the name {name} belongs to {spec_path}")
        found.append(Case(case, str(path.relative_to(root)),
                          f"{build}/{case}/design.yaml", f"{build}/{case}/ldo.spice",
                          reason_line(path), True))
    return found


def size_case(case, root=ROOT):
    """Size one case into its build folder; return its rows' failing names and count."""
    root = pathlib.Path(root)
    if not case.sized:
        return None
    # the paths stay relative, since the netlist's first line names the
    # design and the committed mismatch runs hold the netlist's sha256
    spec, found, record, rows = ldo.size(case.spec_path, case.design, case.cell, root=root)
    # a search cut off at its bound has not sized the case, as namsa size's exit 4 says
    if found.stopped:
        raise StudyError(f"{case.name}: the search reached its bound of {found.bound} "
                         f"candidates before it finished")
    return {"met": record["met"], "candidates": found.count, "stopped": found.stopped,
            "failing": [name for name, row in rows.items() if row.binding and not row.met]}


def sizing_record(case, root=ROOT):
    """met, candidates and failing rows as the case's design.yaml records them."""
    record = yaml.safe_load((pathlib.Path(root) / case.design).read_text())
    failing = [name for name, row in record["rows"].items()
               if row["binding"] and not row["met"]]
    return {"met": bool(record["met"]), "candidates": record["candidates"],
            "failing": failing}


# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------

def conditions(spec):
    """(corner, temp C, vdd V) of the study for a spec."""
    low, high = spec["vdd"]
    supply = {"middle": round(0.5 * (low + high), 6), "lowest": low, "highest": high}
    return [(corner, temp_c, supply[which]) for corner, temp_c, which in CORNERS]


def bench_values(spec):
    """The benches' parameters for a spec's reference, bias and loads."""
    light, middle, heavy = ldo.ac_loads(spec)
    return {"vref": spec["vout"], "iref": spec["iref"], "iload_lo": light,
            "iload_mid": middle, "iload_hi": heavy, "psrr_hz": spec["psrr_fbw"],
            "istep_lo": heavy / 10, "istep_hi": heavy}


def cload_values(spec):
    """Non-zero external load capacitances of a spec's phase margin, F, in order."""
    return [value for value in ldo.cload_values(spec) if value > 0]


def loop_values(spec, cload):
    """The loop bench's parameters alone, with cload_ext at `cload`."""
    values = bench_values(spec)
    return {**{name: values[name] for name in LOOP_PARAMETERS}, "cload_ext": cload}


def label(corner, temp_c, vdd, load=None, cload=0.0):
    text = f"{corner} {temp_c:g} C {vdd:g} V"
    text = text if load is None else f"{text} {load * 1e6:g} uA"
    return text if not cload else f"{text} cload {cload * 1e12:g} pF"


# ---------------------------------------------------------------------------
# Predictions
# ---------------------------------------------------------------------------

def predict(design, spec, corner, temp_c, vdd):
    """Predicted figures at one condition; a figure without a state is None.

    The keys follow the benches: iq_ua, err_mv, loadreg_mv (the load ends),
    pm_deg and psrr_db (lists in load order), ugf_mhz and dropout_mv, all
    at cload 0.  pm_deg_cload and ugf_mhz_cload hold, by each non-zero
    value of cload_values, the margins in load order and the frequency at
    the largest load.
    """
    vref, iref = spec["vout"], spec["iref"]
    loads = ldo.sweep_loads(spec)
    light, middle, heavy = ldo.ac_loads(spec)
    ops, start, notes = {}, None, []
    for load in loads:
        try:
            op = dcop.solve(design, corner, temp_c, vdd, load, vref, iref, start=start)
        except dcop.NoSolution as error:
            notes.append(f"no regulated state at {load * 1e6:g} uA ({error})")
            continue
        ops[load] = op
        start = dcop.state_vector(op)
    cloads = cload_values(spec)
    figures = {"iq_ua": None, "err_mv": None, "loadreg_mv": None, "ugf_mhz": None,
               "pm_deg": [None, None, None], "psrr_db": [None, None], "dropout_mv": None,
               "pm_deg_cload": {cload: [None, None, None] for cload in cloads},
               "ugf_mhz_cload": dict.fromkeys(cloads), "notes": notes}
    if len(ops) == len(loads):
        figures["iq_ua"] = max(op.iq for op in ops.values()) * 1e6
        figures["err_mv"] = max(abs(op.nodes["vout"] - vref) for op in ops.values()) * 1e3
        figures["loadreg_mv"] = abs(ops[loads[0]].nodes["vout"]
                                    - ops[loads[-1]].nodes["vout"]) * 1e3
    for index, load in enumerate((light, middle, heavy)):
        if load not in ops:
            continue
        margins = lti.ldo_stability(ops[load], design, AC_GRID)
        if margins.crossed:
            figures["pm_deg"][index] = margins.phase_margin_deg
            if load == heavy:
                figures["ugf_mhz"] = margins.ugf_hz / 1e6
        else:
            notes.append(f"no phase margin at {load * 1e6:g} uA ({margins.note})")
        for cload in cloads:
            margins = lti.ldo_stability(ops[load], design, AC_GRID, cload=cload)
            if not margins.crossed:
                notes.append(f"no phase margin at {load * 1e6:g} uA, cload "
                             f"{cload * 1e12:g} pF ({margins.note})")
                continue
            figures["pm_deg_cload"][cload][index] = margins.phase_margin_deg
            if load == heavy:
                figures["ugf_mhz_cload"][cload] = margins.ugf_hz / 1e6
    for index, load in enumerate((light, heavy)):
        if load in ops:
            figures["psrr_db"][index] = lti.ldo_psrr_db(ops[load], design, spec["psrr_fbw"])
    dropout = ldo.dropout_figure(design, spec, corner, temp_c, vdd)
    figures["dropout_mv"] = None if dropout is None else dropout * 1e3
    return figures, ops


def predicted_sigma(design, spec, condition):
    """Offset sigma in mV from mismatch.py at the run's tt condition, or None."""
    try:
        op = dcop.solve(design, "tt", 27.0, condition.vdd, condition.load, condition.vref,
                        condition.iref)
    except dcop.NoSolution:
        return None
    return mismatch.offset_sigma(design, op.devices).sigma * 1e3


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Simulated:
    figures:    dict | None
    failure:    str | None
    # loop bench runs at each non-zero cload, by cload in F
    cload_runs: dict = dataclasses.field(default_factory=dict)


def _bench_run(folder, benches, cell, corner, temp_c, vdd, values):
    try:
        found = bench.run(folder, benches, cell, corner, temp_c, vdd, values)
    except (OSError, runner.RunError) as error:
        return Simulated(None, " ".join(str(error).split()))
    return Simulated(found, None)


def simulate(case, spec, condition, build, root=ROOT):
    corner, temp_c, vdd = condition
    folder = pathlib.Path(build) / case.name / f"{corner}_{vdd:g}V"
    cell = pathlib.Path(root) / case.cell
    found = _bench_run(folder, bench.BENCHES, cell, corner, temp_c, vdd, bench_values(spec))
    for cload in cload_values(spec):
        found.cload_runs[cload] = _bench_run(folder / f"loop_cload_{cload * 1e12:g}pF",
                                             ("loop",), cell, corner, temp_c, vdd,
                                             loop_values(spec, cload))
    return found


def simulated_sigma(case, spec, root=ROOT):
    """Sample sigma in mV of the case's committed run, and its condition, or a failure."""
    root = pathlib.Path(root)
    path = root / CASE_FOLDER / MISMATCH_FILE.format(name=case.name)
    try:
        header, rows = mismatch.read_run(path)
        condition = mismatch.header_condition(header)
    except (OSError, mismatch.MismatchError) as error:
        return None, None, f"mismatch run: {error}"
    if header["cell_sha256"] != mismatch.cell_hash(root / case.cell):
        return None, condition, (f"mismatch run {path.name} was made from another netlist "
                                 f"than {case.cell}")
    wanted = mismatch.spec_condition(spec)
    if not same_condition(condition, wanted):
        return None, condition, (f"mismatch run {path.name} ran at {condition}, the case "
                                 f"asks for {wanted}")
    if len(rows) < 2:
        return None, condition, f"mismatch run {path.name} holds fewer than 2 samples"
    return statistics.stdev(row["vout_v"] for row in rows) * 1e3, condition, None


def same_condition(first, second):
    """Two mismatch run conditions equal to a part in 1e9."""
    return all(math.isclose(getattr(first, name), getattr(second, name), rel_tol=1e-9)
               for name in ("vdd", "load", "vref", "iref"))


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Point:
    where:     str
    predicted: float | None
    simulated: float | None
    note:      str = ""

    def limit(self, figure):
        _, bound, relative, least = BOUNDS[figure]
        if bound is not None:
            return bound
        if self.simulated is None:
            return None
        value = relative * abs(self.simulated)
        return value if least is None else max(value, least)

    def excess(self, figure):
        """|predicted - simulated| over the bound; infinite where a side is missing."""
        if self.predicted is None or self.simulated is None:
            return math.inf
        limit = self.limit(figure)
        difference = abs(self.predicted - self.simulated)
        if limit == 0:
            return 0.0 if difference == 0 else math.inf
        return difference / limit


@dataclasses.dataclass
class Comparison:
    case:    str
    figure:  str
    points:  list

    def worst(self):
        """The point of largest excess; ties keep the first."""
        if not self.points:
            raise StudyError(f"{self.case} {self.figure}: no point to compare")
        return max(self.points, key=lambda point: point.excess(self.figure))

    @property
    def missed(self):
        return self.worst().excess(self.figure) > 1.0

    def key(self):
        return f"{PREFIX}{self.case}:{self.figure}"

    def reason(self):
        point = self.worst()
        unit = BOUNDS[self.figure][0]
        limit = point.limit(self.figure)
        bound = "" if limit is None else f" (bound {limit:.3g} {unit})"
        note = f"; {point.note}" if point.note else ""
        return (f"predicted {_text(point.predicted, unit)}, simulated "
                f"{_text(point.simulated, unit)} at {point.where}{bound}{note}")


def _text(value, unit):
    return "none" if value is None else f"{value:.3g} {unit}"


def compare_condition(condition, predicted, simulated, spec):
    """Points of the five figures at one corner, as {figure: [Point]}."""
    corner, temp_c, vdd = condition
    light, middle, heavy = ldo.ac_loads(spec)
    failure = simulated.failure or ""
    prediction_note = "; ".join(predicted["notes"])

    def pick(name, index=0, run=simulated):
        return None if run.figures is None else run.figures[name][index]

    def note(pred, sim_value, run_failure):
        parts = []
        if pred is None and prediction_note:
            parts.append(prediction_note)
        if sim_value is None and run_failure:
            parts.append(f"run failed: {run_failure}")
        return "; ".join(parts)

    points = {figure: [] for figure in FIGURES if figure != "offset_sigma"}

    def add(figure, where, pred, sim_value, run_failure=failure):
        points[figure].append(Point(where, pred, sim_value,
                                    note(pred, sim_value, run_failure)))

    add("amp_current", label(corner, temp_c, vdd), predicted["iq_ua"], pick("iq_ua"))
    add("vout_error", label(corner, temp_c, vdd), predicted["err_mv"], pick("err_mv"))
    add("load_regulation", label(corner, temp_c, vdd), predicted["loadreg_mv"],
        pick("settled_loadreg_mv"))
    for index, load in enumerate((light, middle, heavy)):
        add("phase_margin", label(corner, temp_c, vdd, load), predicted["pm_deg"][index],
            pick("pm_deg", index))
    # a cload without its prediction or its run is a missing side, never a zero
    for cload in cload_values(spec):
        margins = predicted.get("pm_deg_cload", {}).get(cload, [None, None, None])
        run = simulated.cload_runs.get(cload, Simulated(None, "no loop run at this cload"))
        for index, load in enumerate((light, middle, heavy)):
            add("phase_margin", label(corner, temp_c, vdd, load, cload), margins[index],
                pick("pm_deg", index, run), run.failure or "")
    for index, load in enumerate((light, heavy)):
        add("psrr", label(corner, temp_c, vdd, load), predicted["psrr_db"][index],
            pick("psrr_db", index))
    return points


def misses(comparisons):
    """{key: reason} of the comparisons that miss."""
    return {comparison.key(): comparison.reason() for comparison in comparisons
            if comparison.missed}


# ---------------------------------------------------------------------------
# Pending list
# ---------------------------------------------------------------------------

PENDING_ROW = re.compile(r"^(\S+)\s+(.*)$")
STUDY_BEGIN = "# study misses, written by namsa study --update"
STUDY_END   = "# end of the study misses"


def pending_rows(text):
    """{key: reason} of the study rows of a pending list."""
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#") or not stripped.startswith(PREFIX):
            continue
        match = PENDING_ROW.match(stripped)
        if not match:
            raise StudyError(f"pending line {number}: {stripped!r} has no reason")
        if match.group(1) in rows:
            raise StudyError(f"pending line {number}: {match.group(1)} is listed twice")
        rows[match.group(1)] = match.group(2)
    return rows


def check_pending(found, listed):
    """Lines naming each miss the list lacks and each listed row that no longer misses."""
    problems = []
    for key in sorted(found):
        if key not in listed:
            problems.append(f"unlisted miss {key}: {found[key]}")
    for key in sorted(listed):
        if key not in found:
            problems.append(f"listed row {key} no longer misses")
    return problems


def pending_text(text, found):
    """The pending list with its study section replaced by the misses found."""
    lines = text.splitlines()
    if STUDY_BEGIN in lines:
        begin = lines.index(STUDY_BEGIN)
        if STUDY_END not in lines[begin:]:
            raise StudyError("the pending list's study section has no end line")
        end = lines.index(STUDY_END, begin)
        before, after = lines[:begin], lines[end + 1:]
    else:
        before, after = lines + [""], []
    outside = pending_rows("\n".join(before + after))
    if outside:
        raise StudyError(f"study row {sorted(outside)[0]} stands outside the study section")
    width = max([len(key) for key in found] + [28])
    section = [STUDY_BEGIN]
    section += [f"{key:<{width}}  {found[key]}" for key in sorted(found)]
    section.append(STUDY_END)
    return "\n".join(before + section + after) + "\n"


# ---------------------------------------------------------------------------
# Whole study
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class CaseResult:
    case:        Case
    spec:        dict
    sizing:      dict
    conditions:  list        # (condition, predicted, simulated)
    sigma:       tuple       # (predicted mV, simulated mV, condition, failure)
    comparisons: list


def _size_one(arguments):
    case, root = arguments
    return size_case(case, root)


def run(root=ROOT, case_folder=CASE_FOLDER, build=BUILD_FOLDER, jobs=None, log=print):
    """Size, simulate and compare every case; return the CaseResults."""
    root = pathlib.Path(root)
    build = root / build
    found = cases(root, case_folder, build.relative_to(root))
    workers = min(jobs or runner.workers(), runner.workers())
    # sizing is Python alone, so each case takes a process of its own
    sized = [case for case in found if case.sized]
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        for case, result in zip(sized, pool.map(_size_one, [(case, root) for case in sized])):
            log(f"study: sized {case.name}, {result['candidates']} candidates, "
                + ("every row met" if result["met"] else
                   f"failing {', '.join(result['failing'])}"))
    specs_by_case = {case.name: specs.load(root / case.spec_path) for case in found}
    designs = {case.name: netlist.load_design(root / case.design) for case in found}
    for case in found:
        _check_cell(case, designs[case.name], root)
    jobs_list = [(case, condition) for case in found
                 for condition in conditions(specs_by_case[case.name])]
    simulated = runner.run_parallel(
        lambda item: simulate(item[0], specs_by_case[item[0].name], item[1], build, root),
        jobs_list, jobs=workers)
    # the loop bench runs again at each non-zero cload of a case
    extra = sum(len(cload_values(specs_by_case[case.name])) for case, _ in jobs_list)
    log(f"study: {len(jobs_list) + extra} ngspice runs done")
    results = []
    for case in found:
        spec, design = specs_by_case[case.name], designs[case.name]
        rows = []
        points = {figure: [] for figure in FIGURES}
        for (item_case, condition), sim in zip(jobs_list, simulated):
            if item_case is not case:
                continue
            predicted, _ = predict(design, spec, *condition)
            rows.append((condition, predicted, sim))
            for figure, values in compare_condition(condition, predicted, sim, spec).items():
                points[figure] += values
        sim_sigma, run_condition, failure = simulated_sigma(case, spec, root)
        pred_sigma = None if run_condition is None else \
            predicted_sigma(design, spec, run_condition)
        where = "tt 27 C" if run_condition is None else \
            label("tt", 27.0, run_condition.vdd, run_condition.load)
        points["offset_sigma"] = [Point(where, pred_sigma, sim_sigma,
                                        f"{failure}" if failure else "")]
        comparisons = [Comparison(case.name, figure, points[figure]) for figure in FIGURES]
        results.append(CaseResult(case, spec, sizing_record(case, root), rows,
                                  (pred_sigma, sim_sigma, run_condition, failure),
                                  comparisons))
    return results


def _check_cell(case, design, root):
    """Refuse a case whose netlist is not the one its design.yaml gives."""
    written = netlist.ldo_text(design, case.design).splitlines()[1:]
    held = (pathlib.Path(root) / case.cell).read_text().splitlines()[1:]
    if written != held:
        raise StudyError(f"{case.cell} is not the netlist of {case.design}")


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def _cell(value, digits=3):
    return "none" if value is None else f"{value:.{digits}g}"


def _pair(predicted, simulated):
    return f"{_cell(predicted)} / {_cell(simulated)}"


def rst_table(header, rows):
    """A simple reStructuredText table of text cells."""
    rows = [list(header)] + [list(row) for row in rows]
    widths = [max(len(row[k]) for row in rows) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(rows[0], widths)).rstrip(),
             rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()
              for row in rows[1:]]
    lines.append(rule)
    return "\n".join(lines)


METHOD = """\
1. Method
=========

Each case is a regulator specification. ``ldo`` is specs/ldo.yaml, whose
design is the committed designs/ldo/design.yaml, which ``make resize`` holds
equal to a new run of ``namsa size specs/ldo.yaml``. Every other case is a
specification in tests/cases/study, each with a one-line reason, and the
study sizes it again with ``namsa size`` into build/study/CASE.

Each design's netlist is simulated at the schematic level with the benches
of benches/ (loop, dc, dropout, psrr, step, settle and startup) merged into
one ngspice run per case and corner, with the loads looped inside the run.
The corners are tt at 27 C and the middle of the case's supply pair, ss and
sf at -40 C and the lowest supply, and ff at 125 C and the highest supply.
The loads are the case's least and largest load and their geometric mean,
as the design loop takes them. A case whose specification leaves sf out of
its corners is sized without it and simulated at sf all the same, and
sections 3 and 4 show where its design does not regulate there.

A case whose specification sets an external load capacitance, cload, has
its phase margin predicted and simulated at each corner and load at zero
and at each non-zero value that the design loop judges, which is cload
itself up to 10 nF. The merged run holds the loop bench with its cload_ext
at zero, and the loop bench alone runs once more per corner and non-zero
value. Each such point names its cload, and section 4 gives its margins in
a table of their own.

The predictors are compared with the simulation within the bounds of the
plan, section 6.11, which the table below lists.

================  ===================================  ==================================  ==============
figure            predicted by                         simulated by                        bound
================  ===================================  ==================================  ==============
amp_current       dcop.py, largest over 5 loads        dc bench iq_ua, the same 5 loads    25 %
phase_margin      lti.py at 3 loads, at cload 0 and    loop bench pm_deg (Tian's probe),   8 deg
                  the case's cload                     cload_ext 0 and the case's cload
psrr              lti.py at 2 loads, psrr_fbw          psrr bench psrr_db                  3 dB
load_regulation   dcop.py between the load ends        settle bench, settled tran levels   25 % or 0.5 mV
vout_error        dcop.py, largest over 5 loads        dc bench err_mv, the same 5 loads   2 mV
offset_sigma      mismatch.py at tt, largest load      committed 40-sample run             25 %
================  ===================================  ==================================  ==============

A figure misses when any of its conditions lies outside its bound, or when
either side has no value there. Each miss stands in signoff/pending as a
row ``study:CASE:FIGURE`` with both values at its worst condition, and
``namsa study`` fails on a miss that the list lacks and on a listed row
that no longer misses.
"""


def report_text(results, command="namsa study --update"):
    """doc/study.rst of a study run."""
    out = [f".. generated by {command}; do not edit",
           ".. " + "-" * 75,
           ".. study.rst    predicted against simulated LDO figures, case by case",
           ".. " + "-" * 75,
           "",
           "################",
           "Prediction study",
           "################",
           "",
           METHOD]
    # cases
    out += ["2. Cases", "========", "",
            f"The run ``{command}`` (``make study-update``) sized and simulated the "
            "cases below.", ""]
    rows = []
    for result in results:
        sizing = result.sizing
        state = "every row met" if sizing["met"] else \
            "failing " + ", ".join(sizing["failing"])
        rows.append((result.case.name, result.case.spec_path, str(sizing["candidates"]),
                     state))
    out += [rst_table(("case", "specification", "candidates", "predicted rows"), rows), ""]
    out += ["The reason for each case is the first line of its file, listed below.", ""]
    out += [rst_table(("case", "reason"),
                      [(result.case.name, result.case.reason) for result in results]), ""]
    # agreement
    out += ["3. Agreement", "============", "",
            "The table below gives, for each case and figure, the worst disagreement "
            "as a share of its bound (1.00 is the bound) and the condition where it "
            "lies. A miss reads MISS.", ""]
    rows = []
    for result in results:
        for comparison in result.comparisons:
            point = comparison.worst()
            excess = point.excess(comparison.figure)
            share = "none" if math.isinf(excess) else f"{excess:.2f}"
            rows.append((result.case.name, comparison.figure, share, point.where,
                         "MISS" if comparison.missed else "agrees"))
    out += [rst_table(("case", "figure", "share of bound", "worst condition", "verdict"),
                      rows), ""]
    # figures
    out += ["4. Figures by case", "==================", "",
            "Each table gives the predicted and the simulated value of a figure as "
            "``predicted / simulated``. The loads of phase margin are the case's least "
            "load, the geometric mean and the largest load, and those of supply "
            "rejection the least and the largest. A value of none has no regulated "
            "state, no crossing or no run behind it, and the notes below each table "
            "say which.", ""]
    for number, result in enumerate(results, 1):
        title = f"4.{number} {result.case.name}"
        out += [title, "-" * len(title), ""]
        light, middle, heavy = ldo.ac_loads(result.spec)
        loads = f"{light * 1e6:g}, {middle * 1e6:.3g} and {heavy * 1e6:g} uA"
        out += [f"Compared figures of case {result.case.name}, at loads of {loads}.", ""]
        cloads = cload_values(result.spec)
        rows, extra, loaded, notes = [], [], [], []
        for condition, predicted, simulated in result.conditions:
            where = label(*condition)
            sim = simulated.figures or {}

            def got(name, index=0):
                return sim[name][index] if name in sim else None

            rows.append((where,
                         _pair(predicted["iq_ua"], got("iq_ua")),
                         _pair(predicted["err_mv"], got("err_mv")),
                         _pair(predicted["loadreg_mv"], got("settled_loadreg_mv")),
                         ", ".join(_pair(predicted["pm_deg"][k], got("pm_deg", k))
                                   for k in range(3)),
                         ", ".join(_pair(predicted["psrr_db"][k], got("psrr_db", k))
                                   for k in range(2))))
            extra.append((where,
                          _pair(predicted["ugf_mhz"], got("ugf_mhz")),
                          _pair(predicted["dropout_mv"], got("dropout_mv")),
                          _cell(got("loadreg_mv")),
                          _cell(got("undershoot_mv"), 4),
                          f"{_cell(got('overshoot_mv', 0))}, {_cell(got('overshoot_mv', 1))}",
                          f"{_cell(got('settle_us', 0))}, {_cell(got('settle_us', 1))}"))
            for cload in cloads:
                run = simulated.cload_runs.get(cload, Simulated(None, None))
                margins = predicted.get("pm_deg_cload", {}).get(cload, [None, None, None])
                figures = run.figures or {}
                loaded.append((where, f"{cload * 1e12:g}",
                               ", ".join(_pair(margins[k], figures["pm_deg"][k]
                                               if "pm_deg" in figures else None)
                                         for k in range(3)),
                               _pair(predicted.get("ugf_mhz_cload", {}).get(cload),
                                     figures["ugf_mhz"][0] if "ugf_mhz" in figures
                                     else None)))
            for text in predicted["notes"]:
                notes.append(f"{where}, prediction: {text}")
            if simulated.failure:
                notes.append(f"{where}, run: {simulated.failure}")
            for cload, run in simulated.cload_runs.items():
                if run.failure:
                    notes.append(f"{where}, loop run at cload {cload * 1e12:g} pF: "
                                 f"{run.failure}")
        out += [rst_table(("condition", "iq uA", "err mV", "loadreg mV",
                           "pm deg at 3 loads", "psrr dB at 2 loads"), rows), ""]
        if loaded:
            out += [f"Phase margin and unity-gain frequency of case {result.case.name} "
                    "with its external load capacitance on vout, the loop bench's "
                    "cload_ext, at the same loads. At cload 0 the phase margin stands "
                    "in the table above and the unity-gain frequency in the next one.", ""]
            out += [rst_table(("condition", "cload pF", "pm deg at 3 loads", "ugf MHz"),
                              loaded), ""]
        out += [f"Further figures of case {result.case.name}. ugf and dropout are "
                "predicted and simulated, the rest simulated alone: the dc bench's "
                "load regulation, the step bench's undershoot and the startup bench's "
                "overshoot and settling time at the least and the largest load.", ""]
        out += [rst_table(("condition", "ugf MHz", "dropout mV", "dc loadreg mV",
                           "undershoot mV", "overshoot mV", "settle us"), extra), ""]
        predicted_sigma_mv, simulated_sigma_mv, condition, failure = result.sigma
        where = "no run condition" if condition is None else \
            label("tt", 27.0, condition.vdd, condition.load)
        out += [f"Offset sigma at {where}: predicted {_cell(predicted_sigma_mv)} mV, "
                f"40-sample run {_cell(simulated_sigma_mv)} mV"
                + (f" ({failure})." if failure else "."), ""]
        if notes:
            out += ["Notes:", ""] + [f"- {note}" for note in notes] + [""]
    # misses
    found = misses([comparison for result in results for comparison in result.comparisons])
    out += ["5. Misses", "=========", ""]
    if found:
        out += [f"The study found {len(found)} misses, each a row of signoff/pending.", ""]
        out += [rst_table(("row", "reason"), sorted(found.items())), ""]
    else:
        out += ["The study found no miss.", ""]
    return "\n".join(out).rstrip() + "\n"


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def command(update=False, root=ROOT, jobs=None, log=print):
    """namsa study: 0 when the list and the doc agree with the run, else 1."""
    root = pathlib.Path(root)
    results = run(root, jobs=jobs, log=log)
    comparisons = [comparison for result in results for comparison in result.comparisons]
    found = misses(comparisons)
    text = report_text(results)
    pending_path, doc_path = root / PENDING, root / DOC
    build = root / BUILD_FOLDER
    build.mkdir(parents=True, exist_ok=True)
    (build / "study.rst").write_text(text)
    for key, reason in sorted(found.items()):
        log(f"study: miss {key}  {reason}")
    if update:
        pending_path.write_text(pending_text(pending_path.read_text(), found))
        doc_path.write_text(text)
        log(f"study: wrote {DOC} and the study rows of {PENDING}")
        return 0
    problems = check_pending(found, pending_rows(pending_path.read_text()))
    if not doc_path.is_file() or doc_path.read_text() != text:
        problems.append(f"{DOC} differs from {BUILD_FOLDER}/study.rst of this run; "
                        f"run namsa study --update")
    for problem in problems:
        log(f"study: {problem}")
    log(f"study: {len(found)} misses, " + ("all listed" if not problems else
                                            f"{len(problems)} problems"))
    return 1 if problems else 0
