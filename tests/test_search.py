# ---------------------------------------------------------------------------
# test_search.py    design loop search steps, bounds and gate state
# ---------------------------------------------------------------------------
import contextlib
import dataclasses
import copy
import io
import itertools
import math
import pathlib
import random
import types

import pytest
import yaml

from namsa import cli, dcop, netlist, spec
from namsa.blocks import ldo
from test_size import spec_with

ROOT   = pathlib.Path(__file__).resolve().parents[1]
LDO    = ROOT / "specs/ldo.yaml"
DESIGN = ROOT / "designs/ldo/design.yaml"

# seeds of the random condition orders
SEEDS             = (11, 12, 13)
FIGURES_PER_ROW   = 4
# gate voltage agreement of gate_state and dc_state, V
GATE_TOLERANCE_V  = 1.0e-6
# conditions of the gate state checks, (corner, temp_c, vdd, iload)
GATE_CONDITIONS   = (("sf", -40.0, 1.2, 1.0e-3), ("ff", 125.0, 1.5, 10.0e-6))


@pytest.fixture(scope="module")
def ldo_spec():
    return spec.load(LDO)


@pytest.fixture(scope="module")
def marked_spec(ldo_spec):
    """specs/ldo.yaml with two rows recorded out of reach, for the ranking's two parts."""
    return dict(ldo_spec, out_of_reach=["load_regulation", "vout_error"])


# ---------------------------------------------------------------------------
# Least even count with a hint
# ---------------------------------------------------------------------------

def least_even_brute(low, high, threshold):
    return next((count for count in range(low, high + 1)
                 if count % 2 == 0 and count >= threshold), None)


@pytest.mark.parametrize("low, high", [(0, 20), (2, 21), (1, 20), (3, 17), (0, 0), (5, 5),
                                       (6, 4)])
def test_least_even_matches_brute_force_for_every_hint(low, high):
    hints = [None, *range(low - 3, high + 4)]
    for threshold, hint in itertools.product(range(low - 2, high + 4), hints):
        seen = []

        def meets(count):
            seen.append(count)
            return count >= threshold

        label = f"range {low} to {high}, threshold {threshold}, hint {hint}"
        assert ldo._least_even(low, high, meets, hint) == \
            least_even_brute(low, high, threshold), label
        # every count tried is even and inside the range
        assert all(count % 2 == 0 and low <= count <= high for count in seen), (label, seen)


@pytest.mark.parametrize("distance", [0, 2, 4, 8, 16, -2, -4, -8, -16])
def test_least_even_hint_near_the_answer_needs_few_calls(distance):
    answer = 1000
    seen = []

    def meets(count):
        seen.append(count)
        return count >= answer

    assert ldo._least_even(2, ldo.SER_FINGERS_MAX, meets, answer + distance) == answer
    # doubling steps out to the answer, then bisection of the last step
    steps = abs(distance) // 2
    assert len(seen) <= 2 * math.ceil(math.log2(steps + 1)) + 3, seen
    unhinted = []
    ldo._least_even(2, ldo.SER_FINGERS_MAX, lambda count: unhinted.append(count)
                    or count >= answer)
    assert len(seen) < len(unhinted)


# ---------------------------------------------------------------------------
# Tail steps
# ---------------------------------------------------------------------------

def next_tail_fingers(fingers, nf_mir):
    """Fewest tail fingers, even above the mirror, two more and TAIL_STEP times as many."""
    return next(count for count in itertools.count(fingers + 2, 2)
                if count >= ldo.TAIL_STEP * fingers and (count - nf_mir) % 2 == 0)


def test_tail_extras_rise_by_the_step(ldo_spec):
    iref, most = ldo_spec["iref"], ldo_spec["iamp_max"]
    for vstar, l_in, l_load, l_tail in ldo.amplifier_grid(ldo_spec):
        extras = ldo.tail_extras(ldo_spec, vstar, l_in, l_load, l_tail)
        nf_mir = ldo.size_amplifier(ldo_spec, vstar, l_in, l_load, l_tail, 0).nf_mir
        fingers = [nf_mir + 2 * extra for extra in extras]
        label = f"V* {vstar} V, lengths {l_in} {l_load} {l_tail} um, tail {fingers}"
        assert extras[0] == 0, label
        assert all(later > earlier for earlier, later in zip(extras, extras[1:])), label
        for earlier, later in zip(fingers, fingers[1:]):
            assert later >= earlier + 2, label
            assert later >= ldo.TAIL_STEP * earlier, label
            assert later < max(earlier + 2, ldo.TAIL_STEP * earlier) + 2, label
        # the last step within iamp_max, the next beyond it
        assert iref * fingers[-1] / nf_mir <= most, label
        assert iref * next_tail_fingers(fingers[-1], nf_mir) / nf_mir > most, label
        amp = ldo.size_amplifier(ldo_spec, vstar, l_in, l_load, l_tail, extras[-1])
        assert amp.nf_tail == fingers[-1], label


