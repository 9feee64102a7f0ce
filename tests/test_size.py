# ---------------------------------------------------------------------------
# test_size.py    LDO design loop and namsa size checks
# ---------------------------------------------------------------------------
import contextlib
import dataclasses
import io
import itertools
import math
import pathlib
import re

import pytest
import yaml

from namsa import cli, dcop, lti, netlist, spec
from namsa.blocks import ldo
from namsa.char import build, lookup

ROOT    = pathlib.Path(__file__).resolve().parents[1]
LDO     = ROOT / "specs/ldo.yaml"
RELAXED = ROOT / "tests/cases/ldo_relaxed.yaml"

# small search grid of the relaxed runs
SMALL_VSTARS_V   = (0.15,)
SMALL_MARGINS_V  = (0.0, 0.02)
SMALL_CC_SIDES   = (20.0, 40.0)
SMALL_BANK_UNITS = (4, 16)

# drain bias of each device in size_amplifier, V
SIZING_VDS_V = {"amp_mir": 0.5, "amp_in": 0.5, "amp_load": 0.3}

# brute force reach in pass fingers around the window's picks, and in
# nominal current as a multiple of the search's result
PASS_BELOW    = 16
PASS_ABOVE    = 48
CURRENT_REACH = 1.5


@dataclasses.dataclass
class SizeRun:
    status:  int
    design:  pathlib.Path
    cell:    pathlib.Path
    stdout:  str
    stderr:  str
    search:  ldo.Search | None = None


def run_size(spec_path, folder, *more):
    """namsa size through cli.main, with its output kept."""
    design, cell = folder / "design.yaml", folder / "ldo.spice"
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = cli.main(["size", str(spec_path), "--design", str(design),
                           "--cell", str(cell), *more])
    return SizeRun(status, design, cell, out.getvalue(), err.getvalue())


def spec_with(path, source=LDO, **lines):
    """A copy of a spec file with whole key lines replaced."""
    text = source.read_text()
    for key, value in lines.items():
        text, count = re.subn(rf"^{key}:.*$", f"{key}:  {value}", text, flags=re.MULTILINE)
        assert count == 1, f"{source.name} has no single {key} line"
    path.write_text(text)
    return path


def rows_of(binding_met, stretch_met=0, value=0.0):
    """Rows with the first `binding_met` binding and `stretch_met` stretch rows met."""
    rows = {}
    for index, name in enumerate(ldo.BINDING):
        rows[name] = ldo.Row(name, value, 0.0, "max", index < binding_met, "stub", True)
    for index, name in enumerate(ldo.STRETCH):
        rows[name] = ldo.Row(name, value, 0.0, "min", index < stretch_met, "stub", False)
    return rows


def result_of(current, binding_met=len(ldo.BINDING), stretch_met=0):
    return ldo.Result(None, {}, rows_of(binding_met, stretch_met), current, None)


@pytest.fixture(scope="module")
def ldo_spec():
    return spec.load(LDO)


@pytest.fixture(scope="module")
def relaxed():
    return spec.load(RELAXED)


@pytest.fixture(scope="module")
def relaxed_run(tmp_path_factory):
    """namsa size on the relaxed spec over the small grid, with its search kept."""
    searches = []
    search = ldo.search

    def kept(*args, **kwargs):
        searches.append(search(*args, **kwargs))
        return searches[-1]

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(ldo, "VSTARS_V", SMALL_VSTARS_V)
        patch.setattr(ldo, "WINDOW_MARGINS_V", SMALL_MARGINS_V)
        patch.setattr(ldo, "CC_SIDES_UM", SMALL_CC_SIDES)
        patch.setattr(ldo, "BANK_UNITS", SMALL_BANK_UNITS)
        patch.setattr(ldo, "search", kept)
        run = run_size(RELAXED, tmp_path_factory.mktemp("relaxed"))
    assert len(searches) == 1
    run.search = searches[0]
    return run


# ---------------------------------------------------------------------------
# Amplifier sizing
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("current_ua, fingers", [(0.1, 2), (2.9, 2), (3.1, 4), (4.9, 4),
                                                 (5.1, 6), (40.0, 40)])
def test_even_fingers_nearest_even(current_ua, fingers):
    assert ldo._even_fingers(current_ua * 1e-6, 1e-6) == fingers


def test_amplifier_grid_sized_at_one_vstar(ldo_spec):
    flavours = spec.flavours(ldo_spec)
    iref = ldo_spec["iref"]
    for (vstar, l_in, l_load, l_tail), extra in itertools.product(
            ldo.amplifier_grid(ldo_spec), range(3)):
        amp = ldo.size_amplifier(ldo_spec, vstar, l_in, l_load, l_tail, extra)
        label = f"V* {vstar} V, lengths {l_in} {l_load} {l_tail} um, extra {extra}"
        assert amp.vstar == vstar, label
        per_finger = {}
        for key, l_um in (("amp_mir", l_tail), ("amp_in", l_in), ("amp_load", l_load)):
            table = lookup.table(flavours[key], "tt", 27.0, width_um=ldo.FINGERS_UM[key])
            # one V*, inside every device's table range
            low, high = table.vstar_range(l_um, SIZING_VDS_V[key])
            assert low <= vstar <= high, f"{label}: {key} range {low:.4f} to {high:.4f} V"
            per_finger[key] = (table.query(l_um, vstar, SIZING_VDS_V[key])["id_w"]
                               * ldo.FINGERS_UM[key])
        half = iref * amp.nf_tail / amp.nf_mir / 2
        assert amp.nf_mir == ldo._even_fingers(iref, per_finger["amp_mir"]), label
        assert amp.nf_tail == amp.nf_mir + 2 * extra, label
        assert amp.nf_in == ldo._even_fingers(half, per_finger["amp_in"]), label
        assert amp.nf_load == ldo._even_fingers(half, per_finger["amp_load"]), label
        for count in (amp.nf_in, amp.nf_load, amp.nf_mir, amp.nf_tail):
            assert count >= 2 and count % 2 == 0, label


