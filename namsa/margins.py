# ---------------------------------------------------------------------------
# margins.py    saturation margins and amplifier range against ngspice
# ---------------------------------------------------------------------------
"""Saturation margins of dcop.py held to an ngspice operating point.

dcop.py gives each transistor's margin, its drain-source voltage less the
saturation voltage from the tables, and the amplifier's output range, the
lowest and highest gate voltage with XMin_o and XMld_o saturated.  This
module runs one ngspice op of the cell per condition, closed loop as the dc
bench runs it (the kit's corner, the bench's options and nodesets, and the
kit's ngspice settings of bench.INIT), and reads every transistor's
[vds] and [vdsat] from its inner BSIM4 model.  The ngspice ends of the
amplifier's range are formed as dcop.py forms them:

    lowest   v(tail) + vdsat of XMin_o
    highest  vdd - vdsat of XMld_o

The table's vdsat is also read at ngspice's own bias, which separates a
difference in the definition of the saturation voltage from a difference
in the operating point.
"""

import argparse
import dataclasses
import pathlib
import sys

import numpy as np

from namsa import bench, dcop, netlist, passive, report, runner
from namsa.char import lookup
from namsa.runner import RunError

ROOT = pathlib.Path(__file__).resolve().parents[1]

VREF_V  = 1.0
IREF_A  = 1.0e-6
MARK    = "MARGINS"

# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------
# name, corner, temperature C, vdd V, load A, role

CONDITIONS = [
    ("tt_1mA",  "tt",  27, 1.35, 1.0e-3, "nominal"),
    ("sf_1mA",  "sf", -40, 1.20, 1.0e-3, "drive end"),
    ("ff_10uA", "ff", 125, 1.50, 1.0e-5, "leakage end"),
]

# cell nets read from ngspice, by dcop.py's net name
NODE_VECTORS = {
    "vdd":   "v(vdd_op)",
    "vref":  "v(vref_op)",
    "ibias": "v(ib_op)",
    "tail":  "v(xop.tail)",
    "x":     "v(xop.x)",
    "gp":    "v(xop.gp)",
    "vout":  "v(vout_op)",
}


class MarginError(RunError):
    pass


# ---------------------------------------------------------------------------
# Vectors
# ---------------------------------------------------------------------------

def device_vector(models, name, quantity):
    instance = name.lower()
    if instance not in models:
        raise MarginError(f"cell has no instance {name}")
    return netlist.kit_vector(f"xop.{instance}", models[instance], quantity)


def printed_vectors(devices, models):
    """Vector names printed by each run, in print order."""
    vectors = list(NODE_VECTORS.values())
    for device in devices:
        vectors.append(device_vector(models, device.name, "vds"))
        vectors.append(device_vector(models, device.name, "vdsat"))
    return vectors


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
# Circuit, options and nodesets follow benches/dc.sp at one load.

def deck_text(cell, condition, vectors):
    name, corner, temperature, vdd, load, _ = condition
    prints = "\n".join(f"print {vector}" for vector in vectors)
    kit_models = "\n".join(passive.model_lines(corner))
    return f"""* margins, {name}, {corner} {temperature} C {vdd} V {load:g} A
{kit_models}
.include {pathlib.Path(cell).resolve()}
.temp {temperature}
.option klu noinit reltol=1e-4

Vdd_op   vdd_op   0        {vdd}
Vref_op  vref_op  0        {VREF_V}
Ib_op    0        ib_op    {IREF_A}
Il_op    vout_op  0        {load}
* fb joined to vout outside the cell
Xop      vdd_op 0 vref_op ib_op vout_op vout_op ldo
.nodeset v(vout_op)={VREF_V} v(xop.x)={vdd - 0.35:.4g} v(xop.tail)={VREF_V - 0.7:.4g} v(xop.gp)={vdd - 0.45:.4g}

.control
set numdgt=8
op
echo {MARK}-BEGIN
{prints}
echo {MARK}-END
.endc
.end
"""


# ---------------------------------------------------------------------------
# One condition
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Margin:
    name:          str
    vds_spice:     float     # V, ngspice [vds], magnitude
    vds_nodes:     float     # V, |vds| from ngspice's node voltages
    vdsat_spice:   float     # V, ngspice [vdsat]
    vdsat_dcop:    float     # V, table at dcop.py's state
    vdsat_table:   float     # V, table at ngspice's bias
    margin_spice:  float     # V, |vds| - |vdsat| in ngspice
    margin_dcop:   float     # V, dcop.py's margin


@dataclasses.dataclass
class Comparison:
    condition:     tuple
    gate_spice:    float
    gate_dcop:     float
    lowest_spice:  float
    lowest_dcop:   float
    highest_spice: float
    highest_dcop:  float
    regulated:     str       # dcop.judge's verdict
    margins:       list


def _table_vdsat(device, corner, temperature, vgs, vds, vbs):
    table = lookup.table(device.flavour, corner, temperature, width_um=device.finger_um)
    values = table.at_bias(device.l_um, max(vgs, 0.0), abs(vds),
                           float(np.clip(vbs, table.vbs_axis[0], 0.0)), names=("vdsat",))
    return float(values["vdsat"])


