# ---------------------------------------------------------------------------
# tech.py    SKY130 layers, device flavours and drawing rules
# ---------------------------------------------------------------------------
"""Layer numbers, flavours and the rule values the primitives draw to.

Every length is an integer in nanometres (the layout database unit is
1 nm).  The values are the SKY130 periodic-table rules, each with the margin
noted where the primitives draw wider than the minimum.
"""

# ---------------------------------------------------------------------------
# Kits
# ---------------------------------------------------------------------------
KITS = ("sky130",)

# ---------------------------------------------------------------------------
# GDS layers (layer, datatype)
# ---------------------------------------------------------------------------
LAYERS = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "npc":    (95, 20),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "lvtn":   (125, 44),
    "hvi":    (75, 20),     # thick gate oxide of the 5 V devices
    "li":     (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via1":   (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "via3":   (70, 44),
    "met4":   (71, 20),
    "capm":   (89, 44),
    "polyres": (66, 13),    # poly resistor marker, body between the contact cuts
    "rpm":    (86, 20),     # P+ poly implant of res_high_po
    "urpm":   (79, 20),     # P+ poly implant of res_xhigh_po
    "prbndry": (235, 4),
}

# label (text) and pin datatypes of each routing layer
LABEL_LAYERS = {
    "li":   ((67, 5), (67, 16)),
    "met1": ((68, 5), (68, 16)),
    "met2": ((69, 5), (69, 16)),
    "met3": ((70, 5), (70, 16)),
    "met4": ((71, 5), (71, 16)),
}

# ---------------------------------------------------------------------------
# MOS flavours
# ---------------------------------------------------------------------------
# polarity, least drawn length (nm), threshold implant, thick gate oxide
# nfet_g5v0d10v5 is the 5 V nfet.  Its diffusion lies under hvi (75/20), which
# makes Magic read it as mvnfet, and its least length is that of hvpoly.13.
FLAVOURS = {
    "nfet_01v8":      {"polarity": "n", "lmin": 150, "lvt": False, "thick": False},
    "pfet_01v8":      {"polarity": "p", "lmin": 150, "lvt": False, "thick": False},
    "nfet_01v8_lvt":  {"polarity": "n", "lmin": 150, "lvt": True,  "thick": False},
    "pfet_01v8_lvt":  {"polarity": "p", "lmin": 350, "lvt": True,  "thick": False},
    "nfet_g5v0d10v5": {"polarity": "n", "lmin": 500, "lvt": False, "thick": True},
}

WMIN = 420          # least finger width drawn, nm
GRID = 5            # manufacturing grid, nm

# ---------------------------------------------------------------------------
# Poly resistors
# ---------------------------------------------------------------------------
# The 0.35 um wide P+ poly resistors.  Both are poly under the poly resistor
# marker (66/13) with p+ implant and NPC.  Magic tells them apart by their
# poly implant, RPM for res_high_po and URPM for res_xhigh_po, and the
# KLayout LVS deck by the same layers and the 0.35 um width.
RESISTORS = {
    "sky130_fd_pr__res_high_po_0p35":  {"implant": "rpm",  "width": 350},
    "sky130_fd_pr__res_xhigh_po_0p35": {"implant": "urpm", "width": 350},
}

