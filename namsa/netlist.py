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
    ("n", "standard"):  "sky130_fd_pr__nfet_01v8",
    ("n", "lvt"):       "sky130_fd_pr__nfet_01v8_lvt",
    ("p", "standard"):  "sky130_fd_pr__pfet_01v8",
    ("p", "lvt"):       "sky130_fd_pr__pfet_01v8_lvt",
    ("n", "g5v0d10v5"): "sky130_fd_pr__nfet_g5v0d10v5",
}

MIN_LENGTH_UM = {
    "sky130_fd_pr__nfet_01v8":      0.15,
    "sky130_fd_pr__nfet_01v8_lvt":  0.15,
    "sky130_fd_pr__pfet_01v8":      0.15,
    "sky130_fd_pr__pfet_01v8_lvt":  0.35,
    "sky130_fd_pr__nfet_g5v0d10v5": 0.5,
}

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# poly resistors that rz may take, 0.35 um wide
RESISTOR_MODELS = ("sky130_fd_pr__res_high_po_0p35", "sky130_fd_pr__res_xhigh_po_0p35")
RESISTOR_WIDTH_UM = 0.35

# typical-corner MIM constants of the kit, farad per um2 and per um
MIM_AREA_F_PER_UM2      = 2.00e-15
MIM_PERIMETER_F_PER_UM  = 0.19e-15

PORTS   = ("vdd", "vss", "vref", "ibias", "fb", "vout")
DEVICES = ("ser", "amp_in", "amp_load", "amp_tail", "amp_mir", "bleed")
DICTS   = ("type_dict", "th_dict", "l_dict", "w_dict", "wm_dict", "nf_dict")
BLEED_FORMS = ("mirror", "gated")

# device keys whose output-side instance may take its own finger count
OUTPUT_LEGS = {"amp_load": "XMld_o"}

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

