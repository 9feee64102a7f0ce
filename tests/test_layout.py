# ---------------------------------------------------------------------------
# test_layout.py    layout primitive and assembly generator tests
# ---------------------------------------------------------------------------
import klayout.db as kdb
import pytest

from namsa.layout import primitives as prim
from namsa.layout import tech
from namsa.layout.assemble import split_fingers
from namsa.layout.testcells import MOS_CELLS, build


def new_layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout


def shapes(cell, name):
    """Merged region of one layer in a cell, hierarchy flattened."""
    layout = cell.layout()
    return kdb.Region(cell.begin_shapes_rec(prim.layer(layout, name)))


def gate_widths(cell):
    """Widths (nm) of the channels where poly crosses diffusion."""
    gates = (shapes(cell, "poly") & shapes(cell, "diff")).merged()
    return sorted(poly.bbox().height() for poly in gates.each())


# ---------------------------------------------------------------------------
# MOS
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("flavour", sorted(tech.FLAVOURS))
@pytest.mark.parametrize("nf", [1, 2, 5])
def test_mos_fingers_and_width(flavour, nf):
    layout = new_layout()
    lmin = tech.FLAVOURS[flavour]["lmin"] / 1000
    part = prim.mos(layout, flavour, 1.5, lmin, nf)
    widths = gate_widths(part.cell)
    assert len(widths) == nf
    assert widths == [1500] * nf
    gates = (shapes(part.cell, "poly") & shapes(part.cell, "diff")).merged()
    assert all(g.bbox().width() == round(lmin * 1000) for g in gates.each())
    assert part.info["gates"] == nf
    assert part.info["drain_columns"] == (nf + 1) // 2
    assert set(part.terminals) == {"s", "d", "g"}


@pytest.mark.parametrize("flavour", sorted(tech.FLAVOURS))
def test_mos_implants_and_well(flavour):
    layout = new_layout()
    part = prim.mos(layout, flavour, 1.0, 0.5, 2)
    p = flavour.startswith("p")
    assert not shapes(part.cell, "psdm" if p else "nsdm").is_empty()
    assert shapes(part.cell, "nsdm" if p else "psdm").is_empty()
    assert shapes(part.cell, "nwell").is_empty() != p
    assert shapes(part.cell, "lvtn").is_empty() != flavour.endswith("_lvt")


@pytest.mark.parametrize("flavour", sorted(tech.FLAVOURS))
def test_length_just_below_minimum_refused(flavour):
    lmin = tech.FLAVOURS[flavour]["lmin"]
    layout = new_layout()
    prim.mos(layout, flavour, 1.0, lmin / 1000, 2)
    with pytest.raises(ValueError, match="below"):
        prim.mos(layout, flavour, 1.0, (lmin - tech.GRID) / 1000, 2)


def test_unknown_kit_refused():
    with pytest.raises(ValueError, match="unknown kit 'nokit'") as info:
        prim.mos(new_layout(), "nfet_01v8", 1.0, 0.15, 2, kit="nokit")
    assert len(str(info.value).splitlines()) == 1
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        prim.tap(new_layout(), "p", 2.0, kit="nokit")
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        prim.mim(new_layout(), 10.0, 10.0, kit="nokit")


def test_unknown_flavour_refused():
    with pytest.raises(ValueError, match="unknown MOS flavour 'nfet_05v0'") as info:
        prim.mos(new_layout(), "nfet_05v0", 1.0, 0.5, 2)
    assert len(str(info.value).splitlines()) == 1


@pytest.mark.parametrize("args, words", [
    ((1.0, 0.15, 0), "finger count"),
    ((1.0, 0.15, 2.0), "finger count"),
    ((0.415, 0.15, 2), "below the least drawn width"),
    ((-1.0, 0.15, 2), "positive"),
    ((1.0, 0.1501, 2), "grid"),
])
def test_bad_mos_sizes_refused(args, words):
    with pytest.raises(ValueError, match=words):
        prim.mos(new_layout(), "nfet_01v8", *args)


# ---------------------------------------------------------------------------
# Taps, MIM, via stacks, pins
# ---------------------------------------------------------------------------


def test_taps():
    layout = new_layout()
    ptap = prim.tap(layout, "p", 3.0)
    ntap = prim.tap(layout, "n", 3.0)
    assert not shapes(ptap.cell, "psdm").is_empty() and shapes(ptap.cell, "nwell").is_empty()
    assert not shapes(ntap.cell, "nsdm").is_empty() and not shapes(ntap.cell, "nwell").is_empty()
    assert ptap.info["licons"] == shapes(ptap.cell, "licon").count()
    with pytest.raises(ValueError, match="tap kind"):
        prim.tap(layout, "x", 3.0)