def test_mirror_and_tail_share_finger_width(ldo_spec):
    assert ldo.FINGERS_UM["amp_mir"] == ldo.FINGERS_UM["amp_tail"]
    amp = ldo.size_amplifier(ldo_spec, 0.1, 2.0, 2.0, 2.0, 1)
    design = ldo.design_of(ldo.Candidate(1.0, 100, amp, 4, 10.0, 1), ldo_spec)
    assert (netlist.finger_width_um(design, "amp_mir")
            == netlist.finger_width_um(design, "amp_tail") == ldo.FINGERS_UM["amp_mir"])


@pytest.mark.parametrize("field, value", [("nf_ser", 99), ("nf_bleed", 3)])
def test_design_of_refuses_odd_fingers(ldo_spec, field, value):
    amp = ldo.size_amplifier(ldo_spec, 0.1, 2.0, 2.0, 2.0, 0)
    candidate = dataclasses.replace(ldo.Candidate(1.0, 100, amp, 4, 10.0, 1), **{field: value})
    with pytest.raises(ValueError, match="odd"):
        ldo.design_of(candidate, ldo_spec)


@pytest.mark.parametrize("vstar, l_in", [(float("nan"), 2.0), (0.15, 3.0)])
def test_size_amplifier_refuses_garbled_input(ldo_spec, vstar, l_in):
    with pytest.raises(ValueError):
        ldo.size_amplifier(ldo_spec, vstar, l_in, 2.0, 2.0, 0)


# ---------------------------------------------------------------------------
# Search result
# ---------------------------------------------------------------------------

def test_relaxed_size_meets_every_row(relaxed_run):
    assert relaxed_run.status == 0, relaxed_run.stderr
    assert relaxed_run.search.best.met
    assert relaxed_run.design.is_file() and relaxed_run.cell.is_file()
    record = yaml.safe_load(relaxed_run.design.read_text())
    assert record["met"] is True
    assert all(row["met"] for row in record["rows"].values() if row["binding"])


def test_written_design_keeps_invariants(relaxed_run, relaxed):
    record = yaml.safe_load(relaxed_run.design.read_text())
    candidate = relaxed_run.search.best.candidate
    nf, l_m = record["nf_dict"], record["l_dict"]
    for key, count in nf.items():
        assert isinstance(count, int) and count >= 2 and count % 2 == 0, key
    widths = {key: round(record["w_dict"][key] * record["wm_dict"][key] * 1e6, 6)
              for key in record["w_dict"]}
    assert widths["amp_mir"] == widths["amp_tail"] == ldo.FINGERS_UM["amp_tail"]
    assert l_m["amp_mir"] == l_m["amp_tail"]
    # the amplifier of the file resized at its own V* and tail step
    assert record["vstar"] == candidate.amp.vstar
    extra = (nf["amp_tail"] - nf["amp_mir"]) // 2
    amp = ldo.size_amplifier(relaxed, record["vstar"], round(l_m["amp_in"] * 1e6, 6),
                             round(l_m["amp_load"] * 1e6, 6), round(l_m["amp_tail"] * 1e6, 6),
                             extra)
    assert (nf["amp_in"], nf["amp_load"], nf["amp_mir"], nf["amp_tail"]) == \
           (amp.nf_in, amp.nf_load, amp.nf_mir, amp.nf_tail)
    assert (nf["ser"], nf.get("bleed", 0)) == (candidate.nf_ser, candidate.nf_bleed)


def _compensation_pairs(spec_data):
    unit = netlist.mim_capacitance(ldo.UNIT_SIDE_UM, ldo.UNIT_SIDE_UM)
    return [(side, units) for side, units in itertools.product(SMALL_CC_SIDES, SMALL_BANK_UNITS)
            if netlist.mim_capacitance(side, side) + units * unit
            <= spec_data["cdecap"] * (1 + 1e-9)]


def _screened(design, spec_data, conditions, loads, least):
    """Whether no cold state fails a dc row or reaches `least`, and their currents.

    dc_rows solves the first load of each corner and supply from a cold
    start, so each state here is one of its rows' conditions.
    """
    error_max = spec_data["err"] * spec_data["vout"]
    currents = []
    for corner, temp_c, vdd in conditions:
        try:
            op = dcop.solve(design, corner, temp_c, vdd, loads[0], spec_data["vout"],
                            spec_data["iref"])
        except (dcop.NoSolution, dcop.ConvergenceError):
            return False, currents
        currents.append(op.iq)
        low, high = op.amp_range
        if (op.iq >= least or min(op.nodes["gp"] - low, high - op.nodes["gp"]) < 0
                or abs(op.nodes["vout"] - spec_data["vout"]) > error_max):
            return False, currents
    return True, currents


