# ---------------------------------------------------------------------------
# test_char_bias.py    table values at a terminal bias
# ---------------------------------------------------------------------------
import re

import numpy as np
import pytest

from namsa import runner
from namsa.char import grid, lookup

ROOT_TABLES = lookup.TABLES


def tt_table(flavour):
    try:
        return lookup.table(flavour, "tt", 27.0, folder=ROOT_TABLES)
    except runner.RunError as error:
        pytest.fail(f"no tt 27 C table of {flavour}: {error}")


def test_grid_point_is_the_stored_value():
    table = tt_table("nfet_01v8")
    length = list(table.lengths).index(1.0)
    body = list(table.vbs_axis).index(-0.3)
    vds = np.sort(np.array(table.header["vds"]))
    drain = int(np.argmin(np.abs(vds - 0.9)))
    gate = int(np.argmin(np.abs(table.vgs_axis - 0.7)))
    found = table.at_bias(1.0, table.vgs_axis[gate], vds[drain], -0.3)
    for name in ("id", "gm", "gds", "gmbs"):
        stored = table.raw[name][length, body, drain, gate] / table.width_um
        assert found[f"{name}_w"] == pytest.approx(stored, rel=1e-12), name
    assert found["vth"] == pytest.approx(table.raw["vth"][length, body, drain, gate])


def test_weak_inversion_current_between_points_is_geometric():
    table = tt_table("nfet_01v8")
    low = table.at_bias(1.0, 0.40, 0.9, 0.0)["id_w"]
    high = table.at_bias(1.0, 0.42, 0.9, 0.0)["id_w"]
    middle = table.at_bias(1.0, 0.41, 0.9, 0.0)["id_w"]
    assert middle == pytest.approx(np.sqrt(low * high), rel=1e-9)


@pytest.mark.parametrize("args, message", [
    ((1.0, 1.8001, 0.9, 0.0), "vgs = 1.8001 V is above the grid's 1.8 V"),
    ((1.0, -0.0001, 0.9, 0.0), "vgs = -0.0001 V is below the grid's 0 V"),
    ((1.0, 0.7, 1.8001, 0.0), "vds = 1.8001 V is above the grid's 1.8 V"),
    ((1.0, 0.7, 0.9, 0.0001), "vbs = 0.0001 V is above the grid's 0 V"),
    ((1.0, 0.7, 0.9, -0.6001), "vbs = -0.6001 V is below the grid's -0.6 V"),
    ((0.6, 0.7, 0.9, 0.0), "not a grid length"),
])
def test_just_outside_refused(args, message):
    with pytest.raises(ValueError, match=message):
        tt_table("nfet_01v8").at_bias(*args)


@pytest.mark.parametrize("args", [(1.0, 1.8, 0.9, 0.0), (1.0, 0.0, 0.9, 0.0),
                                  (1.0, 0.7, 1.8, 0.0), (1.0, 0.7, 0.0, -0.6)])
def test_just_inside_accepted(args):
    found = tt_table("nfet_01v8").at_bias(*args)
    assert np.isfinite(found["id_w"])


def test_array_equals_scalars():
    table = tt_table("pfet_01v8_lvt")
    vgs = np.array([0.2, 0.55, 1.1])
    found = table.at_bias(1.0, vgs, 0.4, -0.2)
    for index, value in enumerate(vgs):
        one = table.at_bias(1.0, float(value), 0.4, -0.2)
        assert found["id_w"][index] == pytest.approx(one["id_w"], rel=1e-12)


# ---------------------------------------------------------------------------
# Second simulation: one bias per flavour off the grid in every bias
# ---------------------------------------------------------------------------
END = "NAMSA-BIAS-END"


def direct_op(folder, flavour, l_um, vgs, vds, vbs, width_um=grid.FINGER_WIDTH_UM):
    model = f"sky130_fd_pr__{flavour}"
    nmos = grid.FLAVOURS[flavour]["polarity"] == "n"
    sign = 1 if nmos else -1
    vectors = [f"@m.x1.m{model}[{name}]" for name in ("id", "gm", "gds")]
    deck = "\n".join([
        f"* bias check of {model}",
        f".lib {runner.kit_library()} tt",
        ".temp 27",
        f"Vg g 0 {sign * vgs:.9g}",
        f"Vd d 0 {sign * vds:.9g}",
        f"Vb b 0 {sign * vbs:.9g}",
        f"X1 d g 0 b {model} W={width_um:g} L={l_um:g} nf=1",
        ".control",
        "op",
        "print " + " ".join(vectors),
        f"echo {END}",
        ".endc",
        ".end",
        "",
    ])
    log = runner.run_deck(folder, "op.sp", deck, end_mark=END)
    values = []
    for vector in vectors:
        match = re.search(rf"^{re.escape(vector)}\s+=\s+({runner.NUMBER})\s*$", log,
                          re.MULTILINE | re.IGNORECASE)
        assert match, f"no {vector} in the op log"
        values.append(abs(float(match.group(1))))
    return dict(zip(("id", "gm", "gds"), values))


