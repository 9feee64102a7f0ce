# ---------------------------------------------------------------------------
# primitives.py    MOS, taps, MIM unit, poly resistor, via stacks and pins
# ---------------------------------------------------------------------------
"""Layout primitives drawn with klayout.db.

Each primitive is a cell of its own and comes back as a :class:`Part`: the
cell, its terminals (layer name and box, in the part's coordinates) and the
boxes the assembler needs for spacing (diffusion, well).  Lengths are
integers in nm; the public functions take sizes in um as the design files
give them.
"""

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from namsa.layout import tech
from namsa.layout.tech import R, snap

# ---------------------------------------------------------------------------
# Part record
# ---------------------------------------------------------------------------


@dataclass
class Part:
    """A drawn primitive: its cell, terminals and outline boxes."""

    cell: kdb.Cell
    terminals: dict = field(default_factory=dict)   # name -> (layer, Box)
    boxes: dict = field(default_factory=dict)       # name -> Box
    info: dict = field(default_factory=dict)

    @property
    def bbox(self):
        return self.cell.bbox()


def layer(layout, name):
    """Layer index of a named SKY130 layer."""
    number, datatype = tech.LAYERS[name]
    return layout.layer(number, datatype)


def add_box(cell, name, x1, y1, x2, y2):
    """Draw one rectangle on a named layer."""
    layout = cell.layout()
    box = kdb.Box(int(min(x1, x2)), int(min(y1, y2)), int(max(x1, x2)), int(max(y1, y2)))
    cell.shapes(layer(layout, name)).insert(box)
    return box


def to_nm(value_um, what):
    """Convert a size in um to nm on the grid, refusing non-positive ones."""
    if not isinstance(value_um, (int, float)) or isinstance(value_um, bool):
        raise ValueError(f"{what} must be a number in um, got {value_um!r}")
    if value_um <= 0:
        raise ValueError(f"{what} must be positive, got {value_um} um")
    nm = int(round(value_um * 1000))
    if abs(value_um * 1000 - nm) > 1e-6 or nm % tech.GRID:
        raise ValueError(f"{what} = {value_um} um is off the {tech.GRID} nm grid")
    return nm


def unique_name(layout, base):
    """A cell name not yet used in the layout."""
    name, count = base, 1
    while layout.has_cell(name):
        count += 1
        name = f"{base}_{count}"
    return name