def brute_force(spec_data, result):
    """Counts of a brute force over the small grid, and each candidate it finds.

    A candidate found meets every binding row with less current than
    `result`.
    """
    iref, least = spec_data["iref"], result.current
    reach = CURRENT_REACH * result.current
    loads = ldo.sweep_loads(spec_data)
    pairs = _compensation_pairs(spec_data)
    lengths = {key: [round(value * 1e6, 6) for value in spec_data["l_dict"][key]]
               for key in ("ser", "amp_in", "amp_load", "amp_tail")}
    figures = {"sized": 0, "screened": 0, "dc_rows": 0, "compensations": 0, "lesser": [],
               "covered": False, "ratio_range": [math.inf, -math.inf]}
    for l_ser in lengths["ser"]:
        drive, leak = ldo.drive_corner(spec_data, l_ser), ldo.leak_corner(spec_data, l_ser)
        # leakage condition first
        conditions = sorted(((corner, temp_c, vdd) for (corner, temp_c), vdd
                             in itertools.product(ldo.corners(spec_data), spec_data["vdd"])),
                            key=lambda item: item != (*leak, max(spec_data["vdd"])))
        amplifiers = []
        for vstar, l_in, l_load, l_tail in itertools.product(
                SMALL_VSTARS_V, lengths["amp_in"], lengths["amp_load"], lengths["amp_tail"]):
            for extra in itertools.count():
                amp = ldo.size_amplifier(spec_data, vstar, l_in, l_load, l_tail, extra)
                if iref * amp.nf_tail / amp.nf_mir >= reach:
                    break
                amplifiers.append(amp)
        picks = [ldo.window_pass(spec_data, l_ser, amp, drive, 0.0) for amp in amplifiers]
        picks = [pick for pick in picks if pick is not None]
        assert picks, f"the window picks no pass fingers at {l_ser} um"
        passes = range(max(2, min(picks) - PASS_BELOW), max(picks) + PASS_ABOVE + 1, 2)
        for amp, nf_ser in itertools.product(amplifiers, passes):
            for nf_bleed in itertools.count(0, 2):
                nominal = iref * (amp.nf_tail + nf_bleed) / amp.nf_mir
                if nominal >= reach:
                    break
                candidate = ldo.Candidate(l_ser, nf_ser, amp, nf_bleed, *pairs[0])
                if (amp, nf_ser, nf_bleed) == (result.candidate.amp, result.candidate.nf_ser,
                                               result.candidate.nf_bleed):
                    figures["covered"] = True
                figures["sized"] += 1
                design = ldo.design_of(candidate, spec_data)
                passed, currents = _screened(design, spec_data, conditions, loads, least)
                for current in currents:
                    ratio = current / nominal
                    figures["ratio_range"][0] = min(figures["ratio_range"][0], ratio)
                    figures["ratio_range"][1] = max(figures["ratio_range"][1], ratio)
                if not passed:
                    continue
                figures["screened"] += 1
                rows, ops = ldo.dc_rows(design, spec_data)
                figures["dc_rows"] += 1
                if not all(row.met for row in rows.values()):
                    continue
                current = rows["amp_current"].value
                if current >= least:
                    continue
                mc, _ = ldo.mc_row(design, spec_data)
                if not mc.met:
                    continue
                for side, units in pairs:
                    figures["compensations"] += 1
                    trial = dataclasses.replace(candidate, cc_side_um=side, bank_units=units)
                    ac = ldo.ac_rows(ldo.design_of(trial, spec_data), spec_data, ops)
                    if all(row.met for row in ac.values() if row.binding):
                        figures["lesser"].append((trial, current))
                        break
    return figures


def test_brute_force_finds_no_lesser_candidate(relaxed_run, relaxed):
    result = relaxed_run.search.best
    assert result.met
    figures = brute_force(relaxed, result)
    assert figures["covered"], "the brute force does not reach the search's own candidate"
    # the reach in nominal current holds where every state's current is
    # within CURRENT_REACH of its nominal
    low, high = figures["ratio_range"]
    assert 1 / CURRENT_REACH < low <= high < CURRENT_REACH, figures["ratio_range"]
    assert not figures["lesser"], (
        f"search kept {result.current * 1e6:.4f} uA, brute force found "
        + "; ".join(f"{current * 1e6:.4f} uA at {trial}" for trial, current in figures["lesser"]))


# ---------------------------------------------------------------------------
# Ranking
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", ["lesser first", "lesser second"])
def test_better_keeps_lesser_current(order):
    lesser, greater = result_of(3.0e-6), result_of(4.0e-6)
    pair = (lesser, greater) if order == "lesser first" else (greater, lesser)
    assert ldo.better(*pair) is lesser


def test_better_tie_keeps_first():
    first, second = result_of(3.0e-6), result_of(3.0e-6)
    assert ldo.better(first, second) is first
    assert ldo.better(second, first) is second


@pytest.mark.parametrize("winner, loser", [
    ((7, 0, 9.0e-6), (6, 1, 1.0e-6)),     # binding rows before stretch rows and current
    ((6, 1, 9.0e-6), (6, 0, 1.0e-6)),     # stretch rows before current
])
def test_better_ranks_rows_before_current(winner, loser):
    best, other = result_of(winner[2], *winner[:2]), result_of(loser[2], *loser[:2])
    assert ldo.better(best, other) is best
    assert ldo.better(other, best) is best


def test_better_of_none():
    only = result_of(1.0e-6)
    assert ldo.better(None, only) is only
    assert ldo.better(only, None) is only


class _Compensation:
    """Stand-in for ldo._compensate that hands out given results in turn."""

    def __init__(self, results):
        self.results, self.bases = list(results), []

    def __call__(self, spec_data, base, compensation, best, order, count, candidates_max,
                 window=None, values=None):
        self.bases.append(base)
        return self.results.pop(0), False, count + 1


