# ---------------------------------------------------------------------------
# test_ranking.py    design loop rows, guards, ranking and bound
# ---------------------------------------------------------------------------
import contextlib
import io
import math
import pathlib
import types

import pytest
import yaml

from namsa import cli, dcop, lti, spec
from namsa.blocks import ldo

ROOT       = pathlib.Path(__file__).resolve().parents[1]
LDO        = ROOT / "specs/ldo.yaml"
RELAXED    = ROOT / "tests/cases/ldo_relaxed.yaml"
CANDIDATES = ROOT / "tests/cases/ranking/candidates.yaml"


@pytest.fixture(scope="module")
def ldo_spec():
    return spec.load(LDO)


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values", [(1.0, math.nan), (math.nan, 1.0), (1.0, math.inf),
                                    (-math.inf, 1.0), (1.0, None)])
def test_tracker_refuses_a_figure_that_is_no_number(values):
    tracker = ldo._Tracker("amp_current", 20.0e-6, "max")
    for index, value in enumerate(values):
        tracker.add(value, f"condition {index}")
    row = tracker.row()
    assert (row.value, row.met) == (None, False)
    assert "not a finite number" in row.condition


@pytest.mark.parametrize("high, least, found", [
    (7, 6, 6),        # odd upper end, rounded down to an even count
    (7, 7, None),     # the only count that meets is odd
    (6, 8, None),     # meets(high) false
    (100, 38, 38),    # least even count
    (101, 39, 40),    # an odd least count rounds up to the next even one
])
def test_least_even(high, least, found):
    seen = []

    def meets(count):
        seen.append(count)
        return count >= least

    assert ldo._least_even(0, high, meets) == found
    assert all(count % 2 == 0 for count in seen)
    if found is not None:
        assert meets(found) and not meets(found - 2)


def test_least_even_odd_lower_end():
    assert ldo._least_even(3, 20, lambda count: count >= 2) == 4


# ---------------------------------------------------------------------------
# Guards
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("limit, guard, target, unconfirmed", [
    (10.0e-3, 2.0e-3, 8.0e-3, False),
    (4.0e-3 * (1 + 1e-6), 2.0e-3, 2.0e-3 + 4.0e-9, False),   # just above twice the guard
    (4.0e-3, 2.0e-3, 2.0e-3, True),                          # limit less guard is half
    (3.9e-3, 2.0e-3, 1.95e-3, True),
    (1.0e-3, 2.0e-3, 0.5e-3, True),                          # never past zero
])
def test_guarded_target(limit, guard, target, unconfirmed):
    found, flag = ldo.guarded_target(limit, guard)
    assert found == pytest.approx(target, rel=1e-9)
    assert found > 0
    assert flag is unconfirmed


@pytest.mark.parametrize("limit, guard", [(0.0, 2.0e-3), (-1.0e-3, 2.0e-3), (math.nan, 1.0),
                                          (10.0e-3, -1.0e-3), (10.0e-3, math.inf)])
def test_guarded_target_refuses_garbled_input(limit, guard):
    with pytest.raises(ValueError):
        ldo.guarded_target(limit, guard)


def test_guarded_target_is_continuous():
    below, _ = ldo.guarded_target(4.0e-3 * (1 - 1e-9), 2.0e-3)
    above, _ = ldo.guarded_target(4.0e-3 * (1 + 1e-9), 2.0e-3)
    assert above - below == pytest.approx(0.0, abs=1e-11)


def _op(vout, iq=10.0e-6):
    """Stand-in operating point of dcop.solve with the gate mid-range."""
    return types.SimpleNamespace(nodes={"vout": vout, "gp": 0.8}, amp_range=(0.4, 1.2), iq=iq,
                                 devices={})


