# ---------------------------------------------------------------------------
# spec.py    block specification loading and checks
# ---------------------------------------------------------------------------
"""The spec YAML of the plan, section 6.1.

A spec carries the generator report's input keys (Table 2.1 and Appendix C)
and namsa's optional keys.  Values are plain SI numbers, in the units of
NUMBERS below.  load() returns a normalised mapping with vdd and iload as
[min, max] pairs, each l_dict entry as a sorted list of lengths in m, every
optional key filled and `defaulted` listing the keys that took their
default.  Bad input raises SpecError naming the file and the key, and
nothing is written.

err is the report's static error, |vout - vref| / vref as a decimal.
loadreg is the change of vout in V between the two iload ends.  The
report's script computes its loadreg in V/V for a 20 % load step (Appendix
D, _get_loadreg_lti), although Table 2.1 calls it an absolute change.

A current below zero is refused.  Zero is accepted as the least load, a
real no-load condition, and refused for the greatest load, iref and
iamp_max, since a pass sized for no current and an amplifier with no bias
cannot be designed.

The report's specfile_dict and sim_env are not keys here.  th_dict and the
device types give each device's flavour, and corners and temps replace the
single simulation environment.  A threshold names a characterised flavour
of the device's type: standard and lvt for either type, and g5v0d10v5, the
kit's thick-oxide nfet, for an n device only.  th_options lists, per
device, the thresholds that the design loop searches, th_dict's value
first, and a device it does not name searches th_dict's value alone.
Every l_dict length must be legal for every threshold that the device may
take.

Every key is honoured by the design loop or refused.  psrr_fbw is the
frequency of the loop's PSRR row.  cload is the largest external load
capacitance, at which and at zero the loop judges the phase margin rows.
rsource, load_pole and v_res are held at the one value of FIXED that the
loop and its benches build, and any other value is refused with the reason.  The loop sizes the tail, the
mirror and the bleed at one length, so l_dict.amp_mir and l_dict.bleed
must list the lengths of l_dict.amp_tail.
"""

import math

import yaml

from namsa.char import grid

# ---------------------------------------------------------------------------
# Keys
# ---------------------------------------------------------------------------
# report keys, all required, in the order of the normalised spec
REQUIRED = ("vdd", "vout", "iload", "iref", "iamp_max", "cload", "cdecap",
            "rsource", "err", "psrr", "psrr_fbw", "pm", "loadreg", "load_pole",
            "v_res", "ser_type", "l_dict", "th_dict")

# namsa's keys and the rule of each default
OPTIONAL = {
    "ugf":     "0 Hz, no unity-gain bound, as in the report",
    "dropout": "vdd min minus vout, the headroom of the least supply",
    "corners": "[tt], the report's single nominal environment",
    "temps":   "each corner's default temperature of the characterisation grid",
    "out_of_reach": "[], every binding row ranked alike",
    "th_options": "each device's th_dict value alone",
}

# binding rows that out_of_reach may name, the ranking's rows of the design loop
RANKED_ROWS = ("amp_range", "amp_current", "vout_error", "load_regulation", "dropout",
               "phase_margin", "loop_ugf", "vout_error_mc")

# scalar numbers: unit, least value, whether the least is allowed, greatest
NUMBERS = {
    "vout":     ("V",    0.0, False, None),
    "iref":     ("A",    0.0, False, None),
    "iamp_max": ("A",    0.0, False, None),
    "cload":    ("F",    0.0, True,  None),
    "cdecap":   ("F",    0.0, True,  None),
    "rsource":  ("Ohm",  0.0, True,  None),
    "err":      ("",     0.0, False, None),
    "psrr":     ("dB",   0.0, True,  None),
    "psrr_fbw": ("Hz",   0.0, False, None),
    "pm":       ("deg",  0.0, True,  180.0),
    "loadreg":  ("V",    0.0, False, None),
    "v_res":    ("V",    0.0, False, None),
    "ugf":      ("Hz",   0.0, True,  None),
    "dropout":  ("V",    0.0, False, None),
}
CURRENTS = ("iload", "iref", "iamp_max")

