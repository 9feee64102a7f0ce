# ---------------------------------------------------------------------------
# probe.py    ngspice stability and PSRR probe of the LDO
# ---------------------------------------------------------------------------
"""ngspice reference for lti.py, one batch run per condition.

One deck holds three copies of the cell, each with its own supply, bias
and load sources, so that one run gives all three references.

  1. Copy P has fb joined to vout and vdd driven with ac 1.  Its `op` gives
     the device values, and its ac run gives PSRR = -20 log10 |v(vout)|.
  2. Copy T carries a double-injection probe (Tian's method): a zero-volt
     source from fb to vout and a current source into fb, each driven in
     one of two ac runs.
  3. Copy L breaks the loop with an inductor from vout to fb and a
     capacitor from fb to an ac source, so T = -v(vout) / v(fb).

The device values are the whole-device BSIM4 values of the run, with the
model's own sense of vgs, vds and vbs (vbs below zero is reverse bias for
either kind).  ngspice's
cgs and cgd are negative transcapacitances without overlap, so the lumped
values are cgs = cgso - cgs, cgd = cgdo - cgd and
cgb = cgg + cgso + cgdo + cgbo - cgs - cgd (lumped), with cdb = capbd.
"""

import argparse
import dataclasses
import pathlib
import sys

import numpy as np

from namsa import dcop, lti, netlist, report, runner
from namsa.runner import RunError

ROOT = pathlib.Path(__file__).resolve().parents[1]

# ---------------------------------------------------------------------------
# Probe settings
# ---------------------------------------------------------------------------

VREF_V              = 1.0
IREF_A              = 1.0e-6
AC_START_HZ         = 1.0
AC_STOP_HZ          = 1.0e9
AC_PER_DECADE       = 100
BREAK_INDUCTANCE_H  = 1.0e9
BREAK_CAPACITANCE_F = 1.0
PSRR_FREQUENCY_HZ   = 1.0e3
QUANTITIES = ("id", "gm", "gds", "gmbs", "vgs", "vds", "vbs", "vdsat",
              "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo", "capbd")
NODES = ("vout", "xp.gp", "xp.x", "xp.tail", "ibp")

# name, corner, temperature C, vdd V, load A: tt at three loads, then the window corners
CONDITIONS = [
    ("tt_1mA",   "tt", 27, 1.35, 1.0e-3),
    ("tt_100uA", "tt", 27, 1.35, 1.0e-4),
    ("tt_10uA",  "tt", 27, 1.35, 1.0e-5),
    ("ss_1mA",   "ss", -40, 1.20, 1.0e-3),
    ("sf_1mA",   "sf", -40, 1.20, 1.0e-3),
    ("ff_10uA",  "ff", 125, 1.50, 1.0e-5),
]


class ProbeError(RunError):
    pass


# ---------------------------------------------------------------------------
# Operating point of the run
# ---------------------------------------------------------------------------
# devices are dcop.DeviceOP; the point's fields follow dcop.OperatingPoint

@dataclasses.dataclass
class SpicePoint:
    corner: str
    temp_c: float
    vdd: float
    iload: float
    vref: float
    iref: float
    nodes: dict
    devices: dict
    amp_range: tuple | None
    iq: float


@dataclasses.dataclass
class ProbeResult:
    condition: tuple
    op: SpicePoint
    frequencies: np.ndarray
    tian: np.ndarray
    break_lc: np.ndarray
    supply_gain: np.ndarray

    def psrr_db(self, frequency=PSRR_FREQUENCY_HZ):
        """PSRR at one frequency, log-interpolated between ac points."""
        if not self.frequencies[0] <= frequency <= self.frequencies[-1]:
            raise ProbeError(f"{frequency:g} Hz is outside the ac grid")
        # Refuse a dead supply path, since it would read as infinite rejection.
        if not np.all(np.abs(self.supply_gain) > 0):
            raise ProbeError("vout does not respond to the supply at some ac point")
        magnitude_db = 20 * np.log10(np.abs(self.supply_gain))
        return float(-np.interp(np.log10(frequency), np.log10(self.frequencies),
                                magnitude_db))


def transistors(design):
    """Netlist transistor instances of a design, MIMs left out."""
    return [instance for instance in netlist.ldo_instances(design)
            if instance["model"] != netlist.MIM_MODEL]


def device_vector(instance, quantity):
    return netlist.kit_vector(f"xp.{instance['name'].lower()}", instance["model"], quantity)