@pytest.fixture
def dc_stub(monkeypatch, ldo_spec):
    """dc_rows with every state at one vout and the dropout stubbed."""
    def run(vout, data=ldo_spec):
        monkeypatch.setattr(dcop, "solve", lambda *args, **kwargs: _op(vout))
        monkeypatch.setattr(dcop, "state_vector", lambda op: None)
        monkeypatch.setattr(ldo, "dropout_figure", lambda *args: 0.1)
        rows, _ = ldo.dc_rows({}, data)
        return rows["vout_error"]
    return run


# vout is 1 V plus the error, which rounds near 1e-16 V, so the edge cases
# sit 1e-9 V each side of the target
@pytest.mark.parametrize("error, met", [(8.0e-3 - 1.0e-9, True), (8.0e-3 + 1.0e-9, False),
                                        (7.0e-3, True), (9.9e-3, False)])
def test_error_guard_edge(dc_stub, error, met):
    row = dc_stub(1.0 + error)
    assert row.target == pytest.approx(8.0e-3)
    assert row.met is met
    assert row.unconfirmed is False


def test_error_limit_below_twice_the_guard_is_unconfirmed(dc_stub, ldo_spec):
    # err 1e-3 at vout 1.0 V: searched at 0.5 mV, not at -1 mV
    row = dc_stub(1.0 + 0.4e-3, dict(ldo_spec, err=1.0e-3))
    assert row.target == pytest.approx(0.5e-3)
    assert row.met is True and row.unconfirmed is True
    assert "unconfirmed by prediction" in row.text()


@pytest.fixture
def ac_stub(monkeypatch, ldo_spec):
    """ac_rows with every condition at one phase margin and unity-gain frequency."""
    def run(margin, ugf, full=True):
        found = lti.Margins(True, ugf, margin, 60.0, "")
        calls = []

        class Loop:
            def __init__(self, op, design, cload=0.0):
                self.op = op

            def stability(self, *args):
                calls.append(self.op)
                return found

            def psrr_db(self, *args):
                return 45.0

        monkeypatch.setattr(lti, "LdoLoop", Loop)
        monkeypatch.setattr(lti, "compensation", lambda *args: (1.0e-12, 0.0, 1.0e-12))
        ops = {(corner, temp_c, vdd, load): (corner, temp_c, vdd, load)
               for corner, temp_c in ldo.corners(ldo_spec) for vdd in ldo_spec["vdd"]
               for load in ldo.ac_loads(ldo_spec)}
        # the phase margin's guard follows the design's input pair
        design = {"th_dict": {"amp_in": "standard"}}
        rows = ldo.ac_rows(design, ldo_spec, ops, [], full=full)
        return rows, len(calls), len(ops)
    return run


@pytest.mark.parametrize("margin, met", [(61.0, True), (61.0 - 1e-9, False), (58.0, False)])
def test_phase_margin_guard_edge(ac_stub, margin, met):
    rows, _, _ = ac_stub(margin, 2.0e6)
    # 3 deg of predictor bound and 3 deg of layout allowance
    assert rows["phase_margin"].target == pytest.approx(61.0)
    assert rows["phase_margin"].met is met


@pytest.mark.parametrize("ugf, met", [(1.32e6, True), (1.32e6 * (1 - 1e-9), False),
                                      (1.0e6, False)])
def test_ugf_guard_edge(ac_stub, ugf, met):
    rows, _, _ = ac_stub(70.0, ugf)
    assert rows["loop_ugf"].met is met


def test_ac_rows_full_evaluates_every_condition(ac_stub):
    _, calls, conditions = ac_stub(30.0, 0.5e6, full=True)
    assert calls == conditions
    _, calls, _ = ac_stub(30.0, 0.5e6, full=False)
    assert calls == 1


