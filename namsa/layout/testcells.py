# ---------------------------------------------------------------------------
# testcells.py    one sign-off cell per layout primitive
# ---------------------------------------------------------------------------
"""Cells that show each primitive on its own to DRC, LVS and extraction.

    python3 -m namsa.layout.testcells build/gds

writes build/gds/prim_*.gds.  Each cell holds one primitive, the taps its
devices need and via stacks up to labelled pins; its schematic is the
hand-written cells/prim/NAME.spice.
"""

import sys
from pathlib import Path

import klayout.db as kdb

from namsa.layout import primitives as prim
from namsa.layout.place import place, stack, square, via_size
from namsa.layout.tech import R

# ---------------------------------------------------------------------------
# Cell list
# ---------------------------------------------------------------------------
# name, flavour, finger width um, length um, fingers
MOS_CELLS = [
    ("prim_nfet",     "nfet_01v8",      1.0, 0.15, 2),
    ("prim_nfet_lvt", "nfet_01v8_lvt",  2.0, 0.5,  3),
    ("prim_pfet",     "pfet_01v8",      1.5, 0.15, 4),
    ("prim_pfet_lvt", "pfet_01v8_lvt",  5.0, 0.35, 4),
    ("prim_nfet_g5",  "nfet_g5v0d10v5", 1.0, 0.5,  2),
]
MIM_CELL = ("prim_mim", 25.0, 25.0)
# name, model, width um, length um
# The lengths are those of the LDO's rz trials, about 28 kOhm of
# res_high_po and 41 kOhm of res_xhigh_po at tt 27 C.
RES_CELLS = [
    ("prim_res_high",  "sky130_fd_pr__res_high_po_0p35",  0.35, 27.0),
    ("prim_res_xhigh", "sky130_fd_pr__res_xhigh_po_0p35", 0.35, 5.6),
]
RES_TAP_GAP = 500      # resistor keep-out to its tap, nm


def new_layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout


def pin_stack(top, metal_from, metal_to, x, y, text):
    """A via stack at (x, y) from one metal to another, with a pin on top."""
    size = via_size(metal_from, metal_to)
    box = square(x, y, size)
    stack(top, metal_from, metal_to, box)
    prim.pin(top, metal_to, box, text)
    return box


def mos_cell(layout, name, flavour, w, l, nf):
    """One MOS primitive with its body tap and pins d, g, s, b."""
    top = layout.create_cell(name)
    dev = prim.mos(layout, flavour, w, l, nf)
    device = place(top, dev, 0, 0)
    bb = device.bbox
    polarity = "n" if flavour.startswith("n") else "p"
    tp = prim.tap(layout, "p" if polarity == "n" else "n", max(bb.width(), 1000) / 1000)
    tap_y = bb.bottom - 700 - tp.bbox.height()
    body = place(top, tp, bb.left, tap_y)
    if polarity == "p":
        well = device.box("well") + body.box("well")
        prim.add_box(top, "nwell", well.left, well.bottom, well.right, well.top)
    # pins
    _, d = device.terminal("d")
    _, g = device.terminal("g")
    _, s = device.terminal("s")
    _, b = body.terminal("b")
    prim.pin(top, "met2", d, "d")
    pin_stack(top, "met1", "met3", g.center().x, g.center().y, "g")
    prim.pin(top, "met1", s, "s")
    prim.pin(top, "met1", b, "b")
    return top


def mim_cell(layout, name, w, l):
    """One MIM unit with a substrate tap and pins c0 (top) and c1."""
    top = layout.create_cell(name)
    part = prim.mim(layout, w, l)
    cap = place(top, part, 0, 0)
    _, c0 = cap.terminal("c0")
    _, c1 = cap.terminal("c1_bar")
    prim.pin(top, "met4", c0, "c0")
    prim.pin(top, "met2", c1, "c1")
    # a substrate tap keeps the cell from floating in extraction
    tp = prim.tap(layout, "p", 2.0)
    body = place(top, tp, cap.bbox.left, cap.bbox.bottom - 2000 - tp.bbox.height())
    _, b = body.terminal("b")
    prim.pin(top, "met1", b, "vss")
    return top


def res_cell(layout, name, model, w, l):
    """One poly resistor with a substrate tap below it and pins r0, r1 and b."""
    top = layout.create_cell(name)
    res = place(top, prim.poly_resistor(layout, model, w, l), 0, 0)
    _, r0 = res.terminal("r0")
    _, r1 = res.terminal("r1")
    prim.pin(top, "met1", r0, "r0")
    prim.pin(top, "met1", r1, "r1")
    # the resistor's third terminal is the substrate under it
    tp = prim.tap(layout, "p", 2.0)
    keep = res.box("keepout")
    body = place(top, tp, keep.center().x - tp.bbox.width() // 2, keep.bottom - RES_TAP_GAP - tp.bbox.height())
    _, b = body.terminal("b")
    prim.pin(top, "met1", b, "b")
    return top


def build(out_dir):
    """Write every primitive cell as its own GDS."""
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, flavour, w, l, nf in MOS_CELLS:
        layout = new_layout()
        mos_cell(layout, name, flavour, w, l, nf)
        layout.write(str(out / f"{name}.gds"))
        written.append(name)
    layout = new_layout()
    mim_cell(layout, *MIM_CELL)
    layout.write(str(out / f"{MIM_CELL[0]}.gds"))
    written.append(MIM_CELL[0])
    for name, model, w, l in RES_CELLS:
        layout = new_layout()
        res_cell(layout, name, model, w, l)
        layout.write(str(out / f"{name}.gds"))
        written.append(name)
    return written


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m namsa.layout.testcells OUT_DIR", file=sys.stderr)
        return 2
    for name in build(argv[0]):
        print(f"testcells: wrote {argv[0]}/{name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
