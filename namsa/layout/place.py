# ---------------------------------------------------------------------------
# place.py    instance placement and simple wires
# ---------------------------------------------------------------------------
"""Placing primitives in a parent cell and joining terminals with wires."""

from dataclasses import dataclass

import klayout.db as kdb

from namsa.layout.primitives import add_box, via_stack, METALS
from namsa.layout.tech import R

# least wire width drawn on each metal, nm
WIRE = {"li": 170, "met1": 300, "met2": 300, "met3": 400, "met4": 400}


@dataclass
class Placed:
    """A primitive placed in a parent: its terminals in parent coordinates."""

    part: object
    dx: int
    dy: int

    def terminal(self, name):
        metal, box = self.part.terminals[name]
        return metal, box.moved(self.dx, self.dy)

    def box(self, name):
        return self.part.boxes[name].moved(self.dx, self.dy)

    @property
    def bbox(self):
        return self.part.bbox.moved(self.dx, self.dy)


def place(parent, part, x, y):
    """Instantiate a part so that its bounding box starts at (x, y)."""
    bb = part.bbox
    dx, dy = int(x - bb.left), int(y - bb.bottom)
    parent.insert(kdb.CellInstArray(part.cell.cell_index(), kdb.Trans(dx, dy)))
    return Placed(part, dx, dy)


def place_at(parent, part, dx, dy):
    """Instantiate a part with its origin moved by (dx, dy)."""
    parent.insert(kdb.CellInstArray(part.cell.cell_index(), kdb.Trans(int(dx), int(dy))))
    return Placed(part, int(dx), int(dy))


def stack(parent, lower, upper, box):
    """Drop a via stack over a box (the box must fit the cuts)."""
    layout = parent.layout()
    w, h = box.width(), box.height()
    part = via_stack(layout, lower, upper, w / 1000, h / 1000)
    return place_at(parent, part, box.left, box.bottom)


def hwire(parent, metal, x1, x2, y, width=None):
    """A horizontal wire centred on y."""
    width = width or WIRE[metal]
    return add_box(parent, metal, x1, y - width // 2, x2, y + width // 2)


def vwire(parent, metal, x, y1, y2, width=None):
    """A vertical wire centred on x."""
    width = width or WIRE[metal]
    return add_box(parent, metal, x - width // 2, y1, x + width // 2, y2)


def square(x, y, size):
    """A square box of a given size centred on (x, y)."""
    half = size // 2
    return kdb.Box(x - half, y - half, x + half, y + half)


def via_size(lower, upper):
    """Side of the least square that carries one cut of every level."""
    low, up = METALS.index(lower), METALS.index(upper)
    sizes = {("li", "met1"): R["mcon"] + 2 * R["met1_mcon_enc2"],
             ("met1", "met2"): R["via1"] + 2 * R["met2_via1_enc2"],
             ("met2", "met3"): R["via2"] + 2 * (R["met3_via2_enc"] + 25),
             ("met3", "met4"): R["via3"] + 2 * (R["met4_via3_enc"] + 25)}
    side = max(sizes[(METALS[k], METALS[k + 1])] for k in range(low, up)) + 20
    # met3 and met4 need 0.24 um2 of area on their own
    if up >= METALS.index("met3"):
        side = max(side, 500)
    return side