@pytest.mark.parametrize("share, steps", [(1.0, 0), (1.0 + 1e-6, 0), (1.0 - 1e-6, -1)])
def test_tail_extras_budget_line(ldo_spec, share, steps):
    grid = (0.15, 2.0, 2.0, 2.0)
    extras = ldo.tail_extras(ldo_spec, *grid)
    assert len(extras) > 4
    nf_mir = ldo.size_amplifier(ldo_spec, *grid, 0).nf_mir
    # iamp_max at the fourth step's nominal current, or just either side
    current = ldo_spec["iref"] * (nf_mir + 2 * extras[3]) / nf_mir
    found = ldo.tail_extras(dict(ldo_spec, iamp_max=current * share), *grid)
    assert found == extras[:4 + steps]


@pytest.mark.parametrize("share, extras", [(1.0, [0]), (1.0 - 1e-6, [])])
def test_tail_extras_budget_at_iref(ldo_spec, share, extras):
    budget = dict(ldo_spec, iamp_max=ldo_spec["iref"] * share)
    assert ldo.tail_extras(budget, 0.15, 2.0, 2.0, 2.0) == extras


# ---------------------------------------------------------------------------
# Ranking with rows out of reach
# ---------------------------------------------------------------------------

# figures of every row that meet the targets of specs/ldo.yaml
MET_FIGURES = {
    "amp_range":       0.010,
    "amp_current":     10.0e-6,
    "vout_error":      5.0e-3,
    "load_regulation": 1.0e-3,
    "dropout":         0.100,
    "phase_margin":    70.0,
    "loop_ugf":        2.0e6,
    "vout_error_mc":   5.0e-3,
    "psrr_1k":         45.0,
}


def rows_with(spec_data, figures=None, failed=(), unevaluated=()):
    """Rows of row_trackers with one figure each, MET_FIGURES where not given."""
    trackers = ldo.row_trackers(spec_data)
    for name, tracker in trackers.items():
        if name in failed:
            tracker.fail("stub condition")
        elif name not in unevaluated:
            tracker.add({**MET_FIGURES, **(figures or {})}[name], "stub condition")
    return {name: tracker.row() for name, tracker in trackers.items()}


def result_with(spec_data, figures, current=10.0e-6):
    return ldo.Result(None, {}, rows_with(spec_data, figures), current, None)


# a small phase margin miss with a deep output error miss, and the reverse
SMALL_REACHABLE = {"phase_margin": 55.0, "vout_error": 30.0e-3}
SMALL_OUT_OF_REACH = {"phase_margin": 30.0, "vout_error": 9.0e-3}


@pytest.mark.parametrize("order", ["reachable first", "reachable second"])
def test_reachable_shortfall_ranks_first(marked_spec, order):
    kept = result_with(marked_spec, SMALL_REACHABLE)
    dropped = result_with(marked_spec, SMALL_OUT_OF_REACH)
    assert kept.rows["vout_error"].out_of_reach and not kept.rows["phase_margin"].out_of_reach
    pair = (kept, dropped) if order == "reachable first" else (dropped, kept)
    assert ldo.better(*pair) is kept


@pytest.mark.parametrize("order", ["kept first", "kept second"])
def test_without_out_of_reach_worst_shortfall_ranks_first(marked_spec, order):
    plain = dict(marked_spec, out_of_reach=[])
    kept = result_with(plain, SMALL_OUT_OF_REACH)
    dropped = result_with(plain, SMALL_REACHABLE)
    pair = (kept, dropped) if order == "kept first" else (dropped, kept)
    assert ldo.better(*pair) is kept
    # every binding shortfall in the first part, worst first
    key = kept.key()
    assert key[1] == ()
    assert key[0] == tuple(sorted((ldo.shortfall(row) for row in kept.rows.values()
                                   if row.binding), reverse=True))


def test_rank_key_parts_split_by_the_mark(marked_spec):
    rows = rows_with(marked_spec, {"vout_error": 12.0e-3, "phase_margin": 52.0})
    reachable, out_of_reach, stretch, current = ldo.rank_key(rows, 3.0e-6)
    assert len(reachable) == len(ldo.BINDING) - 2 and len(out_of_reach) == 2
    # 52 deg is 9 deg short of the 61 deg target, three steps of 3 deg
    assert reachable[0] == pytest.approx(3 * 3.0 / 55.0)
    assert out_of_reach[0] == pytest.approx(2 * 2.0e-3 / 10.0e-3)
    assert (stretch, current) == (-1, 3.0e-6)


# ---------------------------------------------------------------------------
# Lower key and the bound
# ---------------------------------------------------------------------------

def sizes_of(key):
    return len(key[0]), len(key[1])


def test_lower_key_unevaluated_rows_count_as_met(marked_spec):
    rows = rows_with(marked_spec, unevaluated=ldo.BINDING)
    assert all(row.condition == "not evaluated" for row in rows.values() if row.binding)
    assert ldo.lower_key(rows, (6, 2)) == ((0.0,) * 6, (0.0,) * 2)
    # the same rows ranked as a finished design have no figure
    assert ldo.rank_key(rows, 1.0e-6)[0][0] == math.inf


@pytest.mark.parametrize("name, part", [("phase_margin", 0), ("vout_error", 1)])
def test_lower_key_failed_row_is_infinite(marked_spec, name, part):
    rows = rows_with(marked_spec, failed=(name,))
    key = ldo.lower_key(rows, (6, 2))
    assert key[part][0] == math.inf
    assert all(value == 0.0 for value in key[1 - part])
    assert ldo.beyond(rows, ldo.rank_key(rows_with(marked_spec), 1.0e-6))