@pytest.fixture
def stubbed_search(monkeypatch):
    """search over two amplifiers with the window stubbed, at tt 27 C and ff 125 C."""
    monkeypatch.setattr(ldo, "VSTARS_V", (0.15, 0.2))
    monkeypatch.setattr(ldo, "WINDOW_MARGINS_V", (0.0,))
    monkeypatch.setattr(ldo, "BLEED_FORMS", ("mirror",))
    monkeypatch.setattr(ldo, "_full_bleed_option", lambda *args: [])
    monkeypatch.setattr(ldo, "drive_corner", lambda spec_data, l_ser: ("tt", 27.0))
    monkeypatch.setattr(ldo, "leak_corner", lambda spec_data, l_ser: ("ff", 125.0))
    monkeypatch.setattr(ldo, "window_pass", lambda *args: 100)
    monkeypatch.setattr(ldo, "window_bleed", lambda *args: 0)
    # the output-leg stage after the search has tests of its own
    monkeypatch.setattr(ldo, "centre_leg", lambda spec_data, best, windows, count, bound:
                        (best, count, False))

    def run(spec_data, results):
        compensation = _Compensation(results)
        monkeypatch.setattr(ldo, "_compensate", compensation)
        return ldo.search(spec_data), compensation

    return run


@pytest.mark.parametrize("order", ["lesser first", "lesser second"])
def test_search_keeps_lesser_current(stubbed_search, relaxed, order):
    lesser, greater = result_of(3.0e-6), result_of(4.0e-6)
    results = [lesser, greater] if order == "lesser first" else [greater, lesser]
    # with iamp_max at iref only the tail on the mirror is sized
    found, compensation = stubbed_search(dict(relaxed, iamp_max=relaxed["iref"]), results)
    assert len(compensation.bases) == 2
    assert found.best is lesser


def test_search_tie_keeps_first(stubbed_search, relaxed):
    first, second = result_of(3.0e-6), result_of(3.0e-6)
    found, _ = stubbed_search(dict(relaxed, iamp_max=relaxed["iref"]), [first, second])
    assert found.best is first


# ---------------------------------------------------------------------------
# Budget lines
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("share, kept", [(1.0, True), (1.0 - 1e-6, False)])
def test_search_tail_budget_line(stubbed_search, relaxed, share, kept):
    amp = ldo.size_amplifier(relaxed, 0.15, 4.0, 2.0, 2.0, 1)
    iamp_max = relaxed["iref"] * amp.nf_tail / amp.nf_mir * share
    # results that meet no row, so that a kept one never stops the tail steps
    found, compensation = stubbed_search(dict(relaxed, iamp_max=iamp_max),
                                         [result_of(1.0e-6, binding_met=0) for _ in range(8)])
    tails = sorted({base.amp.nf_tail for base in compensation.bases})
    assert tails == ([amp.nf_mir, amp.nf_tail] if kept else [amp.nf_mir])


@pytest.fixture(scope="module")
def bleed_case(ldo_spec):
    """The least bleed of the window on specs/ldo.yaml and its 20 uA budget."""
    l_ser = 1.0
    amp = ldo.size_amplifier(ldo_spec, 0.1, 2.0, 2.0, 2.0, 0)
    nf_ser = ldo.window_pass(ldo_spec, l_ser, amp, ldo.drive_corner(ldo_spec, l_ser))
    assert nf_ser is not None
    leak = ldo.leak_corner(ldo_spec, l_ser)
    need = ldo.window_bleed(ldo_spec, l_ser, nf_ser, amp, leak)
    assert need is not None and need >= 2
    return l_ser, nf_ser, amp, leak, need


@pytest.mark.parametrize("steps_short, kept", [(0, True), (1, False)])
def test_bleed_budget_line(ldo_spec, bleed_case, steps_short, kept):
    l_ser, nf_ser, amp, leak, need = bleed_case
    # iamp_max at the tail plus the least bleed, or one step of 2 fingers short of it
    iamp_max = ldo_spec["iref"] * (amp.nf_tail + need - 2 * steps_short) / amp.nf_mir
    found = ldo.window_bleed(dict(ldo_spec, iamp_max=iamp_max), l_ser, nf_ser, amp, leak)
    assert found == (need if kept else None)


def _bank_pairs(cdecap):
    unit = netlist.mim_capacitance(ldo.UNIT_SIDE_UM, ldo.UNIT_SIDE_UM)
    return {(side, units) for side, units in itertools.product(ldo.CC_SIDES_UM, ldo.BANK_UNITS)
            if netlist.mim_capacitance(side, side) + units * unit <= cdecap * (1 + 1e-9)}


def test_compensation_grid_within_cdecap(ldo_spec):
    found = ldo.compensation_grid(ldo_spec)
    assert len(found) == len(set(found))
    assert set(found) == _bank_pairs(ldo_spec["cdecap"])


@pytest.mark.parametrize("units_short, kept", [(0, True), (1, False)])
def test_compensation_bank_budget_line(ldo_spec, units_short, kept):
    unit = netlist.mim_capacitance(ldo.UNIT_SIDE_UM, ldo.UNIT_SIDE_UM)
    side, units = ldo.CC_SIDES_UM[0], ldo.BANK_UNITS[-1]
    # cdecap at cc plus the bank, or one unit short of it
    cdecap = netlist.mim_capacitance(side, side) + (units - units_short) * unit
    found = ldo.compensation_grid(dict(ldo_spec, cdecap=cdecap))
    assert ((side, units) in found) is kept
    assert (side, ldo.BANK_UNITS[-2]) in found