def printed_vectors(design):
    vectors = [f"v({node})" for node in NODES] + ["i(vddp)"]
    for instance in transistors(design):
        vectors += [device_vector(instance, quantity) for quantity in QUANTITIES]
    return vectors


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def deck_text(cell, design, condition):
    library = runner.kit_library()
    name, corner, temperature, vdd, load = condition
    prints = "\n".join(f"print {vector}" for vector in printed_vectors(design))
    sweep = f"ac dec {AC_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}"
    return f"""* lti probe, {name}, {corner} {temperature} C {vdd} V {load:g} A
.lib {library} {corner}
.include {cell}
.temp {temperature}
.option noinit

Vref   vref  0     {VREF_V}

* closed loop with the supply driven, op and PSRR
Vddp   vddp  0     dc {vdd} ac 1
Ibp    0     ibp   {IREF_A}
Ilp    vout  0     {load}
XP     vddp  0     vref ibp vout vout ldo

* double injection between fb and vout
Vddt   vddt  0     {vdd}
Ibt    0     ibt   {IREF_A}
Ilt    voutt 0     {load}
XT     vddt  0     vref ibt fbt voutt ldo
Vprobe fbt   voutt dc 0 ac 1
Iprobe 0     fbt   dc 0 ac 0

* inductor-capacitor break
Vddl   vddl  0     {vdd}
Ibl    0     ibl   {IREF_A}
Ill    voutl 0     {load}
XL     vddl  0     vref ibl fbl voutl ldo
Lbreak voutl fbl   {BREAK_INDUCTANCE_H:g}
Cbreak fbl   inj   {BREAK_CAPACITANCE_F:g}
Vinj   inj   0     dc 0 ac 1

.control
set num_threads=1
op
echo PROBE-BEGIN
{prints}
echo PROBE-END
{sweep}
wrdata voltage.txt v(fbt) v(voutt) v(fbl) v(voutl) v(vout)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
{sweep}
wrdata current.txt i(vprobe)
echo PROBE-DONE
.endc
.end
"""


# ---------------------------------------------------------------------------
# Parsers
# ---------------------------------------------------------------------------

def parse_values(text, vectors):
    """Return {vector: float} from the PROBE block of a log, or raise ProbeError."""
    return runner.value_block(text, vectors, "PROBE", ProbeError)