# the bound's rows miss by two steps in each part, at the step's edge
BOUND_FIGURES = {"phase_margin": 52.0, "vout_error": 12.0e-3}


@pytest.mark.parametrize("figures, past", [
    ({}, False),                                            # equal
    ({"phase_margin": 52.0 - 1e-6}, True),                  # reachable, just past
    ({"vout_error": 12.0e-3 + 1e-9}, True),                 # out of reach, just past
    ({"phase_margin": 58.0, "vout_error": 30.0e-3}, False),  # reachable first
    ({"phase_margin": 49.0, "vout_error": 8.0e-3}, True),
])
def test_beyond_edges(marked_spec, figures, past):
    bound = ldo.rank_key(rows_with(marked_spec, BOUND_FIGURES), 5.0e-6)
    rows = rows_with(marked_spec, {**BOUND_FIGURES, **figures})
    assert ldo.beyond(rows, bound) is past
    # rows not yet evaluated lower the key and never pass the bound alone
    partial = {name: row for name, row in rows.items() if name in ("phase_margin",
                                                                    "vout_error")}
    assert ldo.beyond(partial, bound) is past


def test_beyond_without_bound(marked_spec):
    assert ldo.beyond(rows_with(marked_spec, failed=ldo.BINDING), None) is False


def random_figure(source, row):
    """A figure either side of a row's target."""
    if row.name == "amp_range":
        return source.uniform(-0.05, 0.05)
    if row.sense == "max":
        return row.target * source.uniform(0.5, 1.8)
    return row.target * source.uniform(0.5, 1.3)


@pytest.mark.parametrize("seed", SEEDS)
@pytest.mark.parametrize("marked", [True, False])
def test_lower_key_never_falls_as_conditions_are_added(marked_spec, seed, marked):
    spec_data = marked_spec if marked else dict(marked_spec, out_of_reach=[])
    source = random.Random(seed)
    trackers = ldo.row_trackers(spec_data)
    figures = [(name, None if source.random() < 0.03 else "figure")
               for name in trackers for _ in range(FIGURES_PER_ROW)]
    source.shuffle(figures)
    sizes = (sum(tracker.binding and not tracker.out_of_reach for tracker in trackers.values()),
             sum(tracker.binding and tracker.out_of_reach for tracker in trackers.values()))
    assert sizes == ((6, 2) if marked else (8, 0))
    last = ldo.lower_key({name: tracker.row() for name, tracker in trackers.items()}, sizes)
    for index, (name, kind) in enumerate(figures):
        tracker = trackers[name]
        if kind is None:
            tracker.fail(f"condition {index}")
        else:
            tracker.add(random_figure(source, tracker.row()), f"condition {index}")
        rows = {key: value.row() for key, value in trackers.items()}
        key = ldo.lower_key(rows, sizes)
        assert key >= last, f"condition {index} of {name}: {key} fell below {last}"
        last = key
    assert last == ldo.rank_key(rows, 1.0e-6)[:2]


# ---------------------------------------------------------------------------
# External load capacitance
# ---------------------------------------------------------------------------

def test_cload_zero(ldo_spec):
    assert ldo_spec["cload"] == 0.0
    assert ldo.cload_values(ldo_spec) == (0.0,)


@pytest.mark.parametrize("cload", [100.0e-12, ldo.CLOAD_SWEPT_F * (1 - 1e-6),
                                   ldo.CLOAD_SWEPT_F])
def test_cload_below_the_sweep(ldo_spec, cload):
    assert ldo.cload_values(dict(ldo_spec, cload=cload)) == (0.0, cload)


@pytest.mark.parametrize("cload", [100.0e-9, ldo.CLOAD_SWEPT_F * (1 + 1e-6), 1.0e-6])
def test_cload_swept(ldo_spec, cload):
    values = ldo.cload_values(dict(ldo_spec, cload=cload))
    assert values[0] == 0.0 and values[1] == 10.0e-12 and values[-1] == cload
    assert all(later > earlier for earlier, later in zip(values, values[1:])), values
    # at least CLOAD_PER_DECADE points a decade from 10 pF, rounded to 4 digits
    decades = math.log10(cload / 10.0e-12)
    assert len(values) - 2 >= decades * ldo.CLOAD_PER_DECADE
    ratio = 10 ** (1 / ldo.CLOAD_PER_DECADE) * (1 + 1e-3)
    assert all(later / earlier <= ratio for earlier, later in zip(values[1:], values[2:]))


def test_cload_of_100nf(ldo_spec):
    assert ldo.cload_values(dict(ldo_spec, cload=100.0e-9)) == (
        0.0, 10.0e-12, 31.62e-12, 100.0e-12, 316.2e-12, 1.0e-9, 3.162e-9, 10.0e-9, 31.62e-9,
        100.0e-9)


# ---------------------------------------------------------------------------
# Progress
# ---------------------------------------------------------------------------

def test_progress_text_before_any_design():
    assert ldo.progress_text(12, None) == "namsa size: 12 candidates, none sized yet"


