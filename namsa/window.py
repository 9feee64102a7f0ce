# ---------------------------------------------------------------------------
# window.py    LDO operating window probe at extreme conditions
# ---------------------------------------------------------------------------

import argparse
import csv
import pathlib
import sys

from namsa import netlist, report, runner
from namsa.runner import RunError

ROOT = pathlib.Path(__file__).resolve().parents[1]

VREF_V  = 1.0
IREF_A  = 1.0e-6

# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------
# name, corner, temperature C, vdd V, load A, locked corner of the spec

CONDITIONS = [
    ("ss_1mA",  "ss", -40, 1.20, 1.0e-3, True),
    ("sf_1mA",  "sf", -40, 1.20, 1.0e-3, True),
    ("ff_10uA", "ff", 125, 1.50, 1.0e-5, True),
    ("tt_10uA", "tt",  27, 1.35, 1.0e-5, True),
    ("tt_1mA",  "tt",  27, 1.35, 1.0e-3, True),
    ("fs_10uA", "fs", 125, 1.50, 1.0e-5, False),
]

# ---------------------------------------------------------------------------
# Probed vectors
# ---------------------------------------------------------------------------
# saturation margin is |vds| - |vdsat| of each device's inner BSIM4 model

SATURATION_DEVICES = [
    ("ser",    "xmser",   "sky130_fd_pr__pfet_01v8_lvt"),
    ("in_d",   "xmin_d",  "sky130_fd_pr__nfet_01v8"),
    ("in_o",   "xmin_o",  "sky130_fd_pr__nfet_01v8"),
    ("ld_d",   "xmld_d",  "sky130_fd_pr__pfet_01v8_lvt"),
    ("ld_o",   "xmld_o",  "sky130_fd_pr__pfet_01v8_lvt"),
    ("tail",   "xmtail",  "sky130_fd_pr__nfet_01v8"),
]

BLEED_VECTOR = "@m.xldo.xmbleed.msky130_fd_pr__nfet_01v8[id]"
TAIL_VECTOR  = "@m.xldo.xmtail.msky130_fd_pr__nfet_01v8[id]"

# models of the committed cell, used when no cell netlist is given
DEFAULT_MODELS = {instance: model for _, instance, model in SATURATION_DEVICES}
DEFAULT_MODELS["xmbleed"] = "sky130_fd_pr__nfet_01v8"


def device_vector(instance, model, quantity):
    return netlist.kit_vector(f"xldo.{instance}", model, quantity)


cell_models = netlist.cell_models


def saturation_devices(models=None):
    """Label, instance and model of each probed device, models from the cell."""
    if models is None:
        return list(SATURATION_DEVICES)
    devices = []
    for label, instance, _ in SATURATION_DEVICES:
        if instance not in models:
            raise ProbeError(f"cell has no instance {instance}")
        devices.append((label, instance, models[instance]))
    return devices


def current_vector(instance, models=None):
    """Drain current vector of an instance, model from the cell if given."""
    models = DEFAULT_MODELS if models is None else models
    if instance not in models:
        raise ProbeError(f"cell has no instance {instance}")
    return device_vector(instance, models[instance], "id")


def probed_vectors(has_bleed=True, models=None):
    """Vector names printed by each run, in print order."""
    vectors = ["v(vout)", "v(xldo.gp)", "v(xldo.tail)", "v(xldo.x)", "i(vdd)",
               current_vector("xmtail", models)]
    for _, instance, model in saturation_devices(models):
        vectors.append(device_vector(instance, model, "vds"))
        vectors.append(device_vector(instance, model, "vdsat"))
    if has_bleed:
        vectors.append(current_vector("xmbleed", models))
    return vectors


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def deck_text(cell, corner, temperature, vdd, load, has_bleed=True, models=None):
    library = runner.kit_library()
    prints = "\n".join(f"print {vector}" for vector in probed_vectors(has_bleed, models))
    return f"""* window probe, {corner} {temperature} C {vdd} V {load:g} A
.lib {library} {corner}
.include {cell}
.temp {temperature}
.option noinit

Vdd   vdd   0      {vdd}
Vref  vref  0      {VREF_V}
Ibias 0     ibias  {IREF_A}
Iload vout  0      {load}
* fb joined to vout outside the cell
XLDO  vdd 0 vref ibias vout vout ldo

.control
set num_threads=1
op
echo WINDOW-BEGIN
{prints}
echo WINDOW-END
.endc
.end
"""


# ---------------------------------------------------------------------------
# Log parser
# ---------------------------------------------------------------------------

class ProbeError(RunError):
    pass


def parse_log(text, vectors):
    """Return {vector: float} from an ngspice log, or raise ProbeError."""
    return runner.value_block(text, vectors, "WINDOW", ProbeError)
# ---------------------------------------------------------------------------
# Figures per condition
# ---------------------------------------------------------------------------

COLUMNS = (["condition", "corner", "temp_c", "vdd_v", "load_ua", "vgate_v", "vout_v",
            "error_mv", "vtail_v"]
           + [f"margin_{label}_mv" for label, _, _ in SATURATION_DEVICES]
           + ["itail_ua", "ibleed_ua", "iq_ua", "locked"])


