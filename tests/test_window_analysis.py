# ---------------------------------------------------------------------------
# test_window_analysis.py    checks of the hot window's numbers
# ---------------------------------------------------------------------------

import copy
import math
import pathlib
import shutil

import pytest

from namsa import dcop, netlist, window_analysis
from namsa import spec as specs
from namsa.char import lookup

ROOT   = pathlib.Path(__file__).resolve().parents[1]
# the loop-closure step's design, on which the window's analysis was made
DESIGN = ROOT / "tests/cases/window/base.yaml"
SPEC   = ROOT / "specs/ldo.yaml"
CELL   = ROOT / "tests/cases/window/base.spice"

# a step just past a limit
PAST   = 1e-9


@pytest.fixture(scope="module")
def spec():
    return specs.load(SPEC)


@pytest.fixture(scope="module")
def design():
    return netlist.load_design(DESIGN)


@pytest.fixture(scope="module")
def analysed(spec, design):
    return window_analysis.analyse(spec, design)


@pytest.fixture(scope="module")
def base(analysed):
    return analysed[0]


# ---------------------------------------------------------------------------
# Physics
# ---------------------------------------------------------------------------

def test_thermal_voltage():
    assert window_analysis.thermal_voltage(125.0) == pytest.approx(0.034310, abs=1e-6)
    assert window_analysis.thermal_voltage(27.0) == pytest.approx(0.025865, abs=1e-6)


@pytest.mark.parametrize("temp_c", [-273.15, -273.15 - PAST, math.nan, True, "125"])
def test_thermal_voltage_refuses(temp_c):
    with pytest.raises(ValueError):
        window_analysis.thermal_voltage(temp_c)


def test_thermal_voltage_just_above_absolute_zero():
    assert window_analysis.thermal_voltage(-273.15 + 1e-6) > 0


def test_ideal_factor():
    ut = 0.0343
    assert window_analysis.ideal_factor(0.0, ut) == 0.0
    assert window_analysis.ideal_factor(2 * ut, ut) == pytest.approx(1 - math.exp(-2))


@pytest.mark.parametrize("vsd, ut", [(-PAST, 0.0343), (0.05, 0.0), (0.05, -0.0343),
                                     (math.nan, 0.0343), (0.05, math.inf)])
def test_ideal_factor_refuses(vsd, ut):
    with pytest.raises(ValueError):
        window_analysis.ideal_factor(vsd, ut)


def test_offset_sign_and_first_order():
    # a ratio below one leaves vout above vref, one above below it
    assert window_analysis.offset(0.9, 16.0) > 0
    assert window_analysis.offset(1.1, 16.0) < 0
    assert window_analysis.offset(1.0, 16.0) == 0.0
    assert window_analysis.offset(0.99, 20.0) == pytest.approx(0.01 / 20.0, rel=0.01)


@pytest.mark.parametrize("ratio, gm_id", [(0.0, 16.0), (-0.5, 16.0), (0.9, 0.0),
                                          (0.9, -16.0), (math.nan, 16.0), (0.9, math.nan)])
def test_offset_refuses(ratio, gm_id):
    with pytest.raises(ValueError):
        window_analysis.offset(ratio, gm_id)


def test_bisect_rising_finds_and_bounds():
    def line(x):
        return 2.0 * x + 1.0
    assert window_analysis.bisect_rising(line, 2.0, 0.0, 1.0) == pytest.approx(0.5, abs=1e-6)
    assert window_analysis.bisect_rising(line, 1.0, 0.0, 1.0) == pytest.approx(0.0, abs=1e-6)
    assert window_analysis.bisect_rising(line, 3.0, 0.0, 1.0) == pytest.approx(1.0, abs=1e-6)
    # just past either end
    assert window_analysis.bisect_rising(line, 3.0 + PAST, 0.0, 1.0) is None
    assert window_analysis.bisect_rising(line, 1.0 - PAST, 0.0, 1.0) is None


