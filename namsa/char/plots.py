# ---------------------------------------------------------------------------
# plots.py    gm/ID figures of the characterisation tables
# ---------------------------------------------------------------------------
"""Figures of each flavour's table at one corner and temperature.

  python3 -m namsa.char.plots --tables build/tables --out doc/figures

For each flavour three PNG files are written, at VBS = 0 and the stated VDS.

  char_FLAVOUR_gmid.png    gm/Id against V*, one curve per length
  char_FLAVOUR_idw.png     Id/W against V*, log scale, one curve per length
  char_FLAVOUR_gain.png    gm/gds against L, one curve per V*

The first two draw the table's stored points on each curve's monotonic
part, without interpolation.  The gain figure looks up each grid length,
and its lines only join the grid lengths.
"""

import argparse
import pathlib
import sys

import numpy as np

from namsa.char import grid, lookup
from namsa.runner import RunError

COMMAND = "python3 -m namsa.char.plots --tables build/tables --out doc/figures"

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
SIZE_IN        = (6.0, 4.0)
DPI            = 100
VDS            = 0.9
VBS            = 0.0
GAIN_VSTAR     = (0.1, 0.2, 0.3)
VSTAR_LIMIT    = 0.8
DENSITY_FLOOR  = 1e-12


# ---------------------------------------------------------------------------
# Curves
# ---------------------------------------------------------------------------

def curve(table, length_index, vds=VDS, vbs=VBS):
    """V*, gm/Id and Id/W at the stored monotonic points of one curve."""
    body = int(np.argmin(np.abs(table.vbs_axis - vbs)))
    drain = int(np.argmin(np.abs(table.vds_axis - vds)))
    if abs(table.vbs_axis[body] - vbs) > lookup.TOLERANCE:
        raise ValueError(f"VBS = {vbs:g} V is not a grid point of {table.source}")
    if abs(table.vds_axis[drain] - vds) > lookup.TOLERANCE:
        raise ValueError(f"VDS = {vds:g} V is not a grid point of {table.source}")
    count = table.count[length_index, body, drain]
    points = np.sort(table.points[length_index, body, drain, :count])
    offset = table.vds_offset
    current = table.raw["id"][length_index, body, drain + offset, points]
    gm = table.raw["gm"][length_index, body, drain + offset, points]
    vstar = 2 * current / gm
    shown = vstar <= VSTAR_LIMIT
    return vstar[shown], (gm / current)[shown], (current / table.width_um)[shown]


def gain(table, vstar, vds=VDS, vbs=VBS):
    """gm/gds at each grid length for one V*, looked up."""
    found = table.query(table.lengths, vstar, vds, vbs)
    return found["gm_id"] / found["gds_id"]


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def caption(table):
    made = table.header.get("command", "namsa tables")
    return f"table: {made}\nfigure: {COMMAND}"


def figure(pyplot, table, title):
    shape = pyplot.figure(figsize=SIZE_IN, dpi=DPI)
    axes = shape.add_axes((0.12, 0.24, 0.84, 0.66))
    axes.set_title(f"{table.flavour} {table.corner} {float(table.temp_c):g} C, {title}",
                   fontsize=9)
    shape.text(0.01, 0.01, caption(table), fontsize=6.5, family="monospace",
               va="bottom", ha="left")
    axes.grid(True, which="both", linewidth=0.3)
    axes.tick_params(labelsize=8)
    return shape, axes


def write_figures(table, out, pyplot):
    """The three figures of one table; returns their paths."""
    name = table.flavour
    state = f"VDS = {VDS:g} V, VBS = {VBS:g} V"
    paths = []

    # gm/Id against V*
    shape, axes = figure(pyplot, table, f"gm/Id against V*, {state}")
    for index, length in enumerate(table.lengths):
        vstar, ratio, _ = curve(table, index)
        axes.plot(vstar, ratio, linewidth=1.0, label=f"L = {length:g} um")
    axes.set_xlabel("V* = 2 Id / gm (V)", fontsize=8)
    axes.set_ylabel("gm/Id (1/V)", fontsize=8)
    axes.legend(fontsize=6.5, ncol=2)
    paths.append(save(shape, out / f"char_{name}_gmid.png", pyplot))

    # Id/W against V*
    shape, axes = figure(pyplot, table, f"Id/W against V*, {state}")
    for index, length in enumerate(table.lengths):
        vstar, _, density = curve(table, index)
        axes.semilogy(vstar, density, linewidth=1.0, label=f"L = {length:g} um")
    axes.set_xlabel("V* = 2 Id / gm (V)", fontsize=8)
    axes.set_ylim(bottom=DENSITY_FLOOR)
    axes.set_ylabel("Id/W (A/um)", fontsize=8)
    axes.legend(fontsize=6.5, ncol=2)
    paths.append(save(shape, out / f"char_{name}_idw.png", pyplot))

    # intrinsic gain against L
    shape, axes = figure(pyplot, table, f"intrinsic gain gm/gds against L, {state}")
    for vstar in GAIN_VSTAR:
        axes.loglog(table.lengths, gain(table, vstar), marker="o", markersize=3,
                      linewidth=1.0, label=f"V* = {vstar:g} V")
    axes.set_xticks(table.lengths, [f"{length:g}" for length in table.lengths])
    axes.minorticks_off()
    axes.set_xlabel("L (um), lines join grid lengths only", fontsize=8)
    axes.set_ylabel("gm/gds", fontsize=8)
    axes.legend(fontsize=6.5)
    paths.append(save(shape, out / f"char_{name}_gain.png", pyplot))
    return paths


def save(shape, path, pyplot):
    shape.savefig(path, dpi=DPI)
    pyplot.close(shape)
    return path


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m namsa.char.plots",
                                     description="gm/ID figures of the tables")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--out", default="doc/figures")
    parser.add_argument("--corner", default="tt", choices=grid.CORNERS)
    parser.add_argument("--temp", type=float, default=27.0)
    args = parser.parse_args(argv)
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        print("plots: matplotlib is missing, install it with "
              "`python3 -m pip install -e .[plot]`", file=sys.stderr)
        return 1
    tables, out = pathlib.Path(args.tables), pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        for flavour in grid.FLAVOURS:
            path = tables / grid.table_name(flavour, args.corner, args.temp)
            table = lookup.load(path)
            for written in write_figures(table, out, pyplot):
                print(f"plots: {written} {written.stat().st_size // 1024} kB")
    except (ValueError, RunError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