# keys held at the one value that the loop builds: value, unit, reason
FIXED = {
    "rsource":   (0.0,     "Ohm", "the benches drive vdd from an ideal source"),
    "load_pole": (False,   "",    "the design loop builds only the load_pole false case"),
    "v_res":     (10.0e-3, "V",   "the design loop searches its own V* grid and takes "
                                  "no bias step from the spec"),
}
# devices sized at the length of amp_tail
SHARED_LENGTH = ("amp_mir", "bleed")

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# LDO device types, ser's from ser_type (namsa architecture, section 3.1)
DEVICE_TYPES = {
    "ser":       "p",
    "amp_in":    "n",
    "amp_load":  "p",
    "amp_tail":  "n",
    "amp_mir":   "n",
    "bleed":     "n",
}
# the netlist wires a p-type pass only, so ser_type n is refused
SER_TYPES      = ("p",)
THRESHOLDS     = ("standard", "lvt", "g5v0d10v5")
LENGTH_GRID_UM = 0.01


class SpecError(ValueError):
    """A spec refusal naming the file and the key."""

    def __init__(self, path, key, message):
        # fold line breaks, since a refusal is one line
        self.path, self.key, self.message = (" ".join(str(part).splitlines())
                                             for part in (path, key, message))
        super().__init__(f"{self.path}: {self.key}: {self.message}")


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

class _KeyTwice(Exception):
    def __init__(self, key, line):
        super().__init__(key, line)
        self.key, self.line = key, line


class _Loader(yaml.SafeLoader):
    """Safe YAML loader that refuses a key given twice.

    Plain safe_load keeps the last of two equal keys without a word, so a
    second vdd line would replace the first unseen.
    """

    def construct_mapping(self, node, deep=False):
        seen = set()
        for key_node, _ in node.value:
            key = self.construct_object(key_node, deep=deep)
            try:
                twice = key in seen
            except TypeError:
                continue
            if twice:
                raise _KeyTwice(key, key_node.start_mark.line + 1)
            seen.add(key)
        return super().construct_mapping(node, deep)