def test_progress_text_of_a_design_that_meets_every_row(ldo_spec):
    best = result_with(ldo_spec, {}, current=12.3456e-6)
    assert best.met
    text = ldo.progress_text(500, best)
    assert text == "namsa size: 500 candidates, best meets every row with 12.346 uA"


def test_progress_text_names_the_unmet_rows(ldo_spec):
    rows = rows_with(ldo_spec, {"phase_margin": 52.5, "psrr_1k": 20.0}, failed=("dropout",))
    best = ldo.Result(None, {}, rows, 9.0e-6, None)
    text = ldo.progress_text(1500, best)
    assert text.startswith("namsa size: 1500 candidates, best so far misses ")
    assert "phase_margin 52.5" in text and "dropout none" in text
    # met rows and stretch rows are not named
    for name in ("amp_range", "amp_current", "vout_error", "loop_ugf", "psrr_1k"):
        assert name not in text, name


def test_progress_prints_once_a_step():
    stream = io.StringIO()
    progress = ldo.Progress(stream, every=3)
    counts = [1, 2, 3, 3, 4, 5, 6, 7, 13, 14, 15, 16]
    for count in counts:
        progress(count, None)
    assert stream.getvalue().splitlines() == [ldo.progress_text(count, None)
                                              for count in (3, 6, 13, 15)]


def test_progress_default_step():
    stream = io.StringIO()
    progress = ldo.Progress(stream)
    for count in range(1, ldo.PROGRESS_EVERY):
        progress(count, None)
    assert stream.getvalue() == ""
    progress(ldo.PROGRESS_EVERY, None)
    assert stream.getvalue().count("\n") == 1


# ---------------------------------------------------------------------------
# Whole-budget bleed
# ---------------------------------------------------------------------------

@pytest.fixture
def amp(ldo_spec):
    return ldo.size_amplifier(ldo_spec, 0.15, 2.0, 2.0, 2.0, 0)


def stub_states(monkeypatch, spec_data, current):
    """ldo._supply giving `current(corner, vdd, design)` as iq, None where that is None."""
    calls = []

    def supply(design, corner, temp_c, vdd, iload, spec_given):
        assert iload == min(spec_data["iload"])
        calls.append((corner, vdd, design["nf_dict"].get("bleed", 0)))
        return current(corner, vdd, design)

    monkeypatch.setattr(ldo, "_supply", supply)
    return calls


@pytest.mark.parametrize("position", [0, -1])
def test_budget_excess_is_the_largest_over_corners(ldo_spec, amp, monkeypatch, position):
    conditions = [(corner, vdd) for (corner, _), vdd
                  in itertools.product(ldo.corners(ldo_spec), ldo_spec["vdd"])]
    worst = conditions[position]
    currents = {pair: 15.0e-6 + 0.1e-6 * index for index, pair in enumerate(conditions)}
    currents[worst] = 23.0e-6
    calls = stub_states(monkeypatch, ldo_spec, lambda corner, vdd, design:
                        currents[(corner, vdd)])
    candidate = ldo.Candidate(1.0, 100, amp, 10, ldo.CC_SIDES_UM[0], 1)
    excess = ldo._budget_excess(ldo_spec, candidate)
    assert excess == pytest.approx(23.0e-6 - ldo_spec["iamp_max"])
    assert len(calls) == len(conditions)


def test_budget_excess_below_the_budget(ldo_spec, amp, monkeypatch):
    stub_states(monkeypatch, ldo_spec, lambda corner, vdd, design: 12.0e-6)
    candidate = ldo.Candidate(1.0, 100, amp, 10, ldo.CC_SIDES_UM[0], 1)
    assert ldo._budget_excess(ldo_spec, candidate) == pytest.approx(-8.0e-6)


@pytest.mark.parametrize("missing", [("tt", 1.2), ("ff", 1.5)])
def test_budget_excess_without_a_state(ldo_spec, amp, monkeypatch, missing):
    stub_states(monkeypatch, ldo_spec, lambda corner, vdd, design:
                None if (corner, vdd) == missing else 12.0e-6)
    candidate = ldo.Candidate(1.0, 100, amp, 10, ldo.CC_SIDES_UM[0], 1)
    assert ldo._budget_excess(ldo_spec, candidate) is None


@pytest.fixture
def window_stubbed(monkeypatch):
    """window_pass at 100 fingers and window_bleed at 2, as the stubbed search of test_size."""
    passes = []

    def window_pass(*args):
        passes.append(args[5])
        return 100

    monkeypatch.setattr(ldo, "window_pass", window_pass)
    monkeypatch.setattr(ldo, "window_bleed", lambda *args: 2)
    return passes


def bleed_current(spec_data, amp, ratio, offset=0.0):
    """Stub supply current: the tail and `ratio` times the nominal bleed, plus an offset."""
    def current(corner, vdd, design):
        bleed = design["nf_dict"].get("bleed", 0)
        return spec_data["iref"] * (amp.nf_tail + ratio * bleed) / amp.nf_mir + offset
    return current


def full_bleed_option(spec_data, amp):
    return ldo._full_bleed_option(spec_data, 1.0, amp, ("sf", -40.0), ("ff", 125.0), 0.0,
                                  "mirror", 100, 2)