@pytest.mark.parametrize("share, refused", [(1.0, False), (1.0 - 1e-6, True)])
def test_search_refuses_cdecap_without_one_unit(ldo_spec, share, refused):
    side = ldo.CC_SIDES_UM[0]
    cdecap = (netlist.mim_capacitance(side, side)
              + netlist.mim_capacitance(ldo.UNIT_SIDE_UM, ldo.UNIT_SIDE_UM)) * share
    assert ldo.compensation_grid(dict(ldo_spec, cdecap=cdecap)) == ([] if refused
                                                                     else [(side, 1)])
    if refused:
        with pytest.raises(ldo.SizeError, match="cdecap"):
            ldo.search(dict(ldo_spec, cdecap=cdecap))


@pytest.mark.parametrize("sense, values, worst", [
    ("max", (12.0e-6, 19.5e-6), 19.5e-6), ("max", (19.5e-6, 12.0e-6), 19.5e-6),
    ("min", (50.0, 65.0), 50.0), ("min", (65.0, 50.0), 50.0),
])
def test_row_keeps_worst_in_either_order(sense, values, worst):
    tracker = ldo._Tracker("row", 0.0, sense)
    for index, value in enumerate(values):
        tracker.add(value, f"condition {index}")
    row = tracker.row()
    assert row.value == worst
    assert row.condition == f"condition {values.index(worst)}"


@pytest.mark.parametrize("sense, limit, value, met", [
    ("max", 20.0e-6, 20.0e-6, True), ("max", 20.0e-6, 20.0e-6 * (1 + 1e-9), False),
    ("min", 55.0, 55.0, True), ("min", 55.0, 55.0 * (1 - 1e-9), False),
])
def test_row_limit_line(sense, limit, value, met):
    tracker = ldo._Tracker("row", limit, sense)
    tracker.add(value, "condition")
    assert tracker.row().met is met


def test_row_without_state_fails():
    tracker = ldo._Tracker("amp_current", 20.0e-6, "max")
    tracker.add(1.0e-6, "tt 27 C 1.2 V 10 uA")
    tracker.fail("ff 125 C 1.5 V 10 uA")
    tracker.add(2.0e-6, "ss -40 C 1.2 V 10 uA")
    row = tracker.row()
    assert (row.value, row.met) == (None, False)
    assert "ff 125 C 1.5 V 10 uA" in row.condition
    empty = ldo._Tracker("amp_current", 20.0e-6, "max").row()
    assert (empty.value, empty.met) == (None, False)


# ---------------------------------------------------------------------------
# No design and bad specs
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def starved_spec(tmp_path_factory):
    """specs/ldo.yaml with iamp_max at 100 nA, below the 1 uA of the mirror's tail."""
    return spec_with(tmp_path_factory.mktemp("starved") / "ldo.yaml", iamp_max="100.0e-9")


@pytest.fixture(scope="module")
def no_design_run(starved_spec, tmp_path_factory):
    return run_size(starved_spec, tmp_path_factory.mktemp("no_design"))


@pytest.fixture(scope="module")
def one_candidate_run(starved_spec, tmp_path_factory):
    return run_size(starved_spec, tmp_path_factory.mktemp("one_candidate"), "--candidates", "1")


def test_no_design_exit_status_and_files(no_design_run, starved_spec):
    assert no_design_run.status == cli.NO_DESIGN == 3
    assert no_design_run.design.is_file() and no_design_run.cell.is_file()
    lines = no_design_run.design.read_text().splitlines()
    assert lines[0] == f"# generated by namsa size from {starved_spec}; do not edit"
    record = yaml.safe_load(no_design_run.design.read_text())
    assert record["generator"] == f"namsa size {starved_spec}"
    assert record["met"] is False
    netlist.check_design(record)
    cell = no_design_run.cell.read_text().splitlines()
    assert cell[0] == f"* generated by namsa/netlist.py from {no_design_run.design}; do not edit"
    assert cell[1].startswith(".subckt ldo ")


def test_no_design_rows_mark_failures(no_design_run):
    record = yaml.safe_load(no_design_run.design.read_text())
    rows = record["rows"]
    assert set(rows) == set(ldo.BINDING) | set(ldo.STRETCH)
    assert rows["amp_current"]["met"] is False
    # met is judged against the search target, within_limit against the limit
    for name, row in rows.items():
        if row["value"] is None:
            assert row["met"] is False and row["within_limit"] is False, name
        elif row["sense"] == "max":
            assert row["met"] is (row["value"] <= row["search_target"]), name
            assert row["within_limit"] is (row["value"] <= row["limit"]), name
        else:
            assert row["met"] is (row["value"] >= row["search_target"]), name
            assert row["within_limit"] is (row["value"] >= row["limit"]), name
    failing = [name for name, row in rows.items() if row["binding"] and not row["met"]]
    assert failing
    assert no_design_run.stderr.startswith("namsa: no design meets every row")
    assert no_design_run.stderr.rstrip().endswith(f"with failing rows {', '.join(failing)}")


def test_one_candidate_bound_accepted(one_candidate_run):
    # the starved spec fails the tail budget line before any candidate is
    # counted, so the bound of 1 is not reached; test_ranking.py holds a
    # search that reaches it
    record = yaml.safe_load(one_candidate_run.design.read_text())
    assert record["bound_reached"] is False
    assert one_candidate_run.status == cli.NO_DESIGN
    assert one_candidate_run.design.is_file() and one_candidate_run.cell.is_file()