def figures(values, condition, has_bleed=True, models=None):
    name, corner, temperature, vdd, load, locked = condition
    row = {
        "condition": name,
        "corner":    corner,
        "temp_c":    temperature,
        "vdd_v":     vdd,
        "load_ua":   load * 1e6,
        "vgate_v":   values["v(xldo.gp)"],
        "vout_v":    values["v(vout)"],
        "error_mv":  (values["v(vout)"] - VREF_V) * 1e3,
        "vtail_v":   values["v(xldo.tail)"],
    }
    for label, instance, model in saturation_devices(models):
        vds   = values[device_vector(instance, model, "vds")]
        vdsat = values[device_vector(instance, model, "vdsat")]
        row[f"margin_{label}_mv"] = (abs(vds) - abs(vdsat)) * 1e3
    row["itail_ua"]  = values[current_vector("xmtail", models)] * 1e6
    row["ibleed_ua"] = (values[current_vector("xmbleed", models)] * 1e6
                        if has_bleed else 0.0)
    # i(vdd) is negative when the source delivers current
    row["iq_ua"]     = (-values["i(vdd)"] - load) * 1e6
    row["locked"]    = "yes" if locked else "no"
    return row


def worst(rows, column, pick):
    """Row holding the largest (pick=max) or smallest (pick=min) value of column."""
    if not rows:
        raise ValueError("no rows to pick from")
    if pick not in (max, min):
        raise ValueError("pick must be max or min")
    # ties break on the condition name so the answer does not hang on order
    sign = 1 if pick is max else -1
    return max(rows, key=lambda row: (sign * row[column], row["condition"]))


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run_condition(condition, cell, build, has_bleed=True):
    models = cell_models(cell)
    name, corner, temperature, vdd, load, _ = condition
    text = deck_text(cell, corner, temperature, vdd, load, has_bleed, models)
    try:
        log = runner.run_deck(build / name, "window.sp", text)
        values = parse_log(log, probed_vectors(has_bleed, models))
    except RunError as error:
        raise ProbeError(f"{name}: {error}") from None
    return figures(values, condition, has_bleed, models)


def cell_has_bleed(cell):
    return any(line.split()[0].lower() == "xmbleed"
               for line in pathlib.Path(cell).read_text().splitlines() if line.strip())


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def _cell_text(column, value):
    if column.endswith("_v"):
        return f"{value:.4f}"
    if column.endswith("_mv"):
        return f"{value:.1f}"
    if column.endswith("_ua"):
        return f"{value:.2f}"
    return str(value)


def table_text(rows):
    cells = [COLUMNS] + [[_cell_text(column, row[column]) for column in COLUMNS]
                       for row in rows]
    return report.aligned(cells)


def summary_text(rows):
    locked = [row for row in rows if row["locked"] == "yes"]
    margin_columns = [f"margin_{label}_mv" for label, _, _ in SATURATION_DEVICES[1:]]
    lines = []
    high = worst(locked, "iq_ua", max)
    lines.append(f"largest iq, locked corners      {high['iq_ua']:8.2f} uA at {high['condition']}")
    far = max((worst(locked, "error_mv", max), worst(locked, "error_mv", min)),
              key=lambda row: (abs(row["error_mv"]), row["condition"]))
    lines.append(f"largest error, locked corners   {far['error_mv']:8.2f} mV at {far['condition']}")
    for column in margin_columns:
        low = worst(locked, column, min)
        lines.append(f"smallest {column:<22} {low[column]:8.1f} mV at {low['condition']}")
    return "\n".join(lines)


def write_csv(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({column: _cell_text(column, row[column]) for column in COLUMNS})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m namsa.window",
                                     description="probe the LDO window")
    parser.add_argument("--cell", default=str(ROOT / "cells/ldo.spice"))
    parser.add_argument("--build", default=str(ROOT / "build/window"))
    parser.add_argument("--only", nargs="+", metavar="CONDITION",
                        help="run only these conditions")
    args = parser.parse_args(argv)
    conditions = CONDITIONS
    if args.only:
        known = {condition[0] for condition in CONDITIONS}
        unknown = [name for name in args.only if name not in known]
        if unknown:
            print(f"window: unknown condition {unknown[0]}", file=sys.stderr)
            return 2
        conditions = [condition for condition in CONDITIONS if condition[0] in args.only]
    cell = pathlib.Path(args.cell).resolve()
    build = pathlib.Path(args.build).resolve()
    if not cell.is_file():
        print(f"window: cell netlist {cell} is missing", file=sys.stderr)
        return 2
    build.mkdir(parents=True, exist_ok=True)
    has_bleed = cell_has_bleed(cell)
    try:
        rows = runner.run_parallel(
            lambda condition: run_condition(condition, cell, build, has_bleed), conditions)
    except RunError as error:
        print(f"window: {error}", file=sys.stderr)
        return 1
    write_csv(rows, build / "window.csv")
    print(table_text(rows))
    print()
    print(summary_text(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
