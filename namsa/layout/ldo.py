# ---------------------------------------------------------------------------
# ldo.py    LDO layout from design.yaml
# ---------------------------------------------------------------------------
"""Lay out the `ldo` cell from its design file.

    python3 -m namsa.layout.ldo designs/ldo/design.yaml build/gds/ldo.gds

The devices and their nets come from namsa.netlist, the same list that
writes cells/ldo.spice, so the layout and the schematic hold one circuit.
"""

import sys
from pathlib import Path

import klayout.db as kdb

from namsa import netlist
from namsa.layout.assemble import build_block

PORTS = ("vdd", "vss", "vref", "ibias", "fb", "vout")


def build(design, cell="ldo"):
    """The layout database holding the ldo cell."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    build_block(layout, cell, PORTS, netlist.ldo_instances(design))
    return layout


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m namsa.layout.ldo DESIGN.yaml OUT.gds", file=sys.stderr)
        return 2
    try:
        design = netlist.load_design(argv[0])
        layout = build(design)
    except (OSError, ValueError) as error:
        print(f"namsa.layout.ldo: {argv[0]}: {error}", file=sys.stderr)
        return 2
    out = Path(argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    print(f"namsa.layout.ldo: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