@pytest.mark.parametrize("value, within, met", [
    (10.0e-3, True, False),              # at the limit, past the search target
    (10.0e-3 * (1 + 1e-9), False, False),
    (8.0e-3, True, True),
    (None, False, False),
])
def test_row_record_within_limit(value, within, met):
    row = ldo.Row("vout_error", value, 10.0e-3, "max", met, "stub", True, 8.0e-3)
    record = ldo._row_record(row)
    assert record["within_limit"] is within
    assert record["met"] is met
    assert record["search_target"] == pytest.approx(8.0e-3)


def test_row_record_within_limit_min_sense():
    at = ldo._row_record(ldo.Row("phase_margin", 55.0, 55.0, "min", False, "", True, 58.0))
    below = ldo._row_record(ldo.Row("phase_margin", 55.0 - 1e-9, 55.0, "min", False, "",
                                    True, 58.0))
    assert (at["within_limit"], below["within_limit"]) == (True, False)


# ---------------------------------------------------------------------------
# Ranking
# ---------------------------------------------------------------------------

def _result(data, name, ldo_spec):
    base = dict(data["base"])
    entry = data["candidates"][name]
    base.update(entry["rows"])
    trackers = ldo.row_trackers(ldo_spec)
    for row, value in base.items():
        if value is None:
            trackers[row].fail("stub")
        else:
            trackers[row].add(float(value), "stub")
    rows = {row: tracker.row() for row, tracker in trackers.items()}
    return ldo.Result(None, {}, rows, float(entry["current"]), None)


CANDIDATE_SET = yaml.safe_load(CANDIDATES.read_text())


@pytest.mark.parametrize("pair", CANDIDATE_SET["pairs"], ids=lambda pair: pair["reason"])
@pytest.mark.parametrize("order", ["kept first", "kept second"])
def test_ranking_of_the_candidate_set(ldo_spec, pair, order):
    kept = _result(CANDIDATE_SET, pair["kept"], ldo_spec)
    dropped = _result(CANDIDATE_SET, pair["dropped"], ldo_spec)
    both = (kept, dropped) if order == "kept first" else (dropped, kept)
    assert ldo.better(*both) is kept


def test_candidate_set_base_meets_every_row(ldo_spec):
    data = dict(CANDIDATE_SET, candidates={"base": {"current": 1.0e-6, "rows": {}}})
    assert _result(data, "base", ldo_spec).met


@pytest.mark.parametrize("value, steps", [(8.0e-3, 0), (8.0e-3 + 1e-9, 1), (10.0e-3, 1),
                                          (10.0e-3 + 1e-9, 2), (12.0e-3, 2)])
def test_shortfall_steps_of_the_bound(value, steps):
    row = ldo.Row("vout_error", value, 10.0e-3, "max", value <= 8.0e-3, "", True, 8.0e-3)
    assert ldo.shortfall(row) == pytest.approx(steps * 2.0e-3 / 10.0e-3)


def test_shortfall_min_sense_and_missing():
    row = ldo.Row("phase_margin", 30.0, 55.0, "min", False, "", True, 58.0)
    assert ldo.shortfall(row) == pytest.approx(10 * 3.0 / 55.0)
    assert ldo.shortfall(ldo.Row("phase_margin", None, 55.0, "min", False, "", True,
                                 58.0)) == math.inf


# ---------------------------------------------------------------------------
# Monte Carlo row
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("points, worst", [
    ([(5.0e-3, "tt 10 uA", 2e-3, 1e-3), (7.0e-3, "ff 1000 uA", 4e-3, 1e-3)], 1),
    ([(7.0e-3, "ff 1000 uA", 4e-3, 1e-3), (5.0e-3, "tt 10 uA", 2e-3, 1e-3)], 0),
    ([(6.0e-3, "tt 10 uA", 3e-3, 1e-3), (6.0e-3, "ff 10 uA", 3e-3, 1e-3)], 0),  # tie keeps the first
])
def test_worst_mc_figure_either_order(points, worst):
    assert ldo.worst_mc_figure(points) is points[worst]


