# ---------------------------------------------------------------------------
# test_study.py    comparisons, miss list and cases of the study
# ---------------------------------------------------------------------------
import math
import pathlib

import pytest

from namsa import bench, dcop, mismatch, spec, study
from namsa.blocks import ldo

ROOT = pathlib.Path(__file__).resolve().parents[1]


def simulated(**figures):
    """A Simulated of the seven benches with every figure set, some replaced."""
    values = {"pm_deg": [60.0, 65.0, 70.0], "ugf_mhz": [0.5], "err_mv": [3.0],
              "loadreg_mv": [3.0], "iq_ua": [12.0], "dropout_mv": [150.0],
              "psrr_db": [50.0, 40.0], "undershoot_mv": [90.0],
              "settled_loadreg_mv": [3.0], "overshoot_mv": [1.0, 2.0],
              "settle_us": [12.0, 11.0]}
    values.update(figures)
    return study.Simulated(values, None)


def predicted(**figures):
    values = {"iq_ua": 12.0, "err_mv": 3.0, "loadreg_mv": 3.0, "ugf_mhz": 0.5,
              "pm_deg": [60.0, 65.0, 70.0], "psrr_db": [50.0, 40.0], "dropout_mv": 150.0,
              "notes": []}
    values.update(figures)
    return values


SPEC = spec.load(ROOT / "specs/ldo.yaml")
CONDITION = ("tt", 27.0, 1.35)


def compared(pred=None, sim=None):
    return study.compare_condition(CONDITION, pred or predicted(), sim or simulated(), SPEC)


def comparison(figure, points):
    return study.Comparison("case", figure, points)


# ---------------------------------------------------------------------------
# Bounds, each just inside and just outside
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("figure, simulated_value, inside, outside", [
    ("phase_margin",    60.0, 67.99, 68.01),
    ("phase_margin",    60.0, 52.01, 51.99),
    ("psrr",            40.0, 42.99, 43.01),
    ("vout_error",      5.0,  6.99,  7.01),
    ("vout_error",      5.0,  3.01,  2.99),
    ("amp_current",     12.0, 14.99, 15.01),
    ("amp_current",     12.0, 9.01,  8.99),
    ("offset_sigma",    2.0,  2.49,  2.51),
    ("load_regulation", 10.0, 12.49, 12.51),
    # below 2 mV the bound is 0.5 mV, not 25 %
    ("load_regulation", 1.0,  1.49,  1.51),
    ("load_regulation", 1.0,  0.51,  0.49),
])
def test_bound_just_inside_and_just_outside(figure, simulated_value, inside, outside):
    assert not comparison(figure, [study.Point("a", inside, simulated_value)]).missed
    assert comparison(figure, [study.Point("a", outside, simulated_value)]).missed


def test_relative_bound_is_of_the_simulated_value():
    # 25 % of 12 uA is 3 uA; 25 % of 15 uA would be 3.75 uA and pass 15.5
    assert comparison("amp_current", [study.Point("a", 15.5, 12.0)]).missed
    assert not comparison("amp_current", [study.Point("a", 12.0, 15.5)]).missed


@pytest.mark.parametrize("pred, sim", [(None, 60.0), (60.0, None), (None, None)])
def test_missing_side_is_a_miss_never_a_zero(pred, sim):
    found = comparison("phase_margin", [study.Point("a", pred, sim)])
    assert found.missed
    assert "none" in found.reason()


def test_zero_is_a_value_not_a_missing_one():
    assert not comparison("vout_error", [study.Point("a", 0.0, 1.5)]).missed


# ---------------------------------------------------------------------------
# Worst point, unequal values in both orders
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_worst_point_is_the_same_in_either_order(order):
    points = [study.Point("small", 61.0, 60.0), study.Point("large", 75.0, 60.0)]
    if order:
        points.reverse()
    found = comparison("phase_margin", points)
    assert found.worst().where == "large"
    assert found.missed
    assert "at large" in found.reason()


@pytest.mark.parametrize("order", [0, 1])
def test_missing_point_is_worst_in_either_order(order):
    points = [study.Point("far", 100.0, 60.0), study.Point("gone", None, 60.0)]
    if order:
        points.reverse()
    assert comparison("phase_margin", points).worst().where == "gone"


def test_no_point_fails():
    with pytest.raises(study.StudyError):
        comparison("psrr", []).worst()


# ---------------------------------------------------------------------------
# One condition's points
# ---------------------------------------------------------------------------

def test_condition_gives_every_figure_its_points():
    points = compared()
    assert {figure: len(found) for figure, found in points.items()} == {
        "amp_current": 1, "vout_error": 1, "load_regulation": 1, "phase_margin": 3, "psrr": 2}
    assert all(not comparison(figure, found).missed for figure, found in points.items())


