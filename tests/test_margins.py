# ---------------------------------------------------------------------------
# test_margins.py    saturation margins and amplifier range against ngspice
# ---------------------------------------------------------------------------

import pathlib
import shutil

import pytest

from namsa import margins, netlist

ROOT        = pathlib.Path(__file__).resolve().parents[1]
DESIGN_PATH = "designs/ldo/design.yaml"
DESIGN      = ROOT / DESIGN_PATH
CELL        = ROOT / "cells/ldo.spice"

# Bounds against the ngspice op.  In the run of 2026-12-24 on the design
# of 326 pass fingers the margins agreed within 2.1 mV and the saturation
# voltages within 2.1 %, so a factor of 2 on any saturation voltage or on
# any margin above 6 mV fails.
MARGIN_LIMIT_V  = 0.003
VDSAT_LIMIT     = 0.05
VDS_LIMIT_V     = 0.001
NGSPICE_JOBS    = 2
NAMES           = [condition[0] for condition in margins.CONDITIONS]


@pytest.fixture(scope="module")
def design():
    return netlist.load_design(DESIGN)


@pytest.fixture(scope="module")
def comparisons(design, tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    build = tmp_path_factory.mktemp("margins")
    found = margins.run(design, CELL, build, jobs=NGSPICE_JOBS)
    return {comparison.condition[0]: comparison for comparison in found}


def test_cell_is_the_design_netlist(design):
    margins.check_cell(design, DESIGN_PATH, CELL)


def test_deck_loads_the_passive_corner_of_the_process_corner():
    condition = next(condition for condition in margins.CONDITIONS if condition[1] == "sf")
    deck = margins.deck_text(CELL, condition, [])
    assert "/parameters_res_high.spice" in deck and "/res_high__cap_high.spice" in deck
    assert "res_nom" not in deck and not any(line.startswith(".lib ")
                                             for line in deck.splitlines())


# ---------------------------------------------------------------------------
# Vectors read as meant
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", NAMES)
def test_vds_vector_is_the_node_difference(comparisons, name):
    # [vds] of the inner model is a magnitude for either polarity
    for margin in comparisons[name].margins:
        assert abs(margin.vds_spice - margin.vds_nodes) <= VDS_LIMIT_V, \
            f"{name} {margin.name}: [vds] {margin.vds_spice:.4f} V, nodes {margin.vds_nodes:.4f} V"


# ---------------------------------------------------------------------------
# Margins and saturation voltages
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", NAMES)
def test_margins_match_ngspice(comparisons, name):
    for margin in comparisons[name].margins:
        assert abs(margin.margin_dcop - margin.margin_spice) <= MARGIN_LIMIT_V, \
            f"{name} {margin.name}: margin dcop {margin.margin_dcop * 1e3:.1f} mV, " \
            f"ngspice {margin.margin_spice * 1e3:.1f} mV"


@pytest.mark.parametrize("name", NAMES)
def test_saturation_voltages_match_ngspice(comparisons, name):
    for margin in comparisons[name].margins:
        for label, value in (("dcop", margin.vdsat_dcop), ("table", margin.vdsat_table)):
            assert abs(value / margin.vdsat_spice - 1) <= VDSAT_LIMIT, \
                f"{name} {margin.name}: vdsat {label} {value * 1e3:.1f} mV, " \
                f"ngspice {margin.vdsat_spice * 1e3:.1f} mV"


# ---------------------------------------------------------------------------
# Amplifier range and the pass beside it
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", NAMES)
def test_range_ends_match_ngspice(comparisons, name):
    comparison = comparisons[name]
    for end in ("gate", "lowest", "highest"):
        dcop_value = getattr(comparison, f"{end}_dcop")
        spice_value = getattr(comparison, f"{end}_spice")
        assert abs(dcop_value - spice_value) <= MARGIN_LIMIT_V, \
            f"{name} {end}: dcop {dcop_value:.4f} V, ngspice {spice_value:.4f} V"


@pytest.mark.parametrize("name", NAMES)
def test_gate_nearer_the_same_end(comparisons, name):
    # a swap of the two ends would put the gate nearer the other one
    comparison = comparisons[name]
    nearer = {}
    for source in ("dcop", "spice"):
        gate = getattr(comparison, f"gate_{source}")
        above = gate - getattr(comparison, f"lowest_{source}")
        below = getattr(comparison, f"highest_{source}") - gate
        nearer[source] = "lowest" if above < below else "highest"
    assert nearer["dcop"] == nearer["spice"], \
        f"{name}: gate nearer the {nearer['dcop']} end in dcop, the {nearer['spice']} in ngspice"


@pytest.mark.parametrize("name", NAMES)
def test_pass_margin_same_sign(comparisons, name):
    ser = next(margin for margin in comparisons[name].margins if margin.name == "XMser")
    # a pass on its edge has a sign below the bound, so both must then lie
    # within the bound of each other instead
    if abs(ser.margin_spice) <= MARGIN_LIMIT_V:
        assert abs(ser.margin_dcop - ser.margin_spice) <= MARGIN_LIMIT_V, \
            f"{name}: pass margin dcop {ser.margin_dcop * 1e3:.1f} mV, " \
            f"ngspice {ser.margin_spice * 1e3:.1f} mV"
        return
    assert (ser.margin_dcop > 0) == (ser.margin_spice > 0), \
        f"{name}: pass margin dcop {ser.margin_dcop * 1e3:.1f} mV, " \
        f"ngspice {ser.margin_spice * 1e3:.1f} mV"