@pytest.mark.parametrize("points", [[], [(math.nan, "tt", 1e-3, 1e-3)],
                                    [(1e-3, "tt", 1e-3, math.inf)]])
def test_worst_mc_figure_refuses_garbled_input(points):
    with pytest.raises(ValueError):
        ldo.worst_mc_figure(points)


SPEC_CONDITIONS = [("tt", 27.0, 1.2), ("tt", 27.0, 1.5), ("ss", -40.0, 1.2), ("ss", -40.0, 1.5),
                   ("sf", -40.0, 1.2), ("sf", -40.0, 1.5), ("ff", 125.0, 1.2),
                   ("ff", 125.0, 1.5)]


def test_mc_conditions_are_every_corner_and_supply_and_tt_middle(ldo_spec):
    assert ldo.mc_conditions(ldo_spec) == SPEC_CONDITIONS + [("tt", 27.0, 1.35)]


def test_mc_conditions_without_a_tt_corner(ldo_spec):
    spec_data = dict(ldo_spec, corners=["ss", "ff"], temps=[-40.0, 125.0])
    assert ldo.mc_conditions(spec_data) == [("ss", -40.0, 1.2), ("ss", -40.0, 1.5),
                                            ("ff", 125.0, 1.2), ("ff", 125.0, 1.5)]


def _mc_state(monkeypatch, errors, sigma=1.0e-3, fail=None):
    """dcop.solve giving vout = vref + errors[(corner, vdd)] (0 elsewhere), and its calls."""
    seen = []

    def solve(design, corner, temp_c, vdd, load, vref, iref, start=None):
        seen.append((corner, temp_c, vdd, load))
        if (corner, vdd) == fail:
            raise dcop.NoSolution(f"{corner} {vdd}", 0.01)
        return types.SimpleNamespace(nodes={"vout": vref + errors.get((corner, vdd), 0.0)},
                                     devices={})

    monkeypatch.setattr(dcop, "solve", solve)
    monkeypatch.setattr(dcop, "state_vector", lambda op: None)
    monkeypatch.setattr(ldo.mismatch, "offset_sigma",
                        lambda design, devices: types.SimpleNamespace(sigma=sigma))
    return seen


def test_mc_row_is_judged_at_every_condition(monkeypatch, ldo_spec):
    seen = _mc_state(monkeypatch, {("tt", 1.35): 1.0e-3}, sigma=2.0e-3)
    row, sigma = ldo.mc_row({}, ldo_spec)
    assert {point[:3] for point in seen} == set(ldo.mc_conditions(ldo_spec))
    assert len(seen) == len(ldo.mc_conditions(ldo_spec)) * len(ldo.sweep_loads(ldo_spec))
    # 1 mV of error plus three sigma of 2 mV, with no load-regulation term
    assert row.value == pytest.approx(7.0e-3)
    assert row.condition.startswith("tt 27 C 1.35 V 10 uA")
    assert sigma == pytest.approx(2.0e-3)


@pytest.mark.parametrize("errors, where", [
    ({("ff", 1.5): -6.0e-3, ("tt", 1.35): 4.0e-3}, "ff 125 C 1.5 V"),
    ({("ff", 1.5): 4.0e-3, ("tt", 1.35): -6.0e-3}, "tt 27 C 1.35 V"),
    ({("sf", 1.2): 5.0e-3, ("ff", 1.2): -5.5e-3}, "ff 125 C 1.2 V"),
    ({("sf", 1.2): -5.5e-3, ("ff", 1.2): 5.0e-3}, "sf -40 C 1.2 V"),
])
def test_mc_row_takes_the_worst_condition_either_way(monkeypatch, ldo_spec, errors, where):
    _mc_state(monkeypatch, errors)
    row, _ = ldo.mc_row({}, ldo_spec)
    assert row.value == pytest.approx(max(abs(value) for value in errors.values()) + 3.0e-3)
    assert row.condition.startswith(where)