def test_load_regulation_is_held_to_the_settled_tran_figure():
    # the dc bench's loadreg_mv is not the compared figure
    points = compared(sim=simulated(loadreg_mv=[30.0], settled_loadreg_mv=[3.1]))
    assert not comparison("load_regulation", points["load_regulation"]).missed
    points = compared(sim=simulated(loadreg_mv=[3.0], settled_loadreg_mv=[30.0]))
    assert comparison("load_regulation", points["load_regulation"]).missed


def test_phase_margins_keep_their_loads():
    # the two loads' margins swapped in the simulation miss at both
    points = compared(sim=simulated(pm_deg=[70.0, 65.0, 60.0]))
    found = comparison("phase_margin", points["phase_margin"])
    assert found.missed
    assert found.worst().where.endswith("10 uA")


# ---------------------------------------------------------------------------
# External load capacitance
# ---------------------------------------------------------------------------
CLOAD_SPEC = spec.load(ROOT / "tests/cases/study/cload_100p.yaml")
CLOAD_F    = 100.0e-12


def with_cload(sim, margins=(45.0, 55.0, 65.0), failure=None):
    """A Simulated with its loop run at CLOAD_F, or a failed one."""
    run = study.Simulated(None if failure else {"pm_deg": list(margins), "ugf_mhz": [0.4]},
                          failure)
    sim.cload_runs[CLOAD_F] = run
    return sim


def cload_compared(pred_margins=(45.0, 55.0, 65.0), sim=None):
    pred = predicted(pm_deg_cload={CLOAD_F: list(pred_margins)})
    return study.compare_condition(CONDITION, pred, sim or with_cload(simulated()),
                                   CLOAD_SPEC)


def test_cload_values_leave_zero_out():
    assert study.cload_values(SPEC) == []
    assert study.cload_values(CLOAD_SPEC) == [CLOAD_F]


def test_loop_values_set_cload_ext_and_merge_with_the_loop_deck():
    values = study.loop_values(CLOAD_SPEC, CLOAD_F)
    assert values["cload_ext"] == CLOAD_F
    assert set(values) == set(study.LOOP_PARAMETERS) | {"cload_ext"}
    lines = bench.merge([bench.read_deck("loop")], values)
    assert "cload_ext=1e-10" in lines[0].split()


def test_cload_adds_phase_margin_points_that_name_it():
    found = cload_compared()["phase_margin"]
    assert len(found) == 6
    assert [point.where.endswith("cload 100 pF") for point in found] == [False] * 3 + [True] * 3
    assert not comparison("phase_margin", found).missed


def test_cload_point_sets_the_worst_and_names_its_cload():
    # 9 deg apart at the least load with cload, 0 deg apart without it
    found = comparison("phase_margin", cload_compared(pred_margins=(54.0, 55.0, 65.0))
                       ["phase_margin"])
    assert found.missed
    assert found.worst().where.endswith("10 uA cload 100 pF")


@pytest.mark.parametrize("sim", [simulated, lambda: with_cload(simulated(), failure="loop: "
                                                               "error: no crossing")])
def test_cload_without_its_run_is_a_miss_never_a_zero(sim):
    found = comparison("phase_margin", cload_compared(sim=sim())["phase_margin"])
    assert found.missed and found.worst().simulated is None
    assert "run failed" in found.reason()


def test_cload_without_its_prediction_is_a_miss():
    pred = predicted()
    found = comparison("phase_margin", study.compare_condition(
        CONDITION, pred, with_cload(simulated()), CLOAD_SPEC)["phase_margin"])
    assert found.missed and found.worst().predicted is None


def test_failed_run_misses_every_figure_with_its_reason():
    points = compared(sim=study.Simulated(None, "loop: error: the loop gain does not fall"))
    for figure, found in points.items():
        missed = comparison(figure, found)
        assert missed.missed
        assert "run failed: loop: error" in missed.reason()


def test_missing_state_misses_with_the_prediction_note():
    pred = predicted(err_mv=None, notes=["no regulated state at 10 uA"])
    found = comparison("vout_error", compared(pred=pred)["vout_error"])
    assert found.missed and "no regulated state" in found.reason()


def test_miss_rows_are_keyed_by_case_and_figure():
    found = study.misses([comparison("psrr", [study.Point("tt 27 C 1.35 V 10 uA", 50.0, 40.0)]),
                          comparison("vout_error", [study.Point("a", 3.0, 3.5)])])
    assert list(found) == ["study:case:psrr"]
    assert found["study:case:psrr"] == ("predicted 50 dB, simulated 40 dB at "
                                        "tt 27 C 1.35 V 10 uA (bound 3 dB)")