def test_full_bleed_nominal_fits_at_once(ldo_spec, amp, monkeypatch, window_stubbed):
    calls = stub_states(monkeypatch, ldo_spec, bleed_current(ldo_spec, amp, 1.0))
    most = ldo.bleed_budget(ldo_spec, amp)
    assert full_bleed_option(ldo_spec, amp) == [(100, most)]
    assert {bleed for _, _, bleed in calls} == {most}
    assert window_stubbed == [most]


@pytest.mark.parametrize("ratio", [1.05, 1.2, 1.5])
def test_full_bleed_steps_down_until_it_fits(ldo_spec, amp, monkeypatch, window_stubbed,
                                             ratio):
    current = bleed_current(ldo_spec, amp, ratio)
    calls = stub_states(monkeypatch, ldo_spec, current)
    most = ldo.bleed_budget(ldo_spec, amp)
    found = full_bleed_option(ldo_spec, amp)
    assert len(found) == 1
    fingers, bleed = found[0]
    assert fingers == 100 and 2 < bleed < most and bleed % 2 == 0
    design = {"nf_dict": {"bleed": bleed}}
    assert current("tt", 1.2, design) <= ldo_spec["iamp_max"]
    # the bleeds tried fall, from the whole budget, and the pass is sized again at each
    tried = list(dict.fromkeys(bleed for _, _, bleed in calls))
    assert tried[0] == most and tried[-1] == bleed
    assert all(later < earlier for earlier, later in zip(tried, tried[1:]))
    assert window_stubbed == tried


@pytest.mark.parametrize("case", ["never fits", "no state", "budget at the least"])
def test_full_bleed_returns_nothing_where_it_cannot(ldo_spec, amp, monkeypatch,
                                                    window_stubbed, case):
    if case == "never fits":
        current = bleed_current(ldo_spec, amp, 1.0, offset=ldo_spec["iamp_max"])
        spec_data = ldo_spec
    elif case == "no state":
        current = lambda corner, vdd, design: None
        spec_data = ldo_spec
    else:
        current = bleed_current(ldo_spec, amp, 1.0)
        # iamp_max leaves the 2 bleed fingers of the window and no more
        spec_data = dict(ldo_spec, iamp_max=ldo_spec["iref"] * (amp.nf_tail + 2) / amp.nf_mir)
    stub_states(monkeypatch, spec_data, current)
    assert full_bleed_option(spec_data, amp) == []


def test_full_bleed_needs_the_leakage_end(ldo_spec, amp, monkeypatch, window_stubbed):
    stub_states(monkeypatch, ldo_spec, bleed_current(ldo_spec, amp, 1.0))
    monkeypatch.setattr(ldo, "window_bleed", lambda *args: 10 ** 6)
    assert full_bleed_option(ldo_spec, amp) == []


# ---------------------------------------------------------------------------
# Candidate bound of an extreme spec
# ---------------------------------------------------------------------------

def test_candidate_bound_ends_an_extreme_search(tmp_path):
    path = spec_with(tmp_path / "ldo.yaml", iload="[10.0e-6, 10.0e-3]", cdecap="100.0e-9")
    design, cell = tmp_path / "design.yaml", tmp_path / "ldo.spice"
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = cli.main(["size", str(path), "--design", str(design), "--cell", str(cell),
                           "--candidates", "40"])
    assert status == cli.SEARCH_BOUND == 4, err.getvalue()
    assert "reached its bound of 40 candidates" in err.getvalue()
    assert design.is_file() and cell.is_file()
    record = yaml.safe_load(design.read_text())
    netlist.check_design(record)
    assert record["bound_reached"] is True
    # every candidate counted is within the bound
    assert record["candidates"] == record["candidates_max"] == 40, record["candidates"]


# ---------------------------------------------------------------------------
# Gate state against the full dc state
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def designs():
    mirror = netlist.load_design(DESIGN)
    assert mirror["bleed"]["form"] == "mirror"
    gated = copy.deepcopy(mirror)
    gated["bleed"] = {"form": "gated", "gate_nf": 2}
    return {"mirror": mirror, "gated": gated}


def same_gate(found, op):
    gate, (lowest, highest), _ = found
    assert gate == pytest.approx(op.nodes["gp"], abs=GATE_TOLERANCE_V)
    assert lowest == pytest.approx(op.amp_range[0], abs=GATE_TOLERANCE_V)
    assert highest == pytest.approx(op.amp_range[1], abs=GATE_TOLERANCE_V)


@pytest.mark.parametrize("condition", GATE_CONDITIONS, ids=lambda item: f"{item[0]}")
@pytest.mark.parametrize("form", ["mirror", "gated"])
def test_gate_state_matches_dc_state(designs, condition, form):
    design, other = designs[form], designs["gated" if form == "mirror" else "mirror"]
    vref, iref = 1.0, 1.0e-6
    op = dcop.dc_state(design, *condition, vref=vref, iref=iref)
    found = dcop.gate_state(design, *condition, vref=vref, iref=iref)
    same_gate(found, op)
    assert len(found[2]) == len(dcop.state_vector(op))
    # a start state of the other bleed form
    _, _, start = dcop.gate_state(other, *condition, vref=vref, iref=iref)
    assert len(start) != len(found[2])
    same_gate(dcop.gate_state(design, *condition, vref=vref, iref=iref, start=start), op)


