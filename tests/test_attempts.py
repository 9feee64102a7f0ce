# ---------------------------------------------------------------------------
# test_attempts.py    window attempts: rows, records and ranking
# ---------------------------------------------------------------------------
import copy
import math
import pathlib

import pytest
import yaml

from namsa import attempts
from namsa import spec as specs

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = specs.load(ROOT / "specs/ldo.yaml")
TINY = 1e-6

# ---------------------------------------------------------------------------
# Figures of a whole record, all rows met
# ---------------------------------------------------------------------------


def figures(err=5.0, loadreg=3.0, iq=18.0, pm=(60.0, 80.0, 90.0), ugf=1.5, psrr=(50.0, 45.0),
            dropout=190.0):
    found = {}
    for item in attempts.runs(SPEC):
        where, corner, temp_c, vdd, benches = item
        if (corner, temp_c) == attempts.CROSSING:
            continue
        if benches == attempts.CONDITION_BENCHES:
            found[(where, benches)] = {"err_mv": [err], "loadreg_mv": [loadreg],
                                       "iq_ua": [iq], "pm_deg": list(pm), "ugf_mhz": [ugf],
                                       "psrr_db": list(psrr)}
        else:
            found[(where, benches)] = {"dropout_mv": [dropout]}
    return found


MC = (4.0, 7, 1.2, 1e-3)


def condition_keys(benches=attempts.CONDITION_BENCHES):
    return [key for key in figures() if key[1] == benches]


def test_runs_cover_every_corner_supply_dropout_and_crossing():
    found = attempts.runs(SPEC)
    main = [item for item in found if item[4] == attempts.CONDITION_BENCHES]
    drop = [item for item in found if item[4] == attempts.DROPOUT_BENCHES]
    cross = [item for item in found if (item[1], item[2]) == attempts.CROSSING]
    assert len(main) == 8 and len(drop) == 4 and len(cross) == 1
    assert {item[3] for item in drop} == {1.5}
    assert cross[0][3] == 1.5 and cross[0][4] == ("dc",)


def test_all_met():
    rows = attempts.rows_of(figures(), {}, MC, SPEC)
    binding = [name for name, row in rows.items() if attempts.KINDS[name].binding]
    assert all(rows[name]["met"] for name in binding)
    assert rows["psrr_1k"]["met"]


# ---------------------------------------------------------------------------
# Limits: at the limit met, just past it unmet
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, field, limit, past", [
    ("vout_error", "err", 10.0, 10.0 + TINY),
    ("load_regulation", "loadreg", 5.0, 5.0 + TINY),
    ("amp_current", "iq", 20.0, 20.0 + TINY),
    ("dropout", "dropout", 200.0, 200.0 + TINY),
    ("loop_ugf", "ugf", 1.0, 1.0 - TINY),
])
def test_just_past_each_limit(name, field, limit, past):
    assert attempts.rows_of(figures(**{field: limit}), {}, MC, SPEC)[name]["met"]
    assert not attempts.rows_of(figures(**{field: past}), {}, MC, SPEC)[name]["met"]


def test_phase_margin_just_past():
    assert attempts.rows_of(figures(pm=(55.0, 80.0, 90.0)), {}, MC, SPEC)["phase_margin"]["met"]
    rows = attempts.rows_of(figures(pm=(80.0, 55.0 - TINY, 90.0)), {}, MC, SPEC)
    assert not rows["phase_margin"]["met"]
    assert rows["phase_margin"]["condition"].endswith("100 uA")


def test_mc_just_past():
    assert attempts.rows_of(figures(), {}, (10.0, 1, 1.0, 1e-3), SPEC)["vout_error_mc"]["met"]
    assert not attempts.rows_of(figures(), {}, (10.0 + TINY, 1, 1.0, 1e-3),
                                SPEC)["vout_error_mc"]["met"]


# ---------------------------------------------------------------------------
# Worst of unequal values, in both orders
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_in_either_order(order):
    found = figures()
    keys = condition_keys()[::order]
    found[keys[0]]["err_mv"] = [9.0]
    found[keys[-1]]["err_mv"] = [12.0]
    rows = attempts.rows_of(found, {}, MC, SPEC)
    assert rows["vout_error"]["value"] == 12.0
    assert rows["vout_error"]["condition"] == keys[-1][0]