# ---------------------------------------------------------------------------
# Pending list
# ---------------------------------------------------------------------------

PENDING = """\
# header
ldo:spec:dropout   not built
study:a:psrr       predicted 50 dB, simulated 40 dB
study:b:vout_error predicted 3 mV, simulated 9 mV
"""


def test_pending_rows_read_only_study_rows():
    assert study.pending_rows(PENDING) == {"study:a:psrr": "predicted 50 dB, simulated 40 dB",
                                           "study:b:vout_error": "predicted 3 mV, simulated 9 mV"}


def test_pending_row_without_reason_fails():
    with pytest.raises(study.StudyError):
        study.pending_rows("study:a:psrr\n")


def test_pending_row_twice_fails():
    with pytest.raises(study.StudyError):
        study.pending_rows("study:a:psrr x\nstudy:a:psrr y\n")


def test_listed_misses_pass():
    found = {"study:a:psrr": "new figures", "study:b:vout_error": "new figures"}
    assert study.check_pending(found, study.pending_rows(PENDING)) == []


def test_unlisted_miss_fails():
    found = {"study:a:psrr": "x", "study:b:vout_error": "y", "study:c:offset_sigma": "z"}
    problems = study.check_pending(found, study.pending_rows(PENDING))
    assert problems == ["unlisted miss study:c:offset_sigma: z"]


def test_listed_row_that_no_longer_misses_fails():
    problems = study.check_pending({"study:a:psrr": "x"}, study.pending_rows(PENDING))
    assert problems == ["listed row study:b:vout_error no longer misses"]


def test_pending_text_replaces_the_study_section_only():
    text = "# head\nldo:spec:dropout   not built\n"
    first = study.pending_text(text, {"study:a:psrr": "one"})
    assert first.startswith(text)
    assert study.pending_rows(first) == {"study:a:psrr": "one"}
    second = study.pending_text(first, {"study:b:vout_error": "two"})
    assert study.pending_rows(second) == {"study:b:vout_error": "two"}
    assert "ldo:spec:dropout" in second and second.count(study.STUDY_BEGIN) == 1


def test_pending_text_refuses_a_study_row_outside_its_section():
    with pytest.raises(study.StudyError):
        study.pending_text("study:a:psrr stray\n", {})


def test_pending_text_refuses_an_unterminated_section():
    with pytest.raises(study.StudyError):
        study.pending_text(f"{study.STUDY_BEGIN}\nstudy:a:psrr x\n", {})


# ---------------------------------------------------------------------------
# Cases and conditions
# ---------------------------------------------------------------------------

def test_cases_hold_the_spec_and_at_least_eight_study_cases():
    found = study.cases()
    assert found[0].name == "ldo" and not found[0].sized
    assert len(found) >= 9
    assert all(case.reason for case in found)


def test_case_without_reason_line_fails(tmp_path):
    (tmp_path / "cases").mkdir()
    (tmp_path / "cases/x.yaml").write_text("vdd: [1.2, 1.5]\n")
    with pytest.raises(study.StudyError):
        study.cases(tmp_path, "cases")


def test_empty_case_folder_fails(tmp_path):
    (tmp_path / "cases").mkdir()
    with pytest.raises(study.StudyError):
        study.cases(tmp_path, "cases")


def test_cases_spread_over_the_keys_the_issue_names():
    values = {}
    for case in study.cases()[1:]:
        loaded = spec.load(ROOT / case.spec_path)
        for key in ("iload", "iref", "cdecap", "pm"):
            values.setdefault(key, set()).add(str(loaded[key]))
        values.setdefault("l_ser", set()).add(str(loaded["l_dict"]["ser"]))
        values.setdefault("l_amp", set()).add(str(loaded["l_dict"]["amp_in"]))
    assert all(len(found) >= 2 for found in values.values()), values


def test_conditions_take_the_supply_the_plan_names():
    assert study.conditions(SPEC) == [("tt", 27.0, 1.35), ("ss", -40.0, 1.2),
                                      ("sf", -40.0, 1.2), ("ff", 125.0, 1.5)]


def test_bench_values_follow_the_spec():
    values = study.bench_values(spec.load(ROOT / "tests/cases/study/heavy_load.yaml"))
    assert values["iload_lo"] == pytest.approx(20e-6)
    assert values["iload_hi"] == pytest.approx(2e-3)
    assert values["iload_mid"] == pytest.approx(ldo.ac_loads(
        spec.load(ROOT / "tests/cases/study/heavy_load.yaml"))[1])
    assert values["istep_lo"] == pytest.approx(0.2e-3)
    assert values["psrr_hz"] == pytest.approx(1e3)