def test_bisect_rising_refuses():
    with pytest.raises(ValueError, match="falls"):
        window_analysis.bisect_rising(lambda x: -x, -0.5, 0.0, 1.0)
    with pytest.raises(ValueError, match="empty"):
        window_analysis.bisect_rising(lambda x: x, 0.5, 1.0, 1.0)
    with pytest.raises(ValueError, match="finite"):
        window_analysis.bisect_rising(lambda x: math.nan, 0.5, 0.0, 1.0)


# ---------------------------------------------------------------------------
# Lengths and tables
# ---------------------------------------------------------------------------

def test_pass_lengths():
    assert window_analysis.pass_lengths([0.35, 1.0, 1.5, 2.0, 4.0]) == [1.0, 1.5, 2.0]
    assert window_analysis.pass_lengths([1.5, 1.0]) == [1.0, 1.5]
    assert window_analysis.pass_lengths([1.0 + 0.5e-6, 1.5, 2.0]) == [1.0, 1.5, 2.0]


@pytest.mark.parametrize("lengths, missing", [([1.0, 4.0], "1.5"), ([1.5, 2.0], "1 "),
                                              ([1.0 + 2e-6, 1.5], "1 ")])
def test_pass_lengths_refuses(lengths, missing):
    with pytest.raises(ValueError, match=f"pass length {missing}"):
        window_analysis.pass_lengths(lengths)


def test_missing_tables_are_refused(spec, design, tmp_path):
    with pytest.raises(ValueError, match="is missing from .*namsa tables"):
        window_analysis.check_tables(spec, design, tmp_path)


def test_one_missing_table_is_named(spec, design, tmp_path):
    for path in lookup.TABLES.glob("*.npz"):
        if path.name != "pfet_01v8_lvt_fs_125_w8.npz":
            (tmp_path / path.name).symlink_to(path)
    with pytest.raises(ValueError, match="pfet_01v8_lvt_fs_125_w8.npz is missing.*"
                                         "--widths 8"):
        window_analysis.check_tables(spec, design, tmp_path)
    (tmp_path / "pfet_01v8_lvt_fs_125_w8.npz").symlink_to(
        lookup.TABLES / "pfet_01v8_lvt_fs_125_w8.npz")
    window_analysis.check_tables(spec, design, tmp_path)


def test_length_off_the_table_is_refused(spec, base):
    with pytest.raises(ValueError, match="not a grid length"):
        window_analysis.drive_row(spec, base, 3.0)
    with pytest.raises(ValueError, match="not a grid length"):
        window_analysis.drain_factor(base.load_table, 3.0, 0.07, 0.05, base.ut)
    with pytest.raises(ValueError, match="not a grid length"):
        window_analysis.floor_rows(spec, base, [1.0, 3.0], shifts=(0.0,))


def test_pass_of_another_flavour_is_refused(spec, design):
    other = copy.deepcopy(spec)
    other["th_dict"]["ser"] = "standard"
    with pytest.raises(ValueError, match="the design's pass is pfet_01v8_lvt"):
        window_analysis.analyse(other, design)


def test_hot_corners(spec):
    assert window_analysis.hot_corners(spec, 1.0) == [("ff", 125.0), ("fs", 125.0)]


# ---------------------------------------------------------------------------
# The design's numbers
# ---------------------------------------------------------------------------

def test_basis_reads_dcop(spec, design, base):
    op = dcop.solve(design, "sf", -40.0, 1.2, 1.0e-3, spec["vout"], spec["iref"])
    assert base.drive == ("sf", -40.0) and base.leak == ("ff", 125.0)
    assert base.floor == op.amp_range[0]
    assert base.floor == pytest.approx(base.floor_tail + base.floor_vdsat, abs=1e-12)
    assert base.budget == pytest.approx(20.0e-6 - 3.8e-6, rel=1e-9)


def test_mirror_split_reproduces_dcop(spec, design, base):
    op = dcop.solve(design, "ff", 125.0, 1.5, 10.0e-6, spec["vout"], spec["iref"])
    diode, output = op.devices["XMld_d"], op.devices["XMld_o"]
    vsg, ratio = window_analysis.mirror_split(base.load_table, base.load_l, diode.w_um,
                                              op.devices["XMtail"].id, abs(output.vds))
    assert vsg == pytest.approx(abs(diode.vgs), abs=0.5e-3)
    assert ratio == pytest.approx(output.id / diode.id, rel=2e-3)


