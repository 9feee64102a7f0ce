# ---------------------------------------------------------------------------
# test_dcop.py    checks of the closed-loop LDO operating point
# ---------------------------------------------------------------------------

import copy
import dataclasses
import math
import pathlib
import shutil

import pytest

from namsa import dcop, netlist, runner, window
from namsa.char import lookup

ROOT   = pathlib.Path(__file__).resolve().parents[1]
# the hand-sized LDO of plan step 1, on which the issue holds dcop.py to ngspice
DESIGN = ROOT / "tests/cases/ldo_hand/design.yaml"
CELL   = ROOT / "tests/cases/ldo_hand/ldo.spice"

# limits of the issue against ngspice op
VOUT_LIMIT_V   = 0.002
GATE_LIMIT_V   = 0.020
TAIL_LIMIT     = 0.10

NGSPICE_JOBS   = 2
LOCKED         = [condition[0] for condition in window.CONDITIONS if condition[5]]
UNLOCKED       = [condition[0] for condition in window.CONDITIONS if not condition[5]]
BY_NAME        = {condition[0]: condition for condition in window.CONDITIONS}

# conditions with no regulated state
DROPOUT_SS     = ("ss", -40, 1.05, 1.0e-3)
HEAVY_SS       = ("ss", -40, 1.20, 20.0e-3)
FAR_HEAVY_SS   = ("ss", -40, 1.20, 50.0e-3)
LIGHT_FS       = ("fs", 125, 1.50, 0.0)
# loop gain above the least allowed, output-side input deep in triode
TAIL_HELD_SF   = ("sf", -40, 1.00, 5.0e-3)


@pytest.fixture(scope="module")
def design():
    return netlist.load_design(DESIGN)


def condition_args(name):
    _, corner, temperature, vdd, load, _ = BY_NAME[name]
    return corner, temperature, vdd, load


def pass_current_at(design, corner, temp_c, vgs, vds):
    """Current of the design's pass at a bias, A, from its table."""
    device = next(item for item in dcop.cell_devices(design) if item.name == "XMser")
    table = lookup.table(device.flavour, corner, temp_c, width_um=device.finger_um)
    return table.at_bias(device.l_um, vgs, vds, 0.0)["id_w"] * device.w_um