@pytest.mark.parametrize("error, met", [(7.0e-3, True), (7.0e-3 + 1.0e-6, False)])
def test_mc_row_just_past_its_limit(monkeypatch, ldo_spec, error, met):
    _mc_state(monkeypatch, {("ff", 1.5): error})
    row, _ = ldo.mc_row({}, ldo_spec)
    assert row.value == pytest.approx(error + 3.0e-3)
    assert row.met is met


def test_mc_row_reuses_the_dc_states(monkeypatch, ldo_spec):
    seen = _mc_state(monkeypatch, {})
    given = {(*condition, load): types.SimpleNamespace(nodes={"vout": 1.002}, devices={})
             for condition in SPEC_CONDITIONS for load in ldo.sweep_loads(ldo_spec)}
    row, _ = ldo.mc_row({}, ldo_spec, given)
    # only the middle supply, which the dc rows do not hold, is solved here
    assert {point[:3] for point in seen} == {("tt", 27.0, 1.35)}
    assert row.value == pytest.approx(5.0e-3)
    assert row.condition.startswith("tt 27 C 1.2 V")


def test_mc_row_fails_where_a_condition_has_no_state(monkeypatch, ldo_spec):
    _mc_state(monkeypatch, {}, fail=("ff", 1.5))
    row, sigma = ldo.mc_row({}, ldo_spec)
    assert (row.value, row.met, sigma) == (None, False, None)
    assert "ff 125 C 1.5 V" in row.condition


def test_mc_row_refuses_a_sigma_that_is_no_number(monkeypatch, ldo_spec):
    _mc_state(monkeypatch, {}, sigma=math.nan)
    with pytest.raises(ValueError, match="not finite"):
        ldo.mc_row({}, ldo_spec)


# ---------------------------------------------------------------------------
# Candidate bound
# ---------------------------------------------------------------------------

def test_search_that_reaches_its_bound_exits_apart(tmp_path):
    design, cell = tmp_path / "design.yaml", tmp_path / "ldo.spice"
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = cli.main(["size", str(RELAXED), "--design", str(design), "--cell", str(cell),
                           "--candidates", "3"])
    assert status == cli.SEARCH_BOUND == 4
    assert "reached its bound of 3 candidates" in err.getvalue()
    assert "candidates 3 (bound reached)" in out.getvalue()
    record = yaml.safe_load(design.read_text())
    assert record["bound_reached"] is True
    assert record["candidates"] == record["candidates_max"] == 3


# ---------------------------------------------------------------------------
# Amplifier range and pass margin
# ---------------------------------------------------------------------------

def _margin_state(gate, low, high, passing):
    return types.SimpleNamespace(nodes={"gp": gate}, amp_range=(low, high),
                                 devices={"XMser": types.SimpleNamespace(margin=passing)})


@pytest.mark.parametrize("reverse", [False, True])
def test_range_and_pass_margin_least_in_either_order(reverse):
    # the first state is tight at the bottom of the range, the second at the
    # top, and the pass is tightest in the first
    states = [_margin_state(0.41, 0.40, 1.30, 0.020), _margin_state(1.28, 0.40, 1.30, 0.300)]
    if reverse:
        states.reverse()
    gate, passing = ldo.range_and_pass_margin(states)
    assert gate == pytest.approx(0.010)
    assert passing == pytest.approx(0.020)


def test_range_and_pass_margin_keeps_the_sign_of_a_pass_in_triode():
    gate, passing = ldo.range_and_pass_margin([_margin_state(0.8, 0.4, 1.3, -0.013)])
    assert (gate, passing) == (pytest.approx(0.4), pytest.approx(-0.013))


@pytest.mark.parametrize("states", [[], [_margin_state(math.nan, 0.4, 1.3, 0.1)]])
def test_range_and_pass_margin_refuses_garbled_input(states):
    with pytest.raises(ValueError):
        ldo.range_and_pass_margin(states)