@pytest.mark.parametrize("tail, vsd", [(0.0, 0.05), (-1e-6, 0.05), (3.8e-6, -PAST),
                                       (math.nan, 0.05), (1.0, 0.05)])
def test_mirror_split_refuses(base, tail, vsd):
    with pytest.raises(ValueError):
        window_analysis.mirror_split(base.load_table, base.load_l, base.load_width, tail, vsd)


def test_factor_rows(base):
    rows = window_analysis.factor_rows(base)
    for multiple, row in zip(window_analysis.UT_MULTIPLES, rows):
        assert row["ideal"] == pytest.approx(1 - math.exp(-multiple))
        assert 0 < row["factor"] < 1
    light, heavy = rows[-2], rows[-1]
    # below saturation at the least load, saturated at the heavy one
    assert light["factor"] < 0.9 < 0.99 < heavy["factor"]
    assert light["ratio"] < 1 < heavy["ratio"]
    assert light["offset"] > 0 > heavy["offset"]


def test_leak_rows_rise_with_the_gate(spec, base):
    rows = window_analysis.leak_rows(spec, base, 1.0, 2560.0)
    assert [row["corner"] for row in rows] == ["ff"] * 3 + ["fs"] * 3
    for first, second in zip(rows[:2], rows[1:3]):
        assert second["leakage"] > first["leakage"]
    for row in rows:
        assert row["bleed"] == pytest.approx(row["leakage"] - base.light)


def test_floor_rows_narrow_the_pass(spec, base):
    rows = window_analysis.floor_rows(spec, base, [1.0])
    widths = [row["width_um"] for row in rows]
    gates = [row["vsd"] for row in rows]
    assert widths == sorted(widths, reverse=True)
    assert gates == sorted(gates)
    assert all(row["regulation"] > 0 for row in rows)


def test_gate_at_leak_below_the_least_leakage(spec, base):
    assert window_analysis.gate_at_leak(spec, base, 1.0, 2560.0, 1e-15) is None


# ---------------------------------------------------------------------------
# Comparison arithmetic
# ---------------------------------------------------------------------------

def point(vout, vgs, vsd_out, vsd_diode, id_out, id_diode, vds_in_o, vds_in_d,
          vdsat_out=0.055):
    """A parsed ngspice point with the figures the comparison reads."""
    def device(id_, vgs_, vds, vdsat, gm, gds):
        return {"id": id_, "gm": gm, "gds": gds, "vds": vds, "vgs": vgs_, "vdsat": vdsat}
    return {"nodes": {"vout": vout, "gp": 1.5 - vsd_out, "x": 1.5 - vgs, "tail": 0.41},
            "devices": {
                "xmld_o": device(id_out, vgs, vsd_out, vdsat_out, 3e-5, 1e-5),
                "xmld_d": device(id_diode, vgs, vsd_diode, 0.055, 3e-5, 1e-5),
                "xmin_o": device(id_out, 0.58, vds_in_o, 0.09, 16.8 * id_out, 1e-7),
                "xmin_d": device(id_diode, 0.58, vds_in_d, 0.09, 16.8 * id_diode, 1e-7)}}


# figures of the order of ngspice's at ff 125 C, 1.5 V, 10 uA and 1 mA
LIGHT = dict(vout=1.004766, vgs=0.069303, vsd_out=0.055609, vsd_diode=0.069303,
             id_out=1.81402e-06, id_diode=1.962528e-06, vds_in_o=1.026968, vds_in_d=1.013272)
HEAVY = dict(vout=0.9863275, vgs=0.062553, vsd_out=0.322245, vsd_diode=0.062553,
             id_out=2.078185e-06, id_diode=1.696012e-06, vds_in_o=0.768409, vds_in_d=1.028108)