def read(path):
    """The raw mapping of a spec file."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except UnicodeDecodeError:
        raise SpecError(path, "file", "not UTF-8 text") from None
    except OSError as error:
        raise SpecError(path, "file", error.strerror or "cannot be read") from None
    try:
        data = yaml.load(text, Loader=_Loader)
    except _KeyTwice as twice:
        raise SpecError(path, str(twice.key), f"given twice, line {twice.line}") from None
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f" at line {mark.line + 1}, column {mark.column + 1}" if mark else ""
        problem = getattr(error, "problem", None) or "unreadable"
        raise SpecError(path, "document", f"not YAML{where} ({problem})") from None
    if data is None:
        raise SpecError(path, "document", "empty file")
    if not isinstance(data, dict):
        raise SpecError(path, "document", f"top level is a {type(data).__name__}, "
                                          f"not a mapping of keys")
    return data


# ---------------------------------------------------------------------------
# Value checks
# ---------------------------------------------------------------------------

def _number(path, key, value):
    """A finite int or float as float."""
    if isinstance(value, str):
        try:
            float(value)
        except ValueError:
            pass
        else:
            # YAML 1.1 reads 1e-3 and 1.0e6 as text, so show the number form
            raise SpecError(path, key, f"{value!r} is text, write a number with a "
                                       f"decimal point and a signed exponent, "
                                       f"e.g. 1.0e-3 or 1.0e+6")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(path, key, f"expected a number, got {value!r}")
    if not math.isfinite(value):
        raise SpecError(path, key, f"expected a finite number, got {value!r}")
    return float(value)


def _bounded(path, key, value, least, closed, greatest, unit):
    """Refuse a value below its least or above its greatest."""
    label = f"{value:g} {unit}".rstrip()
    if key in CURRENTS and value < 0:
        raise SpecError(path, key, f"negative current {label}")
    if value < least or (value == least and not closed):
        rule = "at or above" if closed else "above"
        noun = "current" if key in CURRENTS else "value"
        raise SpecError(path, key, f"{noun} {label} must be {rule} {least:g} {unit}".rstrip())
    if greatest is not None and value >= greatest:
        raise SpecError(path, key, f"{label} must be below {greatest:g} {unit}".rstrip())
    return value


def _pair(path, key, value):
    """A number or [min, max] as a [min, max] list of floats."""
    if isinstance(value, list):
        if len(value) != 2:
            raise SpecError(path, key, f"expected a number or a pair [min, max], "
                                       f"got {len(value)} values")
        low, high = (_number(path, key, item) for item in value)
        if low > high:
            raise SpecError(path, key, f"min {low:g} is above max {high:g}")
        return [low, high]
    number = _number(path, key, value)
    return [number, number]


def _length_list(path, key, value):
    """A length or a list of lengths in m as a sorted list of floats."""
    items = value if isinstance(value, list) else [value]
    if not items:
        raise SpecError(path, key, "an empty list, expected lengths in m")
    lengths = []
    for item in items:
        metres = _number(path, key, item)
        microns = metres * 1e6
        if abs(round(microns / LENGTH_GRID_UM) * LENGTH_GRID_UM - microns) > 1e-6:
            raise SpecError(path, key, f"{microns:g} um is off the {LENGTH_GRID_UM} um grid")
        if round(microns, 6) in (round(other * 1e6, 6) for other in lengths):
            raise SpecError(path, key, f"{microns:g} um is given twice")
        lengths.append(metres)
    return sorted(lengths)


def _device_table(path, key, value):
    """A mapping with exactly the LDO's devices."""
    if not isinstance(value, dict):
        raise SpecError(path, key, f"expected a mapping of devices, got {value!r}")
    for device in value:
        if device not in DEVICE_TYPES:
            raise SpecError(path, f"{key}.{device}", f"unknown device, known are "
                                                     f"{' '.join(DEVICE_TYPES)}")
    for device in DEVICE_TYPES:
        if device not in value:
            raise SpecError(path, f"{key}.{device}", "missing")
    return value


def flavour_name(device_type, threshold):
    """Characterised flavour of a device type and threshold, e.g. pfet_01v8_lvt.

    ValueError for a pair that has no flavour, such as p and g5v0d10v5.
    """
    try:
        return grid.KINDS[(device_type, threshold)]
    except (KeyError, TypeError):
        raise ValueError(f"no characterised flavour of type {device_type!r} and threshold "
                         f"{threshold!r}") from None


def flavours(spec):
    """Each device's flavour in a normalised spec."""
    types = dict(DEVICE_TYPES, ser=spec["ser_type"])
    return {device: flavour_name(types[device], spec["th_dict"][device])
            for device in DEVICE_TYPES}


# ---------------------------------------------------------------------------
# Normalising
# ---------------------------------------------------------------------------

