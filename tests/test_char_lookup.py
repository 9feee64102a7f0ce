# ---------------------------------------------------------------------------
# test_char_lookup.py    checks of the gm/ID table lookup
# ---------------------------------------------------------------------------

import math
import pathlib
import re
import shutil

import numpy as np
import pytest

from namsa import runner
from namsa.char import build, grid, lookup

ROOT      = pathlib.Path(__file__).resolve().parents[1]
FIXTURE   = ROOT / "tests/cases/char_nfet_01v8_tt_27.npz"
TABLES    = ROOT / "build/tables"

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19

# ---------------------------------------------------------------------------
# Synthetic table
# ---------------------------------------------------------------------------
# An EKV-like long-channel model with channel-length modulation, a VDS onset
# and a body effect, whose values are known at every bias.  The finger is
# 2 um wide, so that the per-width division is in every check.

THERMAL    = BOLTZMANN * 300.15 / CHARGE
SLOPE      = 1.3
MOBILITY   = 300e-6     # mobility times Cox, A/V^2
OXIDE      = 8e-15      # Cox, F/um^2
GAMMA      = 0.4        # V^0.5
PHI        = 0.8        # V
MODULATION = 0.08       # channel-length modulation times L, um/V
WIDTH      = 2.0        # finger width, um
OVERLAP    = 0.25e-15   # gate-source and gate-drain overlap, F/um
BODY_LAP   = 0.01e-15   # gate-body overlap, F/um
JUNCTION   = 0.2e-15    # junction capacitance at zero bias, F/um
BUILT_IN   = 0.8        # junction built-in potential, V


def threshold(l_um, vbs, vth0=0.45, rolloff=0.03):
    return vth0 - rolloff * 0.15 / l_um + GAMMA * (np.sqrt(PHI - vbs) - math.sqrt(PHI))


def model(l_um, vgs, vds, vbs, vth0=0.45, rolloff=0.03, modulation=MODULATION):
    """Raw table quantities of one finger at broadcast biases."""
    vth = threshold(l_um, vbs, vth0, rolloff) + 0 * vgs + 0 * vds
    x = (vgs - vth) / (2 * SLOPE * THERMAL)
    inversion = np.logaddexp(0.0, x)
    sigmoid = 1.0 / (1.0 + np.exp(-x))
    specific = 2 * SLOPE * MOBILITY * THERMAL ** 2 * WIDTH / l_um
    lam = modulation / l_um
    length_factor = 1 + lam * vds
    onset = np.tanh(vds / (2 * THERMAL))
    current = specific * inversion ** 2 * length_factor * onset
    gm = specific * inversion * sigmoid / (SLOPE * THERMAL) * length_factor * onset
    gds = specific * inversion ** 2 * (lam * onset
                                       + length_factor * (1 - onset ** 2) / (2 * THERMAL))
    # capacitances scale with gate area, as the kit's instance values do
    area = OXIDE * l_um * WIDTH
    # overlaps go with width, junctions with width and reverse bias
    flat = 0 * vgs + 0 * vds + 0 * vbs + 0 * l_um
    return {
        "id":    current,
        "gm":    gm,
        "gds":   gds,
        "gmbs":  gm * GAMMA / (2 * np.sqrt(PHI - vbs)),
        "cgg":   area * (0.1 + 2 / 3 * sigmoid),
        "cgs":   -area * 2 / 3 * sigmoid,
        "cgd":   -area * 0.05 * (sigmoid - 0.2),
        "cdd":   area * 0.05 * (1 + 0.5 * sigmoid),
        "vth":   vth,
        "cgso":  OVERLAP * WIDTH + flat,
        "cgdo":  OVERLAP * WIDTH + flat,
        "cgbo":  BODY_LAP * WIDTH + flat,
        "capbd": JUNCTION * WIDTH / np.sqrt(1 + (vds - vbs) / BUILT_IN),
        "capbs": JUNCTION * WIDTH / np.sqrt(1 - vbs / BUILT_IN) + flat,
        "vdsat": vgs - vth + 2 * THERMAL + flat,
    }


def synthetic(lengths=None, vth_of_length=None, modulation=MODULATION, rolloff=0.03,
              bump=None):
    """Arrays and header of a synthetic nfet_01v8 table on the plan's axes."""
    lengths = tuple(lengths or grid.lengths("nfet_01v8"))
    header = {"flavour": "nfet_01v8", "corner": "tt", "temp_c": 27.0,
              "lengths_um": list(lengths), "vbs": list(grid.VBS), "vds": list(grid.VDS),
              "vgs": list(grid.VGS), "finger_width_um": WIDTH}
    l_um, vbs, vds, vgs = np.meshgrid(np.array(lengths), np.array(grid.VBS),
                                      np.array(grid.VDS), np.array(grid.VGS), indexing="ij")
    vth0 = 0.45
    if vth_of_length is not None:
        vth0 = np.vectorize(vth_of_length.get)(l_um)
    with np.errstate(divide="ignore", invalid="ignore"):
        arrays = model(l_um, vgs, vds, vbs, vth0=vth0, rolloff=rolloff, modulation=modulation)
    if bump is not None:
        # a local dip in gm puts a local peak in V*, as some kit models show
        centre, depth = bump
        arrays["gm"] = arrays["gm"] / (1 + depth * np.exp(-((vgs - centre) / 0.04) ** 2))
    return arrays, header