@pytest.mark.ngspice
@pytest.mark.parametrize("flavour", list(grid.FLAVOURS))
def test_bias_matches_direct_op(flavour, tmp_path, capsys):
    table = tt_table(flavour)
    bias = (1.0, 0.61, 0.47, -0.07)
    found = table.at_bias(*bias)
    op = direct_op(tmp_path, flavour, *bias)
    errors = {name: 100 * (found[f"{name}_w"] * grid.FINGER_WIDTH_UM / op[name] - 1)
              for name in ("id", "gm", "gds")}
    with capsys.disabled():
        print(f"\n{flavour} at L, VGS, VDS, VBS = {bias}: "
              + ", ".join(f"{name} {error:+.2f} %" for name, error in errors.items()))
    for name, error in errors.items():
        assert abs(error) < 3.0, f"{flavour} {name} differs by {error:+.2f} %"


# ---------------------------------------------------------------------------
# Finger width: a table of its own, held to a direct op
# ---------------------------------------------------------------------------
# The LDO's pass and load fingers are 8 um wide, and per-width current of
# pfet_01v8_lvt at 8 um is about half of that at the grid's 1 um

WIDE_BIAS = (1.5, 0.57, 0.35, 0.0)


@pytest.mark.ngspice
def test_wide_finger_table_matches_direct_op(tmp_path, capsys):
    table = lookup.table("pfet_01v8_lvt", "tt", 27.0, folder=ROOT_TABLES, width_um=8.0)
    assert table.width_um == 8.0
    found = table.at_bias(*WIDE_BIAS)
    op = direct_op(tmp_path, "pfet_01v8_lvt", *WIDE_BIAS, width_um=8.0)
    errors = {name: 100 * (found[f"{name}_w"] * 8.0 / op[name] - 1)
              for name in ("id", "gm", "gds")}
    with capsys.disabled():
        print(f"\npfet_01v8_lvt W = 8 um at L, VGS, VDS, VBS = {WIDE_BIAS}: "
              + ", ".join(f"{name} {error:+.2f} %" for name, error in errors.items()))
    for name, error in errors.items():
        assert abs(error) < 2.0, f"{name} differs by {error:+.2f} %"


@pytest.mark.parametrize("vgs", [WIDE_BIAS[1], 0.07])
def test_wide_finger_current_differs_from_the_grid_width(vgs, capsys):
    bias = (WIDE_BIAS[0], vgs, *WIDE_BIAS[2:])
    narrow = tt_table("pfet_01v8_lvt").at_bias(*bias)["id_w"]
    wide = lookup.table("pfet_01v8_lvt", "tt", 27.0, folder=ROOT_TABLES,
                        width_um=8.0).at_bias(*bias)["id_w"]
    with capsys.disabled():
        print(f"\npfet_01v8_lvt tt 27 C at L, VGS, VDS, VBS = {bias}: "
              f"{narrow:.4g} A/um in 1 um fingers, {wide:.4g} A/um in 8 um fingers")
    assert narrow / wide > 1.5, f"{narrow:.4g} against {wide:.4g} A/um"


def test_width_below_the_least_refused():
    with pytest.raises(ValueError, match="below pfet_01v8_lvt's minimum"):
        lookup.table("pfet_01v8_lvt", "tt", 27.0, folder=ROOT_TABLES, width_um=0.41)


# ---------------------------------------------------------------------------
# Thick-oxide input pair: its 6 um table held to a direct op
# ---------------------------------------------------------------------------
# 6 um fingers at L 2 um as in tests/cases/window/g5_input.spice, VGS and VDS
# off the grid, VBS on it

THICK      = "nfet_g5v0d10v5"
THICK_BIAS = (2.0, 0.81, 0.5, -0.3)


@pytest.mark.ngspice
def test_thick_oxide_finger_table_matches_direct_op(tmp_path, capsys):
    table = lookup.table(THICK, "tt", 27.0, folder=ROOT_TABLES, width_um=6.0)
    assert table.width_um == 6.0
    assert {2.0, 4.0} <= set(table.lengths)
    found = table.at_bias(*THICK_BIAS)
    op = direct_op(tmp_path, THICK, *THICK_BIAS, width_um=6.0)
    errors = {name: 100 * (found[f"{name}_w"] * 6.0 / op[name] - 1)
              for name in ("id", "gm", "gds")}
    with capsys.disabled():
        print(f"\n{THICK} W = 6 um at L, VGS, VDS, VBS = {THICK_BIAS}: "
              + ", ".join(f"{name} {error:+.2f} %" for name, error in errors.items()))
    for name, error in errors.items():
        assert abs(error) < 2.0, f"{name} differs by {error:+.2f} %"


@pytest.mark.parametrize("width, accepted", [(0.42, True), (0.41, False)])
def test_thick_oxide_least_width(width, accepted):
    if accepted:
        assert grid.check_width(THICK, width) == 0.42
    else:
        with pytest.raises(ValueError, match="below nfet_g5v0d10v5's minimum"):
            lookup.table(THICK, "tt", 27.0, folder=ROOT_TABLES, width_um=width)