@pytest.mark.parametrize("lines", [
    {"vdd": "[1.2, 1.5"},
    {"iamp_max": "20e-6"},
    {"iamp_max": "-20.0e-6"},
    {"iamp_max": "0.0"},
    {"cdecap": "lots"},
])
def test_garbled_spec_writes_nothing(tmp_path, lines):
    run = run_size(spec_with(tmp_path / "ldo.yaml", **lines), tmp_path)
    assert run.status == cli.BAD_ARGUMENT
    assert not run.design.exists() and not run.cell.exists()
    assert run.stderr.startswith("namsa: ") and run.stderr.count("\n") == 1


def test_unknown_flavour_writes_nothing(tmp_path):
    path = tmp_path / "ldo.yaml"
    text = LDO.read_text()
    text, count = re.subn(r"^  ser:       lvt$", "  ser:       nokit", text, flags=re.MULTILINE)
    assert count == 1
    path.write_text(text)
    run = run_size(path, tmp_path)
    assert run.status == cli.BAD_ARGUMENT
    assert "nokit" in run.stderr
    assert not run.design.exists() and not run.cell.exists()


def test_missing_spec_writes_nothing(tmp_path):
    run = run_size(tmp_path / "absent.yaml", tmp_path)
    assert run.status == cli.BAD_ARGUMENT
    assert not run.design.exists() and not run.cell.exists()


def test_zero_candidates_refused(tmp_path):
    run = run_size(LDO, tmp_path, "--candidates", "0")
    assert run.status == cli.BAD_ARGUMENT
    assert "--candidates" in run.stderr
    assert not run.design.exists() and not run.cell.exists()


# ---------------------------------------------------------------------------
# Faults found in ldo.py and cli.py, fixed at the cause
# ---------------------------------------------------------------------------

def test_cdecap_too_small_is_a_bad_spec(tmp_path):
    run = run_size(spec_with(tmp_path / "ldo.yaml", cdecap="1.0e-12"), tmp_path)
    assert run.status == cli.BAD_ARGUMENT
    assert not run.design.exists() and not run.cell.exists()


def test_record_names_the_candidate_bound(one_candidate_run):
    record = yaml.safe_load(one_candidate_run.design.read_text())
    assert record["candidates_max"] == 1


def test_window_uses_the_spec_reference(ldo_spec):
    reference = dict(ldo_spec, vout=0.9)
    l_ser = 1.0
    amp = ldo.size_amplifier(reference, 0.15, 4.0, 2.0, 2.0, 0)
    corner, temp_c = drive = ldo.drive_corner(reference, l_ser)
    fewest = ldo.window_pass(reference, l_ser, amp, drive)
    assert fewest is not None and fewest > 2

    def headroom(fingers):
        design = ldo.design_of(ldo.Candidate(l_ser, fingers, amp, 0, 10.0, 1), reference)
        op = dcop.dc_state(design, corner, temp_c, min(reference["vdd"]),
                           max(reference["iload"]), vref=reference["vout"],
                           iref=reference["iref"])
        return op.nodes["gp"] - op.amp_range[0]

    assert headroom(fewest) >= 0
    assert headroom(fewest - 2) < 0


def test_phase_margin_row_covers_the_lightest_load(relaxed):
    light = dict(relaxed, iload=[20.0e-6, 1.0e-3])
    amp = ldo.size_amplifier(light, 0.15, 4.0, 2.0, 2.0, 0)
    design = ldo.design_of(ldo.Candidate(1.0, 98, amp, 8, 20.0, 4), light)
    rows, ops = ldo.dc_rows(design, light)
    margins = [lti.ldo_stability(op, design, ldo._AC_GRID) for key, op in ops.items()
               if key[3] == min(light["iload"])]
    assert margins and all(found.crossed for found in margins)
    row = ldo.ac_rows(design, light, ops)["phase_margin"]
    assert row.value is not None
    assert row.value <= min(found.phase_margin_deg for found in margins)


# ---------------------------------------------------------------------------
# Drive- and leakage-limiting corners from the tables
# ---------------------------------------------------------------------------

def pass_currents(spec, l_ser, vsg, vsd):
    return {pair: ldo._pass_current(spec, pair[0], pair[1], l_ser, vsg, vsd)
            for pair in ldo.corners(spec)}