def normalise(data, path):
    """The normalised spec of a raw mapping read from path."""
    for key in data:
        if key not in REQUIRED and key not in OPTIONAL:
            raise SpecError(path, str(key), "unknown key")
    for key in REQUIRED:
        if key not in data:
            raise SpecError(path, key, "missing")
    spec = {}

    # supply and load
    spec["vdd"] = _pair(path, "vdd", data["vdd"])
    for value in spec["vdd"]:
        _bounded(path, "vdd", value, 0.0, False, None, "V")
    spec["iload"] = _pair(path, "iload", data["iload"])
    _bounded(path, "iload", spec["iload"][0], 0.0, True, None, "A")
    _bounded(path, "iload", spec["iload"][1], 0.0, False, None, "A")

    # scalar numbers
    for key in REQUIRED:
        if key in NUMBERS:
            unit, least, closed, greatest = NUMBERS[key]
            spec[key] = _bounded(path, key, _number(path, key, data[key]),
                                 least, closed, greatest, unit)
    if spec["vout"] >= spec["vdd"][0]:
        raise SpecError(path, "vout", f"{spec['vout']:g} V is not below the least "
                                      f"supply of {spec['vdd'][0]:g} V")

    # switches
    if not isinstance(data["load_pole"], bool):
        raise SpecError(path, "load_pole", f"expected true or false, got {data['load_pole']!r}")
    spec["load_pole"] = data["load_pole"]
    if data["ser_type"] not in SER_TYPES:
        raise SpecError(path, "ser_type", f"{data['ser_type']!r} is not a pass type of "
                                          f"namsa's LDO, known are {' '.join(SER_TYPES)}")
    spec["ser_type"] = data["ser_type"]

    # devices
    types = dict(DEVICE_TYPES, ser=spec["ser_type"])
    th_dict = _device_table(path, "th_dict", data["th_dict"])
    for device, threshold in th_dict.items():
        _threshold(path, f"th_dict.{device}", types[device], threshold)
    l_dict = _device_table(path, "l_dict", data["l_dict"])
    spec["l_dict"] = {device: _length_list(path, f"l_dict.{device}", l_dict[device])
                      for device in DEVICE_TYPES}
    spec["th_dict"] = {device: th_dict[device] for device in DEVICE_TYPES}
    options = _threshold_options(path, data.get("th_options", {}), spec["th_dict"], types)
    for device in DEVICE_TYPES:
        for threshold in options[device]:
            flavour = flavour_name(types[device], threshold)
            lmin = grid.FLAVOURS[flavour]["lmin"]
            for metres in spec["l_dict"][device]:
                if round(metres * 1e6, 6) < lmin:
                    raise SpecError(path, f"l_dict.{device}",
                                    f"{metres * 1e6:g} um is below {flavour}'s minimum of "
                                    f"{lmin:g} um")

    # optional rows
    defaulted = [key for key in OPTIONAL if key not in data]
    for key, value in (("ugf", 0.0), ("dropout", round(spec["vdd"][0] - spec["vout"], 12))):
        unit, least, closed, greatest = NUMBERS[key]
        raw = data.get(key, value)
        spec[key] = _bounded(path, key, _number(path, key, raw), least, closed, greatest, unit)
    spec["corners"], spec["temps"] = _conditions(path, data)
    spec["out_of_reach"] = _row_names(path, data.get("out_of_reach", []))
    spec["th_options"] = options
    _refuse_unbuilt(path, spec)
    ordered = {key: spec[key] for key in REQUIRED + tuple(OPTIONAL)}
    ordered["defaulted"] = defaulted
    return ordered


def _refuse_unbuilt(path, spec):
    """Refuse a value that the design loop does not build."""
    for key, (value, unit, reason) in FIXED.items():
        given = spec[key]
        if isinstance(value, bool):
            if given is not value:
                raise SpecError(path, key, f"{_flow(given)} is refused, only {_flow(value)} "
                                           f"is accepted because {reason}")
        elif not math.isclose(given, value, rel_tol=1e-9, abs_tol=0.0):
            raise SpecError(path, key, f"{given:g} {unit} is refused, only {value:g} {unit} "
                                       f"is accepted because {reason}")
    tail = [round(metres * 1e6, 6) for metres in spec["l_dict"]["amp_tail"]]
    for device in SHARED_LENGTH:
        lengths = [round(metres * 1e6, 6) for metres in spec["l_dict"][device]]
        if lengths != tail:
            raise SpecError(path, f"l_dict.{device}",
                            f"lengths {', '.join(f'{value:g}' for value in lengths)} um "
                            f"differ from l_dict.amp_tail's "
                            f"{', '.join(f'{value:g}' for value in tail)} um, and the design "
                            f"loop sizes the tail, the mirror and the bleed at one length")


def _threshold(path, key, device_type, threshold):
    """Refuse a threshold that is unknown or has no flavour of the device's type."""
    if not isinstance(threshold, str) or threshold not in THRESHOLDS:
        raise SpecError(path, key, f"unknown threshold {threshold!r}, known are "
                                   f"{' '.join(THRESHOLDS)}")
    if (device_type, threshold) not in grid.KINDS:
        kinds = [name for kind, name in grid.KINDS if kind == device_type]
        raise SpecError(path, key, f"threshold {threshold} has no {device_type}-type flavour, "
                                   f"a {device_type} device takes {' '.join(kinds)}")
    return threshold