# ---------------------------------------------------------------------------
# Against ngspice op at the window conditions
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def spice_rows(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    build = tmp_path_factory.mktemp("window")
    has_bleed = window.cell_has_bleed(CELL)
    rows = runner.run_parallel(
        lambda condition: window.run_condition(condition, CELL, build, has_bleed),
        window.CONDITIONS, jobs=NGSPICE_JOBS)
    return {row["condition"]: row for row in rows}


def test_cell_is_the_design_netlist(design):
    assert CELL.read_text() == netlist.ldo_text(design, "tests/cases/ldo_hand/design.yaml")


@pytest.mark.parametrize("name", LOCKED + UNLOCKED)
def test_matches_ngspice(design, spice_rows, name):
    op = dcop.solve(design, *condition_args(name))
    row = spice_rows[name]
    vout, gate = op.nodes["vout"], op.nodes["gp"]
    tail = op.devices["XMtail"].id
    spice_tail = row["itail_ua"] * 1e-6
    assert abs(vout - row["vout_v"]) <= VOUT_LIMIT_V, \
        f"{name}: vout dcop {vout:.5f} V, ngspice {row['vout_v']:.5f} V"
    assert abs(gate - row["vgate_v"]) <= GATE_LIMIT_V, \
        f"{name}: gate dcop {gate:.5f} V, ngspice {row['vgate_v']:.5f} V"
    assert abs(tail / spice_tail - 1) <= TAIL_LIMIT, \
        f"{name}: tail dcop {tail * 1e6:.4f} uA, ngspice {row['itail_ua']:.4f} uA"


@pytest.mark.parametrize("name", LOCKED + UNLOCKED)
def test_currents_match_ngspice(design, spice_rows, name):
    # bleed and iq held to the tail's limit
    found = dcop.currents(dcop.solve(design, *condition_args(name)))
    row = spice_rows[name]
    for key, column in (("bleed", "ibleed_ua"), ("iq", "iq_ua")):
        assert abs(found[key] / (row[column] * 1e-6) - 1) <= TAIL_LIMIT, \
            f"{name}: {key} dcop {found[key] * 1e6:.4f} uA, ngspice {row[column]:.4f} uA"


# ---------------------------------------------------------------------------
# Hand checks of the figures
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner, temp_c, vdd", [("tt", 27, 1.35), ("sf", -40, 1.2)])
def test_load_regulation_is_two_solves(design, corner, temp_c, vdd):
    figure = dcop.load_regulation(design, corner, temp_c, vdd)
    light = dcop.solve(design, corner, temp_c, vdd, 10e-6).nodes["vout"]
    heavy = dcop.solve(design, corner, temp_c, vdd, 1e-3).nodes["vout"]
    assert figure["regulation"] == pytest.approx(light - heavy, abs=1e-12)
    assert figure["magnitude"] == pytest.approx(abs(light - heavy), abs=1e-12)


# (vin, vout) points whose target of 1.000 - 0.010 = 0.990 V is crossed
# between 1.10 V (0.994 V) and 1.05 V (0.980 V), at 1.10 - 0.05 * 4/14 V
SWEEP = [(1.20, 1.000), (1.15, 0.998), (1.10, 0.994), (1.05, 0.980), (1.00, 0.950)]
CROSSING_V = 1.10 - 0.05 * 4 / 14


@pytest.mark.parametrize("points", [SWEEP, SWEEP[::-1], SWEEP[2:] + SWEEP[:2]])
def test_dropout_crossing_any_order(points):
    figure = dcop.dropout_crossing(points, fall=0.010)
    assert figure["vin"] == pytest.approx(CROSSING_V, abs=1e-12)
    assert figure["vout"] == pytest.approx(0.990, abs=1e-12)
    assert figure["dropout"] == pytest.approx(CROSSING_V - 0.990, abs=1e-12)
    assert figure["vout_nominal"] == 1.000


def test_dropout_crossing_just_past_target():
    # a point just below the target is the crossing's lower end
    points = [(1.2, 1.0), (1.1, 0.99 - 1e-9), (1.0, 0.5)]
    assert dcop.dropout_crossing(points, 0.01)["vin"] == pytest.approx(1.1, abs=1e-6)


def test_dropout_crossing_just_short_of_target_fails():
    with pytest.raises(ValueError, match="never fell"):
        dcop.dropout_crossing([(1.2, 1.0), (1.1, 0.99 + 1e-9)], 0.01)


def test_dropout_sweep_brackets_its_figure(design):
    corner, temp_c, vdd, load = "ss", -40, 1.2, 1e-3
    figure = dcop.dropout(design, corner, temp_c, vdd, load)
    nominal = dcop.solve(design, corner, temp_c, vdd, load).nodes["vout"]
    assert figure["vout"] == pytest.approx(nominal - dcop.DROPOUT_FALL_V, abs=1e-12)
    assert figure["dropout"] == pytest.approx(figure["vin"] - figure["vout"], abs=1e-12)
    tolerance = dcop.DROPOUT_TOLERANCE_V
    above = dcop.dc_state(design, corner, temp_c, vdd, load, vin=figure["vin"] + tolerance)
    below = dcop.dc_state(design, corner, temp_c, vdd, load, vin=figure["vin"] - tolerance)
    assert above.nodes["vout"] > figure["vout"] > below.nodes["vout"]


def test_dropout_matches_a_fine_sweep(design):
    # 5 mV steps bisected to 1 uV against the default steps and tolerance
    coarse = dcop.dropout(design, "sf", -40, 1.5)
    fine = dcop.dropout(design, "sf", -40, 1.5, step=0.005, tolerance=1e-6)
    assert coarse["dropout"] == pytest.approx(fine["dropout"], abs=0.1e-3)
    assert coarse["points"] < fine["points"]


# ---------------------------------------------------------------------------
# Dropout search on stubs
# ---------------------------------------------------------------------------

def stub_supply(vout_of, calls=None):
    """vout_at of dropout_search from vout(vin); the state is (vin, vout)."""
    def vout_at(vin, start):
        vout = vout_of(vin)
        if calls is not None:
            calls.append((vin, tuple(start), vout))
        return vout, (vin, vout)
    return vout_at


def search_stub(vout_of, vdd=1.5, calls=None, **options):
    vout = vout_of(vdd)
    return dcop.dropout_search(stub_supply(vout_of, calls), vdd, vout, (vdd, vout), **options)


def test_dropout_search_finds_a_known_crossing():
    # vout = min(1.0, vin - 0.2) reaches 0.990 V at vin = 1.19 V
    figure = search_stub(lambda vin: min(1.0, vin - 0.2))
    assert figure["dropout"] == pytest.approx(0.200, abs=1e-12)
    assert figure["vin"] == pytest.approx(1.190, abs=1e-12)
    # 50 mV steps from 1.5 V to 1.15 V, then 50 mV halved 7 times to 0.39 mV
    assert figure["points"] == 8 + 7


def test_dropout_search_interpolates_a_curved_fall():
    # vout = 1 - 1 mV exp((1.3 - vin) / 50 mV), a fall that bends at every point
    def vout_of(vin):
        return 1.0 - 1e-3 * math.exp((1.3 - vin) / 0.05)
    figure = search_stub(vout_of, vdd=1.8)
    target = vout_of(1.8) - 0.010
    crossing = 1.3 - 0.05 * math.log((1.0 - target) / 1e-3)
    assert figure["vout"] == pytest.approx(target, abs=1e-15)
    # linear interpolation inside a 0.39 mV bracket errs by 0.4 uV at most here
    assert figure["vin"] == pytest.approx(crossing, abs=1e-6)


def test_dropout_search_starts_each_point_from_the_upper_end():
    calls = []
    search_stub(lambda vin: min(1.0, vin - 0.2), calls=calls)
    upper = (1.5, 1.0)
    for vin, start, vout in calls:
        assert start == upper and vin < upper[0]
        if vout >= 0.990:
            upper = (vin, vout)


@pytest.mark.parametrize("tolerance, halvings", [(0.0625 / 8, 3), (0.0625 / 8 * (1 - 1e-9), 4)])
def test_dropout_search_tolerance_line(tolerance, halvings):
    # binary fractions, so that every supply of the search is exact; the
    # coarse steps end at 1.1875 V, six points
    figure = search_stub(lambda vin: min(1.0, vin - 0.2), step=0.0625, tolerance=tolerance)
    assert figure["points"] == 6 + halvings
    assert figure["dropout"] == pytest.approx(0.200, abs=1e-12)


def test_dropout_search_without_crossing_fails():
    with pytest.raises(ValueError, match="never fell 10 mV below its value at 1.5 V down to"):
        search_stub(lambda vin: 1.0)


@pytest.mark.parametrize("short, fails", [(1e-9, False), (-1e-9, True)])
def test_dropout_search_fall_at_the_sweep_bottom(short, fails):
    # vout falls past the target only at the bottom, vin equal to the target
    def vout_of(vin):
        return 0.990 - short if vin <= 0.990 else 1.0
    if fails:
        with pytest.raises(ValueError, match="never fell"):
            search_stub(vout_of)
    else:
        assert search_stub(vout_of)["vin"] == pytest.approx(0.990, abs=dcop.DROPOUT_TOLERANCE_V)


def test_solver_failure_names_its_condition(design, monkeypatch):
    def fails(problem, start=None):
        raise dcop.ConvergenceError("no state found")
    monkeypatch.setattr(dcop, "_solve_state", fails)
    with pytest.raises(dcop.ConvergenceError,
                       match=r"^no state found \(sf -40 C, vin 1.2 V, load 0.001 A\)$"):
        dcop.dc_state(design, "sf", -40, 1.2, 1e-3)


def test_dropout_passes_a_solver_failure_in_the_sweep_on(design, monkeypatch):
    # a failure below vdd ends the run and is never read as a fall
    solve_state = dcop._solve_state

    def fails_below_vdd(problem, start=None):
        if problem.vin < 1.5:
            raise dcop.ConvergenceError("no state found")
        return solve_state(problem, start)
    monkeypatch.setattr(dcop, "_solve_state", fails_below_vdd)
    with pytest.raises(dcop.ConvergenceError, match="vin 1.45 V"):
        dcop.dropout(design, "sf", -40, 1.5)


def test_dropout_search_counts_a_point_without_state_as_fallen():
    def vout_at(vin, start):
        if vin < 1.19:
            raise dcop.NoSolution("stub: no dc state", 1e-3, "A")
        return 1.0, (vin, 1.0)
    figure = dcop.dropout_search(vout_at, 1.5, 1.0, (1.5, 1.0))
    assert abs(figure["vin"] - 1.19) <= dcop.DROPOUT_TOLERANCE_V


@pytest.mark.parametrize("name", ["tt_1mA", "ff_10uA"])
def test_iq_is_vdd_side_currents_less_load(design, name):
    op = dcop.solve(design, *condition_args(name))
    supplied = sum(device.id for device in op.devices.values() if device.nets["s"] == "vdd")
    assert op.iq == pytest.approx(supplied - op.iload, rel=1e-12)
    # Kirchhoff's law closes the sum on the tail and the bleed
    found = dcop.currents(op)
    assert found["iq"] == op.iq
    assert op.iq == pytest.approx(found["tail"] + found["bleed"], rel=1e-6)
    assert found["mirror"] == pytest.approx(op.iref, rel=1e-6)
    # one current figure, iq, as the dc bench's iq_ua
    assert set(found) == {"tail", "mirror", "bleed", "iq"}


def test_amp_current_is_largest_iq_of_sweep(design):
    corner, temp_c, vdd = "ff", 125, 1.5
    loads = (10e-6, 100e-6, 1e-3)
    figure = dcop.amp_current(design, corner, temp_c, vdd, loads)
    iqs = [(load, dcop.solve(design, corner, temp_c, vdd, load).iq) for load in loads]
    load, iq = max(iqs, key=lambda pair: pair[1])
    assert (figure["iload"], figure["iq"]) == (load, iq)
    assert dcop.amp_current(design, corner, temp_c, vdd, loads[::-1])["iq"] == iq


def test_error_over_loads_ignores_order(design):
    loads = (10e-6, 100e-6, 1e-3)
    forward = dcop.error_over_loads(design, "sf", -40, 1.2, loads)
    backward = dcop.error_over_loads(design, "sf", -40, 1.2, loads[::-1])
    assert (forward["iload"], forward["error"]) == (backward["iload"], backward["error"])
    assert forward["magnitude"] == max(abs(error) for _, error in forward["errors"])


# ---------------------------------------------------------------------------
# Worst, least and greatest picks in both orders
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("pairs, expected", [
    ([(10e-6, 0.003), (1e-3, -0.007)], (1e-3, -0.007)),
    ([(10e-6, 0.009), (1e-3, -0.007)], (10e-6, 0.009)),
    # equal magnitudes go to the lighter load
    ([(10e-6, 0.004), (1e-3, -0.004)], (10e-6, 0.004)),
    ([(10e-6, -0.004), (1e-3, 0.004)], (10e-6, -0.004)),
])
def test_worst_error_ignores_order(pairs, expected):
    assert dcop.worst_error(pairs) == expected
    assert dcop.worst_error(pairs[::-1]) == expected


@pytest.mark.parametrize("pairs, expected", [
    ([(10e-6, 19.5e-6), (1e-3, 19.7e-6)], (1e-3, 19.7e-6)),
    ([(10e-6, 19.7e-6), (1e-3, 19.5e-6)], (10e-6, 19.7e-6)),
    # equal iq goes to the lighter load
    ([(10e-6, 19.6e-6), (1e-3, 19.6e-6)], (10e-6, 19.6e-6)),
])
def test_largest_iq_ignores_order(pairs, expected):
    assert dcop.largest_iq(pairs) == expected
    assert dcop.largest_iq(pairs[::-1]) == expected


@pytest.mark.parametrize("pick", [dcop.worst_error, dcop.largest_iq])
@pytest.mark.parametrize("pairs", [[], [(10e-6, math.nan)], [(10e-6, 0.001), (math.inf, 0.002)],
                                   [(10e-6, "x")]])
def test_pick_refuses_empty_or_garbled(pick, pairs):
    with pytest.raises(ValueError):
        pick(pairs)


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

def test_corner_without_table_fails(design):
    with pytest.raises(ValueError, match="corner 'nokit' has no table"):
        dcop.solve(design, "nokit", 27, 1.35, 1e-3)


@pytest.mark.parametrize("load", [-1e-3, -math.ulp(0.0)])
def test_negative_load_fails(design, load):
    with pytest.raises(ValueError, match="is negative"):
        dcop.dc_state(design, "tt", 27, 1.35, load)


def test_zero_load_is_accepted(design):
    assert dcop.solve(design, "tt", 27, 1.35, 0.0).nodes["vout"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("iref", [0.0, -math.ulp(0.0)])
def test_iref_not_positive_fails(design, iref):
    with pytest.raises(ValueError, match="is not positive"):
        dcop.dc_state(design, "tt", 27, 1.35, 1e-3, iref=iref)


@pytest.mark.parametrize("name, value", [("vdd", math.nan), ("vdd", "1.35"), ("temp_c", math.inf),
                                         ("iload", None), ("vref", True)])
def test_garbled_number_fails(design, name, value):
    args = {"corner": "tt", "temp_c": 27, "vdd": 1.35, "iload": 1e-3}
    args[name] = value
    with pytest.raises(ValueError, match=f"{name}: expected a finite number"):
        dcop.dc_state(design, **args)


def test_vin_just_above_table_fails(design):
    with pytest.raises(ValueError, match=r"vin = 1.8001 V is above the \w+ table's 1.8 V"):
        dcop.dc_state(design, "tt", 27, 1.8001, 1e-3)


def test_vin_at_table_top_is_accepted(design):
    op = dcop.solve(design, "tt", 27, 1.8, 1e-3)
    assert op.vin == 1.8


def test_load_just_above_table_top_fails(design):
    most = pass_current_at(design, "ss", -40, 1.8, 1.8)
    with pytest.raises(ValueError, match="the pass carries at the table's top bias"):
        dcop.dc_state(design, "ss", -40, 1.2, most * (1 + 1e-9))


def test_load_just_below_table_top_has_no_state(design):
    # inside the table, but far beyond the pass at vin = 1.2 V
    most = pass_current_at(design, "ss", -40, 1.8, 1.8)
    with pytest.raises(dcop.NoSolution) as caught:
        dcop.dc_state(design, "ss", -40, 1.2, most * (1 - 1e-9))
    assert caught.value.unit == "A" and caught.value.margin > 0


@pytest.mark.parametrize("light, heavy", [(1e-3, 1e-3), (1e-3, 10e-6)])
def test_light_load_not_below_heavy_fails(design, light, heavy):
    with pytest.raises(ValueError, match="is not below heavy load"):
        dcop.load_regulation(design, "tt", 27, 1.35, light=light, heavy=heavy)


@pytest.mark.parametrize("step, fall, tolerance", [
    (0.0, 0.01, 5e-4), (-0.005, 0.01, 5e-4), (math.nan, 0.01, 5e-4),
    (0.005, 0.0, 5e-4), (0.005, -0.01, 5e-4), (0.005, math.nan, 5e-4),
    (0.005, 0.01, 0.0), (0.005, 0.01, -5e-4), (0.005, 0.01, math.nan)])
def test_dropout_step_fall_or_tolerance_not_positive_fails(design, step, fall, tolerance):
    with pytest.raises(ValueError, match="is not positive"):
        dcop.dropout(design, "tt", 27, 1.35, step=step, fall=fall, tolerance=tolerance)


@pytest.mark.parametrize("fall", [0.0, -0.01])
def test_dropout_crossing_fall_not_positive_fails(fall):
    with pytest.raises(ValueError, match="is not positive"):
        dcop.dropout_crossing(SWEEP, fall)


@pytest.mark.parametrize("points, message", [
    ([(1.2, 1.0)], "two points or more"),
    ([(1.2, 1.0), (1.2, 0.9)], "repeats a supply"),
    ([(1.2, 1.0), (1.1, math.nan)], "not finite"),
])
def test_dropout_crossing_garbled_sweep_fails(points, message):
    with pytest.raises(ValueError, match=message):
        dcop.dropout_crossing(points)


def test_dropout_sweep_past_its_point_count_fails(design, monkeypatch):
    # the ss 1.5 V, 1 mA sweep takes 9 coarse points to fall 10 mV
    monkeypatch.setattr(dcop, "DROPOUT_POINTS_MAX", 3)
    with pytest.raises(ValueError, match="never fell 10 mV in 3 points"):
        dcop.dropout(design, "ss", -40, 1.5)


@pytest.mark.parametrize("figure", [dcop.error_over_loads, dcop.amp_current])
def test_empty_load_sweep_fails(design, figure):
    with pytest.raises(ValueError, match="the sweep holds no load"):
        figure(design, "tt", 27, 1.35, loads=())


def test_design_without_pass_keys_fails(design):
    broken = copy.deepcopy(design)
    for name in netlist.DICTS:
        del broken[name]["ser"]
    with pytest.raises(ValueError, match="ser: missing"):
        dcop.solve(broken, "tt", 27, 1.35, 1e-3)


def test_cell_without_xmser_fails(design, monkeypatch):
    instances = netlist.ldo_instances
    monkeypatch.setattr(netlist, "ldo_instances",
                        lambda mapping: [item for item in instances(mapping)
                                         if item["name"] != "XMser"])
    with pytest.raises(ValueError, match="the cell has no XMser"):
        dcop.solve(design, "tt", 27, 1.35, 1e-3)


@pytest.mark.parametrize("text, message", [
    ("type_dict: {ser: p\nl_dict: [\n", "not YAML"),
    ("- ser\n- amp_in\n", "top level is not a mapping"),
    ("type_dict:\n  ser: p\n", "missing"),
])
def test_garbled_design_file_fails(tmp_path, text, message):
    path = tmp_path / "design.yaml"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        dcop.solve(path, "tt", 27, 1.35, 1e-3)


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        dcop.solve(tmp_path / "none.yaml", "tt", 27, 1.35, 1e-3)


@pytest.mark.parametrize("design_value", [None, 3, ["ser"]])
def test_design_of_wrong_type_fails(design_value):
    with pytest.raises(ValueError, match="expected a mapping or a path"):
        dcop.solve(design_value, "tt", 27, 1.35, 1e-3)


# ---------------------------------------------------------------------------
# Conditions with no regulated state
# ---------------------------------------------------------------------------

def test_low_supply_has_no_solution(design):
    state = dcop.dc_state(design, *DROPOUT_SS)
    with pytest.raises(dcop.NoSolution) as caught:
        dcop.solve(design, *DROPOUT_SS)
    error = caught.value
    assert error.margin > 0 and error.unit == "V"
    assert "the pass cannot carry the load at the amplifier's lowest gate drive" \
        in error.condition
    assert error.margin == pytest.approx(state.amp_range[0] - state.nodes["gp"], abs=1e-12)


def test_heavy_load_has_no_solution(design):
    state = dcop.dc_state(design, *HEAVY_SS)
    with pytest.raises(dcop.NoSolution) as caught:
        dcop.solve(design, *HEAVY_SS)
    error = caught.value
    assert error.margin > 0 and error.unit == "V"
    assert "the pass cannot carry the load at the amplifier's lowest gate drive" \
        in error.condition
    assert error.margin == pytest.approx(state.amp_range[0] - state.nodes["gp"], abs=1e-12)


def test_load_beyond_pass_has_no_state(design):
    corner, temp_c, vin, load = FAR_HEAVY_SS
    most = pass_current_at(design, corner, temp_c, vin, vin)
    with pytest.raises(dcop.NoSolution) as caught:
        dcop.dc_state(design, *FAR_HEAVY_SS)
    error = caught.value
    assert error.unit == "A"
    assert error.margin == pytest.approx(load - most, rel=1e-12)
    assert error.margin > 0
    assert "the pass cannot carry the load even with its gate and vout at vss" \
        in error.condition


def test_load_just_above_pass_has_no_state(design):
    corner, temp_c, vin, _ = FAR_HEAVY_SS
    most = pass_current_at(design, corner, temp_c, vin, vin)
    with pytest.raises(dcop.NoSolution, match="even with its gate and vout at vss"):
        dcop.dc_state(design, corner, temp_c, vin, most * (1 + 1e-9))


def test_load_inside_pass_has_a_state(design):
    # 0.9 of the pass's largest current has a dc state, judged unregulated
    corner, temp_c, vin, _ = FAR_HEAVY_SS
    most = pass_current_at(design, corner, temp_c, vin, vin)
    state = dcop.dc_state(design, corner, temp_c, vin, 0.9 * most)
    assert 0 < state.nodes["vout"] < 1.0
    with pytest.raises(dcop.NoSolution):
        dcop.judge(state)


def test_light_load_output_top_has_no_solution(design):
    state = dcop.dc_state(design, *LIGHT_FS)
    with pytest.raises(dcop.NoSolution) as caught:
        dcop.solve(design, *LIGHT_FS)
    error = caught.value
    assert error.margin > 0 and error.unit == "V"
    assert "the amplifier output leaves its range at the top" in error.condition
    assert error.margin == pytest.approx(state.nodes["gp"] - state.amp_range[1], abs=1e-12)


def test_tail_held_state_has_no_solution(design):
    # the loop gain alone passes this state, the gain from vref does not
    state = dcop.dc_state(design, *TAIL_HELD_SF)
    assert state.loop_gain >= dcop.LOOP_GAIN_MIN
    assert state.reference_gain < dcop.LOOP_GAIN_MIN
    with pytest.raises(dcop.NoSolution) as caught:
        dcop.solve(design, *TAIL_HELD_SF)
    assert caught.value.margin > 0
    assert "lowest gate drive" in caught.value.condition


# ---------------------------------------------------------------------------
# Judgement at the gain limit
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def regulated(design):
    return dcop.solve(design, *condition_args("tt_1mA"))


@pytest.mark.parametrize("field", ["loop_gain", "reference_gain"])
def test_gain_at_limit_is_accepted(regulated, field):
    dcop.judge(dataclasses.replace(regulated, **{field: dcop.LOOP_GAIN_MIN}))


@pytest.mark.parametrize("field", ["loop_gain", "reference_gain"])
def test_gain_just_below_limit_fails(regulated, field):
    # every transistor is saturated, so the shortfall is in gain
    shortfall = dcop.LOOP_GAIN_MIN * 1e-9
    state = dataclasses.replace(regulated, **{field: dcop.LOOP_GAIN_MIN - shortfall})
    with pytest.raises(dcop.NoSolution) as caught:
        dcop.judge(state)
    assert caught.value.unit == ""
    assert caught.value.margin == pytest.approx(shortfall, rel=1e-3)
    assert "too little gain with every transistor saturated" in caught.value.condition


def _short(state, gate_below=None, margins=None, reverse=False):
    """A state with gains below the limit, the gate below range and device margins set."""
    devices = {name: dataclasses.replace(device, margin=(margins or {}).get(name, device.margin))
               for name, device in state.devices.items()}
    if reverse:
        devices = dict(reversed(list(devices.items())))
    nodes = dict(state.nodes)
    if gate_below is not None:
        nodes["gp"] = state.amp_range[0] - gate_below
    return dataclasses.replace(state, devices=devices, nodes=nodes,
                               loop_gain=dcop.LOOP_GAIN_MIN / 2)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("gate_below, margins, named, margin", [
    (None,  {"XMser": -0.050, "XMtail": -0.030}, "the pass leaves saturation", 0.050),
    (None,  {"XMser": -0.030, "XMtail": -0.050}, "XMtail leaves saturation",   0.050),
    (0.040, {"XMtail": -0.020},                  "lowest gate drive",          0.040),
    (0.020, {"XMtail": -0.040},                  "XMtail leaves saturation",   0.040),
])
def test_judge_names_the_larger_shortfall(regulated, reverse, gate_below, margins, named,
                                          margin):
    state = _short(regulated, gate_below, margins, reverse)
    with pytest.raises(dcop.NoSolution) as caught:
        dcop.judge(state)
    assert named in caught.value.condition
    assert caught.value.unit == "V"
    assert caught.value.margin == pytest.approx(margin, abs=1e-12)


def test_regulated_window_states_pass_judgement(design):
    for name in LOCKED + UNLOCKED:
        op = dcop.dc_state(design, *condition_args(name))
        dcop.judge(op)
        assert min(op.loop_gain, op.reference_gain) >= dcop.LOOP_GAIN_MIN, name


# ---------------------------------------------------------------------------
# Output leg of the amplifier load
# ---------------------------------------------------------------------------

# the loop-closure step's sized design, whose load legs are equal, so that
# the output_leg key alone sets them apart
SIZED       = ROOT / "tests/cases/window/base.yaml"
LEG_TT      = ("tt", 27, 1.35, 1.0e-3, 1.0, 1.0e-6)
LEG_FF      = ("ff", 125, 1.50, 1.0e-3, 1.0, 1.0e-6)
LEG_NETS    = ("vout", "gp", "x", "tail", "ibias")


def with_leg(design, fingers):
    leg = copy.deepcopy(design)
    leg["output_leg"] = {"amp_load": fingers}
    return leg


@pytest.fixture(scope="module")
def sized():
    return netlist.load_design(SIZED)


def test_output_leg_solves_as_the_scaled_output_device(sized):
    fingers = sized["nf_dict"]["amp_load"]
    leg = 2 * round(fingers * 0.75)
    scaled = dcop.solve(sized, *LEG_TT, scale={"XMld_o": leg / fingers})
    own = dcop.solve(with_leg(sized, leg), *LEG_TT)
    equal = dcop.solve(sized, *LEG_TT)
    for net in LEG_NETS:
        assert own.nodes[net] == pytest.approx(scaled.nodes[net], rel=1e-9), net
    assert abs(own.nodes["vout"] - equal.nodes["vout"]) > 1e-3


def test_scale_on_an_output_leg_multiplies_its_own_width(sized):
    # a 3:2 fault on a design with its own output leg scales the leg by
    # 1.5 times the diode's count over the leg's
    fingers = sized["nf_dict"]["amp_load"]
    leg = fingers - 8
    three_to_two = 2 * round(fingers * 0.75)
    scaled = dcop.solve(with_leg(sized, leg), *LEG_TT,
                        scale={"XMld_o": three_to_two / leg})
    own = dcop.solve(with_leg(sized, three_to_two), *LEG_TT)
    for net in LEG_NETS:
        assert own.nodes[net] == pytest.approx(scaled.nodes[net], rel=1e-9), net


@pytest.mark.parametrize("step", [-8, 8])
def test_output_leg_moves_vout_against_its_fingers(sized, step):
    fingers = sized["nf_dict"]["amp_load"]
    equal = dcop.solve(sized, *LEG_FF).nodes["vout"]
    moved = dcop.solve(with_leg(sized, fingers + step), *LEG_FF).nodes["vout"]
    # fewer output fingers raise vout, more lower it
    assert (moved - equal) * step < 0
    assert abs(moved - equal) > 1e-3


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def test_report_row_holds_the_figures(design):
    (row,) = dcop.report_rows(design, corners=(("tt", 27),), supplies=(1.35,))
    assert row[:3] == ("tt", "27", "1.35")
    error = dcop.error_over_loads(design, "tt", 27, 1.35)["error"]
    regulation = dcop.load_regulation(design, "tt", 27, 1.35)["regulation"]
    assert row[3] == f"{error * 1e3:.2f}" and row[4] == f"{regulation * 1e3:.2f}"


@pytest.mark.parametrize("unit, text", [("V", "none by 12.5 mV"), ("A", "none by 12.5 mA"),
                                        ("", "none by 0.0")])
def test_report_names_a_condition_without_state(unit, text):
    def fails():
        raise dcop.NoSolution("test condition", 0.0125, unit)
    assert dcop._figure_text(fails, 1e3, 2).startswith(text)