@pytest.mark.parametrize("form", ["mirror", "gated"])
@pytest.mark.parametrize("condition", GATE_CONDITIONS)
def test_supply_state_matches_dc_state(designs, condition, form):
    design = designs[form]
    vref, iref = 1.0, 1.0e-6
    op = dcop.dc_state(design, *condition, vref=vref, iref=iref)
    current, state = dcop.supply_state(design, *condition, vref=vref, iref=iref)
    assert current == pytest.approx(op.iq, rel=1e-9, abs=1e-15)
    assert len(state) == len(dcop.state_vector(op))


# ---------------------------------------------------------------------------
# Output-side load leg
# ---------------------------------------------------------------------------

def test_leg_counts_of_120():
    assert ldo.leg_counts(120) == [96, 100, 106, 110, 116, 124, 130]


def test_leg_counts_leave_out_the_equal_leg_and_repeats():
    assert ldo.leg_counts(4, (0.5, 0.6, 1.0, 1.5)) == [2, 6]


@pytest.mark.parametrize("nf_load", [0, 1, 121, -2, True, 120.0, "120"])
def test_leg_counts_refuse_a_bad_count(nf_load):
    with pytest.raises(ldo.SizeError):
        ldo.leg_counts(nf_load)


@pytest.mark.parametrize("ratio", [0.0, -0.9])
def test_leg_counts_refuse_a_ratio_not_positive(ratio):
    with pytest.raises(ldo.SizeError):
        ldo.leg_counts(120, (0.9, ratio))


@pytest.mark.parametrize("order", [1, -1])
def test_leg_key_tells_ties_apart_by_the_error(ldo_spec, order):
    # 9.0 and 9.5 mV fall in one 2 mV step past the 8 mV target, so the ranking ties
    first = result_with(ldo_spec, {"vout_error": 9.5e-3})
    second = result_with(ldo_spec, {"vout_error": 9.0e-3})
    assert first.key() == second.key()
    pair = [first, second][::order]
    assert min(pair, key=ldo.leg_key) is second


def test_leg_key_ranking_comes_before_the_error(ldo_spec):
    lower = result_with(ldo_spec, {"vout_error": 9.9e-3})
    worse = result_with(ldo_spec, {"vout_error": 7.0e-3, "phase_margin": 50.0})
    assert ldo.leg_key(lower) < ldo.leg_key(worse)


def test_leg_key_without_an_error_ranks_last(ldo_spec):
    found = result_with(ldo_spec, {})
    missing = ldo.Result(None, {}, rows_with(ldo_spec, failed=("vout_error",)), 10.0e-6, None)
    assert ldo.leg_key(found) < ldo.leg_key(missing)


# ---------------------------------------------------------------------------
# Centring leg of each candidate
# ---------------------------------------------------------------------------

CENTRE_WINDOW = (("sf", -40.0), ("ff", 125.0))
CENTRE_AMP    = ldo.Amplifier(0.1, 2.0, 4.0, 4.0, 10, 120, 10, 38)
CENTRE_BASE   = ldo.Candidate(1.0, 320, CENTRE_AMP, 144, 20.0, 1)


def centre_states(monkeypatch, light, leak_heavy, drive_heavy, gm_id=20.0, fail=None):
    """dcop.solve giving vout - vref at the three states of centring_leg, and its calls."""
    errors = {("ff", 1.5, 1.0e-5): light, ("ff", 1.2, 1.0e-3): leak_heavy,
              ("sf", 1.2, 1.0e-3): drive_heavy}
    seen = []

    def solve(design, corner, temp_c, vdd, load, vref, iref, start=None):
        seen.append((corner, vdd, load))
        if (corner, vdd, load) == fail:
            raise dcop.NoSolution("stub", 0.01)
        pair = types.SimpleNamespace(gm=gm_id * 2.0e-6, id=2.0e-6)
        return types.SimpleNamespace(nodes={"vout": vref + errors[(corner, vdd, load)]},
                                     devices={"XMin_d": pair, "XMin_o": pair})

    monkeypatch.setattr(dcop, "solve", solve)
    return seen


@pytest.mark.parametrize("heavy", [(-10.0e-3, -4.0e-3), (-4.0e-3, -10.0e-3)])
def test_centring_leg_takes_the_lower_heavy_end_either_way(ldo_spec, monkeypatch, heavy):
    seen = centre_states(monkeypatch, 6.0e-3, *heavy)
    # shift +2 mV, rho = exp(-0.002 * 20) = 0.9608, 120 * 0.9608 = 115.3 -> 116
    assert ldo.centring_leg(ldo_spec, CENTRE_BASE, CENTRE_WINDOW) == 116
    assert sorted(seen) == [("ff", 1.2, 1.0e-3), ("ff", 1.5, 1.0e-5), ("sf", 1.2, 1.0e-3)]


def test_centring_leg_widens_the_leg_where_the_error_is_high(ldo_spec, monkeypatch):
    # shift -4 mV, rho = exp(0.08) = 1.0833, 120 * 1.0833 = 130 -> 130
    centre_states(monkeypatch, 12.0e-3, -4.0e-3, -2.0e-3)
    assert ldo.centring_leg(ldo_spec, CENTRE_BASE, CENTRE_WINDOW) == 130