def _threshold_options(path, value, th_dict, types):
    """th_options: each device's searched thresholds, th_dict's value first."""
    if not isinstance(value, dict):
        raise SpecError(path, "th_options", f"expected a mapping of devices to lists of "
                                            f"thresholds, got {value!r}")
    for device in value:
        if device not in DEVICE_TYPES:
            raise SpecError(path, f"th_options.{device}", f"unknown device, known are "
                                                          f"{' '.join(DEVICE_TYPES)}")
    options = {}
    for device in DEVICE_TYPES:
        key = f"th_options.{device}"
        listed = value.get(device, [th_dict[device]])
        if not isinstance(listed, list):
            raise SpecError(path, key, f"expected a list of thresholds, got {listed!r}")
        if not listed:
            raise SpecError(path, key, "an empty list, expected th_dict's threshold first")
        for threshold in listed:
            _threshold(path, key, types[device], threshold)
        if len(set(listed)) != len(listed):
            raise SpecError(path, key, "a threshold is named twice")
        if listed[0] != th_dict[device]:
            raise SpecError(path, key, f"first entry {listed[0]} differs from "
                                       f"th_dict.{device}, {th_dict[device]}, which must "
                                       f"come first")
        options[device] = list(listed)
    return options


def _row_names(path, value):
    """out_of_reach: binding row names, each once, in the order given."""
    if not isinstance(value, list):
        raise SpecError(path, "out_of_reach", f"expected a list of row names, got {value!r}")
    for name in value:
        if name not in RANKED_ROWS:
            raise SpecError(path, "out_of_reach", f"{name!r} is no binding row, known are "
                                                  f"{' '.join(RANKED_ROWS)}")
    if len(set(value)) != len(value):
        raise SpecError(path, "out_of_reach", "a row is named twice")
    return list(value)


def _conditions(path, data):
    """Corner and temperature lists, one temperature per corner."""
    corners = data.get("corners", ["tt"])
    if not isinstance(corners, list) or not corners:
        raise SpecError(path, "corners", f"expected a list of corner names, got {corners!r}")
    for corner in corners:
        if corner not in grid.CORNERS:
            raise SpecError(path, "corners", f"no table for corner {corner!r}, known are "
                                             f"{' '.join(grid.CORNERS)}")
    defaults = dict(grid.DEFAULT_CONDITIONS)
    temps = data.get("temps", [defaults[corner] for corner in corners])
    if not isinstance(temps, list) or len(temps) != len(corners):
        raise SpecError(path, "temps", f"expected a list of {len(corners)} temperatures "
                                       f"in C, one per corner, got {temps!r}")
    temps = [_number(path, "temps", value) for value in temps]
    pairs = list(zip(corners, temps))
    for index, pair in enumerate(pairs):
        if pair in pairs[:index]:
            raise SpecError(path, "corners", f"{pair[0]} at {pair[1]:g} C is given twice")
    return list(corners), temps


def load(path):
    """The normalised spec of a YAML file."""
    return normalise(read(path), path)


# ---------------------------------------------------------------------------
# Printing
# ---------------------------------------------------------------------------

def _flow(value):
    """One value as flow YAML on one line."""
    return yaml.safe_dump([value], default_flow_style=True, width=1000).strip()[1:-1]


def text(spec, source):
    """YAML of a normalised spec, itself a spec that loads to the same values."""
    taken = ", ".join(spec["defaulted"]) or "none"
    lines = [f"# normalised from {source}", f"# defaults taken: {taken}"]
    for key, value in spec.items():
        if key == "defaulted":
            continue
        if isinstance(value, dict):
            lines.append(f"{key}:")
            lines += [f"  {device + ':':<10} {_flow(item)}" for device, item in value.items()]
        else:
            lines.append(f"{key + ':':<10} {_flow(value)}")
    return "\n".join(lines) + "\n"