def test_mim_unit():
    layout = new_layout()
    part = prim.mim(layout, 25.0, 20.0)
    capm = shapes(part.cell, "capm").merged()
    assert capm.count() == 1
    box = capm.bbox()
    assert (box.width(), box.height()) == (25000, 20000)
    # every via3 on the top plate lies inside the capm
    vias = shapes(part.cell, "via3")
    assert vias.count() == part.info["via3"] > 0
    assert (vias - capm).is_empty()
    with pytest.raises(ValueError, match="below the least"):
        prim.mim(layout, 0.5, 10.0)


def test_via_stack_counts_every_level():
    layout = new_layout()
    part = prim.via_stack(layout, "met1", "met4", 2.0, 2.0)
    for cut in ("via1", "via2", "via3"):
        assert shapes(part.cell, cut).count() > 0
    assert set(part.info["cuts"]) == {"met1_met2", "met2_met3", "met3_met4"}
    with pytest.raises(ValueError, match="upwards"):
        prim.via_stack(layout, "met3", "met1", 2.0, 2.0)
    with pytest.raises(ValueError, match="too small"):
        prim.via_stack(layout, "met2", "met3", 0.3, 0.3)


def test_pin_needs_one_word_on_metal():
    layout = new_layout()
    cell = layout.create_cell("top")
    box = kdb.Box(0, 0, 500, 500)
    prim.pin(cell, "met2", box, "vout")
    texts = [s.text.string for s in cell.shapes(layout.layer(69, 5)).each() if s.is_text()]
    assert texts == ["vout"]
    with pytest.raises(ValueError, match="pins go on"):
        prim.pin(cell, "poly", box, "vout")
    with pytest.raises(ValueError, match="one word"):
        prim.pin(cell, "met1", box, "v out")


def test_testcells_have_their_pins(tmp_path):
    names = build(tmp_path)
    expected = {"prim_mim": {"c0", "c1", "vss"}}
    for name, *_ in MOS_CELLS:
        expected[name] = {"d", "g", "s", "b"}
    assert set(names) == set(expected)
    for name in names:
        layout = kdb.Layout()
        layout.read(str(tmp_path / f"{name}.gds"))
        top = layout.top_cell()
        assert top.name == name
        found = set()
        for label, _ in tech.LABEL_LAYERS.values():
            index = layout.find_layer(*label)
            if index is not None:
                found |= {s.text.string for s in top.shapes(index).each() if s.is_text()}
        assert found == expected[name]


# ---------------------------------------------------------------------------
# Assembly
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("nf", [1, 2, 23, 24, 25, 48, 220, 221])
def test_split_fingers_keeps_the_count(nf):
    rows = split_fingers(nf)
    assert sum(rows) == nf
    assert max(rows) <= 24
    if nf % 2 == 0:
        assert all(r % 2 == 0 for r in rows)


def test_mim_array_counts_and_terminals():
    layout = new_layout()
    part = prim.mim_array(layout, 10.0, 10.0, 5)
    assert shapes(part.cell, "capm").count() == 5
    assert (part.info["columns"], part.info["rows"]) == (3, 2)
    # one bottom plate, one joined top plate
    assert shapes(part.cell, "met3").merged().count() == 1
    assert shapes(part.cell, "met4").merged().count() == 1
    assert set(part.terminals) == {"c0", "c1", "c1_bar"}
    with pytest.raises(ValueError, match="unit count"):
        prim.mim_array(layout, 10.0, 10.0, 0)


def test_ldo_layout_holds_every_device_and_port():
    from namsa import netlist
    from namsa.layout.ldo import PORTS, build

    design = netlist.load_design("designs/ldo/design.yaml")
    instances = netlist.ldo_instances(design)
    layout = build(design)
    top = layout.top_cell()
    assert top.name == "ldo"
    # every finger of every MOS instance is one gate in the layout
    fingers = sum(i["params"]["nf"] for i in instances if "fet" in i["model"])
    assert len(gate_widths(top)) == fingers
    # every MIM instance is one capm
    mims = [i for i in instances if i["model"].endswith("cap_mim_m3_1")]
    assert shapes(top, "capm").count() == len(mims)
    # ports labelled on metal in the top cell itself
    labels = set()
    for label, _ in tech.LABEL_LAYERS.values():
        index = layout.find_layer(*label)
        if index is not None:
            labels |= {s.text.string for s in top.shapes(index).each() if s.is_text()}
    assert labels == set(PORTS)


@pytest.mark.parametrize("nf, w, l", [(416, 8.0, 1.5), (220, 8.0, 1.0), (2, 1.0, 2.0)])
def test_row_fingers_square_and_even(nf, w, l):
    from namsa.layout.assemble import row_fingers
    most = row_fingers(nf, w, l)
    assert most % 2 == 0 and most >= 24
    rows = split_fingers(nf, most)
    assert sum(rows) == nf
    if nf > 24:
        # rows no more than a factor two from square
        width = max(rows) * (290 + l * 1000)
        height = len(rows) * (w * 1000 + 3500)
        assert 0.5 < width / height < 2.0