def test_centring_leg_starts_from_the_present_leg(ldo_spec, monkeypatch):
    centre_states(monkeypatch, 6.0e-3, -10.0e-3, -4.0e-3)
    base = dataclasses.replace(CENTRE_BASE, amp=dataclasses.replace(CENTRE_AMP,
                                                                     nf_load_out=100))
    # 100 * 0.9608 = 96.1 -> 96
    assert ldo.centring_leg(ldo_spec, base, CENTRE_WINDOW) == 96


@pytest.mark.parametrize("light, leg", [(1.0e-3 - 1.0e-6, None), (1.0e-3 + 1.0e-6, 122)])
def test_centring_leg_tolerance_edge(ldo_spec, monkeypatch, light, leg):
    # the shift, -light / 2, against the 0.5 mV tolerance; just past it
    # rho = exp(0.0005 * 20) = 1.01 and 120 * 1.01 = 121.2 -> 122
    centre_states(monkeypatch, light, 0.0, 0.0, gm_id=20.0)
    assert ldo.centring_leg(ldo_spec, CENTRE_BASE, CENTRE_WINDOW) == leg


def test_centring_leg_without_a_state(ldo_spec, monkeypatch):
    centre_states(monkeypatch, 6.0e-3, -10.0e-3, -4.0e-3, fail=("sf", 1.2, 1.0e-3))
    assert ldo.centring_leg(ldo_spec, CENTRE_BASE, CENTRE_WINDOW) is None


@pytest.mark.parametrize("gm_id, light", [(math.nan, 6.0e-3), (0.0, 6.0e-3),
                                          (20.0, math.nan)])
def test_centring_leg_refuses_garbled_states(ldo_spec, monkeypatch, gm_id, light):
    centre_states(monkeypatch, light, -10.0e-3, -4.0e-3, gm_id=gm_id)
    with pytest.raises(ValueError, match="centring_leg"):
        ldo.centring_leg(ldo_spec, CENTRE_BASE, CENTRE_WINDOW)


@pytest.fixture
def centring_stubbed(monkeypatch):
    """centred with its leg, window and budget stubbed; returns the settings to change."""
    settings = {"leg": 116, "closed": (324, 148, None), "excess": -1.0e-6}
    monkeypatch.setattr(ldo, "centring_leg", lambda *args: settings["leg"])
    monkeypatch.setattr(ldo, "close_window", lambda *args, **kwargs: settings["closed"])
    monkeypatch.setattr(ldo, "_budget_excess", lambda *args: settings["excess"])
    return settings


def test_centred_takes_the_leg_with_its_window(ldo_spec, centring_stubbed):
    found = ldo.centred(ldo_spec, CENTRE_BASE, CENTRE_WINDOW)
    assert (found.amp.nf_load_out, found.nf_ser, found.nf_bleed) == (116, 324, 148)


@pytest.mark.parametrize("excess, kept", [(0.0, True), (1.0e-9, False)])
def test_centred_budget_edge(ldo_spec, centring_stubbed, excess, kept):
    centring_stubbed["excess"] = excess
    found = ldo.centred(ldo_spec, CENTRE_BASE, CENTRE_WINDOW)
    assert (found.amp.nf_load_out == 116) is kept
    assert (found is CENTRE_BASE) is not kept


@pytest.mark.parametrize("setting, value", [("leg", None), ("closed", (None, None, "drive")),
                                            ("excess", None)])
def test_centred_keeps_the_candidate(ldo_spec, centring_stubbed, setting, value):
    centring_stubbed[setting] = value
    assert ldo.centred(ldo_spec, CENTRE_BASE, CENTRE_WINDOW) is CENTRE_BASE


@pytest.mark.parametrize("leg, written", [(0, None), (120, None), (112, 112), (128, 128)])
def test_design_of_writes_the_output_leg(ldo_spec, leg, written):
    amp = ldo.Amplifier(0.1, 2.0, 4.0, 4.0, 10, 120, 10, 38, nf_load_out=leg)
    design = ldo.design_of(ldo.Candidate(1.0, 320, amp, 144, 20.0, 1), ldo_spec)
    if written is None:
        assert "output_leg" not in design
    else:
        assert design["output_leg"] == {"amp_load": written}
        assert design["nf_dict"]["amp_load"] == 120


# ---------------------------------------------------------------------------
# Flavour choices of th_options
# ---------------------------------------------------------------------------

def test_variants_without_options_are_the_spec(ldo_spec):
    plain = {key: value for key, value in ldo_spec.items() if key != "th_options"}
    assert ldo.threshold_variants(plain) == [plain]


def test_variants_of_the_input_pair(ldo_spec):
    data = {**ldo_spec, "th_options": {"amp_in": ["standard", "g5v0d10v5"]}}
    variants = ldo.threshold_variants(data)
    assert len(variants) == 2
    assert variants[0] is data
    assert variants[1]["th_dict"] == {**data["th_dict"], "amp_in": "g5v0d10v5"}
    assert data["th_dict"]["amp_in"] == "standard"