@pytest.mark.parametrize("order", [1, -1])
def test_least_ugf_in_either_order(order):
    found = figures()
    keys = condition_keys()[::order]
    found[keys[0]]["ugf_mhz"] = [0.9]
    found[keys[-1]]["ugf_mhz"] = [1.1]
    rows = attempts.rows_of(found, {}, MC, SPEC)
    assert rows["loop_ugf"]["value"] == 0.9
    assert rows["loop_ugf"]["condition"].startswith(keys[0][0])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_dropout_in_either_order(order):
    found = figures()
    keys = condition_keys(attempts.DROPOUT_BENCHES)[::order]
    found[keys[0]]["dropout_mv"] = [150.0]
    found[keys[-1]]["dropout_mv"] = [205.0]
    rows = attempts.rows_of(found, {}, MC, SPEC)
    assert rows["dropout"]["value"] == 205.0 and not rows["dropout"]["met"]


# ---------------------------------------------------------------------------
# Failed runs and garbled figures
# ---------------------------------------------------------------------------

def test_failed_run_fails_its_rows():
    found = figures()
    key = condition_keys()[2]
    del found[key]
    rows = attempts.rows_of(found, {key: "ngspice exit status 1"}, MC, SPEC)
    for name in ("vout_error", "load_regulation", "phase_margin", "loop_ugf", "amp_current"):
        assert rows[name]["value"] is None and not rows[name]["met"]
        assert "ngspice exit status 1" in rows[name]["condition"]
    assert rows["dropout"]["met"]


def test_failed_dropout_run_fails_dropout_alone():
    found = figures()
    key = condition_keys(attempts.DROPOUT_BENCHES)[0]
    del found[key]
    rows = attempts.rows_of(found, {key: "refused"}, MC, SPEC)
    assert rows["dropout"]["value"] is None and rows["vout_error"]["met"]


def test_non_finite_figure_fails_the_row_in_either_order():
    for order in (1, -1):
        found = figures()
        keys = condition_keys()[::order]
        found[keys[0]]["err_mv"] = [math.nan]
        rows = attempts.rows_of(found, {}, MC, SPEC)
        assert rows["vout_error"]["value"] is None and not rows["vout_error"]["met"]


def test_missing_figure_raises():
    found = figures()
    del found[condition_keys()[0]]["iq_ua"]
    with pytest.raises(attempts.AttemptError):
        attempts.rows_of(found, {}, MC, SPEC)


def test_no_run_at_all_leaves_every_row_unmet():
    rows = attempts.rows_of({}, {}, None, SPEC)
    assert not any(row["met"] for row in rows.values())


def test_mc_failure_text_fails_the_row():
    rows = attempts.rows_of(figures(), {}, "Monte Carlo: ngspice exit status 1", SPEC)
    assert rows["vout_error_mc"]["value"] is None
    assert not rows["vout_error_mc"]["met"]


# ---------------------------------------------------------------------------
# Monte Carlo figure
# ---------------------------------------------------------------------------

def samples(values, first=1):
    return [{"seed": first + index, "vout_v": value} for index, value in enumerate(values)]


@pytest.mark.parametrize("swap", [False, True])
def test_mc_worst_over_loads_in_either_order(swap):
    light = samples([1.002, 0.999, 1.001])
    heavy = samples([0.996, 1.001, 1.000])
    loads = {1e-5: light, 1e-3: heavy}
    if swap:
        loads = {1e-3: heavy, 1e-5: light}
    error, seed, sigma, load = attempts.mc_figure(loads, 1.0)
    assert error == pytest.approx(4.0) and seed == 1 and load == 1e-3
    assert sigma > 0


def test_mc_refuses_repeated_or_unequal_seeds_and_bad_values():
    with pytest.raises(attempts.AttemptError):
        attempts.mc_figure({1e-3: samples([1.0, 1.0]) + samples([1.0])}, 1.0)
    with pytest.raises(attempts.AttemptError):
        attempts.mc_figure({1e-5: samples([1.0, 1.0]), 1e-3: samples([1.0, 1.0], first=5)},
                           1.0)
    with pytest.raises(attempts.AttemptError):
        attempts.mc_figure({1e-3: samples([1.0, math.inf])}, 1.0)
    with pytest.raises(attempts.AttemptError):
        attempts.mc_figure({1e-3: samples([1.0])}, 1.0)
    with pytest.raises(attempts.AttemptError):
        attempts.mc_figure({}, 1.0)


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

CROSS = {"condition": "fs 125 C 1.5 V", "err_mv": 200.0, "loadreg_mv": 250.0, "iq_ua": 19.0}


def record(tmp_path, name="trial", **changes):
    cell = tmp_path / f"{name}.spice"
    cell.write_text("* cell\n")
    rows = attempts.rows_of(figures(**changes), {}, MC, SPEC)
    text = attempts.record_text(name, cell, rows, CROSS, {}, "python3 -m namsa.attempts run")
    path = tmp_path / f"{name}.yaml"
    path.write_text(text)
    return path