def test_compare_holds_on_consistent_points(base):
    checked, found = window_analysis.compare(base, point(**LIGHT), point(**HEAVY))
    assert [row["holds"] for row in checked] == [True] * 4
    assert found["light"]["pair"] > 0 > found["heavy"]["pair"]


def test_compare_catches_a_factor_of_two_in_the_ratio(base):
    # ngspice's 1 - r doubled and halved at the least load
    for scale in (2.0, 0.5):
        light = dict(LIGHT)
        ratio = LIGHT["id_out"] / LIGHT["id_diode"]
        light["id_out"] = (1 - scale * (1 - ratio)) * LIGHT["id_diode"]
        checked, _ = window_analysis.compare(base, point(**light), point(**HEAVY))
        assert not checked[0]["holds"]


def test_compare_catches_a_wrong_sign_of_the_error(base):
    light = dict(LIGHT, vout=2.0 - LIGHT["vout"])
    checked, _ = window_analysis.compare(base, point(**light), point(**HEAVY))
    assert not checked[2]["holds"] and not checked[3]["holds"]


def test_compare_needs_a_saturated_load_at_the_heavy_end(base):
    heavy = dict(HEAVY)
    with pytest.raises(ValueError, match="not saturated"):
        window_analysis.compare(base, point(**LIGHT),
                                point(**heavy, vdsat_out=HEAVY["vsd_out"] + PAST))
    window_analysis.compare(base, point(**LIGHT),
                            point(**heavy, vdsat_out=HEAVY["vsd_out"] - 1e-6))


def test_pair_drain_part_sign():
    light = point(**LIGHT)
    assert window_analysis.pair_drain_part(light) == pytest.approx(
        (1e-7 / (16.8 * LIGHT["id_out"]) + 1e-7 / (16.8 * LIGHT["id_diode"])) / 2
        * (LIGHT["vds_in_o"] - LIGHT["vds_in_d"]))
    broken = copy.deepcopy(light)
    broken["devices"]["xmin_o"]["gm"] = 0.0
    with pytest.raises(ValueError, match="gm"):
        window_analysis.pair_drain_part(broken)


def test_spice_ratio_refuses_no_diode_current():
    broken = point(**LIGHT)
    broken["devices"]["xmld_d"]["id"] = 0.0
    with pytest.raises(ValueError, match="XMld_d"):
        window_analysis.spice_ratio(broken)


@pytest.mark.parametrize("estimate, holds", [(1.25, True), (1.25 + PAST, False),
                                             (0.75, True), (0.75 - PAST, False),
                                             (2.0, False), (0.5, False), (-1.0, False)])
def test_holds_at_its_limits(estimate, holds):
    assert window_analysis.holds(estimate, 1.0, 0.25) is holds
    assert window_analysis.holds(-estimate, -1.0, 0.25) is holds


@pytest.mark.parametrize("estimate, reference", [(1.0, 0.0), (math.nan, 1.0), (1.0, math.inf)])
def test_holds_refuses(estimate, reference):
    with pytest.raises(ValueError):
        window_analysis.holds(estimate, reference)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def test_rst_table():
    text = window_analysis.rst_table(("a", "bb"), [("ccc", "d"), ("e", "")])
    assert text.splitlines() == ["===  ==", "a    bb", "===  ==", "ccc  d", "e", "===  =="]


@pytest.mark.parametrize("header, rows", [(("a", "b"), []), (("a", "b"), [("c",)]),
                                          (("a", "b"), [("", "d")])])
def test_rst_table_refuses(header, rows):
    with pytest.raises(ValueError):
        window_analysis.rst_table(header, rows)


def test_main_without_ngspice(capsys):
    assert window_analysis.main(["--no-ngspice", "--design", str(DESIGN)]) == 0
    out = capsys.readouterr().out
    # three rules a table, four tables
    assert sum(line.startswith("====") for line in out.splitlines()) == 12
    assert "floor there is" in out


@pytest.mark.parametrize("name, text", [("garbled.yaml", "l_dict: [unclosed\n"),
                                        ("empty.yaml", "")])