def compare(design, condition, values, models):
    """dcop.py's margins and range beside ngspice's at one condition."""
    name, corner, temperature, vdd, load, _ = condition
    op = dcop.dc_state(design, corner, temperature, vdd, load, VREF_V, IREF_A)
    try:
        dcop.judge(op)
        regulated = "yes"
    except dcop.NoSolution as error:
        regulated = f"no, {error}"
    nodes = {net: values[vector] for net, vector in NODE_VECTORS.items()}
    nodes["vss"] = 0.0
    nodes["fb"] = nodes["vout"]
    margins = []
    for device in dcop.cell_devices(design):
        sign = device.polarity

        def across(first, second):
            return sign * (nodes[device.nets[first]] - nodes[device.nets[second]])

        vds_spice = values[device_vector(models, device.name, "vds")]
        vdsat_spice = values[device_vector(models, device.name, "vdsat")]
        margins.append(Margin(
            name=device.name,
            vds_spice=abs(vds_spice),
            vds_nodes=abs(across("d", "s")),
            vdsat_spice=abs(vdsat_spice),
            vdsat_dcop=op.devices[device.name].vdsat,
            vdsat_table=_table_vdsat(device, corner, temperature, across("g", "s"),
                                     across("d", "s"), across("b", "s")),
            margin_spice=abs(vds_spice) - abs(vdsat_spice),
            margin_dcop=op.devices[device.name].margin))
    by_name = {margin.name: margin for margin in margins}
    lowest, highest = op.amp_range
    return Comparison(
        condition=condition,
        gate_spice=nodes["gp"], gate_dcop=op.nodes["gp"],
        lowest_spice=nodes["tail"] + by_name["XMin_o"].vdsat_spice, lowest_dcop=lowest,
        highest_spice=nodes["vdd"] - by_name["XMld_o"].vdsat_spice, highest_dcop=highest,
        regulated=regulated, margins=margins)


def run_condition(condition, design, cell, build):
    models = netlist.cell_models(cell)
    vectors = printed_vectors(dcop.cell_devices(design), models)
    text = deck_text(cell, condition, vectors)
    try:
        log = runner.run_deck(pathlib.Path(build) / condition[0], "margins.sp", text,
                              end_mark=f"{MARK}-END", init=bench.INIT)
        values = runner.value_block(log, vectors, MARK, MarginError)
    except RunError as error:
        raise MarginError(f"{condition[0]}: {error}") from None
    return compare(design, condition, values, models)


def run(design, cell, build, jobs=2):
    """Comparisons at every condition, at most `jobs` ngspice runs at once."""
    return runner.run_parallel(lambda condition: run_condition(condition, design, cell, build),
                               CONDITIONS, jobs=jobs)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def _millivolts(value, digits=1):
    return f"{value * 1e3:.{digits}f}"


def margin_text(comparisons):
    """One row per condition and transistor, figures in mV."""
    lines = [("condition", "device", "margin dcop", "margin ngspice", "difference",
              "vdsat dcop", "vdsat ngspice", "vdsat table at ngspice bias")]
    for comparison in comparisons:
        for margin in comparison.margins:
            lines.append((comparison.condition[0], margin.name,
                          _millivolts(margin.margin_dcop), _millivolts(margin.margin_spice),
                          _millivolts(margin.margin_dcop - margin.margin_spice),
                          _millivolts(margin.vdsat_dcop), _millivolts(margin.vdsat_spice),
                          _millivolts(margin.vdsat_table)))
    return report.aligned(lines)


def range_text(comparisons):
    """Gate, amplifier range ends and pass margin per condition, dcop.py first."""
    lines = [("condition", "gate V", "lowest V", "highest V", "gate above lowest mV",
              "highest above gate mV", "pass margin mV")]
    for comparison in comparisons:
        ser = next(margin for margin in comparison.margins if margin.name == "XMser")
        lines.append((
            comparison.condition[0],
            f"{comparison.gate_dcop:.4f} / {comparison.gate_spice:.4f}",
            f"{comparison.lowest_dcop:.4f} / {comparison.lowest_spice:.4f}",
            f"{comparison.highest_dcop:.4f} / {comparison.highest_spice:.4f}",
            f"{_millivolts(comparison.gate_dcop - comparison.lowest_dcop, 2)} / "
            f"{_millivolts(comparison.gate_spice - comparison.lowest_spice, 2)}",
            f"{_millivolts(comparison.highest_dcop - comparison.gate_dcop, 2)} / "
            f"{_millivolts(comparison.highest_spice - comparison.gate_spice, 2)}",
            f"{_millivolts(ser.margin_dcop)} / {_millivolts(ser.margin_spice)}"))
    return report.aligned(lines)


def check_cell(design, design_path, cell):
    """Refuse a cell that is not the netlist of the design."""
    if netlist.ldo_text(design, design_path).splitlines()[1:] != \
            pathlib.Path(cell).read_text().splitlines()[1:]:
        raise MarginError(f"{cell} is not the netlist of {design_path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m namsa.margins",
                                     description="compare dcop.py's saturation margins "
                                                 "with an ngspice op")
    parser.add_argument("--design", default="designs/ldo/design.yaml")
    parser.add_argument("--cell", default="cells/ldo.spice")
    parser.add_argument("--build", default="build/margins")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        design = netlist.load_design(ROOT / args.design)
        cell = (ROOT / args.cell).resolve()
        check_cell(design, args.design, cell)
        comparisons = run(design, cell, (ROOT / args.build).resolve(), args.jobs)
    except (OSError, ValueError, RunError) as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    print(margin_text(comparisons))
    print()
    print(range_text(comparisons))
    for comparison in comparisons:
        print(f"{comparison.condition[0]:<8} regulated by dcop.judge: {comparison.regulated}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