@pytest.mark.parametrize("reverse", [False, True])
def test_drive_corner_is_the_least_current_in_either_order(ldo_spec, reverse):
    order = dict(ldo_spec)
    if reverse:
        order["corners"], order["temps"] = order["corners"][::-1], order["temps"][::-1]
    vdd = min(order["vdd"])
    currents = pass_currents(order, 1.0, vdd - ldo.DRIVE_VSG_DROP_V, vdd - order["vout"])
    assert len(set(currents.values())) == len(currents)
    assert ldo.drive_corner(order, 1.0) == min(currents, key=currents.get)
    assert ldo.drive_corner(order, 1.0) == ("sf", -40.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_leak_corner_is_the_greatest_current_in_either_order(ldo_spec, reverse):
    order = dict(ldo_spec)
    if reverse:
        order["corners"], order["temps"] = order["corners"][::-1], order["temps"][::-1]
    vdd = max(order["vdd"])
    currents = pass_currents(order, 1.0, ldo.LEAK_VSG_V, vdd - order["vout"])
    assert ldo.leak_corner(order, 1.0) == max(currents, key=currents.get)
    assert ldo.leak_corner(order, 1.0) == ("ff", 125.0)


def test_leak_corner_follows_fs_when_named(ldo_spec):
    # fs 125 C leaks more than ff 125 C in this pass (second review case 1)
    both = dict(ldo_spec, corners=["ff", "fs"], temps=[125.0, 125.0])
    currents = pass_currents(both, 1.0, ldo.LEAK_VSG_V, max(both["vdd"]) - both["vout"])
    assert ldo.leak_corner(both, 1.0) == max(currents, key=currents.get) == ("fs", 125.0)


# ---------------------------------------------------------------------------
# Solver failures end the run
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def window_amp(ldo_spec):
    return ldo.size_amplifier(ldo_spec, 0.15, 4.0, 2.0, 2.0, 0)


def window_figures(spec_data, amp):
    """window_pass, window_bleed and dropout_figure at their own corners, uncalled."""
    design = ldo.design_of(ldo.Candidate(1.0, 100, amp, 0, 10.0, 1), spec_data)
    return {
        "window_pass":    lambda: ldo.window_pass(spec_data, 1.0, amp, ("sf", -40.0)),
        "window_bleed":   lambda: ldo.window_bleed(spec_data, 1.0, 100, amp, ("ff", 125.0)),
        "dropout_figure": lambda: ldo.dropout_figure(design, spec_data, "sf", -40.0, 1.5),
    }


def raising(error):
    def dc_state(*args, **kwargs):
        raise error
    return dc_state


def solvers_raising(monkeypatch, error):
    """dcop.dc_state and the window's dcop.gate_state both raising `error`."""
    monkeypatch.setattr(dcop, "dc_state", raising(error))
    monkeypatch.setattr(dcop, "gate_state", raising(error))


@pytest.mark.parametrize("name", ["window_pass", "window_bleed", "dropout_figure"])
def test_solver_failure_is_not_a_missing_state(ldo_spec, window_amp, monkeypatch, name):
    solvers_raising(monkeypatch, dcop.ConvergenceError("stub failure"))
    with pytest.raises(dcop.ConvergenceError, match="stub failure"):
        window_figures(ldo_spec, window_amp)[name]()


@pytest.mark.parametrize("name", ["window_pass", "window_bleed", "dropout_figure"])
def test_missing_state_gives_none(ldo_spec, window_amp, monkeypatch, name):
    solvers_raising(monkeypatch, dcop.NoSolution("stub condition", 0.01))
    assert window_figures(ldo_spec, window_amp)[name]() is None


def test_solver_failure_in_size_is_a_failed_run(tmp_path, monkeypatch):
    def fails(problem, start=None):
        raise dcop.ConvergenceError("no state found by Newton steps or pseudo-transient "
                                    "continuation")
    monkeypatch.setattr(dcop, "_solve_state", fails)
    run = run_size(LDO, tmp_path)
    assert run.status == cli.FAILED_RUN
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert re.search(r"dc solver failed: no state found .* \(\w+ -?\d+ C, vin [\d.]+ V, "
                     r"load [\d.e-]+ A\)$", lines[0]), lines[0]
    assert not run.design.exists() and not run.cell.exists()


# ---------------------------------------------------------------------------
# Spec keys honoured or refused
# ---------------------------------------------------------------------------
HAND = ROOT / "tests/cases/ldo_hand/design.yaml"


def lines_replaced(path, source=LDO, **lines):
    """A copy of a spec file with whole lines replaced, each found once."""
    text = source.read_text()
    for old, new in lines.values():
        assert text.count(old + "\n") == 1, f"{source.name} has no single line {old!r}"
        text = text.replace(old + "\n", new + "\n")
    path.write_text(text)
    return path


@pytest.fixture
def no_search(monkeypatch):
    """ldo.search and the table builder, both failing the test if reached."""
    def reached(*args, **kwargs):
        pytest.fail("a refused spec reached the search or a table build")
    monkeypatch.setattr(ldo, "search", reached)
    monkeypatch.setattr(build, "build_table", reached)


def refused_by_size(path, folder, key):
    """namsa size on a refused spec: exit 2, one line naming the key, nothing written."""
    run = run_size(path, folder)
    assert run.status == cli.BAD_ARGUMENT == 2
    assert run.stdout == ""
    assert run.stderr.startswith(f"namsa: {path}: {key}: "), run.stderr
    assert run.stderr.count("\n") == 1, run.stderr
    assert not run.design.exists() and not run.cell.exists()
    return run.stderr


@pytest.mark.parametrize("key, value", [
    ("rsource",   "1.0"),
    ("load_pole", "true"),
    ("v_res",     "5.0e-3"),
    ("psrr_fbw",  "0.0"),
])
def test_size_refuses_unbuilt_value(tmp_path, no_search, key, value):
    refused_by_size(spec_with(tmp_path / "ldo.yaml", **{key: value}), tmp_path, key)


@pytest.mark.parametrize("device", spec.SHARED_LENGTH)
def test_size_refuses_unshared_length(tmp_path, no_search, device):
    line = f"  {device + ':':<10} [2.0e-6, 4.0e-6]"
    path = lines_replaced(tmp_path / "ldo.yaml", length=(line, f"  {device + ':':<10} [2.0e-6]"))
    assert "l_dict.amp_tail's 2, 4 um" in refused_by_size(path, tmp_path, f"l_dict.{device}")


def test_ldo_spec_evaluates_psrr_at_1khz(ldo_spec):
    # the committed design's psrr_1k row is evaluated at this frequency
    assert ldo_spec["psrr_fbw"] == 1.0e3


@pytest.fixture(scope="module")
def hand_state(relaxed):
    """The hand design and its dc state at tt, 27 C, 1.5 V and the largest load."""
    design = netlist.load_design(HAND)
    heavy = ldo.sweep_loads(relaxed)[-1]
    op = dcop.dc_state(design, "tt", 27.0, 1.5, heavy, relaxed["vout"], relaxed["iref"])
    return design, {("tt", 27.0, 1.5, heavy): op}


def recorded_psrr(monkeypatch):
    """lti.LdoLoop.psrr_db as it is, with each frequency it is called at kept."""
    calls, psrr_db = [], lti.LdoLoop.psrr_db

    def recording(self, cc, rz, bank, frequency):
        calls.append(frequency)
        return psrr_db(self, cc, rz, bank, frequency)

    monkeypatch.setattr(lti.LdoLoop, "psrr_db", recording)
    return calls


def test_psrr_row_at_psrr_fbw(relaxed, hand_state, monkeypatch):
    design, ops = hand_state
    calls = recorded_psrr(monkeypatch)
    values = {}
    for frequency in (1.0e3, 1.0e5):
        calls.clear()
        row = ldo.ac_rows(design, dict(relaxed, psrr_fbw=frequency), ops)["psrr_1k"]
        assert calls == [frequency]
        values[frequency] = row.value
    assert values[1.0e3] is not None and values[1.0e5] is not None
    assert values[1.0e3] != pytest.approx(values[1.0e5], abs=0.1)


def test_figures_psrr_at_psrr_fbw(relaxed, hand_state, monkeypatch):
    design, ops = hand_state
    spec_data = dict(relaxed, psrr_fbw=2.0e3)
    unevaluated = ldo.row_trackers(spec_data)["vout_error_mc"].row()
    monkeypatch.setattr(ldo, "dc_rows", lambda *args, **kwargs: ({}, ops))
    monkeypatch.setattr(ldo, "dropout_figure", lambda *args, **kwargs: 0.1)
    monkeypatch.setattr(ldo, "mc_row", lambda *args, **kwargs: (unevaluated, None))
    expected = lti.ldo_psrr_db(next(iter(ops.values())), design, 2.0e3)
    calls = recorded_psrr(monkeypatch)
    rows, table, _, _ = ldo.figures(design, spec_data)
    assert calls == [2.0e3]
    assert table["tt_27C_1.5V"]["psrr_db_1000ua"] == round(expected, 2)
    assert rows["psrr_1k"].value == expected


# ---------------------------------------------------------------------------
# Tables checked before the search
# ---------------------------------------------------------------------------

def test_missing_length_refused(tmp_path, no_search):
    assert 0.4 not in ldo._stored_lengths(lookup.TABLES / "nfet_01v8_tt_27.npz")
    path = lines_replaced(tmp_path / "ldo.yaml",
                          length=("  amp_in:    [2.0e-6, 4.0e-6]", "  amp_in:    [0.4e-6]"))
    message = refused_by_size(path, tmp_path, "l_dict.amp_in")
    assert "amp_in length 0.4 um is missing from table nfet_01v8_tt_27.npz" in message
    assert ("`namsa tables --flavours nfet_01v8 --condition tt:27 ss:-40 sf:-40 ff:125 "
            "--lengths 0.4`") in message


def test_missing_temperature_refused(tmp_path, no_search):
    for name in ("pfet_01v8_lvt_tt_85.npz", "pfet_01v8_lvt_tt_85_w8.npz"):
        assert not (lookup.TABLES / name).exists()
    path = spec_with(tmp_path / "ldo.yaml", temps="[85.0, -40.0, -40.0, 125.0]")
    message = refused_by_size(path, tmp_path, "temps")
    assert "the pfet_01v8_lvt table of ser at tt 85 C" in message
    assert "`namsa tables --flavours pfet_01v8_lvt --condition tt:85 --widths 8`" in message


def test_missing_finger_width_refused(tmp_path, no_search):
    assert (lookup.TABLES / "pfet_01v8_tt_27.npz").is_file()
    assert not (lookup.TABLES / "pfet_01v8_tt_27_w8.npz").exists()
    path = lines_replaced(tmp_path / "ldo.yaml",
                          flavour=("  ser:       lvt", "  ser:       standard"))
    message = refused_by_size(path, tmp_path, "th_dict.ser")
    assert "with 8 um fingers at tt 27 C" in message and "--widths 8`" in message


def test_no_tables_refused(ldo_spec, tmp_path):
    with pytest.raises(spec.SpecError) as caught:
        ldo.check_tables(ldo_spec, LDO, folder=tmp_path)
    assert caught.value.key == "temps"


def test_garbled_table_fails(ldo_spec, tmp_path):
    for table in lookup.TABLES.glob("*.npz"):
        (tmp_path / table.name).symlink_to(table)
    garbled = tmp_path / "pfet_01v8_lvt_tt_27_w8.npz"
    garbled.unlink()
    garbled.write_bytes(b"nokit")
    with pytest.raises(build.TableError, match="pfet_01v8_lvt_tt_27_w8.npz"):
        ldo.check_tables(ldo_spec, LDO, folder=tmp_path)


@pytest.mark.parametrize("path", [LDO, RELAXED,
                                  *sorted((ROOT / "tests/cases/study").glob("*.yaml"))],
                         ids=lambda path: path.name)
def test_project_specs_have_their_tables(path):
    assert ldo.check_tables(spec.load(path), path) is None