def test_record_round_trip_and_table(tmp_path):
    path = record(tmp_path)
    found = attempts.read_record(path)
    assert found["attempt"] == "trial"
    assert path.read_text().startswith(attempts.GENERATED)
    table = attempts.table_text(found)
    assert "vout_error" in table and "fs crossing" in table


def test_garbled_or_missing_record_fails(tmp_path):
    with pytest.raises(attempts.AttemptError):
        attempts.read_record(tmp_path / "none.yaml")
    bad = tmp_path / "bad.yaml"
    bad.write_text("rows: [unclosed\n")
    with pytest.raises(attempts.AttemptError):
        attempts.read_record(bad)
    good = yaml.safe_load(record(tmp_path).read_text())
    for change in ("drop_row", "met_flip", "text_value", "no_crossing"):
        broken = copy.deepcopy(good)
        if change == "drop_row":
            del broken["rows"]["dropout"]
        elif change == "met_flip":
            broken["rows"]["vout_error"]["met"] = False
        elif change == "text_value":
            broken["rows"]["vout_error"]["value"] = "5 mV"
        else:
            del broken["crossing"]
        path = tmp_path / f"{change}.yaml"
        path.write_text(yaml.safe_dump(broken))
        with pytest.raises(attempts.AttemptError):
            attempts.read_record(path)


def test_command_fails_on_a_missing_record(tmp_path, capsys):
    assert attempts.main(["table", str(tmp_path / "none.yaml")]) == 2
    assert "attempts:" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Ranking
# ---------------------------------------------------------------------------

def test_one_deep_miss_ranks_below_two_small_in_either_order(tmp_path):
    deep = attempts.read_record(record(tmp_path, "deep", pm=(20.0, 80.0, 90.0)))
    small = attempts.read_record(record(tmp_path, "small", err=10.5, loadreg=5.5))
    assert [item["attempt"] for item in attempts.ranked([deep, small])] == ["small", "deep"]
    assert [item["attempt"] for item in attempts.ranked([small, deep])] == ["small", "deep"]


def test_less_current_ranks_first_when_all_rows_tie(tmp_path):
    low = attempts.read_record(record(tmp_path, "low", iq=15.0))
    high = attempts.read_record(record(tmp_path, "high", iq=16.0))
    assert attempts.ranked([high, low])[0]["attempt"] == "low"
    assert attempts.ranked([low, high])[0]["attempt"] == "low"


def test_lost_rows(tmp_path):
    base = attempts.read_record(record(tmp_path, "base", err=12.0))
    worse = attempts.read_record(record(tmp_path, "worse", err=12.0, pm=(50.0, 80.0, 90.0)))
    better = attempts.read_record(record(tmp_path, "better", err=9.0))
    assert attempts.lost_rows(base, worse) == ["phase_margin"]
    assert attempts.lost_rows(base, better) == []
    assert attempts.lost_rows(better, base) == ["vout_error"]
    text = attempts.rank_text([worse, better], base)
    assert text.splitlines()[0].startswith("1. better")
    assert "rows lost against base: phase_margin" in text


# ---------------------------------------------------------------------------
# Committed records
# ---------------------------------------------------------------------------

RECORDS = sorted((ROOT / "doc/window").glob("*.yaml"))


def test_records_are_committed():
    assert len(RECORDS) >= 8


@pytest.mark.parametrize("path", RECORDS, ids=lambda path: path.stem)
def test_committed_record_reads_and_holds_its_cell(path):
    found = attempts.read_record(path)
    assert found["attempt"] == path.stem
    cell = ROOT / found["cell"]
    assert attempts.cell_hash(cell) == found["cell_sha256"], \
        f"{path.name} was made from another netlist than {found['cell']}"


def test_record_just_past_a_limit_reads_back_unmet(tmp_path):
    path = record(tmp_path, "edge", err=10.0 + 1e-7)
    found = attempts.read_record(path)
    assert found["rows"]["vout_error"]["value"] > 10.0
    assert not found["rows"]["vout_error"]["met"]


@pytest.mark.parametrize("benches", [attempts.CONDITION_BENCHES, attempts.DROPOUT_BENCHES,
                                     ("dc",)])
def test_bench_values_are_the_decks_own_parameters(benches):
    values = attempts.bench_values(SPEC, benches)
    taken = {name.lower() for deck in benches for name in attempts.bench.read_deck(deck).params}
    assert set(values) == taken & set(values) and set(values)
    assert values["vref"] == SPEC["vout"] and values["iref"] == SPEC["iref"]