# ---------------------------------------------------------------------------
# Rules (nm)
# ---------------------------------------------------------------------------
R = {
    # diffusion and tap
    "diff_space":        270,
    "diff_licon_enc":     60,   # 0.04 rule, 0.06 drawn on every side
    "tap_licon_enc":     120,
    "tap_diff_space":    270,
    # poly
    "poly_width":        150,
    "poly_space":        210,
    "poly_endcap":       150,   # 0.13 rule
    "poly_diff_space":    75,
    "poly_licon_enc":     80,   # 0.05 rule with 0.08 on one pair
    "polycon_diff_space": 190,
    "gate_licon_space":   60,   # 0.055 rule
    "npc_licon_enc":     100,
    # contacts and local interconnect
    "licon":             170,
    "licon_space":       170,
    "li_width":          170,
    "li_space":          170,
    "li_licon_enc":       80,
    "mcon":              170,
    "mcon_space":        190,
    "met1_mcon_enc":      30,
    "met1_mcon_enc2":     60,
    # metal stack
    "met1_width":        140,
    "met1_space":        140,
    "via1":              150,
    "via1_space":        170,
    "met1_via1_enc":      55,
    "met1_via1_enc2":     85,
    "met2_via1_enc":      55,
    "met2_via1_enc2":     85,
    "met2_width":        140,
    "met2_space":        140,
    "via2":              200,
    "via2_space":        200,
    "met2_via2_enc":      40,
    "met2_via2_enc2":     85,
    "met3_via2_enc":      65,
    "met3_width":        300,
    "met3_space":        300,
    "via3":              200,
    "via3_space":        200,
    "met3_via3_enc":      60,
    "met3_via3_enc2":     90,
    "met4_via3_enc":      65,
    "met4_width":        300,
    "met4_space":        300,
    # implants and wells
    "implant_enc":       125,
    "implant_width":     380,
    "lvtn_gate_enc":     180,
    "nwell_diff_enc":    180,
    "nwell_width":       840,
    "nwell_space":      1270,
    # thick oxide (hvi) of the 5 V devices
    "hvi_diff_enc":      185,   # hvdifftap.22 0.18, drawn as Magic grows it
    "hvi_width":         600,   # hvi.1
    "hvi_space":         700,   # hvi.2a
    "hvi_nwell_space":   700,   # hvi.5
    "hvi_lvdiff_space":  180,   # hvdifftap.23, diff or tap outside hvi
    "mv_nwell_space":    825,   # MV diffusion to LV n-well, Magic's hvi.5 + nsd/psd.5
    "mv_lv_diff_space":  360,   # MV to LV diffusion of one type, Magic's difftap.22 + .23
    # MIM capacitor
    "capm_width":       1000,
    "capm_space":        840,
    "met3_capm_enc":     140,
    "capm_via3_enc":     200,   # 0.14 rule
    "capm_met3_space":  1340,   # Magic's capm.11 against unrelated met3
    "met3_plate_space": 1200,
    # P+ poly resistors (the kit's Magic rules and KLayout decks)
    "res_lmin":          500,   # the kit PCell's least length
    "res_cont_w":        190,   # licon.1b, the slot across the body
    "res_cont_l":       2000,   # licon.1c, the slot along the body
    "res_poly_cont_enc":  80,   # licon.8a, poly around the slot
    "res_npc_enc":       100,   # Magic's NPC grows 0.095 around the poly
    "res_psdm_enc":      110,   # Magic's PSDM grows 0.11 around the poly
    "res_rpm_end":       200,   # RPM past the poly ends (Magic grows 0.2)
    "res_rpm_width":    1270,   # rpm.1a / urpm.1a
    "res_space":         480,   # poly.9, to diffusion and unrelated poly
}


def snap(value_nm):
    """Round a length in nm up to the manufacturing grid."""
    value_nm = int(round(value_nm))
    return -(-value_nm // GRID) * GRID


def check_kit(kit):
    """Refuse a kit the generator does not draw."""
    if kit not in KITS:
        raise ValueError(f"unknown kit '{kit}': namsa.layout draws {', '.join(KITS)}")


def flavour(name):
    """Return the flavour record, refusing an unknown name."""
    if name not in FLAVOURS:
        raise ValueError(f"unknown MOS flavour '{name}': known are {', '.join(sorted(FLAVOURS))}")
    return FLAVOURS[name]


def resistor(model):
    """Return the poly resistor record, refusing an unknown model."""
    if model not in RESISTORS:
        raise ValueError(f"unknown poly resistor '{model}': known are {', '.join(sorted(RESISTORS))}")
    return RESISTORS[model]
