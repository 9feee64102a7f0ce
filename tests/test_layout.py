# ---------------------------------------------------------------------------
# test_layout.py    layout primitive and assembly generator tests
# ---------------------------------------------------------------------------
import copy
import hashlib

import klayout.db as kdb
import pytest

from namsa.layout import primitives as prim
from namsa.layout import tech
from namsa.layout.assemble import split_fingers
from namsa.layout.testcells import MOS_CELLS, RES_CELLS, build

HIGH = "sky130_fd_pr__res_high_po_0p35"
XHIGH = "sky130_fd_pr__res_xhigh_po_0p35"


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
    assert shapes(part.cell, "hvi").is_empty() != tech.FLAVOURS[flavour]["thick"]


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
    for name, *_ in RES_CELLS:
        expected[name] = {"r0", "r1", "b"}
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
# Poly resistor
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("model, implant, other", [(HIGH, "rpm", "urpm"), (XHIGH, "urpm", "rpm")])
@pytest.mark.parametrize("length", [0.5, 5.6, 27.0])
def test_poly_resistor_layers_and_size(model, implant, other, length):
    layout = new_layout()
    part = prim.poly_resistor(layout, model, 0.35, length)
    l_nm = round(length * 1000)
    # the marker is the body, 0.35 um wide and L long
    body = shapes(part.cell, "polyres").merged()
    assert body.count() == 1
    assert (body.bbox().width(), body.bbox().height()) == (350, l_nm)
    # poly runs 2.08 um past the body at each end
    poly = shapes(part.cell, "poly").merged()
    assert poly.count() == 1
    assert poly.bbox() == kdb.Box(0, -2080, 350, l_nm + 2080)
    # one 0.19 by 2 um slot a head, its inner edge on the body's end
    slots = sorted((b.bbox() for b in shapes(part.cell, "licon").merged().each()), key=lambda b: b.bottom)
    assert [(b.width(), b.height()) for b in slots] == [(190, 2000)] * 2
    assert (slots[0].top, slots[1].bottom) == (0, l_nm)
    assert (shapes(part.cell, "licon") & body).is_empty()
    # implants over all the poly; the model's poly implant alone, 1.27 um wide
    for name in ("psdm", "npc", implant):
        assert (poly - shapes(part.cell, name)).is_empty(), name
    assert shapes(part.cell, other).is_empty()
    assert shapes(part.cell, implant).bbox().width() == 1270
    # heads on met1, r0 below the body and r1 above it
    assert set(part.terminals) == {"r0", "r1"}
    (m0, r0), (m1, r1) = part.terminals["r0"], part.terminals["r1"]
    assert m0 == m1 == "met1"
    assert r0.top <= 80 and r1.bottom >= l_nm - 80
    assert shapes(part.cell, "mcon").count() == 12
    assert part.boxes["keepout"].contains(part.bbox.p1) and part.boxes["keepout"].contains(part.bbox.p2)


@pytest.mark.parametrize("model, w, l, words", [
    (HIGH, 0.69, 5.0, "0.35 um wide"),
    (XHIGH, 0.345, 5.0, "0.35 um wide"),
    (XHIGH, 0.35, 0.495, "below the least"),
    (HIGH, 0.35, 5.0001, "grid"),
    (HIGH, 0.35, -5.0, "positive"),
    ("sky130_fd_pr__res_generic_po", 0.35, 5.0, "unknown poly resistor"),
    ("sky130_fd_pr__res_xhigh_po_0p69", 0.69, 5.0, "unknown poly resistor"),
    (None, 0.35, 5.0, "unknown poly resistor"),
])
def test_bad_poly_resistor_refused(model, w, l, words):
    with pytest.raises(ValueError, match=words) as info:
        prim.poly_resistor(new_layout(), model, w, l)
    assert len(str(info.value).splitlines()) == 1


def test_poly_resistor_unknown_kit_refused():
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        prim.poly_resistor(new_layout(), XHIGH, 0.35, 5.0, kit="nokit")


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


RZ = {
    "xhigh": {"model": XHIGH, "w": 3.5e-07, "l": 5.6e-06, "ohms": 41100.0},
    "high":  {"model": HIGH,  "w": 3.5e-07, "l": 2.7e-05, "ohms": 27800.0},
}


