# ---------------------------------------------------------------------------
# grid.py    characterisation grid, corners and table naming
# ---------------------------------------------------------------------------
"""The grid of the plan, section 6.2, and the layout of a stored table.

A table is build/tables/FLAVOUR_CORNER_TEMP.npz.  It holds one array per
quantity of QUANTITIES, each of shape (lengths, vbs, vds, vgs), and a
string array `header` holding the JSON of the grid and its provenance.
Biases are magnitudes for either polarity: vgs and vds count from the
source towards the channel's on state, and vbs is zero or negative for a
reverse-biased body.  Values are the model's own, for one finger of the
table's finger width, as ngspice reports them (BSIM4 transcapacitances cgs
and cgd are negative; overlap and junction capacitances are apart).

The kit's models are binned in width as well as length, and current per
width is not constant: pfet_01v8_lvt at tt, 27 C, L = 1.5 um carries about
half as much current per um in 8 um fingers as in 1 um fingers in moderate
inversion, and a seventh in weak inversion (characterisation page, section
on finger width).  So a table holds one finger width, FINGER_WIDTH_UM for
the grid, and each finger width that a design names gets a table of its
own, FLAVOUR_CORNER_TEMP_wWIDTH.npz.
"""

import pathlib

import numpy as np
import yaml

ROOT = pathlib.Path(__file__).resolve().parents[2]

# ---------------------------------------------------------------------------
# Flavours and corners
# ---------------------------------------------------------------------------
# polarity and least model length, um
FLAVOURS = {
    "nfet_01v8":      {"polarity": "n", "lmin": 0.15},
    "pfet_01v8":      {"polarity": "p", "lmin": 0.15},
    "nfet_01v8_lvt":  {"polarity": "n", "lmin": 0.15},
    "pfet_01v8_lvt":  {"polarity": "p", "lmin": 0.35},
    # thick-oxide nfet, binned from 0.5 um, characterised for the input pair
    "nfet_g5v0d10v5": {"polarity": "n", "lmin": 0.5},
}
# least finger width of every flavour, um (the kit's diffusion width rule)
WMIN_UM = 0.42
# design-table keys of a flavour: (type_dict, th_dict) values
KINDS = {
    ("n", "standard"):  "nfet_01v8",
    ("n", "lvt"):       "nfet_01v8_lvt",
    ("p", "standard"):  "pfet_01v8",
    ("p", "lvt"):       "pfet_01v8_lvt",
    ("n", "g5v0d10v5"): "nfet_g5v0d10v5",
}
CORNERS = ("tt", "ss", "sf", "ff", "fs")
DEFAULT_CONDITIONS = (("tt", 27.0), ("ss", -40.0), ("sf", -40.0), ("ff", 125.0), ("fs", 125.0))

# ---------------------------------------------------------------------------
# Axes
# ---------------------------------------------------------------------------
GRID_LENGTHS_UM = (0.5, 0.75, 1.0, 2.0, 4.0, 8.0)
FINGER_WIDTH_UM = 1.0
VBS = (0.0, -0.3, -0.6)
# BSIM4 reports cgg, cgs, cgd and cdd without the overlap and junction
# capacitances, so those are stored too and lookup adds them
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "vth",
              "cgso", "cgdo", "cgbo", "capbd", "capbs", "vdsat")
FORMAT = 3


def segments(fine_stop, fine_step, coarse_step, stop):
    """Points of a two-step axis: fine up to fine_stop, coarse to stop."""
    fine = np.round(np.arange(0.0, fine_stop + fine_step / 2, fine_step), 6)
    coarse = np.round(np.arange(fine_stop + coarse_step, stop + coarse_step / 2, coarse_step), 6)
    return fine, coarse


# 5 mV below 0.3 V for leakage, 20 mV above
VGS_FINE, VGS_COARSE = segments(0.3, 0.005, 0.02, 1.8)
# 10 mV below 0.3 V for triode and dropout, 60 mV above
VDS_FINE, VDS_COARSE = segments(0.3, 0.01, 0.06, 1.8)
VGS = tuple(float(v) for v in np.concatenate([VGS_FINE, VGS_COARSE]))
VDS = tuple(float(v) for v in np.concatenate([VDS_FINE, VDS_COARSE]))