def test_main_refuses_a_garbled_design(tmp_path, capsys, name, text):
    path = tmp_path / name
    path.write_text(text)
    assert window_analysis.main(["--no-ngspice", "--design", str(path)]) == 1
    assert "window_analysis:" in capsys.readouterr().err


def test_main_refuses_a_missing_spec(tmp_path, capsys):
    assert window_analysis.main(["--no-ngspice", "--spec", str(tmp_path / "none.yaml")]) == 1
    assert "window_analysis:" in capsys.readouterr().err


def test_main_refuses_a_cell_of_another_design(tmp_path, capsys):
    cell = tmp_path / "ldo.spice"
    cell.write_text(CELL.read_text().replace("mult=320 m=320", "mult=322 m=322"))
    assert window_analysis.main(["--design", str(DESIGN), "--cell", str(cell),
                                 "--build", str(tmp_path / "b")]) == 1
    assert "is not the netlist" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Against ngspice
# ---------------------------------------------------------------------------

@pytest.mark.ngspice
def test_offset_estimate_matches_ngspice(spec, base, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    checked, found = window_analysis.run_comparison(base, spec, CELL, tmp_path)
    for row in checked:
        print(f"{row['figure']}: tables {row['tables']:.4f}, ngspice {row['ngspice']:.4f}")
    # vout above vref at the least load, below it at the heavy load
    assert found["light"]["error"] > 0 > found["heavy"]["error"]
    assert [row["figure"] for row in checked if not row["holds"]] == []


@pytest.mark.ngspice
def test_main_with_ngspice(tmp_path, capsys):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert window_analysis.main(["--design", str(DESIGN), "--cell", str(CELL),
                                 "--build", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert sum(line.startswith("====") for line in out.splitlines()) == 15


# ---------------------------------------------------------------------------
# Output leg
# ---------------------------------------------------------------------------

KEPT_DESIGN = ROOT / "designs/ldo/design.yaml"
KEPT_CELL   = ROOT / "cells/ldo.spice"


def test_mirror_ratio_scales_with_the_leg(base):
    vsg, vsd = base.vsg_light, base.vsd_light
    equal = window_analysis.mirror_ratio(base.load_table, base.load_l, vsg, vsd)
    for leg in (0.9, 1.1):
        ratio = window_analysis.mirror_ratio(base.load_table, base.load_l, vsg, vsd, leg=leg)
        assert ratio == pytest.approx(leg * equal, rel=1e-12)


@pytest.mark.parametrize("leg", [0.0, -0.5, math.nan])
def test_mirror_ratio_refuses_a_bad_leg(base, leg):
    with pytest.raises(ValueError):
        window_analysis.mirror_ratio(base.load_table, base.load_l, base.vsg_light,
                                     base.vsd_light, leg=leg)


@pytest.mark.parametrize("narrow, wide", [(0.9, 1.1), (1.1, 0.9)])
def test_mirror_split_with_unequal_legs_in_either_order(base, narrow, wide):
    width = base.load_width
    first = window_analysis.mirror_split(base.load_table, base.load_l, width, base.tail_light,
                                         base.vsd_light, narrow * width)
    second = window_analysis.mirror_split(base.load_table, base.load_l, width,
                                          base.tail_light, base.vsd_light, wide * width)
    # the wider output side takes the larger share at any Vsg, and the pair
    # shares the same tail, so its ratio is the larger of the two
    assert (first[1] < second[1]) == (narrow < wide)


@pytest.mark.ngspice
def test_offset_estimate_holds_on_the_kept_design_with_its_leg(spec, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    design = netlist.load_design(KEPT_DESIGN)
    assert design["output_leg"]["amp_load"] != design["nf_dict"]["amp_load"]
    kept = window_analysis.analyse(spec, design)[0]
    assert kept.load_width_out != kept.load_width
    checked, _ = window_analysis.run_comparison(kept, spec, KEPT_CELL, tmp_path)
    assert [row["figure"] for row in checked if not row["holds"]] == []