def variant(path="designs/ldo/design.yaml", rz=None, gated=False):
    """A design file's mapping with the given rz (none for None) and a gated bleed put in."""
    from namsa import netlist

    design = copy.deepcopy(netlist.load_design(path))
    if rz:
        design["rz"] = dict(RZ[rz])
    else:
        design.pop("rz", None)
    if gated:
        design["bleed"] = {"form": "gated", "gate_nf": 2}
    return design


@pytest.mark.parametrize("rz, gated", [(None, False), ("xhigh", False), ("high", False),
                                       (None, True), ("xhigh", True)])
def test_ldo_layout_holds_every_device_and_port(rz, gated):
    from namsa import netlist
    from namsa.layout.ldo import PORTS, build

    design = variant(rz=rz, gated=gated)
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
    # every poly resistor is one marked body
    resistors = [i for i in instances if i["model"] in tech.RESISTORS]
    assert shapes(top, "polyres").merged().count() == len(resistors) == (1 if rz else 0)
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


# ---------------------------------------------------------------------------
# LDO with rz
# ---------------------------------------------------------------------------


def connectivity(layout):
    """Nets of the routing layers, poly under the resistor marker cut out.

    via3 over a capm joins the MIM's top plate, not its bottom plate, so it
    is left out; the top plate's met4 is then its own net's.
    """
    top = layout.top_cell()

    def region(name):
        return kdb.Region(top.begin_shapes_rec(prim.layer(layout, name)))

    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(prim.layer(layout, name), name)
              for name in ("licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "met4")}
    layers["poly"] = l2n.make_layer("poly")
    layers["poly"].insert(region("poly") - region("polyres"))
    layers["via3"] = l2n.make_layer("via3")
    layers["via3"].insert(region("via3") - region("capm"))
    order = ("poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4")
    for name in order:
        l2n.connect(layers[name])
    for lower, upper in zip(order, order[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()
    return l2n, layers, region


@pytest.mark.parametrize("rz, gated", [("xhigh", False), ("high", False), ("xhigh", True)])
def test_ldo_rz_body_between_gp_and_cz(rz, gated):
    from namsa import netlist
    from namsa.layout.ldo import build

    design = variant(rz=rz, gated=gated)
    instances = {i["name"]: i for i in netlist.ldo_instances(design)}
    layout = build(design)
    l2n, layers, region = connectivity(layout)
    # one body of XRz's size, in the model's implant
    bodies = list(region("polyres").merged().each())
    assert len(bodies) == 1
    body = bodies[0].bbox()
    params = instances["XRz"]["params"]
    assert (body.width(), body.height()) == (round(params["w"] * 1000), round(params["l"] * 1000))
    implant = tech.RESISTORS[instances["XRz"]["model"]]["implant"]
    assert (kdb.Region(body) - region(implant)).is_empty()
    # head r0 below the body, r1 above, on two nets
    r0 = l2n.probe_net(layers["met1"], kdb.Point(body.center().x, body.bottom - 1000))
    r1 = l2n.probe_net(layers["met1"], kdb.Point(body.center().x, body.top + 1000))
    assert r0 is not None and r1 is not None
    assert r0.cluster_id != r1.cluster_id
    # r0 is gp: it gates the pass device (and the bleed's gate nfet)
    gp_gates = sum(i["params"]["nf"] for i in instances.values() if i["nets"].get("g") == "gp")
    poly = l2n.shapes_of_net(r0, layers["poly"], True)
    assert (poly & region("diff")).merged().count() == gp_gates
    assert (l2n.shapes_of_net(r1, layers["poly"], True) & region("diff")).is_empty()
    # r1 is cz: it reaches the top plate of cc, and gp no longer does
    cc = instances["XCc"]["params"]
    capms = [c.bbox() for c in region("capm").merged().each()]
    plate = [c for c in capms if (c.width(), c.height()) == (round(cc["w"] * 1000), round(cc["l"] * 1000))]
    assert len(plate) == 1
    for net, joined in ((r1, True), (r0, False)):
        met4 = l2n.shapes_of_net(net, layers["met4"], True)
        assert (not (met4 & kdb.Region(plate[0])).is_empty()) == joined
    # a substrate tap beside the resistor, within 3 um of its poly
    taps = region("tap")
    near = kdb.Region(region("poly").interacting(kdb.Region(body)).bbox().enlarged(3000, 3000))
    assert not (taps & near).is_empty()
    # the resistor stands between the trunk zone and the capacitors
    assert body.right < plate[0].left


def layout_digest(layout):
    """sha256 over every cell's shapes and instances, in name order."""
    digest = hashlib.sha256()
    for cell in sorted(layout.each_cell(), key=lambda c: c.name):
        digest.update(cell.name.encode())
        for index in sorted(layout.layer_indexes(),
                            key=lambda i: (layout.get_info(i).layer, layout.get_info(i).datatype)):
            items = sorted(str(shape) for shape in cell.shapes(index).each())
            if items:
                info = layout.get_info(index)
                digest.update(f"{info.layer}/{info.datatype}".encode())
                for item in items:
                    digest.update(item.encode())
        for item in sorted(f"{layout.cell(i.cell_index).name} {i.trans}" for i in cell.each_inst()):
            digest.update(item.encode())
    return digest.hexdigest()


# digest of the hand-sized design's layout as drawn before rz existed
HAND_DIGEST = "8069f863cf45d12ffbf11dee580c32cc08ac2f7514f8948e642459ca8f25bd95"


def test_ldo_layout_without_rz_unchanged():
    from namsa.layout.ldo import build

    path = "tests/cases/ldo_hand/design.yaml"
    plain = variant(path)
    assert "rz" not in plain
    assert layout_digest(build(plain)) == HAND_DIGEST
    # rz of 0 or none is no resistor
    for value in (0, 0.0, None):
        design = variant(path)
        design["rz"] = value
        assert layout_digest(build(design)) == HAND_DIGEST, value


def test_ldo_resistor_refusals():
    from namsa.layout.assemble import build_block

    base = [{"name": "XMn", "model": "sky130_fd_pr__nfet_01v8", "nets": {"d": "a", "g": "b", "s": "vss", "b": "vss"},
             "params": {"w": 1.0, "l": 0.5, "nf": 2}}]
    rz = {"name": "XRz", "model": XHIGH, "nets": {"r0": "a", "r1": "c", "b": "vss"},
          "params": {"w": 0.35, "l": 5.6, "ohms": 41100.0}}
    build_block(new_layout(), "ok", ("a", "vss"), base + [rz])
    with pytest.raises(ValueError, match="one poly resistor"):
        build_block(new_layout(), "two", ("a", "vss"), base + [rz, dict(rz, name="XR2")])
    with pytest.raises(ValueError, match="substrate is vss"):
        build_block(new_layout(), "body", ("a", "vss"), base + [dict(rz, nets={"r0": "a", "r1": "c", "b": "x"})])
    with pytest.raises(ValueError, match="0.35 um wide"):
        build_block(new_layout(), "wide", ("a", "vss"), base + [dict(rz, params={"w": 0.69, "l": 5.6})])
    with pytest.raises(ValueError, match="no layout for instances XRz"):
        build_block(new_layout(), "other", ("a", "vss"), base + [dict(rz, model="sky130_fd_pr__res_generic_po")])


# ---------------------------------------------------------------------------
# LDO with an output leg of its own finger count
# ---------------------------------------------------------------------------


def drawn_load_legs(layout, l_nm):
    """Gates drawn of the diode and the output load leg of a given length.

    A row of a pfet of that length whose drain and gate share a net belongs
    to the diode leg XMld_d, any other to the output leg XMld_o, whose drain
    is the pass gate.  Returns (diode gates, output gates, gp net id, x net id).
    """
    l2n, layers, _ = connectivity(layout)
    top = layout.top_cell()
    diode, output, drains, gates = 0, 0, set(), set()
    for inst in top.each_inst():
        cell = layout.cell(inst.cell_index)
        if not cell.name.startswith("pfet_01v8_lvt_") or f"_l{l_nm}_" not in cell.name:
            continue
        drawn = (shapes(cell, "poly") & shapes(cell, "diff")).merged().count()
        drain_bar = next(cell.shapes(prim.layer(layout, "met2")).each()).box
        gate_bar = max((shape.box for shape in cell.shapes(prim.layer(layout, "poly")).each()),
                       key=lambda box: box.width())
        drain = l2n.probe_net(layers["met2"], inst.trans * drain_bar.center())
        gate = l2n.probe_net(layers["poly"], inst.trans * gate_bar.center())
        assert drain is not None and gate is not None, cell.name
        if drain.cluster_id == gate.cluster_id:
            diode += drawn
        else:
            output += drawn
            drains.add(drain.cluster_id)
            gates.add(gate.cluster_id)
    return diode, output, drains, gates


@pytest.mark.parametrize("step", [None, -8, 8])
def test_ldo_output_leg_drawn_with_its_own_fingers(step):
    from namsa import netlist
    from namsa.layout.ldo import build

    design = variant(rz="high")
    fingers = design["nf_dict"]["amp_load"]
    leg = fingers if step is None else fingers + step
    # equal legs without the key, whatever leg the committed design has
    design.pop("output_leg", None)
    if step is not None:
        design["output_leg"] = {"amp_load": leg}
    instances = {i["name"]: i for i in netlist.ldo_instances(design)}
    l_nm = round(instances["XMld_d"]["params"]["l"] * 1000)
    assert instances["XMld_o"]["params"]["l"] == instances["XMld_d"]["params"]["l"]
    # no other pfet of the cell has the load's length
    assert [name for name, i in instances.items()
            if i["model"].endswith("pfet_01v8_lvt") and round(i["params"]["l"] * 1000) == l_nm] \
        == ["XMld_d", "XMld_o"]
    diode, output, drains, gates = drawn_load_legs(build(design), l_nm)
    assert (diode, output) == (fingers, leg)
    # every output row drains into one net and is gated by one other
    assert len(drains) == 1 and len(gates) == 1 and drains != gates


# ---------------------------------------------------------------------------
# Thick-oxide nfet
# ---------------------------------------------------------------------------
G5 = "nfet_g5v0d10v5"
G5_MODEL = "sky130_fd_pr__nfet_g5v0d10v5"


def least_distance(first, second, reach=1000000):
    """Least distance (nm) between two regions, None where none lies within reach."""
    pairs = first.separation_check(second, reach)
    return min((pair.distance() for pair in pairs.each()), default=None)


@pytest.mark.parametrize("w, l, nf", [(0.42, 0.5, 1), (1.0, 0.5, 2), (1.0, 2.0, 5), (4.0, 1.0, 4)])
def test_thick_nfet_hvi_encloses_its_diffusion(w, l, nf):
    flavour = tech.FLAVOURS[G5]
    assert (flavour["polarity"], flavour["lmin"], flavour["thick"]) == ("n", 500, True)
    layout = new_layout()
    part = prim.mos(layout, G5, w, l, nf)
    diff = shapes(part.cell, "diff").merged()
    hvi = shapes(part.cell, "hvi").merged()
    assert diff.count() == 1 and hvi.count() == 1
    # hvi is the diffusion grown by the enclosure, at least hvdifftap.22's 0.18 um
    enc = tech.R["hvi_diff_enc"]
    assert enc >= 180
    assert hvi.bbox() == diff.bbox().enlarged(enc, enc) == part.boxes["hvi"]
    assert min(hvi.bbox().width(), hvi.bbox().height()) >= tech.R["hvi_width"]
    # every gate under it, the gate bar's contacts outside it
    gates = (shapes(part.cell, "poly") & diff).merged()
    assert gates.count() == nf and (gates - hvi).is_empty()
    assert all(g.bbox().width() == round(l * 1000) for g in gates.each())
    poly_contacts = shapes(part.cell, "licon") & shapes(part.cell, "poly")
    assert not poly_contacts.is_empty() and (poly_contacts & hvi).is_empty()


@pytest.mark.parametrize("l", [0.495, 0.35, 0.15])
def test_thick_nfet_below_half_a_micron_refused(l):
    with pytest.raises(ValueError, match="below nfet_g5v0d10v5's minimum of 0.5 um") as info:
        prim.mos(new_layout(), G5, 1.0, l, 2)
    assert len(str(info.value).splitlines()) == 1


def test_mos_model_knows_the_thick_nfet_alone():
    from namsa.layout.assemble import build_block, mos_model

    assert mos_model(G5_MODEL) == G5
    for model in ("sky130_fd_pr__pfet_g5v0d10v5", G5_MODEL + "_x", G5, "", None):
        assert mos_model(model) is None, model
    device = {"name": "XMp", "model": "sky130_fd_pr__pfet_g5v0d10v5",
              "nets": {"d": "a", "g": "b", "s": "vdd", "b": "vdd"}, "params": {"w": 1.0, "l": 0.5, "nf": 2}}
    with pytest.raises(ValueError, match="no layout for instances XMp"):
        build_block(new_layout(), "thick_pfet", ("a", "vdd"), [device])


def g5_design():
    """The committed design with the window study's thick-oxide input pair."""
    from namsa import netlist

    design = copy.deepcopy(netlist.load_design("designs/ldo/design.yaml"))
    design["th_dict"]["amp_in"] = "g5v0d10v5"
    design["w_dict"]["amp_in"] = 1e-6
    design["wm_dict"]["amp_in"] = 1
    design["l_dict"]["amp_in"] = 2e-6
    design["nf_dict"].update({"amp_in": 60, "ser": 54, "amp_tail": 46, "bleed": 136})
    return design


def test_ldo_thick_pair_clears_the_nwell_and_thin_diffusion():
    from namsa import netlist
    from namsa.layout.assemble import row_fingers
    from namsa.layout.ldo import build

    design = g5_design()
    pair = [i for i in netlist.ldo_instances(design) if i["name"] in ("XMin_d", "XMin_o")]
    assert [i["model"] for i in pair] == [G5_MODEL] * 2
    layout = build(design)
    top = layout.top_cell()
    hvi, nwell, diff, tap, nsdm = (shapes(top, name).merged() for name in ("hvi", "nwell", "diff", "tap", "nsdm"))
    # one hvi a row of the pair, and no other
    rows = sum(len(split_fingers(i["params"]["nf"], row_fingers(i["params"]["nf"], i["params"]["w"], i["params"]["l"])))
               for i in pair)
    assert hvi.count() == rows == 6
    # no diffusion or tap straddles the hvi, and every tap stays outside it
    assert ((diff + tap).merged().interacting(hvi) - hvi).is_empty()
    assert (tap & hvi).is_empty()
    # clearances to the n-well: hvi.5 from the hvi, 0.825 um from the MV diffusion
    thick = diff & hvi
    assert least_distance(hvi, nwell) >= tech.R["hvi_nwell_space"]
    assert least_distance(thick, nwell) >= tech.R["mv_nwell_space"]
    # clearances to thin diffusion and taps: hvdifftap.23, and 0.36 um between n-diffusions
    thin = (diff + tap).merged() - hvi
    assert least_distance(hvi, thin) >= tech.R["hvi_lvdiff_space"]
    assert least_distance(thick, thin & nsdm) >= tech.R["mv_lv_diff_space"]


def test_ldo_thick_pair_drawn_as_the_netlist_gives_it():
    from namsa import netlist
    from namsa.layout.ldo import build

    design = g5_design()
    instances = {i["name"]: i for i in netlist.ldo_instances(design)}
    layout = build(design)
    l2n, layers, region = connectivity(layout)
    hvi, diff = region("hvi"), region("diff")
    gates = (region("poly") & diff).merged()
    thick, thin = gates.inside(hvi), gates.outside(hvi)
    # every gate under hvi is a finger of the pair, of the pair's size
    size = {(round(i["params"]["l"] * 1000), round(i["params"]["w"] * 1000))
            for name, i in instances.items() if name in ("XMin_d", "XMin_o")}
    assert size == {(2000, 1000)}
    assert {(g.bbox().width(), g.bbox().height()) for g in thick.each()} == size
    pair = instances["XMin_d"]["params"]["nf"] + instances["XMin_o"]["params"]["nf"]
    others = sum(i["params"]["nf"] for name, i in instances.items()
                 if "fet" in i["model"] and name not in ("XMin_d", "XMin_o"))
    assert (thick.count(), thin.count()) == (pair, others)
    # XMin_d gated by fb and XMin_o by vref, finger for finger
    top = layout.top_cell()
    label = layout.find_layer(*tech.LABEL_LAYERS["met3"][0])
    pins = {s.text.string: kdb.Point(s.text.x, s.text.y) for s in top.shapes(label).each() if s.is_text()}
    for name, port in (("XMin_d", "fb"), ("XMin_o", "vref")):
        net = l2n.probe_net(layers["met3"], pins[port])
        assert net is not None, port
        gated = (l2n.shapes_of_net(net, layers["poly"], True) & diff).merged()
        assert (gated - hvi).is_empty(), port
        assert gated.count() == instances[name]["params"]["nf"] == 60, port
