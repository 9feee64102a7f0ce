# ---------------------------------------------------------------------------
# assemble.py    row placement and trunk wiring of a block
# ---------------------------------------------------------------------------
"""Place a block's devices in rows and wire them through met3 trunks.

Floorplan, from the bottom:

    nfet rows, each between two substrate tap rows
    pfet rows, each between two well tap rows, in one n-well
    trunk zone      one vertical met3 trunk per net, right of the rows
    resistor        a poly resistor and its substrate tap, where the
                    block has one, beside the first capacitor
    MIM column      the capacitors, right of the trunk zone

Every row's source, gate, drain and tap bars run right into the trunk zone,
and a via stack joins a bar to the trunk of its net where they cross.  Each
capacitor plate, resistor head and the resistor's tap reaches its trunk by
a horizontal met4 strap.  A device with more fingers than one row holds is
split over rows that together form about a square.

A thick-oxide nfet row (nfet_g5v0d10v5) carries its own hvi, which the
primitive draws over the row's diffusion, inside the row's outline.  The
floorplan keeps the MV spacings without a rule of its own.  The substrate
taps lie ROW_GAP (0.6 um) from the outline, more than the 0.18 um of
hvdifftap.23, and the n-well starts WELL_GAP (2 um) above the last tap
row, more than the 0.7 um of hvi.5 and Magic's 0.825 um from MV diffusion.
"""

import math

import klayout.db as kdb

from namsa.layout import primitives as prim
from namsa.layout import tech
from namsa.layout.place import place, place_at, stack, square, via_size

# ---------------------------------------------------------------------------
# Floorplan constants (nm)
# ---------------------------------------------------------------------------
ROW_GAP = 600          # between a device row and a tap row
WELL_GAP = 2000        # between the substrate rows and the n-well
TRUNK_WIDTH = 500
POWER_TRUNK_WIDTH = 3000  # trunks of the largest device's source and drain
TRUNK_SPACE = 700
ZONE_GAP = 1500        # from the widest row to the first trunk
MIM_GAP = 4000         # from the last trunk to the MIM column
MIM_SPACE = 3000       # between MIM units
STRAP = 500            # met4 strap width
STRAP_PITCH = 1500     # least distance between two straps' centres
RES_TAP_GAP = 500      # from the resistor's keep-out to its tap
RES_STEP = 100         # step of the search for the resistor's height
MAX_ROW_FINGERS = 24   # least row length before a device is split
ROW_HEIGHT_EXTRA = 3500  # bars, gaps and the tap row over the finger width


def resistor_model(model):
    """True for a kit poly resistor that the primitives draw."""
    return model in tech.RESISTORS


def mos_model(model):
    """The MOS flavour of a kit model name, or None for other devices."""
    for flavour in tech.FLAVOURS:
        if model == f"sky130_fd_pr__{flavour}":
            return flavour
    return None


def row_fingers(nf, w, l):
    """Fingers a row of a large device holds, so that its rows form a square."""
    pitch = 290 + round(l * 1000)                    # finger pitch, nm
    height = round(w * 1000) + ROW_HEIGHT_EXTRA      # row and tap row, nm
    count = math.sqrt(nf * height / pitch)
    return max(MAX_ROW_FINGERS, 2 * math.ceil(count / 2))