def row_positions(start, stop, size, pitch):
    """Origins of cuts of one size along [start, stop], centred, on the grid."""
    span = stop - start
    if span < size:
        return []
    count = (span - size) // pitch + 1
    used = (count - 1) * pitch + size
    first = start + ((span - used) // 2 // tech.GRID) * tech.GRID
    return [first + k * pitch for k in range(count)]


# ---------------------------------------------------------------------------
# Via arrays
# ---------------------------------------------------------------------------
# cut layer, cut size, cut space, lower metal enclosure, upper metal enclosure
CUTS = {
    ("li", "met1"):   ("mcon", R["mcon"], R["mcon_space"], 0, R["met1_mcon_enc2"]),
    ("met1", "met2"): ("via1", R["via1"], R["via1_space"], R["met1_via1_enc2"], R["met2_via1_enc2"]),
    ("met2", "met3"): ("via2", R["via2"], R["via2_space"], R["met2_via2_enc2"], R["met3_via2_enc"] + 25),
    ("met3", "met4"): ("via3", R["via3"], R["via3_space"], R["met3_via3_enc2"], R["met4_via3_enc"] + 25),
}
METALS = ("li", "met1", "met2", "met3", "met4")


def via_array(cell, lower, upper, box, pitch=None):
    """Fill a box with cuts between two adjacent metals.

    The box is the area both metals cover; cuts keep the larger enclosure of
    each metal on every side, so the array is legal in either direction.
    Returns the number of cuts; a box too small for one cut is an error.
    """
    cut, size, space, enc_low, enc_up = CUTS[(lower, upper)]
    enc = max(enc_low, enc_up)
    pitch = pitch or size + space
    xs = row_positions(box.left + enc, box.right - enc, size, pitch)
    ys = row_positions(box.bottom + enc, box.top - enc, size, pitch)
    if not xs or not ys:
        raise ValueError(f"box {box} too small for one {cut} cut")
    for x in xs:
        for y in ys:
            add_box(cell, cut, x, y, x + size, y + size)
    return len(xs) * len(ys)


def via_stack(layout, lower, upper, width_um, height_um, name=None):
    """A via stack cell from one metal up to another over a rectangle."""
    if lower not in METALS or upper not in METALS:
        raise ValueError(f"via stack between unknown layers {lower!r} and {upper!r}")
    low, up = METALS.index(lower), METALS.index(upper)
    if up <= low:
        raise ValueError(f"via stack must go upwards, got {lower} to {upper}")
    w, h = to_nm(width_um, "via stack width"), to_nm(height_um, "via stack height")
    cell = layout.create_cell(unique_name(layout, name or f"via_{lower}_{upper}"))
    box = kdb.Box(0, 0, w, h)
    cuts = {}
    for k in range(low, up + 1):
        add_box(cell, METALS[k], 0, 0, w, h)
    for k in range(low, up):
        cuts[f"{METALS[k]}_{METALS[k + 1]}"] = via_array(cell, METALS[k], METALS[k + 1], box)
    terminals = {"bottom": (lower, box), "top": (upper, box)}
    return Part(cell, terminals, {"outline": box}, {"cuts": cuts})


# ---------------------------------------------------------------------------
# Multi-finger MOS
# ---------------------------------------------------------------------------


def mos(layout, flavour, w, l, nf, kit="sky130", name=None):
    """A multi-finger MOS device with shared diffusion.

    Fingers are vertical.  Diffusion columns alternate source and drain from
    the left, so an even finger count has sources at both ends.  Sources are
    strapped by a met1 bar under the device, drains by a met2 bar across its
    middle, and gates by a poly bar with a met1 bar above it.  Terminals
    's', 'd' and 'g' give those bars.  Sizes are in um: w per finger.  A
    thick-oxide flavour draws hvi over its diffusion, box 'hvi', with the
    gate bar and its contacts outside it.
    """
    tech.check_kit(kit)
    flav = tech.flavour(flavour)
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
        raise ValueError(f"finger count must be a positive integer, got {nf!r}")
    w_nm = to_nm(w, "finger width")
    l_nm = to_nm(l, "length")
    if l_nm < flav["lmin"]:
        raise ValueError(f"length {l} um is below {flavour}'s minimum of {flav['lmin'] / 1000} um")
    if w_nm < tech.WMIN:
        raise ValueError(f"finger width {w} um is below the least drawn width of {tech.WMIN / 1000} um")

    cell = layout.create_cell(unique_name(layout, name or f"{flavour}_w{w_nm}_l{l_nm}_nf{nf}"))
    sd = R["licon"] + 2 * R["gate_licon_space"]          # diffusion column width
    pitch = sd + l_nm
    xmax = (nf + 1) * sd + nf * l_nm

    # diffusion
    diff = add_box(cell, "diff", 0, 0, xmax, w_nm)

    # contact columns
    licon_ys = row_positions(R["diff_licon_enc"], w_nm - R["diff_licon_enc"],
                             R["licon"], R["licon"] + R["licon_space"])
    li_bottom = licon_ys[0] - R["li_licon_enc"]
    li_top = licon_ys[-1] + R["licon"] + R["li_licon_enc"]
    mcon_ys = row_positions(li_bottom, li_top, R["mcon"], R["mcon"] + R["mcon_space"])
    via_y = snap((w_nm - R["via1"]) / 2)
    half = (R["via1"] + 2 * R["met1_via1_enc"]) // 2 + 5  # met1 column half width
    col_bottom = min(mcon_ys[0] - R["met1_mcon_enc2"], via_y - R["met1_via1_enc2"])
    col_top = max(mcon_ys[-1] + R["mcon"] + R["met1_mcon_enc2"], via_y + R["via1"] + R["met1_via1_enc2"])
    s_top = col_bottom - 2 * R["met1_space"]
    s_bottom = s_top - 300
    drains = []
    for column in range(nf + 1):
        cx = column * pitch + sd // 2
        x1 = cx - R["licon"] // 2
        for y in licon_ys:
            add_box(cell, "licon", x1, y, x1 + R["licon"], y + R["licon"])
        add_box(cell, "li", x1, li_bottom, x1 + R["li_width"], li_top)
        for y in mcon_ys:
            add_box(cell, "mcon", x1, y, x1 + R["mcon"], y + R["mcon"])
        if column % 2 == 0:
            add_box(cell, "met1", cx - half, s_bottom, cx + half, col_top)
        else:
            add_box(cell, "met1", cx - half, col_bottom, cx + half, col_top)
            vx = cx - R["via1"] // 2
            add_box(cell, "via1", vx, via_y, vx + R["via1"], via_y + R["via1"])
            drains.append(cx)

    # source bar
    s_box = add_box(cell, "met1", 0, s_bottom, xmax, s_top)

    # drain bar
    d_half = R["via1"] // 2 + R["met2_via1_enc"] + 5
    reach = R["via1"] // 2 + R["met2_via1_enc2"] + 5
    d_box = add_box(cell, "met2", min(0, drains[0] - reach), via_y + R["via1"] // 2 - d_half,
                    max(xmax, drains[-1] + reach), via_y + R["via1"] // 2 + d_half)

    # gates and gate bar
    bar_bottom = w_nm + 250
    bar_top = bar_bottom + R["licon"] + 2 * R["npc_licon_enc"]
    gates = []
    for finger in range(nf):
        gx = sd + finger * pitch
        add_box(cell, "poly", gx, -R["poly_endcap"], gx + l_nm, bar_top)
        gates.append(gx)
    bar_left, bar_right = gates[0], gates[-1] + l_nm
    pad = snap(max(0, 600 - (bar_right - bar_left)) / 2)
    bar_left, bar_right = bar_left - pad, bar_right + pad
    add_box(cell, "poly", bar_left, bar_bottom, bar_right, bar_top)
    cy = bar_bottom + R["npc_licon_enc"]
    poly_licons = row_positions(bar_left + R["poly_licon_enc"] + 20, bar_right - R["poly_licon_enc"] - 20,
                                R["licon"], R["licon"] + R["licon_space"])
    for x in poly_licons:
        add_box(cell, "licon", x, cy, x + R["licon"], cy + R["licon"])
    add_box(cell, "npc", bar_left, bar_bottom, bar_right, bar_top)
    gli = add_box(cell, "li", poly_licons[0] - R["li_licon_enc"], cy - R["li_licon_enc"],
                  poly_licons[-1] + R["licon"] + R["li_licon_enc"], cy + R["licon"] + R["li_licon_enc"])
    gate_mcons = row_positions(gli.left, gli.right, R["mcon"], R["mcon"] + R["mcon_space"])
    for x in gate_mcons:
        add_box(cell, "mcon", x, cy, x + R["mcon"], cy + R["mcon"])
    g_box = add_box(cell, "met1", min(0, gate_mcons[0] - R["met1_mcon_enc2"]), cy - R["met1_mcon_enc2"],
                    max(xmax, gate_mcons[-1] + R["mcon"] + R["met1_mcon_enc2"]),
                    cy + R["mcon"] + R["met1_mcon_enc2"])

    # implants and well
    enc = R["implant_enc"]
    implant = "nsdm" if flav["polarity"] == "n" else "psdm"
    add_box(cell, implant, -enc, -enc, xmax + enc, w_nm + enc)
    boxes = {"diff": diff}
    if flav["lvt"]:
        add_box(cell, "lvtn", -R["lvtn_gate_enc"], -R["lvtn_gate_enc"],
                xmax + R["lvtn_gate_enc"], w_nm + R["lvtn_gate_enc"])
    if flav["polarity"] == "p":
        e = R["nwell_diff_enc"]
        boxes["well"] = add_box(cell, "nwell", -e, -e, xmax + e, w_nm + e)

    # thick oxide over the whole diffusion
    if flav["thick"]:
        e = R["hvi_diff_enc"]
        boxes["hvi"] = add_box(cell, "hvi", -e, -e, xmax + e, w_nm + e)

    terminals = {"s": ("met1", s_box), "d": ("met2", d_box), "g": ("met1", g_box)}
    info = {"flavour": flavour, "w_um": w, "l_um": l, "nf": nf,
            "gates": len(gates), "drain_columns": len(drains), "source_columns": nf + 1 - len(drains)}
    return Part(cell, terminals, boxes, info)


# ---------------------------------------------------------------------------
# Substrate and well taps
# ---------------------------------------------------------------------------


def tap(layout, kind, length, kit="sky130", name=None):
    """A horizontal tap strip: 'p' ties the substrate, 'n' an n-well.

    The strip carries licons, local interconnect, mcons and a met1 bar, the
    terminal 'b'.  An n-tap draws its own n-well; the assembler merges it
    with the devices' well.
    """
    tech.check_kit(kit)
    if kind not in ("p", "n"):
        raise ValueError(f"tap kind must be 'p' or 'n', got {kind!r}")
    length_nm = to_nm(length, "tap length")
    height = R["licon"] + 2 * R["tap_licon_enc"]
    least = R["licon"] + 2 * R["tap_licon_enc"]
    if length_nm < least:
        raise ValueError(f"tap length {length} um is below {least / 1000} um")
    cell = layout.create_cell(unique_name(layout, name or f"tap_{kind}_{length_nm}"))
    body = add_box(cell, "tap", 0, 0, length_nm, height)
    xs = row_positions(R["tap_licon_enc"], length_nm - R["tap_licon_enc"],
                       R["licon"], R["licon"] + R["licon_space"])
    y = R["tap_licon_enc"]
    for x in xs:
        add_box(cell, "licon", x, y, x + R["licon"], y + R["licon"])
    li = add_box(cell, "li", xs[0] - R["li_licon_enc"], y, xs[-1] + R["licon"] + R["li_licon_enc"], y + R["licon"])
    mcons = row_positions(li.left, li.right, R["mcon"], R["mcon"] + R["mcon_space"])
    for x in mcons:
        add_box(cell, "mcon", x, y, x + R["mcon"], y + R["mcon"])
    met1 = add_box(cell, "met1", min(0, mcons[0] - R["met1_mcon_enc2"]), y - R["met1_mcon_enc"],
                   max(length_nm, mcons[-1] + R["mcon"] + R["met1_mcon_enc2"]), y + R["mcon"] + R["met1_mcon_enc"])
    enc = R["implant_enc"]
    add_box(cell, "psdm" if kind == "p" else "nsdm", -enc, -enc, length_nm + enc, height + enc)
    boxes = {"tap": body}
    if kind == "n":
        e = R["nwell_diff_enc"]
        well = kdb.Box(-e, -e, length_nm + e, height + e)
        grow = max(0, (R["nwell_width"] - well.height() + 1) // 2)
        boxes["well"] = add_box(cell, "nwell", well.left, well.bottom - grow, well.right, well.top + grow)
    return Part(cell, {"b": ("met1", met1)}, boxes, {"kind": kind, "licons": len(xs)})


# ---------------------------------------------------------------------------
# MIM capacitor unit
# ---------------------------------------------------------------------------


def mim(layout, w, l, kit="sky130", name=None, via_pitch_um=1.0):
    """A cap_mim_m3_1 unit: met3 bottom plate, capm, via3 to a met4 top plate.

    The bottom plate reaches out on the left past the capm by a landing,
    terminal 'c1', that carries via2 cuts down to a met2 bar, 'c1_bar'.  The
    top plate is met4 over the capm, terminal 'c0'.  w and l are the capm
    sizes in um.
    """
    tech.check_kit(kit)
    w_nm, l_nm = to_nm(w, "MIM width"), to_nm(l, "MIM length")
    least = max(R["capm_width"], 2 * R["capm_via3_enc"] + R["via3"])
    if w_nm < least or l_nm < least:
        raise ValueError(f"MIM sides {w} x {l} um below the least of {least / 1000} um")
    cell = layout.create_cell(unique_name(layout, name or f"mim_{w_nm}x{l_nm}"))
    capm = add_box(cell, "capm", 0, 0, w_nm, l_nm)
    landing = 1500                                   # bottom-plate contact strip, nm
    enc = R["met3_capm_enc"] + 60
    plate = add_box(cell, "met3", -enc - landing, -enc, w_nm + enc, l_nm + enc)

    # top plate
    top = add_box(cell, "met4", 0, 0, w_nm, l_nm)
    inner = kdb.Box(R["capm_via3_enc"], R["capm_via3_enc"], w_nm - R["capm_via3_enc"], l_nm - R["capm_via3_enc"])
    pitch = max(to_nm(via_pitch_um, "via pitch"), R["via3"] + R["via3_space"])
    xs = row_positions(inner.left, inner.right, R["via3"], pitch)
    ys = row_positions(inner.bottom, inner.top, R["via3"], pitch)
    for x in xs:
        for y in ys:
            add_box(cell, "via3", x, y, x + R["via3"], y + R["via3"])

    # bottom-plate landing down to met2
    land = kdb.Box(plate.left, plate.bottom, plate.left + landing - 300, plate.top)
    bar = add_box(cell, "met2", land.left, land.bottom, land.right, land.top)
    via_array(cell, "met2", "met3", land)
    terminals = {"c0": ("met4", top), "c1": ("met3", land), "c1_bar": ("met2", bar)}
    info = {"w_um": w, "l_um": l, "via3": len(xs) * len(ys)}
    return Part(cell, terminals, {"capm": capm, "plate": plate}, info)


def mim_array(layout, w, l, count, columns=None, kit="sky130", name=None, via_pitch_um=1.0):
    """An array of cap_mim_m3_1 units on one bottom plate, top plates joined.

    The units stand in rows of `columns` (default the square root of the
    count, rounded up), 2 um apart, on one met3 plate with a landing on the
    left like the unit's.  met4 bridges join the top plates.  Terminals:
    'c0' the top plate of the unit at the left of the lowest row, 'c1' the
    landing on met3, 'c1_bar' its met2 bar.
    """
    tech.check_kit(kit)
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise ValueError(f"MIM unit count must be a positive integer, got {count!r}")
    w_nm, l_nm = to_nm(w, "MIM width"), to_nm(l, "MIM length")
    least = max(R["capm_width"], 2 * R["capm_via3_enc"] + R["via3"])
    if w_nm < least or l_nm < least:
        raise ValueError(f"MIM sides {w} x {l} um below the least of {least / 1000} um")
    columns = columns or math.ceil(math.sqrt(count))
    rows = -(-count // columns)
    cell = layout.create_cell(unique_name(layout, name or f"mim_array_{count}x{w_nm}x{l_nm}"))
    gap = 2000                                       # capm to capm, nm
    bridge = 2000                                    # met4 bridge width, nm
    pitch = max(to_nm(via_pitch_um, "via pitch"), R["via3"] + R["via3_space"])
    units = []
    for index in range(count):
        row, col = divmod(index, columns)
        x, y = col * (w_nm + gap), row * (l_nm + gap)
        capm = add_box(cell, "capm", x, y, x + w_nm, y + l_nm)
        add_box(cell, "met4", x, y, x + w_nm, y + l_nm)
        xs = row_positions(x + R["capm_via3_enc"], x + w_nm - R["capm_via3_enc"], R["via3"], pitch)
        ys = row_positions(y + R["capm_via3_enc"], y + l_nm - R["capm_via3_enc"], R["via3"], pitch)
        for vx in xs:
            for vy in ys:
                add_box(cell, "via3", vx, vy, vx + R["via3"], vy + R["via3"])
        units.append(capm)
        # bridges to the left and lower neighbours
        if col > 0:
            cy = y + l_nm // 2
            add_box(cell, "met4", x - gap, cy - bridge // 2, x, cy + bridge // 2)
        if row > 0:
            cx = x + w_nm // 2
            add_box(cell, "met4", cx - bridge // 2, y - gap, cx + bridge // 2, y)
    right = max(u.right for u in units)
    top = max(u.top for u in units)
    landing = 1500
    enc = R["met3_capm_enc"] + 60
    plate = add_box(cell, "met3", -enc - landing, -enc, right + enc, top + enc)
    land = kdb.Box(plate.left, plate.bottom, plate.left + landing - 300, plate.top)
    bar = add_box(cell, "met2", land.left, land.bottom, land.right, land.top)
    via_array(cell, "met2", "met3", land)
    terminals = {"c0": ("met4", units[0]), "c1": ("met3", land), "c1_bar": ("met2", bar)}
    info = {"w_um": w, "l_um": l, "count": count, "columns": columns, "rows": rows}
    return Part(cell, terminals, {"capm": units[0], "plate": plate}, info)


# ---------------------------------------------------------------------------
# P+ poly resistor
# ---------------------------------------------------------------------------


def poly_resistor(layout, model, w, l, kit="sky130", name=None):
    """A 0.35 um P+ poly resistor, res_high_po_0p35 or res_xhigh_po_0p35.

    The body is vertical, from y = 0 to y = l, and the poly resistor marker
    (66/13) covers exactly it, ending at the inner edges of the two contact
    slots.  l is therefore the kit model's L: Magic extracts the implanted
    poly between its contact areas, 0.16 um shorter, and adds 0.16 um back.
    Each head is a 0.19 by 2.0 um licon slot with 0.08 um of poly round it,
    local interconnect over the head and a column of mcons up to a met1
    head, terminal 'r0' below the body and 'r1' above it.  p+ implant,
    NPC and the model's poly implant (RPM or URPM, 1.27 um wide) cover the
    whole poly.  Sizes are in um, and w must be the model's 0.35 um.
    """
    tech.check_kit(kit)
    record = tech.resistor(model)
    w_nm, l_nm = to_nm(w, "resistor width"), to_nm(l, "resistor length")
    if w_nm != record["width"]:
        raise ValueError(f"{model} is {record['width'] / 1000} um wide, got {w} um")
    if l_nm < R["res_lmin"]:
        raise ValueError(f"resistor length {l} um is below the least of {R['res_lmin'] / 1000} um")
    short = model.split("__")[1]
    cell = layout.create_cell(unique_name(layout, name or f"{short}_l{l_nm}"))
    enc, slot = R["res_poly_cont_enc"], R["res_cont_l"]
    head = slot + enc                                   # poly past the body at each end

    body = add_box(cell, "polyres", 0, 0, w_nm, l_nm)
    poly = add_box(cell, "poly", 0, -head, w_nm, l_nm + head)
    terminals = {}
    for terminal, y1 in (("r0", -slot), ("r1", l_nm)):
        x1 = (w_nm - R["res_cont_w"]) // 2
        add_box(cell, "licon", x1, y1, x1 + R["res_cont_w"], y1 + slot)
        # li and met1 over the head (li.5)
        pad = add_box(cell, "li", 0, y1 - enc, w_nm, y1 + slot + enc)
        via_array(cell, "li", "met1", pad)
        terminals[terminal] = ("met1", add_box(cell, "met1", pad.left, pad.bottom, pad.right, pad.top))

    e = R["res_npc_enc"]
    add_box(cell, "npc", poly.left - e, poly.bottom - e, poly.right + e, poly.top + e)
    e = R["res_psdm_enc"]
    add_box(cell, "psdm", poly.left - e, poly.bottom - e, poly.right + e, poly.top + e)
    half = R["res_rpm_width"] // 2
    cx = w_nm // 2
    e = R["res_rpm_end"]
    implant = add_box(cell, record["implant"], cx - half, poly.bottom - e, cx + half, poly.top + e)
    s = R["res_space"]
    keep = kdb.Box(poly.left - s, poly.bottom - s, poly.right + s, poly.top + s)
    boxes = {"body": body, "poly": poly, "implant": implant, "keepout": keep + implant}
    info = {"model": model, "w_um": w, "l_um": l}
    return Part(cell, terminals, boxes, info)


# ---------------------------------------------------------------------------
# Pins
# ---------------------------------------------------------------------------


def pin(cell, metal, box, text):
    """Label a port on metal: a pin shape and the text on the label layer."""
    if metal not in tech.LABEL_LAYERS:
        raise ValueError(f"pins go on {', '.join(tech.LABEL_LAYERS)}, not {metal!r}")
    if not text or any(ch.isspace() for ch in text):
        raise ValueError(f"pin text must be one word, got {text!r}")
    layout = cell.layout()
    label, pin_layer = tech.LABEL_LAYERS[metal]
    cell.shapes(layout.layer(*pin_layer)).insert(box)
    centre = box.center()
    cell.shapes(layout.layer(*label)).insert(kdb.Text(text, kdb.Trans(centre.x, centre.y)))
    cell.shapes(layout.layer(*pin_layer)).insert(kdb.Text(text, kdb.Trans(centre.x, centre.y)))
    return box