def test_same_condition_tolerates_rounding_only():
    first = mismatch.spec_condition(SPEC)
    assert study.same_condition(first, first)
    moved = type(first)(**{**first.__dict__, "load": first.load * 1.001})
    assert not study.same_condition(first, moved)


def test_rst_table_aligns_columns():
    text = study.rst_table(("a", "bb"), [("xxx", "y")])
    lines = text.splitlines()
    assert lines[0] == lines[2] == lines[-1] == "===  =="
    assert lines[3] == "xxx  y"


# ---------------------------------------------------------------------------
# Committed mismatch runs
# ---------------------------------------------------------------------------

def fake_case(tmp_path, cell_text="* cell\n.subckt ldo\n.ends ldo\n"):
    (tmp_path / study.CASE_FOLDER).mkdir(parents=True)
    cell = tmp_path / "cell.spice"
    cell.write_text(cell_text)
    return study.Case("c", "specs/ldo.yaml", "design.yaml", "cell.spice", "reason", False), cell


def write_fake_run(tmp_path, cell, condition, samples=((1, 1.001), (2, 0.999))):
    rows = [{"seed": seed, "vout_v": vout, **{column: 0.0 for column in mismatch.COLUMNS[2:]}}
            for seed, vout in samples]
    header = {"command": "python3 -m namsa.mismatch run", "cell": "cell.spice",
              "cell_sha256": mismatch.cell_hash(cell),
              "condition": mismatch.run_condition(condition), "samples": str(len(rows)),
              "nominal_vout_v": "1.0"}
    mismatch.write_run(tmp_path / study.CASE_FOLDER / "c.mismatch.csv", rows, header)


def test_simulated_sigma_of_a_current_run(tmp_path):
    case, cell = fake_case(tmp_path)
    write_fake_run(tmp_path, cell, mismatch.spec_condition(SPEC))
    sigma, condition, failure = study.simulated_sigma(case, SPEC, tmp_path)
    assert failure is None
    assert sigma == pytest.approx(1e3 * math.sqrt(2) * 1e-3)


def test_run_of_another_netlist_is_refused(tmp_path):
    case, cell = fake_case(tmp_path)
    write_fake_run(tmp_path, cell, mismatch.spec_condition(SPEC))
    cell.write_text(cell.read_text() + "* changed\n")
    sigma, _, failure = study.simulated_sigma(case, SPEC, tmp_path)
    assert sigma is None and "another netlist" in failure


def test_run_at_another_condition_is_refused(tmp_path):
    case, cell = fake_case(tmp_path)
    wanted = mismatch.spec_condition(SPEC)
    write_fake_run(tmp_path, cell, type(wanted)(wanted.vdd, 2 * wanted.load, wanted.vref,
                                                wanted.iref))
    sigma, _, failure = study.simulated_sigma(case, SPEC, tmp_path)
    assert sigma is None and "asks for" in failure


def test_missing_run_is_refused(tmp_path):
    case, _ = fake_case(tmp_path)
    sigma, condition, failure = study.simulated_sigma(case, SPEC, tmp_path)
    assert sigma is None and condition is None and failure.startswith("mismatch run")


# ---------------------------------------------------------------------------
# Solver failures
# ---------------------------------------------------------------------------

def _raise_convergence(*args, **kwargs):
    raise dcop.ConvergenceError("stub failure")


def test_solver_failure_in_a_prediction_is_a_failed_run(monkeypatch):
    data = spec.load(ROOT / "specs/ldo.yaml")
    monkeypatch.setattr(dcop, "solve", _raise_convergence)
    with pytest.raises(dcop.ConvergenceError, match="stub failure"):
        study.predict({}, data, "tt", 27.0, 1.35)
    condition = mismatch.spec_condition(data)
    with pytest.raises(dcop.ConvergenceError, match="stub failure"):
        study.predicted_sigma({}, data, condition)


def test_study_command_turns_a_solver_failure_into_exit_1(monkeypatch, capsys):
    from namsa import cli
    monkeypatch.setattr(study, "command", _raise_convergence)
    assert cli.main(["study"]) == cli.FAILED_RUN
    assert capsys.readouterr().err.strip() == "namsa: study: stub failure"


@pytest.mark.parametrize("stopped", [False, True])
def test_case_search_at_its_bound_is_a_failed_run(monkeypatch, stopped):
    found = ldo.Search(None, 3, stopped, {}, 3)
    monkeypatch.setattr(ldo, "size", lambda *args, **kwargs: ({}, found, {"met": False}, {}))
    case = study.Case("stub", "spec.yaml", "design.yaml", "ldo.spice", "stub", True)
    if stopped:
        with pytest.raises(study.StudyError, match="reached its bound of 3 candidates"):
            study.size_case(case)
    else:
        assert study.size_case(case)["stopped"] is False