def split_fingers(nf, most=MAX_ROW_FINGERS):
    """Split a finger count into row counts of at most `most`, even where possible."""
    if nf <= most:
        return [nf]
    rows = -(-nf // most)
    base = nf // rows
    if base % 2:
        base -= 1
    counts = [base] * rows
    left = nf - base * rows
    k = 0
    while left > 0:
        step = 2 if left >= 2 else 1
        counts[k % rows] += step
        left -= step
        k += 1
    return counts


class Block:
    """Rows, trunks and capacitors of one block being drawn."""

    def __init__(self, layout, name, ports):
        self.layout = layout
        self.top = layout.create_cell(name)
        self.ports = list(ports)
        self.parts = {}
        self.bars = []          # (net, metal, box) to join to a trunk
        self.rows = []          # placed device parts
        self.wells = []
        self.y = 0

    # -----------------------------------------------------------------------
    # Parts, reused where sizes repeat
    # -----------------------------------------------------------------------
    def mos_part(self, flavour, w, l, nf):
        key = ("mos", flavour, w, l, nf)
        if key not in self.parts:
            self.parts[key] = prim.mos(self.layout, flavour, w, l, nf)
        return self.parts[key]

    def tap_part(self, kind, length_nm):
        key = ("tap", kind, length_nm)
        if key not in self.parts:
            self.parts[key] = prim.tap(self.layout, kind, length_nm / 1000)
        return self.parts[key]

    # -----------------------------------------------------------------------
    # Rows
    # -----------------------------------------------------------------------
    def tap_row(self, kind, net, length_nm):
        part = self.tap_part(kind, length_nm)
        placed = place(self.top, part, 0, self.y)
        _, bar = placed.terminal("b")
        self.bars.append((net, "met1", bar))
        if kind == "n":
            self.wells.append(placed.box("well"))
        self.y = placed.bbox.top + ROW_GAP
        return placed

    def device_row(self, flavour, w, l, nf, nets):
        part = self.mos_part(flavour, w, l, nf)
        placed = place(self.top, part, 0, self.y)
        for terminal in ("s", "d", "g"):
            metal, bar = placed.terminal(terminal)
            self.bars.append((nets[terminal], metal, bar))
        if "well" in part.boxes:
            self.wells.append(placed.box("well"))
        self.rows.append(placed)
        self.y = placed.bbox.top + ROW_GAP
        return placed


def build_block(layout, name, ports, instances):
    """Draw a block from its instance list (as namsa.netlist gives it)."""
    block = Block(layout, name, ports)
    mos = [i for i in instances if mos_model(i["model"])]
    caps = [i for i in instances if i["model"] == "sky130_fd_pr__cap_mim_m3_1"]
    resistors = [i for i in instances if resistor_model(i["model"])]
    other = [i["name"] for i in instances if i not in mos and i not in caps and i not in resistors]
    if other:
        raise ValueError(f"no layout for instances {', '.join(other)}")
    if len(resistors) > 1:
        raise ValueError(f"one poly resistor is drawn, got {', '.join(i['name'] for i in resistors)}")
    nmos = [i for i in mos if mos_model(i["model"]).startswith("n")]
    pmos = [i for i in mos if mos_model(i["model"]).startswith("p")]
    sub_nets = {i["nets"]["b"] for i in nmos}
    well_nets = {i["nets"]["b"] for i in pmos}
    if len(sub_nets) > 1 or len(well_nets) > 1:
        raise ValueError("every nfet must share one body net and every pfet another")
    sub_net = sub_nets.pop() if sub_nets else "vss"
    well_net = well_nets.pop() if well_nets else "vdd"
    # a poly resistor's body terminal is the substrate itself
    for inst in resistors:
        if nmos and inst["nets"]["b"] != sub_net:
            raise ValueError(f"{inst['name']}: body on {inst['nets']['b']}, but the substrate is {sub_net}")

    # row list, small devices first
    def rows_of(group):
        rows = []
        for inst in sorted(group, key=lambda i: i["params"]["nf"] * i["params"]["w"]):
            p = inst["params"]
            for count in split_fingers(p["nf"], row_fingers(p["nf"], p["w"], p["l"])):
                rows.append((mos_model(inst["model"]), p["w"], p["l"], count, inst["nets"]))
        return rows
    nrows, prows = rows_of(nmos), rows_of(pmos)
    widest = max((block.mos_part(f, w, l, n).bbox.width() for f, w, l, n, _ in nrows + prows), default=2000)
    tap_length = ((widest + 4) // 5) * 5

    # substrate rows
    if nrows:
        block.tap_row("p", sub_net, tap_length)
        for flavour, w, l, nf, nets in nrows:
            block.device_row(flavour, w, l, nf, nets)
            block.tap_row("p", sub_net, tap_length)
    # n-well rows
    if prows:
        block.y += WELL_GAP
        well_bottom = block.y
        block.tap_row("n", well_net, tap_length)
        for flavour, w, l, nf, nets in prows:
            block.device_row(flavour, w, l, nf, nets)
            block.tap_row("n", well_net, tap_length)
        well = block.wells[0]
        for box in block.wells[1:]:
            well = well + box
        prim.add_box(block.top, "nwell", well.left, min(well.bottom, well_bottom), well.right, well.top)

    # trunk zone
    nets = []
    for inst in instances:
        for net in inst["nets"].values():
            if net not in nets:
                nets.append(net)
    for port in ports:
        if port not in nets:
            nets.append(port)
    zone_left = max(b.right for _, _, b in block.bars) + ZONE_GAP
    # the load current runs in the largest device's source and drain trunks
    width = {net: TRUNK_WIDTH for net in nets}
    if mos:
        largest = max(mos, key=lambda i: i["params"]["nf"] * i["params"]["w"])
        for terminal in ("s", "d"):
            width[largest["nets"][terminal]] = POWER_TRUNK_WIDTH
    trunk_x, x = {}, zone_left
    for net in nets:
        trunk_x[net] = x + width[net] // 2
        x += width[net] + TRUNK_SPACE
    zone_right = x

    # bars into the zone
    for net, metal, bar in block.bars:
        x, half = trunk_x[net], width[net] // 2
        prim.add_box(block.top, metal, bar.left, bar.bottom, x + half, bar.top)
        side = max(via_size(metal, "met3"), TRUNK_WIDTH)
        y = bar.center().y
        stack(block.top, metal, "met3", kdb.Box(x - half, y - side // 2, x + half, y + side // 2))

    # capacitors, one array a group of equal units on the same nets
    groups = []
    for inst in caps:
        key = (inst["nets"]["c0"], inst["nets"]["c1"], inst["params"]["w"], inst["params"]["l"])
        for group in groups:
            if group[0] == key:
                group[1].append(inst["name"])
                break
        else:
            groups.append((key, [inst["name"]]))
    straps = []
    y = 0
    mim_x = zone_right + MIM_GAP
    if resistors:
        res_part = prim.poly_resistor(layout, resistors[0]["model"], resistors[0]["params"]["w"],
                                      resistors[0]["params"]["l"])
        mim_x += res_part.boxes["keepout"].width() + MIM_GAP
    for (c0_net, c1_net, w, l), names in groups:
        if len(names) == 1:
            part = prim.mim(layout, w, l)
        else:
            part = prim.mim_array(layout, w, l, len(names))
        placed = place(block.top, part, mim_x, y)
        _, top_plate = placed.terminal("c0")
        _, land = placed.terminal("c1")
        plate = placed.box("plate")
        # top plate strap, upper band of the first unit
        straps.append((c0_net, top_plate.top - STRAP // 2 - 500, top_plate.left + STRAP))
        # bottom plate landing pad and strap, lower band
        yl = plate.bottom + STRAP // 2 + 300
        pad = square(land.center().x, yl, via_size("met3", "met4"))
        stack(block.top, "met3", "met4", pad)
        straps.append((c1_net, yl, pad.right))
        y = placed.bbox.top + MIM_SPACE
    for inst in resistors:
        straps += resistor_column(block, res_part, inst["nets"], zone_right + MIM_GAP, straps)
    for net, ys, x_end in straps:
        x, half = trunk_x[net], width[net] // 2
        prim.add_box(block.top, "met4", x - half, ys - STRAP // 2, x_end, ys + STRAP // 2)
        side = max(via_size("met3", "met4"), STRAP)
        stack(block.top, "met3", "met4", kdb.Box(x - half, ys - side // 2, x + half, ys + side // 2))

    # trunks and pins
    bottom = min(min(b.bottom for _, _, b in block.bars), min((s[1] for s in straps), default=0)) - 1000
    top = max(max(b.top for _, _, b in block.bars), max((s[1] for s in straps), default=0)) + 1000
    for net, x in trunk_x.items():
        half = width[net] // 2
        prim.add_box(block.top, "met3", x - half, bottom, x + half, top + 1500)
        if net in ports:
            prim.pin(block.top, "met3", kdb.Box(x - half, top, x + half, top + 1500), net)
    return block.top


def resistor_column(block, part, nets, x, straps):
    """Place a poly resistor and its substrate tap at x, beside the capacitors.

    The tap lies below the resistor.  The column rises from y = 0 in steps
    until the straps of its two heads and its tap each keep STRAP_PITCH
    from every strap already drawn, which cross the column on met4.
    Returns the column's straps, (net, y, right end).
    """
    tap_part = block.tap_part("p", 2000)
    keep = part.boxes["keepout"]
    tap_height = tap_part.bbox.height()
    # offsets from the column's bottom to the resistor's keep-out and the tap
    res_dy = tap_height + RES_TAP_GAP
    centre_x = x + keep.width() // 2

    def strap_ys(y0):
        dy = y0 + res_dy - keep.bottom
        heads = [part.terminals[t][1].center().y + dy for t in ("r0", "r1")]
        tap_y = y0 + tap_part.terminals["b"][1].center().y - tap_part.bbox.bottom
        return heads + [tap_y]

    taken = [ys for _, ys, _ in straps]
    y0 = 0
    while any(abs(a - b) < STRAP_PITCH for a in strap_ys(y0) for b in taken):
        y0 += RES_STEP
    res = place_at(block.top, part, x - keep.left, y0 + res_dy - keep.bottom)
    tap = place(block.top, tap_part, centre_x - tap_part.bbox.width() // 2, y0)
    side = via_size("met1", "met4")
    own = []
    for name, net in (("r0", nets["r0"]), ("r1", nets["r1"])):
        _, head = res.terminal(name)
        pad = square(head.center().x, head.center().y, side)
        stack(block.top, "met1", "met4", pad)
        own.append((net, head.center().y, pad.right))
    _, bar = tap.terminal("b")
    pad = square(bar.center().x, bar.center().y, side)
    stack(block.top, "met1", "met4", pad)
    own.append((nets["b"], bar.center().y, pad.right))
    return own