def parse_wrdata(text, count):
    """Frequencies and `count` complex vectors from ngspice wrdata columns."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 * count:
            raise ProbeError(f"wrdata line {number}: {len(fields)} columns, "
                             f"expected {3 * count}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ProbeError(f"wrdata line {number}: cannot parse {line.strip()!r}") from None
    if len(rows) < 2:
        raise ProbeError("wrdata holds fewer than two points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ProbeError("wrdata holds a value that is not finite")
    frequencies = table[:, 0]
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ProbeError("wrdata frequencies are not positive and strictly increasing")
    for column in range(1, count):
        if not np.allclose(table[:, 3 * column], frequencies, rtol=1e-9):
            raise ProbeError("wrdata vectors do not share one frequency scale")
    vectors = [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(count)]
    return frequencies, vectors


def spice_point(values, design, condition):
    """Operating point object of copy P from the printed values."""
    name, corner, temperature, vdd, load = condition
    devices = {}
    for instance in transistors(design):
        def value(quantity):
            return values[device_vector(instance, quantity)]
        cgs = value("cgso") - value("cgs")
        cgd = value("cgdo") - value("cgd")
        cgb = value("cgg") + value("cgso") + value("cgdo") + value("cgbo") - cgs - cgd
        params = instance["params"]
        devices[instance["name"]] = dcop.DeviceOP(
            name=instance["name"],
            flavour=instance["model"].removeprefix("sky130_fd_pr__"),
            nets=dict(instance["nets"]),
            l_um=params["l"],
            w_um=params["w"] * params["nf"],
            vgs=abs(value("vgs")),
            vds=abs(value("vds")),
            vbs=value("vbs"),
            id=abs(value("id")),
            vdsat=abs(value("vdsat")),
            margin=abs(value("vds")) - abs(value("vdsat")),
            gm=value("gm"),
            gds=value("gds"),
            gmbs=value("gmbs"),
            cgs=cgs,
            cgd=cgd,
            cgb=cgb,
            cdb=value("capbd"),
        )
    nodes = {"vout": values["v(vout)"], "gp": values["v(xp.gp)"], "x": values["v(xp.x)"],
             "tail": values["v(xp.tail)"], "ibias": values["v(ibp)"], "fb": values["v(vout)"],
             "vdd": vdd, "vref": VREF_V, "vss": 0.0}
    # i(vddp) is negative when the source delivers current
    iq = -values["i(vddp)"] - load
    return SpicePoint(corner, temperature, vdd, load, VREF_V, IREF_A, nodes, devices,
                      None, iq)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run_condition(condition, design, cell, build):
    folder = pathlib.Path(build) / condition[0]
    text = deck_text(pathlib.Path(cell).resolve(), design, condition)
    try:
        log = runner.run_deck(folder, "probe.sp", text,
                              outputs=("voltage.txt", "current.txt"), end_mark="PROBE-DONE")
        values = parse_values(log, printed_vectors(design))
        frequencies, (fb_t, vout_t, fb_l, vout_l, vout_p) = parse_wrdata(
            (folder / "voltage.txt").read_text(), 5)
        current_frequencies, (probe_current,) = parse_wrdata(
            (folder / "current.txt").read_text(), 1)
    except (OSError, RunError) as error:
        raise ProbeError(f"{condition[0]}: {error}") from None
    if current_frequencies.shape != frequencies.shape or not np.allclose(
            current_frequencies, frequencies, rtol=1e-9):
        raise ProbeError(f"{condition[0]}: the two ac runs have different grids")
    # the injected ampere enters fb and part flows on through the probe to vout
    tian = lti.double_injection(fb_t, vout_t, 1.0 - probe_current, probe_current)
    break_lc = -vout_l / fb_l
    return ProbeResult(condition, spice_point(values, design, condition), frequencies,
                       tian, break_lc, vout_p)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def comparison_rows(results, design):
    """lti.py at the tables' operating point (pred) and at ngspice's (lti) against the probe."""
    rows = []
    for result in results:
        probe_tian = lti.stability_margins(result.frequencies, result.tian)
        probe_lc = lti.stability_margins(result.frequencies, result.break_lc)
        model = lti.ldo_stability(result.op, design)
        _, corner, temperature, vdd, load = result.condition
        predicted = dcop.solve(design, corner, temperature, vdd, load, VREF_V, IREF_A)
        rows.append({
            "condition": result.condition[0],
            "pred":      lti.ldo_stability(predicted, design),
            "psrr_pred": lti.ldo_psrr_db(predicted, design, PSRR_FREQUENCY_HZ),
            "lti":       model,
            "tian":      probe_tian,
            "lc":        probe_lc,
            "psrr_lti":  lti.ldo_psrr_db(result.op, design, PSRR_FREQUENCY_HZ),
            "psrr_ac":   result.psrr_db(PSRR_FREQUENCY_HZ),
        })
    return rows


def _figure(margins, field, scale=1.0):
    value = getattr(margins, field)
    return "none" if value is None else f"{value * scale:.3f}"


def table_text(rows):
    header = ("condition", "pm_pred", "pm_lti", "pm_tian", "pm_lc", "ugf_pred_mhz",
              "ugf_lti_mhz", "ugf_tian_mhz", "ugf_lc_mhz", "psrr_pred_db", "psrr_lti_db",
              "psrr_ac_db")
    lines = [header]
    for row in rows:
        lines.append((row["condition"],
                      _figure(row["pred"], "phase_margin_deg"),
                      _figure(row["lti"], "phase_margin_deg"),
                      _figure(row["tian"], "phase_margin_deg"),
                      _figure(row["lc"], "phase_margin_deg"),
                      _figure(row["pred"], "ugf_hz", 1e-6),
                      _figure(row["lti"], "ugf_hz", 1e-6),
                      _figure(row["tian"], "ugf_hz", 1e-6),
                      _figure(row["lc"], "ugf_hz", 1e-6),
                      f"{row['psrr_pred']:.2f}", f"{row['psrr_lti']:.2f}",
                      f"{row['psrr_ac']:.2f}"))
    return report.aligned(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m namsa.probe",
                                     description="compare lti.py with an ngspice probe")
    parser.add_argument("--design", default=str(ROOT / "designs/ldo/design.yaml"))
    parser.add_argument("--cell", default=str(ROOT / "cells/ldo.spice"))
    parser.add_argument("--build", default=str(ROOT / "build/probe"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        design = netlist.load_design(args.design)
        if netlist.ldo_text(design, args.design).splitlines()[1:] != \
                pathlib.Path(args.cell).read_text().splitlines()[1:]:
            raise ProbeError(f"{args.cell} is not the netlist of {args.design}")
        results = runner.run_parallel(
            lambda condition: run_condition(condition, design, args.cell, args.build),
            CONDITIONS, jobs=args.jobs)
        print(table_text(comparison_rows(results, design)))
    except (OSError, ValueError, RunError) as error:
        print(f"probe: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