def lengths(flavour, extra=()):
    """Grid lengths of a flavour in um: its minimum, the grid, any extra."""
    if flavour not in FLAVOURS:
        raise ValueError(f"unknown flavour {flavour!r}")
    lmin = FLAVOURS[flavour]["lmin"]
    for value in extra:
        if round(value, 6) < lmin:
            raise ValueError(f"length {value} um is below {flavour}'s minimum of {lmin} um")
    values = {lmin, *GRID_LENGTHS_UM, *extra}
    return tuple(sorted(round(v, 6) for v in values if round(v, 6) >= lmin))


def table_name(flavour, corner, temp_c, width_um=None):
    """File name of a table, e.g. nfet_01v8_ss_-40.npz or pfet_01v8_lvt_tt_27_w8.npz.

    The grid's finger width has the short name; any other width is named.
    """
    width = FINGER_WIDTH_UM if width_um is None else round(float(width_um), 6)
    suffix = "" if width == FINGER_WIDTH_UM else f"_w{width:g}"
    return f"{flavour}_{corner}_{temp_c:g}{suffix}.npz"


def check_width(flavour, width_um):
    """A finger width in um, rounded to the 1 nm grid; ValueError below the least."""
    if isinstance(width_um, bool) or not isinstance(width_um, (int, float)) \
            or not np.isfinite(width_um):
        raise ValueError(f"finger width {width_um!r} is not a number")
    width = round(float(width_um), 6)
    if width < WMIN_UM:
        raise ValueError(f"finger width {width:g} um is below {flavour}'s minimum of "
                         f"{WMIN_UM:g} um")
    return width


def named_lengths(root=ROOT):
    """Lengths in um that the repository's specs and designs name.

    The plan's grid holds the lengths that the specs name (section 6.2), and
    the lookup interpolates no length, so each l_dict value of specs/*.yaml
    and designs/*/design.yaml (metres, a value or a list) joins the tables.
    """
    root = pathlib.Path(root)
    values = set()
    for path in sorted(root.glob("specs/*.yaml")) + sorted(root.glob("designs/*/design.yaml")):
        try:
            data = yaml.safe_load(path.read_text())
        except yaml.YAMLError as error:
            raise ValueError(f"{path.name}: not YAML ({error})") from None
        l_dict = (data or {}).get("l_dict") or {}
        if not isinstance(l_dict, dict):
            raise ValueError(f"{path}: l_dict is not a mapping")
        for key, value in l_dict.items():
            for item in value if isinstance(value, list) else [value]:
                if isinstance(item, bool) or not isinstance(item, (int, float)) or item <= 0:
                    raise ValueError(f"{path}: l_dict {key} holds {item!r}, not a length in m")
                values.add(round(float(item) * 1e6, 6))
    return tuple(sorted(values))


def named_widths(root=ROOT):
    """Finger widths in um that the repository's designs name, by flavour.

    A finger is w_dict times wm_dict of its device (metres), as the netlist
    writes it; its flavour comes from type_dict and th_dict.
    """
    root = pathlib.Path(root)
    widths = {}
    for path in sorted(root.glob("designs/*/design.yaml")):
        try:
            data = yaml.safe_load(path.read_text())
        except yaml.YAMLError as error:
            raise ValueError(f"{path.name}: not YAML ({error})") from None
        data = data or {}
        tables = {}
        for key in ("w_dict", "wm_dict", "type_dict", "th_dict"):
            tables[key] = data.get(key) or {}
            if not isinstance(tables[key], dict):
                raise ValueError(f"{path}: {key} is not a mapping")
        for key, width in tables["w_dict"].items():
            kind = (tables["type_dict"].get(key), tables["th_dict"].get(key))
            if kind not in KINDS:
                raise ValueError(f"{path}: {key} has no known flavour (type_dict "
                                 f"{kind[0]!r}, th_dict {kind[1]!r})")
            multiple = tables["wm_dict"].get(key, 1)
            for value, name in ((width, "w_dict"), (multiple, "wm_dict")):
                if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                    raise ValueError(f"{path}: {name} {key} holds {value!r}, not a "
                                     f"positive number")
            flavour = KINDS[kind]
            finger = check_width(flavour, float(width) * float(multiple) * 1e6)
            widths.setdefault(flavour, set()).add(finger)
    return {flavour: tuple(sorted(values)) for flavour, values in sorted(widths.items())}


def flavour_lengths(flavour, named):
    """The named lengths a flavour's model accepts (at or above its minimum)."""
    lmin = FLAVOURS[flavour]["lmin"]
    return tuple(value for value in named if value >= lmin)
