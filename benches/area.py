#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# area.py    gate area of every transistor of a netlist
# ---------------------------------------------------------------------------
"""Print gate_area_um2, the sum of W times L over every transistor.

signoff runs this bench as a command on the extracted netlist, whose path
it gives in SIGNOFF_NETLIST; a path given on the command line is read
instead.  A transistor is an X instance of one of the kit's fet models.
Its W is the total width over its fingers and L its length, both in um,
and m repeats it.  mult is the kit's mismatch count and repeats nothing.
A line that names a fet without W or L, a value that is not a number, a
W or L below 0.01 um (a length in metres written without a suffix), a
netlist with no transistor, or a missing file ends the bench with exit
status 1 and no figure.
"""

import os
import re
import sys

# ---------------------------------------------------------------------------
# Kit transistors
# ---------------------------------------------------------------------------
FET_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
NUMBER    = re.compile(r"^[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?$")
# SPICE scale suffixes, largest match first
SUFFIXES  = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3),
             ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15))


# least W or L in um that the bench reads as a drawn size
LEAST_UM  = 0.01


class AreaError(ValueError):
    pass


def joined_lines(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError("the netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
    return lines


def value(text, where):
    """A SPICE number; a length without a suffix is in um, as the kit's models take it."""
    lowered = text.lower()
    for suffix, scale in SUFFIXES:
        if lowered.endswith(suffix) and NUMBER.match(lowered[:-len(suffix)]):
            # a suffixed length is in metres; report it in um
            return float(lowered[:-len(suffix)]) * scale * 1e6
    if NUMBER.match(lowered):
        return float(lowered)
    raise AreaError(f"{where}: {text!r} is not a number")


def transistor_area(line, number):
    """Gate area in um2 of one instance line, or None where it is no fet."""
    fields = re.sub(r"\s*=\s*", "=", line).split()
    if not fields[0].lower().startswith("x"):
        return None
    positional = [field for field in fields[1:] if "=" not in field]
    if not positional or not FET_MODEL.match(positional[-1]):
        return None
    where = f"line {number} ({fields[0]})"
    params = {}
    for field in fields[1:]:
        if "=" in field:
            key, _, text = field.partition("=")
            params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise AreaError(f"{where}: the fet has no {key.upper()}")
    width, length = value(params["w"], where), value(params["l"], where)
    count = 1.0
    if "m" in params:
        if not NUMBER.match(params["m"]):
            raise AreaError(f"{where}: m {params['m']!r} is not a number")
        count = float(params["m"])
    if not count > 0:
        raise AreaError(f"{where}: m must be positive")
    if width < LEAST_UM or length < LEAST_UM:
        raise AreaError(f"{where}: W {width:g} um or L {length:g} um is below "
                        f"{LEAST_UM} um, a size in metres without a suffix")
    return width * length * count


def gate_area(text):
    """Sum of W times L in um2 over the fets of a netlist text."""
    total, found = 0.0, 0
    for number, line in enumerate(joined_lines(text), 1):
        area = transistor_area(line, number)
        if area is not None:
            total += area
            found += 1
    if not found:
        raise AreaError("the netlist holds no transistor")
    return total


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("area: no netlist: give a path or set SIGNOFF_NETLIST", file=sys.stderr)
        return 1
    try:
        with open(path) as handle:
            total = gate_area(handle.read())
    except (OSError, AreaError) as error:
        print(f"area: {path}: {error}", file=sys.stderr)
        return 1
    print(f"gate_area_um2 = {total:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
