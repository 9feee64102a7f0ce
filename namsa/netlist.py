# ---------------------------------------------------------------------------
# netlist.py    LDO subcircuit writer from design.yaml
# ---------------------------------------------------------------------------

import argparse
import pathlib
import sys

import yaml

# ---------------------------------------------------------------------------
# Kit devices
# ---------------------------------------------------------------------------

MODELS = {
    ("n", "standard"): "sky130_fd_pr__nfet_01v8",
    ("n", "lvt"):      "sky130_fd_pr__nfet_01v8_lvt",
    ("p", "standard"): "sky130_fd_pr__pfet_01v8",
    ("p", "lvt"):      "sky130_fd_pr__pfet_01v8_lvt",
}

MIN_LENGTH_UM = {
    "sky130_fd_pr__nfet_01v8":     0.15,
    "sky130_fd_pr__nfet_01v8_lvt": 0.15,
    "sky130_fd_pr__pfet_01v8":     0.15,
    "sky130_fd_pr__pfet_01v8_lvt": 0.35,
}

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# typical-corner MIM constants of the kit, farad per um2 and per um
MIM_AREA_F_PER_UM2      = 2.00e-15
MIM_PERIMETER_F_PER_UM  = 0.19e-15

PORTS   = ("vdd", "vss", "vref", "ibias", "fb", "vout")
DEVICES = ("ser", "amp_in", "amp_load", "amp_tail", "amp_mir", "bleed")
DICTS   = ("type_dict", "th_dict", "l_dict", "w_dict", "wm_dict", "nf_dict")
BLEED_FORMS = ("mirror", "gated")

# finger width limits in um
FINGER_WIDTH_MIN_UM = 0.42
FINGER_WIDTH_MAX_UM = 8.0

# ---------------------------------------------------------------------------
# Connections, instance name and d g s b per device key
# ---------------------------------------------------------------------------

CONNECTIONS = {
    "ser":      [("XMser",   ("vout", "gp", "vdd", "vdd"))],
    "amp_in":   [("XMin_d",  ("x", "fb", "tail", "vss")),
                 ("XMin_o",  ("gp", "vref", "tail", "vss"))],
    "amp_load": [("XMld_d",  ("x", "x", "vdd", "vdd")),
                 ("XMld_o",  ("gp", "x", "vdd", "vdd"))],
    "amp_tail": [("XMtail",  ("tail", "ibias", "vss", "vss"))],
    "amp_mir":  [("XMmir",   ("ibias", "ibias", "vss", "vss"))],
}

BLEED_CONNECTIONS = {
    "mirror": ("vout", "ibias", "vss", "vss"),
    "gated":  ("vout", "gp", "vss", "vss"),
}


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------