def expected(l_um, vstar, vds, vbs, vth0=0.45, rolloff=0.03, modulation=MODULATION):
    """Exact per-width values of the model at a V*, by bisection in x."""
    low, high = np.full(np.shape(vstar), -40.0), np.full(np.shape(vstar), 80.0)
    for _ in range(200):
        middle = (low + high) / 2
        value = 2 * SLOPE * THERMAL * np.logaddexp(0.0, middle) * (1 + np.exp(-middle))
        low, high = np.where(value < vstar, middle, low), np.where(value < vstar, high, middle)
    vgs = threshold(l_um, vbs, vth0, rolloff) + 2 * SLOPE * THERMAL * low
    raw = model(l_um, vgs, vds, vbs, vth0, rolloff, modulation)
    return {
        "id_w":    raw["id"] / WIDTH,
        "gds_id":  raw["gds"] / raw["id"],
        "cgg_w":   (raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"]) / WIDTH,
        "gmb_gm":  raw["gmbs"] / raw["gm"],
        "cgs_w":   (raw["cgso"] - raw["cgs"]) / WIDTH,
        "cgd_w":   (raw["cgdo"] - raw["cgd"]) / WIDTH,
        "cdd_w":   (raw["cdd"] + raw["cgdo"] + raw["capbd"]) / WIDTH,
        "cdb_w":   raw["capbd"] / WIDTH,
        "vgs":     vgs,
        "vth":     raw["vth"],
        "gm_id":   raw["gm"] / raw["id"],
    }


@pytest.fixture(scope="module")
def table():
    arrays, header = synthetic()
    return lookup.Table(arrays, header, source="synthetic")


def grid_vstar(l_um, vgs, vds, vbs, rolloff=0.03):
    raw = model(l_um, vgs, vds, vbs, rolloff=rolloff)
    return 2 * raw["id"] / raw["gm"]


# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------

def test_grid_point_is_exact(table):
    vstar = grid_vstar(1.0, 0.70, 0.9, -0.3)
    found = table.query(1.0, vstar, 0.9, -0.3)
    wanted = expected(1.0, vstar, 0.9, -0.3)
    assert found["vgs"] == pytest.approx(0.70, abs=1e-9)
    for name in lookup.NAMES + ("gm_id",):
        assert found[name] == pytest.approx(wanted[name], rel=1e-7, abs=1e-22), name


# refusal of a length off the grid, formatted with the length
LENGTH_REFUSED = (r"l = {:g} um is not a grid length of this table \(.*\); "
                  r"lengths are not interpolated")


def test_power_of_length_is_carried_exactly():
    # without roll-off and with next to no modulation, current goes as 1/L at
    # fixed V*; the modulation stays above zero so that gds stays positive
    arrays, header = synthetic(modulation=1e-9, rolloff=0.0)
    table = lookup.Table(arrays, header)
    vstar = grid_vstar(1.0, 0.70, 0.9, 0.0, rolloff=0.0)
    # between grid lengths refused
    for l_um in (0.3, 0.6, 1.4, 5.0):
        with pytest.raises(ValueError, match=LENGTH_REFUSED.format(l_um)):
            table.query(l_um, vstar, 0.9, 0.0)
    # on grid lengths exact
    for l_um in table.lengths:
        found = table.query(l_um, vstar, 0.9, 0.0)
        wanted = expected(l_um, vstar, 0.9, 0.0, rolloff=0.0, modulation=1e-9)
        assert found["id_w"] == pytest.approx(wanted["id_w"], rel=1e-8)
        assert found["vgs"] == pytest.approx(wanted["vgs"], abs=1e-9)


# largest relative error of the model's lookup from 0.5 to 8 um and from
# 0.15 to 0.5 um, set when lengths were interpolated, where the grid's
# length ratio is 3.3, with margin over what the seeded draw gave
# The junction's cdb_w is bent in VBS across the 0.3 V grid step and the
# draw gives 0.6 %, so its bound is 1 %.
BOUNDS = {
    "long":  {"id_w": 0.01, "gds_id": 0.025, "cgg_w": 0.005, "gmb_gm": 0.015,
              "cgs_w": 0.005, "cdd_w": 0.005, "cdb_w": 0.01, "gm_id": 1e-12,
              "vgs": 0.002},
    "short": {"id_w": 0.05, "gds_id": 0.05, "cgg_w": 0.005, "gmb_gm": 0.015,
              "cgs_w": 0.005, "cdd_w": 0.005, "cdb_w": 0.01, "gm_id": 1e-12,
              "vgs": 0.005},
}
SPANS = [("long", (0.5, 8.0)), ("short", (0.15, 0.5))]


def random_biases(lengths, count=400):
    """Seeded L, VDS, VBS and V* with L drawn log-uniform in a span."""
    rng = np.random.default_rng(20260)
    l_um = np.exp(rng.uniform(np.log(lengths[0]), np.log(lengths[1]), count))
    vds = rng.uniform(0.2, 1.8, count)
    vbs = rng.uniform(-0.6, 0.0, count)
    vstar = rng.uniform(0.08, 0.5, count)
    return l_um, vds, vbs, vstar


@pytest.mark.parametrize("span, lengths", SPANS)
def test_off_grid_lengths_refused(table, span, lengths):
    l_um, vds, vbs, vstar = random_biases(lengths)
    with pytest.raises(ValueError, match=LENGTH_REFUSED.format(l_um[0])):
        table.query(l_um, vstar, vds, vbs)


@pytest.mark.parametrize("span, lengths", SPANS)
def test_off_grid_points_within_known_error(table, span, lengths):
    _, vds, vbs, vstar = random_biases(lengths)
    # L from the span's grid lengths, off the grid in V*, VDS and VBS
    choices = table.lengths[(table.lengths >= lengths[0] - STEP)
                            & (table.lengths <= lengths[1] + STEP)]
    l_um = np.random.default_rng(20261).choice(choices, len(vds))
    found = table.query(l_um, vstar, vds, vbs)
    wanted = expected(l_um, vstar, vds, vbs)
    bounds = BOUNDS[span]
    for name, bound in bounds.items():
        if name == "vgs":
            continue
        error = np.max(np.abs(found[name] / wanted[name] - 1))
        assert error < bound, f"{name} off by {100 * error:.3f} %"
    for name in ("vgs", "vth"):
        error = np.max(np.abs(found[name] - wanted[name]))
        assert error < bounds["vgs"], f"{name} off by {1e3 * error:.2f} mV"
    # lumped cgd changes sign, so its error is taken against cgs
    error = np.max(np.abs(found["cgd_w"] - wanted["cgd_w"]) / wanted["cgs_w"])
    assert error < 0.005


def test_weak_and_strong_inversion(table):
    for vstar in (0.075, 0.09, 0.6, 1.0):
        found = table.query(2.0, vstar, 1.2, 0.0)
        wanted = expected(2.0, vstar, 1.2, 0.0)
        assert found["id_w"] == pytest.approx(wanted["id_w"], rel=0.01)
        assert found["vgs"] == pytest.approx(wanted["vgs"], abs=0.002)


def test_gm_over_id_is_two_over_vstar(table):
    vstar = np.linspace(0.1, 0.4, 7)
    with pytest.raises(ValueError, match=LENGTH_REFUSED.format(0.6)):
        table.query(0.6, vstar, 0.95, -0.1)
    # the grid lengths on either side of 0.6 um
    for l_um in (0.5, 0.75):
        found = table.query(l_um, vstar, 0.95, -0.1)
        assert np.allclose(found["gm_id"], 2.0 / vstar, rtol=0, atol=1e-12)


def test_lumped_capacitances_are_positive_where_the_model_says(table):
    found = table.query(1.0, 0.3, 0.9, 0.0)
    assert found["cgs_w"] > OVERLAP
    assert found["cgd_w"] > OVERLAP
    # below sigmoid 0.2 the model's intrinsic lumped cgd is negative, and
    # stays so, leaving the total below the overlap but above zero
    weak = table.query(1.0, 0.07, 0.9, 0.0)
    assert 0 < weak["cgd_w"] < OVERLAP
    assert weak["cgd_w"] == pytest.approx(expected(1.0, 0.07, 0.9, 0.0)["cgd_w"], rel=0.005)


def test_array_query_equals_scalar_queries(table):
    l_um = np.array([0.2, 0.6, 3.0])
    vstar = np.array([0.12, 0.2, 0.35])
    vds = np.array([0.05, 0.93, 1.7])
    vbs = np.array([-0.05, -0.45, 0.0])
    # every length off the grid, refused as an array and one by one
    with pytest.raises(ValueError, match=LENGTH_REFUSED.format(0.2)):
        table.query(l_um, vstar, vds, vbs)
    for index in range(3):
        with pytest.raises(ValueError, match=LENGTH_REFUSED.format(l_um[index])):
            table.query(l_um[index], vstar[index], vds[index], vbs[index])
    # the same biases at grid lengths
    l_um = np.array([0.15, 0.5, 2.0])
    found = table.query(l_um, vstar, vds, vbs)
    for index in range(3):
        single = table.query(l_um[index], vstar[index], vds[index], vbs[index])
        for name in single:
            assert found[name][index] == pytest.approx(single[name], rel=1e-12, abs=1e-30)


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------
STEP = 1e-6


@pytest.mark.parametrize("l_um, vds, vbs, message", [
    (0.15 - STEP, 0.9, 0.0, r"l = 0\.149999 um is below the grid's 0\.15 um"),
    (8.0 + STEP, 0.9, 0.0, r"l = 8 um is above the grid's 8 um"),
    (1.0, 1.8 + STEP, 0.0, r"vds = 1\.8 V is above the grid's 1\.8 V"),
    (1.0, 0.01 - STEP, 0.0, r"vds = 0\.009999 V is below the grid's 0\.01 V"),
    (1.0, 0.9, -0.6 - STEP, r"vbs = -0\.600001 V is below the grid's -0\.6 V"),
    (1.0, 0.9, STEP, r"vbs = 1e-06 V is above the grid's 0 V"),
])
def test_just_outside_the_grid_refused(table, l_um, vds, vbs, message):
    with pytest.raises(ValueError, match=message):
        table.query(l_um, 0.2, vds, vbs)


@pytest.mark.parametrize("l_um, vds, vbs", [
    (0.15 + STEP / 10, 0.9, 0.0), (0.15, 0.9, 0.0), (8.0 - STEP / 10, 0.9, 0.0),
    (1.0, 1.8 - STEP, 0.0), (1.0, 0.01 + STEP, 0.0), (1.0, 0.01, 0.0),
    (1.0, 0.9, -0.6 + STEP), (1.0, 0.9, -STEP),
])
def test_just_inside_the_grid_accepted(table, l_um, vds, vbs):
    assert table.query(l_um, 0.2, vds, vbs)["id_w"] > 0


# A length one STEP inside the end lengths was accepted while lengths were
# interpolated.  It lies 1e-6 um from a grid length, which in floating point
# is just beyond the lookup's 1e-6 um, so it is refused.
@pytest.mark.parametrize("l_um", [0.15 + STEP, 8.0 - STEP])
def test_length_a_step_inside_the_end_lengths_refused(table, l_um):
    with pytest.raises(ValueError, match=LENGTH_REFUSED.format(l_um)):
        table.query(l_um, 0.2, 0.9, 0.0)


def test_vstar_limits_are_the_curve_ends(table):
    # on grid L, VDS and VBS the range is that of one curve, VGS 0 to 1.8 V
    least, greatest = table.vstar_range(1.0, 0.9, 0.0)
    assert least == pytest.approx(grid_vstar(1.0, 0.0, 0.9, 0.0), rel=1e-12)
    assert greatest == pytest.approx(grid_vstar(1.0, 1.8, 0.9, 0.0), rel=1e-12)
    with pytest.raises(ValueError, match=r"vstar = .* V is below the least V\* .* that the "
                                         r"curve at L = 1 um, VBS = 0 V, VDS = 0\.9 V"):
        table.query(1.0, least * (1 - STEP), 0.9, 0.0)
    with pytest.raises(ValueError, match=r"vstar = .* V is above the largest V\* .* that the "
                                         r"curve at L = 1 um, VBS = 0 V, VDS = 0\.9 V"):
        table.query(1.0, greatest * (1 + STEP), 0.9, 0.0)
    assert table.query(1.0, least * (1 + STEP), 0.9, 0.0)["vgs"] == pytest.approx(0.0, abs=1e-3)
    assert table.query(1.0, greatest * (1 - STEP), 0.9, 0.0)["vgs"] == pytest.approx(1.8, abs=1e-3)


@pytest.mark.parametrize("vth", [(0.40, 0.50), (0.50, 0.40)])
def test_vstar_limits_ignore_which_neighbour_sets_them(vth):
    # two neighbouring lengths of unequal threshold, in either order
    lengths = (0.15, 0.5, 0.75, 1.0)
    arrays, header = synthetic(lengths=lengths,
                               vth_of_length={0.15: 0.45, 0.5: vth[0], 0.75: vth[1], 1.0: 0.45})
    table = lookup.Table(arrays, header)
    # 0.6 um lies between the two lengths and has no curve of its own
    with pytest.raises(ValueError, match=LENGTH_REFUSED.format(0.6)):
        table.vstar_range(0.6, 0.9, 0.0)
    with pytest.raises(ValueError, match=LENGTH_REFUSED.format(0.6)):
        table.query(0.6, 0.2, 0.9, 0.0)
    # each grid length is limited by its own curve, whatever its threshold
    for l_um, vth0 in ((0.5, vth[0]), (0.75, vth[1])):
        least, greatest = table.vstar_range(l_um, 0.9, 0.0)
        assert least == pytest.approx(grid_vstar_at(l_um, 0.0, vth0), rel=1e-12)
        assert greatest == pytest.approx(grid_vstar_at(l_um, 1.8, vth0), rel=1e-12)
        with pytest.raises(ValueError, match=rf"below .* curve at L = {l_um:g} um"):
            table.query(l_um, least * (1 - STEP), 0.9, 0.0)
        with pytest.raises(ValueError, match=rf"above .* curve at L = {l_um:g} um"):
            table.query(l_um, greatest * (1 + STEP), 0.9, 0.0)
        table.query(l_um, least * (1 + STEP), 0.9, 0.0)
        table.query(l_um, greatest * (1 - STEP), 0.9, 0.0)


def grid_vstar_at(l_um, vgs, vth0):
    raw = model(l_um, vgs, 0.9, 0.0, vth0=vth0)
    return 2 * raw["id"] / raw["gm"]


def test_neighbour_of_zero_weight_does_not_limit():
    # at L = 0.5 um exactly, the 0.75 um curve of lower threshold has no say
    arrays, header = synthetic(lengths=(0.15, 0.5, 0.75),
                               vth_of_length={0.15: 0.45, 0.5: 0.50, 0.75: 0.30})
    table = lookup.Table(arrays, header)
    least, _ = table.vstar_range(0.5, 0.9, 0.0)
    assert least == pytest.approx(grid_vstar_at(0.5, 0.0, 0.50), rel=1e-12)


def test_vstar_not_positive_refused(table):
    with pytest.raises(ValueError, match="vstar = 0 V is not positive"):
        table.query(1.0, 0.0, 0.9, 0.0)


def test_unknown_flavour_refused(tmp_path):
    with pytest.raises(ValueError, match="unknown flavour 'nokit'"):
        lookup.query("nokit", "tt", 27.0, 1.0, 0.2, 0.9, 0.0, folder=tmp_path)


# ---------------------------------------------------------------------------
# Monotonic part
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("curve, kept", [
    ([0.3, 0.1, 0.2, 0.4, 0.35, 0.5], [False, True, True, False, True, True]),
    ([0.1, 0.3, 0.2, 0.4], [True, False, True, True]),
    ([0.2, 0.1, 0.1, 0.3], [False, False, True, True]),
    ([np.nan, 0.1, np.nan, 0.2], [False, True, False, True]),
    ([0.5, 0.4, 0.3], [False, False, True]),
])
def test_monotonic_points(curve, kept):
    assert list(lookup.monotonic_points(np.array([curve]))[0]) == kept


@pytest.mark.parametrize("first, second", [(0.1, 0.2), (0.2, 0.1)])
def test_least_point_ignores_order_of_unequal_values(first, second):
    # the lower of two unequal minima starts the kept points, first or last
    curve = np.array([[0.5, first, 0.6, second, 0.7]])
    kept = lookup.monotonic_points(curve)[0]
    assert curve[0][kept][0] == min(first, second)
    assert curve[0][kept].tolist() == sorted(curve[0][kept].tolist())


def test_local_peak_in_vstar():
    arrays, header = synthetic(bump=(0.5, 0.6))
    table = lookup.Table(arrays, header)
    values = table.vstar[table.lengths.tolist().index(1.0), 2, table.vds_axis.tolist().index(0.9)]
    peak = int(np.argmax(values[:np.searchsorted(table.vgs_axis, 0.6)]))
    assert np.any(np.diff(values[peak:]) < 0), "the bump made no fall in V*"
    kept = lookup.monotonic_points(values[None])[0]
    omitted = np.flatnonzero(~kept)
    lowest, highest = values[omitted[0] - 1], values[omitted[-1] + 1]
    # inside the stretch left out refused, naming it
    with pytest.raises(ValueError, match="not monotonic in VGS"):
        table.query(1.0, (lowest + highest) / 2, 0.9, 0.0)
    # a V* that three VGS values give is looked up on the strong branch
    found = table.query(1.0, values[peak], 0.9, 0.0)
    assert found["vgs"] > table.vgs_axis[peak]
    below = table.query(1.0, lowest, 0.9, 0.0)
    assert below["vgs"] == pytest.approx(table.vgs_axis[omitted[0] - 1], abs=1e-9)


# ---------------------------------------------------------------------------
# Garbled tables
# ---------------------------------------------------------------------------

def test_missing_quantity_fails():
    arrays, header = synthetic(lengths=(0.15, 0.5))
    del arrays["gmbs"]
    with pytest.raises(ValueError, match="has no gmbs"):
        lookup.Table(arrays, header)


def test_shape_against_header_fails():
    arrays, header = synthetic(lengths=(0.15, 0.5))
    header["vds"] = header["vds"][:-1]
    with pytest.raises(ValueError, match=r"id has shape \(2, 3, 56, 136\), the header's grid "
                                         r"gives \(2, 3, 55, 136\)"):
        lookup.Table(arrays, header)


def test_missing_axis_fails():
    arrays, header = synthetic(lengths=(0.15, 0.5))
    del header["vgs"]
    with pytest.raises(ValueError, match="header has no 'vgs'"):
        lookup.Table(arrays, header)


def test_repeated_axis_value_fails():
    arrays, header = synthetic(lengths=(0.15, 0.5))
    header["lengths_um"] = [0.5, 0.5]
    with pytest.raises(ValueError, match="lengths_um repeats a value"):
        lookup.Table(arrays, header)


def test_value_not_finite_fails():
    arrays, header = synthetic(lengths=(0.15, 0.5))
    arrays["cgg"][1, 2, 3, 4] = np.nan
    with pytest.raises(ValueError, match="cgg holds a value that is not finite"):
        lookup.Table(arrays, header)


def test_negative_current_on_a_curve_fails():
    arrays, header = synthetic(lengths=(0.15, 0.5))
    arrays["gds"][0, 0, 20, 60] = -1e-9
    with pytest.raises(ValueError, match="gds_id is not positive"):
        lookup.Table(arrays, header)


# ---------------------------------------------------------------------------
# Committed fixture
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def small():
    assert FIXTURE.is_file(), f"{FIXTURE.name} is missing from tests/cases"
    # the committed fixture is a snapshot, its freshness is the builder's check
    return lookup.load(FIXTURE, check_hash=False)


def test_fixture_grid_point_equals_stored_values(small):
    length, body, drain, gate = 1, 2, 8, 16
    assert small.lengths[length] == pytest.approx(1.0)
    assert small.vbs_axis[body] == pytest.approx(0.0)
    vstar = small.vstar[length, body, drain, gate]
    found = small.query(1.0, vstar, small.vds_axis[drain], 0.0)
    vds_index = drain + small.vds_offset
    stored = {name: value[length, body, vds_index, gate] for name, value in small.raw.items()}
    width = small.width_um
    assert found["vgs"] == pytest.approx(small.vgs_axis[gate], abs=1e-9)
    assert found["id_w"] == pytest.approx(stored["id"] / width, rel=1e-9)
    assert found["gds_id"] == pytest.approx(stored["gds"] / stored["id"], rel=1e-9)
    gate = stored["cgg"] + stored["cgso"] + stored["cgdo"] + stored["cgbo"]
    drain = stored["cdd"] + stored["cgdo"] + stored["capbd"]
    assert found["cgg_w"] == pytest.approx(gate / width, rel=1e-9)
    assert found["cgs_w"] == pytest.approx((stored["cgso"] - stored["cgs"]) / width, rel=1e-9)
    assert found["cgd_w"] == pytest.approx((stored["cgdo"] - stored["cgd"]) / width, rel=1e-9)
    assert found["cdd_w"] == pytest.approx(drain / width, rel=1e-9)
    assert found["cdb_w"] == pytest.approx(stored["capbd"] / width, rel=1e-9)
    assert found["vth"] == pytest.approx(stored["vth"], abs=1e-9)
    assert found["gm_id"] == pytest.approx(stored["gm"] / stored["id"], rel=1e-9)


def test_fixture_limits(small):
    assert small.lengths.tolist() == [0.5, 1.0]
    with pytest.raises(ValueError, match=r"l = 0\.49 um is below the grid's 0\.5 um"):
        small.query(0.49, 0.2, 0.9, 0.0)
    # 0.75 um is not a length of the fixture, and that is named first
    with pytest.raises(ValueError, match=r"l = 0\.75 um is not a grid length of this table "
                                         r"\(0\.5, 1 um\)"):
        small.query(0.75, 0.2, 1.81, 0.0)
    with pytest.raises(ValueError, match=LENGTH_REFUSED.format(0.75)):
        small.query(0.75, 0.2, 0.9, -0.61)
    with pytest.raises(ValueError, match=LENGTH_REFUSED.format(0.75)):
        small.vstar_range(0.75, 0.95, -0.1)
    # the other limits at each grid length
    for l_um in (0.5, 1.0):
        with pytest.raises(ValueError, match=r"vds = 1\.81 V is above the grid's 1\.8 V"):
            small.query(l_um, 0.2, 1.81, 0.0)
        with pytest.raises(ValueError, match=r"vbs = -0\.61 V is below the grid's -0\.6 V"):
            small.query(l_um, 0.2, 0.9, -0.61)
        least, greatest = small.vstar_range(l_um, 0.95, -0.1)
        with pytest.raises(ValueError, match="below the least V"):
            small.query(l_um, least * (1 - STEP), 0.95, -0.1)
        with pytest.raises(ValueError, match="above the largest V"):
            small.query(l_um, greatest * (1 + STEP), 0.95, -0.1)
        inside = small.query(l_um, [least * (1 + STEP), greatest * (1 - STEP)], 0.95, -0.1)
        assert np.all(inside["id_w"] > 0)


def test_fixture_current_rises_with_vstar_and_falls_with_length(small):
    vstar = np.linspace(0.1, 0.4, 13)
    short = small.query(0.5, vstar, 0.9, 0.0)
    long = small.query(1.0, vstar, 0.9, 0.0)
    assert np.all(np.diff(short["id_w"]) > 0)
    assert np.all(np.diff(short["vgs"]) > 0)
    assert np.all(long["id_w"] < short["id_w"])


# ---------------------------------------------------------------------------
# Second simulation, about ten seconds a flavour when its table is current
# ---------------------------------------------------------------------------
# One bias per flavour at a grid length, off the grid in V*, VDS and VBS,
# and the same on the grid's VBS = 0.  A third bias lies between grid
# lengths, which the lookup refuses.

ON_GRID_LENGTH   = {"l_um": 1.0, "vstar": 0.2, "vds": 0.93, "vbs": -0.15}
ON_GRID_BODY     = {"l_um": 1.0, "vstar": 0.2, "vds": 0.93, "vbs": 0.0}
BETWEEN_LENGTHS  = {"l_um": 0.6, "vstar": 0.2, "vds": 0.93, "vbs": -0.15}
OP_END           = "NAMSA-OP-END"
AC_END           = "NAMSA-AC-END"
AC_FREQUENCY     = 1e5


def tt_table(flavour):
    """The flavour's tt 27 C table, built through the builder when missing."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    try:
        return lookup.table(flavour, "tt", 27.0, folder=TABLES)
    except runner.RunError as error:
        pytest.fail(f"no tt 27 C table of {flavour} in build/tables and the builder "
                    f"could not make one: {error}")


def bench(flavour, l_um, vgs, vds, vbs, gate_ac=""):
    """Source and instance lines of one finger at a bias."""
    model = f"sky130_fd_pr__{flavour}"
    nmos = grid.FLAVOURS[flavour]["polarity"] == "n"

    def source(name, node, value, ac=""):
        plus, minus = (node, "0") if nmos else ("0", node)
        return f"{name} {plus} {minus} dc {value:.9g} {ac}".rstrip()

    return [
        f".lib {runner.kit_library()} tt",
        ".temp 27",
        source("Vg", "g", vgs, gate_ac),
        source("Vd", "d", vds),
        source("Vb", "b", vbs),
        f"X1 d g 0 b {model} W={grid.FINGER_WIDTH_UM:g} L={l_um:g} nf=1",
    ]


def printed(log, name):
    """Value of one printed vector in an ngspice log."""
    match = re.search(rf"^{re.escape(name)}\s+=\s+({runner.NUMBER})\s*$", log,
                      re.MULTILINE | re.IGNORECASE)
    assert match, f"log has no {name}:\n{log}"
    return float(match.group(1))


def direct_op(folder, flavour, l_um, vgs, vds, vbs):
    """Currents, conductances and capacitances of one finger from a plain op."""
    model = f"sky130_fd_pr__{flavour}"
    names = ("id", "gm", "gds", "cgg", "cdd", "cgso", "cgdo", "cgbo", "capbd")
    vectors = [f"@m.x1.m{model}[{name}]" for name in names]
    deck = "\n".join([
        f"* direct op of {model}",
        *bench(flavour, l_um, vgs, vds, vbs),
        ".control",
        "set num_threads=1",
        "save " + " ".join(vectors),
        "op",
        "print " + " ".join(vectors),
        f"echo {OP_END}",
        ".endc",
        ".end",
        "",
    ])
    log = runner.run_deck(folder, "op.sp", deck, end_mark=OP_END)
    values = {name: printed(log, vector) for name, vector in zip(names, vectors)}
    # current and conductances as magnitudes, capacitances as reported
    for name in ("id", "gm", "gds"):
        values[name] = abs(values[name])
    return values


def direct_ac(folder, flavour, l_um, vgs, vds, vbs):
    """Total gate and drain capacitance of one finger from an ac analysis.

    The gate source drives 1 V first, then the drain source through alter,
    and each capacitance is the imaginary part of the driven source's
    current over 2 pi f.
    """
    model = f"sky130_fd_pr__{flavour}"
    omega = 2 * math.pi * AC_FREQUENCY
    deck = "\n".join([
        f"* ac capacitances of {model}",
        *bench(flavour, l_um, vgs, vds, vbs, gate_ac="ac 1"),
        ".control",
        "set num_threads=1",
        "set numdgt=9",
        f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
        f"let gate_c = imag(i(vg)) / {omega:.12g}",
        "print gate_c",
        "alter vg ac = 0",
        "alter vd ac = 1",
        f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
        f"let drain_c = imag(i(vd)) / {omega:.12g}",
        "print drain_c",
        f"echo {AC_END}",
        ".endc",
        ".end",
        "",
    ])
    log = runner.run_deck(folder, "ac.sp", deck, end_mark=AC_END)
    # the source current flows against the driven node, in either polarity
    return {"gate": abs(printed(log, "gate_c")), "drain": abs(printed(log, "drain_c"))}


def compare_with_direct_op(flavour, bias, folder):
    """Percent differences of the lookup from a direct op at one bias."""
    table = tt_table(flavour)
    found = table.query(bias["l_um"], bias["vstar"], bias["vds"], bias["vbs"])
    op = direct_op(folder, flavour, bias["l_um"], found["vgs"], bias["vds"], bias["vbs"])
    width = grid.FINGER_WIDTH_UM
    gate = op["cgg"] + op["cgso"] + op["cgdo"] + op["cgbo"]
    drain = op["cdd"] + op["cgdo"] + op["capbd"]
    pairs = {
        "id_w":    (found["id_w"], op["id"] / width),
        "gm_id":   (found["gm_id"], op["gm"] / op["id"]),
        "gds_id":  (found["gds_id"], op["gds"] / op["id"]),
        "cgg_w":   (found["cgg_w"], gate / width),
        "cdd_w":   (found["cdd_w"], drain / width),
    }
    errors = {name: 100 * (looked / direct - 1) for name, (looked, direct) in pairs.items()}
    line = (f"{flavour} L = {bias['l_um']} um, V* = {bias['vstar']} V, VDS = {bias['vds']} V, "
            f"VBS = {bias['vbs']} V, VGS = {found['vgs']:.4f} V: "
            + ", ".join(f"{name} {error:+.3f} %" for name, error in errors.items()))
    return errors, line


def compare_with_ac(flavour, bias, folder):
    """Percent differences of the lookup's totals from an ac analysis."""
    table = tt_table(flavour)
    found = table.query(bias["l_um"], bias["vstar"], bias["vds"], bias["vbs"])
    ac = direct_ac(folder, flavour, bias["l_um"], found["vgs"], bias["vds"], bias["vbs"])
    width = grid.FINGER_WIDTH_UM
    pairs = {
        "cgg_w":   (found["cgg_w"], ac["gate"] / width),
        "cdd_w":   (found["cdd_w"], ac["drain"] / width),
    }
    errors = {name: 100 * (looked / direct - 1) for name, (looked, direct) in pairs.items()}
    line = (f"{flavour} ac {AC_FREQUENCY:g} Hz, L = {bias['l_um']} um, VDS = {bias['vds']} V, "
            f"VBS = {bias['vbs']} V, VGS = {found['vgs']:.4f} V: "
            + ", ".join(f"{name} {1e15 * looked:.4f} fF/um against {1e15 * direct:.4f} "
                        f"fF/um, {errors[name]:+.3f} %"
                        for name, (looked, direct) in pairs.items()))
    return errors, line


@pytest.mark.ngspice
@pytest.mark.parametrize("bias", [ON_GRID_LENGTH, ON_GRID_BODY], ids=["grid", "grid-vbs0"])
@pytest.mark.parametrize("flavour", list(grid.FLAVOURS))
def test_lookup_matches_direct_op(flavour, bias, tmp_path, capsys):
    errors, line = compare_with_direct_op(flavour, bias, tmp_path)
    with capsys.disabled():
        print("\n" + line)
    for name, error in errors.items():
        assert abs(error) < 2.0, f"{flavour} {name} differs by {error:+.3f} %"


@pytest.mark.ngspice
@pytest.mark.parametrize("bias", [ON_GRID_LENGTH, ON_GRID_BODY], ids=["grid", "grid-vbs0"])
@pytest.mark.parametrize("flavour", list(grid.FLAVOURS))
def test_capacitances_match_ac_analysis(flavour, bias, tmp_path, capsys):
    errors, line = compare_with_ac(flavour, bias, tmp_path)
    with capsys.disabled():
        print("\n" + line)
    for name, error in errors.items():
        assert abs(error) < 2.0, f"{flavour} {name} differs from ac by {error:+.3f} %"


# Lookup between grid lengths, linear in log L, missed a direct op at this
# bias by up to 19.3 % in gds/Id (pfet_01v8), 8.8 % in gds/Id (nfet_01v8)
# and 6.4 % in Id/W (pfet_01v8_lvt), since the kit's models are binned in L.
@pytest.mark.ngspice
@pytest.mark.parametrize("flavour", list(grid.FLAVOURS))
def test_lookup_refuses_length_between_grid_lengths(flavour):
    table = tt_table(flavour)
    bias = BETWEEN_LENGTHS
    with pytest.raises(ValueError, match=LENGTH_REFUSED.format(bias["l_um"])):
        table.query(bias["l_um"], bias["vstar"], bias["vds"], bias["vbs"])
    with pytest.raises(ValueError, match=LENGTH_REFUSED.format(bias["l_um"])):
        table.vstar_range(bias["l_um"], bias["vds"], bias["vbs"])


@pytest.mark.ngspice
@pytest.mark.parametrize("flavour", list(grid.FLAVOURS))
def test_weak_inversion_gm_over_id_below_thermal_limit(flavour, capsys):
    table = tt_table(flavour)
    thermal = BOLTZMANN * (float(table.temp_c) + 273.15) / CHARGE
    raw = table.raw
    vds = np.array(table.header["vds"])[np.argsort(table.header["vds"])]
    vgs = table.vgs_axis
    # deep weak inversion, VGS 100 mV or more below the model's vth, and
    # VDS of 50 mV or more, where the channel carries a current of its own
    weak = ((vgs[None, None, None, :] <= raw["vth"] - 0.1)
            & (vds[None, None, :, None] >= 0.05) & (raw["id"] > 0))
    assert weak.sum() > 1000, f"{flavour}: only {weak.sum()} weak-inversion points"
    ratio = raw["gm"][weak] / raw["id"][weak]
    slope = 1.0 / (thermal * ratio.max())
    with capsys.disabled():
        print(f"\n{flavour} tt {table.temp_c:g} C: {weak.sum()} weak-inversion points, "
              f"gm/Id at most {ratio.max():.3f} /V against 1/Ut = {1 / thermal:.3f} /V, "
              f"n at least {slope:.3f}")
    assert slope >= 1.0