def test_variants_refuse_a_choice_beside_the_input_pair(ldo_spec):
    data = {**ldo_spec, "th_options": {"amp_load": ["lvt", "standard"]}}
    with pytest.raises(ldo.SizeError):
        ldo.threshold_variants(data)


def test_single_choices_of_other_devices_are_accepted(ldo_spec):
    data = {**ldo_spec, "th_options": {"amp_load": ["lvt"], "amp_in": ["standard"]}}
    assert ldo.threshold_variants(data) == [data]


# ---------------------------------------------------------------------------
# Phase margin target by input pair
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("threshold, guard", [("standard", ldo.PM_GUARD_DEG),
                                              ("g5v0d10v5", ldo.PM_GUARD_THICK_DEG)])
def test_margin_target_by_input_pair(ldo_spec, threshold, guard):
    design = {"th_dict": {"amp_in": threshold}}
    assert ldo.margin_target(ldo_spec, design) == ldo_spec["pm"] + guard + ldo.PM_LAYOUT_DEG


def test_thick_pair_takes_the_larger_guard():
    assert ldo.PM_GUARD_THICK_DEG > ldo.PM_GUARD_DEG


# ---------------------------------------------------------------------------
# Output-leg stage
# ---------------------------------------------------------------------------

@pytest.fixture
def leg_stage(ldo_spec, monkeypatch):
    """centre_leg over stubbed trials whose error is least at one leg."""
    amp = ldo.Amplifier(0.1, 2.0, 4.0, 4.0, 10, 120, 10, 38)
    base = ldo.Result(ldo.Candidate(1.0, 320, amp, 144, 20.0, 1), {},
                      rows_with(ldo_spec, {"vout_error": 14.0e-3}), 18.0e-6, None)

    def run(best_leg, failing=()):
        tried = []

        def trial(spec_data, result, leg, window, bound=None):
            tried.append(leg)
            if leg in failing:
                return None
            error = 8.5e-3 + abs(leg - best_leg) * 0.1e-3
            found = ldo.Result(dataclasses.replace(result.candidate, amp=dataclasses.replace(
                result.candidate.amp, nf_load_out=leg)), {},
                rows_with(ldo_spec, {"vout_error": error}), 18.0e-6, None)
            return found

        monkeypatch.setattr(ldo, "leg_trial", trial)
        chosen, count, stopped = ldo.centre_leg(ldo_spec, base, {1.0: None}, 5, 10**6)
        return chosen, count, stopped, tried
    return run


def test_leg_stage_refines_about_the_best_ratio(leg_stage):
    chosen, count, stopped, tried = leg_stage(112)
    # 110 is the best coarse leg, and 112 two fingers from it is better still
    assert chosen.candidate.amp.nf_load_out == 112
    assert tried == [96, 100, 106, 110, 116, 124, 130, 108, 112, 114]
    assert count == 5 + 10
    assert not stopped


@pytest.mark.parametrize("best_leg", [100, 124])
def test_leg_stage_count_and_choice_in_either_direction(leg_stage, best_leg):
    chosen, count, _, tried = leg_stage(best_leg)
    assert chosen.candidate.amp.nf_load_out == best_leg
    assert count == 5 + len(tried)
    assert len(tried) == len(set(tried))


def test_leg_stage_keeps_the_base_when_every_trial_fails(leg_stage):
    chosen, count, _, tried = leg_stage(112, failing=range(200))
    assert chosen.candidate.amp.nf_load_out == 0
    assert count == 5 + len(tried)


def test_leg_stage_stops_at_the_bound(ldo_spec, monkeypatch):
    amp = ldo.Amplifier(0.1, 2.0, 4.0, 4.0, 10, 120, 10, 38)
    base = ldo.Result(ldo.Candidate(1.0, 320, amp, 144, 20.0, 1), {},
                      rows_with(ldo_spec, {}), 18.0e-6, None)
    monkeypatch.setattr(ldo, "leg_trial", lambda *args: None)
    chosen, count, stopped = ldo.centre_leg(ldo_spec, base, {1.0: None}, 9, 12)
    assert (chosen, count, stopped) == (base, 12, True)


# ---------------------------------------------------------------------------
# Window with floors
# ---------------------------------------------------------------------------

@pytest.fixture
def linear_window(monkeypatch):
    """A window whose pass needs 100 fingers plus one per 10 bleed fingers, and
    whose bleed needs a tenth of the pass's fingers, rounded up to even."""
    monkeypatch.setattr(ldo, "window_pass",
                        lambda spec_data, l_ser, amp, drive, margin, nf_bleed, form, hint:
                        100 + 2 * (nf_bleed // 20))
    monkeypatch.setattr(ldo, "window_bleed",
                        lambda spec_data, l_ser, nf_ser, amp, leak, margin, form, hint:
                        2 * math.ceil(nf_ser / 20))


def test_close_window_without_floors(linear_window):
    assert ldo.close_window({}, 1.0, None, None, None) == (100, 10, None)


@pytest.mark.parametrize("floors, expected", [((120, 0), (120, 12)), ((0, 40), (104, 40)),
                                              ((100, 10), (100, 10)), ((99, 9), (100, 10))])
def test_close_window_holds_its_floors(linear_window, floors, expected):
    assert ldo.close_window({}, 1.0, None, None, None, floors=floors) == (*expected, None)