def _need(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise ValueError(f"{where}.{key}: missing")
    return mapping[key]


def _positive_float(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{where}: expected a number, got {value!r}")
    if not value > 0:
        raise ValueError(f"{where}: must be positive, got {value!r}")
    return float(value)


def _positive_int(value, where):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{where}: expected an integer, got {value!r}")
    if value <= 0:
        raise ValueError(f"{where}: must be positive, got {value!r}")
    return value


def _on_grid(value_um, where):
    # 0.01 um grid check
    steps = round(value_um * 100)
    if abs(steps - value_um * 100) > 1e-6:
        raise ValueError(f"{where}: {value_um} um is off the 0.01 um grid")
    return steps / 100


def load_design(path):
    """Read design.yaml and return its mapping, checked."""
    with open(path) as handle:
        design = yaml.safe_load(handle)
    if not isinstance(design, dict):
        raise ValueError(f"{path}: top level is not a mapping")
    check_design(design)
    return design


def check_design(design):
    """Raise ValueError naming the first bad key of a design mapping."""
    devices = list(DEVICES) if "bleed" in design else list(DEVICES[:-1])
    for name in DICTS:
        table = _need(design, name, "design")
        if not isinstance(table, dict):
            raise ValueError(f"{name}: not a mapping")
        for key in table:
            if key not in DEVICES:
                raise ValueError(f"{name}.{key}: unknown device")
        for key in devices:
            _need(table, key, name)
    for key in devices:
        model = device_model(design, key)
        l_um = _on_grid(_positive_float(design["l_dict"][key], f"l_dict.{key}") * 1e6,
                        f"l_dict.{key}")
        if l_um < MIN_LENGTH_UM[model] - 1e-9:
            raise ValueError(f"l_dict.{key}: {l_um} um is below the "
                             f"{MIN_LENGTH_UM[model]} um minimum of {model}")
        _positive_float(design["w_dict"][key], f"w_dict.{key}")
        multiplier = design["wm_dict"][key]
        if isinstance(multiplier, bool) or multiplier not in (1, 2):
            raise ValueError(f"wm_dict.{key}: must be 1 or 2, got {multiplier!r}")
        width_um = _on_grid(finger_width_um(design, key), f"w_dict.{key}")
        if not FINGER_WIDTH_MIN_UM <= width_um <= FINGER_WIDTH_MAX_UM:
            raise ValueError(f"w_dict.{key}: finger width {width_um} um is outside "
                             f"{FINGER_WIDTH_MIN_UM} to {FINGER_WIDTH_MAX_UM} um")
        fingers = _positive_int(design["nf_dict"][key], f"nf_dict.{key}")
        if fingers % 2:
            raise ValueError(f"nf_dict.{key}: finger count {fingers} is odd")
    if "bleed" in design:
        form = _need(design["bleed"], "form", "bleed")
        if form not in BLEED_FORMS:
            raise ValueError(f"bleed.form: unknown form {form!r}")
    caps = _need(design, "cap_dict", "design")
    _positive_float(_need(caps, "cdecap_amp", "cap_dict"), "cap_dict.cdecap_amp")
    _positive_float(_need(caps, "cdecap_load", "cap_dict"), "cap_dict.cdecap_load")
    mim = _need(design, "mim", "design")
    for key in ("unit_w", "unit_l", "cc_w", "cc_l"):
        _positive_float(_need(mim, key, "mim"), f"mim.{key}")
    _positive_int(_need(mim, "cload_units", "mim"), "mim.cload_units")
    if abs(mim["unit_w"] - 25e-6) > 1e-12 or abs(mim["unit_l"] - 25e-6) > 1e-12:
        raise ValueError("mim.unit_w: the load unit is fixed at 25 um by 25 um")


# ---------------------------------------------------------------------------
# Derived figures
# ---------------------------------------------------------------------------

def device_model(design, key):
    kind, threshold = design["type_dict"][key], design["th_dict"][key]
    if kind not in ("n", "p"):
        raise ValueError(f"type_dict.{key}: unknown device type {kind!r}")
    if threshold not in ("standard", "lvt"):
        raise ValueError(f"th_dict.{key}: unknown threshold flavour {threshold!r}")
    return MODELS[(kind, threshold)]


def finger_width_um(design, key):
    return round(design["w_dict"][key] * design["wm_dict"][key] * 1e6, 6)


def mim_capacitance(w_um, l_um):
    """Typical-corner MIM capacitance in farads of one W by L plate."""
    return w_um * l_um * MIM_AREA_F_PER_UM2 + 2 * (w_um + l_um) * MIM_PERIMETER_F_PER_UM


# ---------------------------------------------------------------------------
# Instances
# ---------------------------------------------------------------------------

def ldo_instances(design):
    """List the cell's instances as dicts of name, model, nets and params."""
    check_design(design)
    instances = []
    connections = dict(CONNECTIONS)
    if "bleed" in design:
        connections["bleed"] = [("XMbleed", BLEED_CONNECTIONS[design["bleed"]["form"]])]
    for key in DEVICES:
        if key not in connections:
            continue
        model = device_model(design, key)
        params = {
            "w":  finger_width_um(design, key),
            "l":  round(design["l_dict"][key] * 1e6, 6),
            "nf": int(design["nf_dict"][key]),
        }
        for name, nets in connections[key]:
            instances.append({
                "name":   name,
                "model":  model,
                "nets":   dict(zip(("d", "g", "s", "b"), nets)),
                "params": dict(params),
            })
    mim = design["mim"]
    instances.append({
        "name":   "XCc",
        "model":  MIM_MODEL,
        "nets":   {"c0": "gp", "c1": "vout"},
        "params": {"w": round(mim["cc_w"] * 1e6, 6), "l": round(mim["cc_l"] * 1e6, 6)},
    })
    for index in range(1, mim["cload_units"] + 1):
        instances.append({
            "name":   f"XCload{index}",
            "model":  MIM_MODEL,
            "nets":   {"c0": "vout", "c1": "vss"},
            "params": {"w": round(mim["unit_w"] * 1e6, 6), "l": round(mim["unit_l"] * 1e6, 6)},
        })
    return instances


def _format(value):
    return f"{value:g}"


def instance_line(instance):
    params = instance["params"]
    if instance["model"] == MIM_MODEL:
        nets = " ".join(instance["nets"][t] for t in ("c0", "c1"))
        return (f"{instance['name']} {nets} {instance['model']} "
                f"W={_format(params['w'])} L={_format(params['l'])}")
    nets = " ".join(instance["nets"][t] for t in ("d", "g", "s", "b"))
    # m= repeats the kit device; mult= gives the kit's mismatch term the whole
    # gate area, which it divides by sqrt(l * w * mult), as the kit's xschem
    # symbols write it.  Without it a Monte Carlo run draws each device's
    # threshold as for one finger (mismatch page, section on the draw).
    return (f"{instance['name']} {nets} {instance['model']} "
            f"W={_format(params['w'])} L={_format(params['l'])} nf=1 "
            f"mult={params['nf']} m={params['nf']}")


def kit_vector(path, model, quantity):
    """ngspice vector of a quantity of the transistor inside a kit device.

    `path` is the instance path down to the kit subcircuit, such as
    xldo.xmin_d; the kit names its transistor m<model> inside it.
    """
    return f"@m.{path}.m{model}[{quantity}]"


def cell_models(cell):
    """Model of each transistor instance of a cell netlist, by lower-case instance name."""
    models = {}
    for line in pathlib.Path(cell).read_text().splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].lower().startswith("xm"):
            models[fields[0].lower()] = fields[5].lower()
    return models


# ---------------------------------------------------------------------------
# Writer
# ---------------------------------------------------------------------------

def ldo_text(design, source="designs/ldo/design.yaml"):
    lines = [
        f"* generated by namsa/netlist.py from {source}; do not edit",
        f".subckt ldo {' '.join(PORTS)}",
    ]
    lines += [instance_line(instance) for instance in ldo_instances(design)]
    lines += [".ends ldo", ""]
    return "\n".join(lines)


def write_ldo(design, path, source="designs/ldo/design.yaml"):
    text = ldo_text(design, source)
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m namsa.netlist",
                                     description="write the ldo subcircuit")
    parser.add_argument("design")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        design = load_design(args.design)
        text = ldo_text(design, args.design)
    except (OSError, ValueError, yaml.YAMLError) as error:
        message = " ".join(str(error).split())
        print(f"netlist: {args.design}: {message}", file=sys.stderr)
        return 2
    output = pathlib.Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