# The gated bleed is the mirror sink below an nfet whose gate is on the pass
# gate, so that it draws nothing at the drive end, where gp is low.
BLEED_CONNECTIONS = {
    "mirror": [("XMbleed", ("vout", "ibias", "vss", "vss"))],
    "gated":  [("XMbgate", ("vout", "gp", "bx", "vss")),
               ("XMbleed", ("bx", "ibias", "vss", "vss"))],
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
        if form == "gated":
            fingers = _positive_int(_need(design["bleed"], "gate_nf", "bleed"),
                                    "bleed.gate_nf")
            if fingers % 2:
                raise ValueError(f"bleed.gate_nf: finger count {fingers} is odd")
    output_legs(design)
    resistor(design)
    caps = _need(design, "cap_dict", "design")
    _positive_float(_need(caps, "cdecap_amp", "cap_dict"), "cap_dict.cdecap_amp")
    _positive_float(_need(caps, "cdecap_load", "cap_dict"), "cap_dict.cdecap_load")
    mim = _need(design, "mim", "design")
    for key in ("unit_w", "unit_l", "cc_w", "cc_l"):
        _positive_float(_need(mim, key, "mim"), f"mim.{key}")
    _positive_int(_need(mim, "bank_units", "mim"), "mim.bank_units")
    if abs(mim["unit_w"] - 25e-6) > 1e-12 or abs(mim["unit_l"] - 25e-6) > 1e-12:
        raise ValueError("mim.unit_w: the load unit is fixed at 25 um by 25 um")


def output_legs(design):
    """Finger count of each output-side instance that design.yaml gives its own.

    The optional key output_leg maps amp_load to the fingers of XMld_o, while
    XMld_d keeps nf_dict's count.  Returns {instance: fingers}, empty without it.
    """
    if "output_leg" not in design:
        return {}
    legs = design["output_leg"]
    if not isinstance(legs, dict):
        raise ValueError(f"output_leg: expected a mapping of amp_load to a finger count, "
                         f"got {legs!r}")
    for key in legs:
        if key not in OUTPUT_LEGS:
            raise ValueError(f"output_leg.{key}: unknown key, known is "
                             f"{', '.join(OUTPUT_LEGS)}")
    fingers = {}
    for key, name in OUTPUT_LEGS.items():
        count = _positive_int(_need(legs, key, "output_leg"), f"output_leg.{key}")
        if count % 2:
            raise ValueError(f"output_leg.{key}: finger count {count} is odd")
        fingers[name] = count
    return fingers


def resistor(design):
    """rz of a design as {model, w, l, ohms} in um and ohms, or None without one.

    design.yaml holds rz as a mapping of model, w and l in metres and the
    ohms it has at tt 27 C; a number 0 (or no key) means cc on the pass gate.
    """
    value = design.get("rz", 0)
    if value is None or (not isinstance(value, (dict, bool)) and value == 0):
        return None
    if not isinstance(value, dict):
        raise ValueError(f"rz: expected a mapping of model, w, l and ohms, or 0, got {value!r}")
    model = _need(value, "model", "rz")
    if model not in RESISTOR_MODELS:
        raise ValueError(f"rz.model: unknown resistor {model!r}, known are "
                         f"{', '.join(RESISTOR_MODELS)}")
    w_um = _on_grid(_positive_float(_need(value, "w", "rz"), "rz.w") * 1e6, "rz.w")
    if abs(w_um - RESISTOR_WIDTH_UM) > 1e-9:
        raise ValueError(f"rz.w: {model} is {RESISTOR_WIDTH_UM} um wide, got {w_um} um")
    l_um = _on_grid(_positive_float(_need(value, "l", "rz"), "rz.l") * 1e6, "rz.l")
    ohms = _positive_float(_need(value, "ohms", "rz"), "rz.ohms")
    return {"model": model, "w": w_um, "l": l_um, "ohms": ohms}


# ---------------------------------------------------------------------------
# Derived figures
# ---------------------------------------------------------------------------

def device_model(design, key):
    kind, threshold = design["type_dict"][key], design["th_dict"][key]
    if kind not in ("n", "p"):
        raise ValueError(f"type_dict.{key}: unknown device type {kind!r}")
    if not isinstance(threshold, str) or (kind, threshold) not in MODELS:
        known = " ".join(name for device_type, name in MODELS if device_type == kind)
        raise ValueError(f"th_dict.{key}: unknown threshold flavour {threshold!r} for a "
                         f"{kind} device, known are {known}")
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
    legs = output_legs(design)
    connections = dict(CONNECTIONS)
    if "bleed" in design:
        connections["bleed"] = BLEED_CONNECTIONS[design["bleed"]["form"]]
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
            own = dict(params)
            # the bleed's gate nfet takes the sink's flavour, width and length
            if name == "XMbgate":
                own["nf"] = int(design["bleed"]["gate_nf"])
            # output leg of its own count
            if name in legs:
                own["nf"] = legs[name]
            instances.append({
                "name":   name,
                "model":  model,
                "nets":   dict(zip(("d", "g", "s", "b"), nets)),
                "params": own,
            })
    mim = design["mim"]
    rz = resistor(design)
    if rz is not None:
        instances.append({
            "name":   "XRz",
            "model":  rz["model"],
            "nets":   {"r0": "gp", "r1": "cz", "b": "vss"},
            "params": {"w": rz["w"], "l": rz["l"], "ohms": rz["ohms"]},
        })
    instances.append({
        "name":   "XCc",
        "model":  MIM_MODEL,
        "nets":   {"c0": "gp" if rz is None else "cz", "c1": "vout"},
        "params": {"w": round(mim["cc_w"] * 1e6, 6), "l": round(mim["cc_l"] * 1e6, 6)},
    })
    for index in range(1, mim["bank_units"] + 1):
        instances.append({
            "name":   f"XCbank{index}",
            "model":  MIM_MODEL,
            "nets":   {"c0": "vout", "c1": "vss"},
            "params": {"w": round(mim["unit_w"] * 1e6, 6), "l": round(mim["unit_l"] * 1e6, 6)},
        })
    return instances


def _format(value):
    return f"{value:g}"


def instance_line(instance):
    params = instance["params"]
    if instance["model"] in RESISTOR_MODELS:
        nets = " ".join(instance["nets"][t] for t in ("r0", "r1", "b"))
        return (f"{instance['name']} {nets} {instance['model']} "
                f"W={_format(params['w'])} L={_format(params['l'])}")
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
