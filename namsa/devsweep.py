# ---------------------------------------------------------------------------
# devsweep.py    single-device dc sweeps in batch ngspice
# ---------------------------------------------------------------------------

import argparse
import bisect
import dataclasses
import math
import pathlib
import re
import sys

from namsa.netlist import MIN_LENGTH_UM
from namsa import report, runner
from namsa.runner import ERROR_LINE, NUMBER, RunError

ROOT = pathlib.Path(__file__).resolve().parents[1]

FLAVOURS = {
    "nfet_01v8":      "n",
    "nfet_01v8_lvt":  "n",
    "pfet_01v8":      "p",
    "pfet_01v8_lvt":  "p",
}

CORNERS = ("tt", "ss", "ff", "sf", "fs")

NUMBER_FIELD = re.compile(rf"^{NUMBER}$")
END_MARK = "DEVSWEEP-END"


class SweepError(RunError):
    pass


# ---------------------------------------------------------------------------
# Sweep definition
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Sweep:
    """One ngspice run, one corner and temperature, every length an instance."""
    flavour:      str
    lengths_um:   tuple
    width_um:     float
    corner:       str
    temperature:  float
    vds:          float
    vbs:          float = 0.0
    vgs_stop:     float = 1.2
    vgs_step:     float = 0.005

    def check(self):
        if self.flavour not in FLAVOURS:
            raise SweepError(f"unknown flavour {self.flavour!r}")
        if self.corner not in CORNERS:
            raise SweepError(f"unknown corner {self.corner!r}")
        if not self.lengths_um:
            raise SweepError("no lengths given")
        if len(set(self.lengths_um)) != len(self.lengths_um):
            raise SweepError("a length is given twice")
        minimum = MIN_LENGTH_UM[self.model]
        for length in self.lengths_um:
            if length < minimum - 1e-9:
                raise SweepError(f"L = {length} um is below the {minimum} um "
                                 f"minimum of {self.model}")
        if not self.width_um > 0:
            raise SweepError(f"width must be positive, got {self.width_um}")
        if self.vds <= 0 or self.vbs < 0:
            raise SweepError("|Vds| must be positive and |Vbs| not negative")
        if not 0 < self.vgs_step < self.vgs_stop:
            raise SweepError("Vgs step must be positive and below the stop value")
        points = self.vgs_stop / self.vgs_step
        if abs(points - round(points)) > 1e-6:
            raise SweepError("Vgs stop is not a whole number of steps")

    @property
    def model(self):
        return f"sky130_fd_pr__{self.flavour}"

    @property
    def points(self):
        return round(self.vgs_stop / self.vgs_step) + 1

    @property
    def name(self):
        temperature = f"{self.temperature:g}".replace("-", "m")
        lengths = "-".join(f"{length:g}" for length in self.lengths_um)
        return (f"{self.flavour}_{self.corner}_{temperature}C"
                f"_vds{self.vds:g}_vbs{self.vbs:g}_w{self.width_um:g}_l{lengths}")


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
# Each source is oriented so that its value is the magnitude of the bias for
# either polarity, and the drain current is minus the drain source current.

def current_vectors(sweep):
    return [f"i(vd{index})" for index in range(1, len(sweep.lengths_um) + 1)]


def deck_text(sweep):
    sweep.check()
    library = runner.kit_library()
    nmos = FLAVOURS[sweep.flavour] == "n"
    gate = "Vg  g s" if nmos else "Vg  s g"
    body = "Vb  s b" if nmos else "Vb  b s"
    lines = [
        f"* devsweep, {sweep.model} {sweep.corner} {sweep.temperature:g} C "
        f"|Vds| = {sweep.vds:g} V |Vbs| = {sweep.vbs:g} V",
        f".lib {library} {sweep.corner}",
        f".temp {sweep.temperature:g}",
        ".option noinit",
        "",
        "Vs  s 0 0",
        f"{gate} 0",
        f"{body} {sweep.vbs:g}",
    ]
    for index, length in enumerate(sweep.lengths_um, 1):
        drain = f"Vd{index} d{index} s" if nmos else f"Vd{index} s d{index}"
        lines.append(f"{drain} {sweep.vds:g}")
        lines.append(f"X{index} d{index} g s b {sweep.model} "
                     f"W={sweep.width_um:g} L={length:g} nf=1")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc Vg 0 {sweep.vgs_stop:g} {sweep.vgs_step:g}",
        f"wrdata sweep.dat {' '.join(current_vectors(sweep))}",
        f"echo {END_MARK}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Output parser
# ---------------------------------------------------------------------------

def check_log(text):
    """Raise SweepError on an ngspice error line or a missing end mark."""
    try:
        runner.check_log(text, END_MARK)
    except RunError as error:
        raise SweepError(str(error)) from None


def parse_table(text, sweep):
    """Return (vgs list, {length: drain current list in A}) from sweep.dat."""
    names = ["v-sweep"] + current_vectors(sweep)
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise SweepError("sweep table is empty")
    header = [field.lower() for field in lines[0].split()]
    if header != names:
        raise SweepError(f"sweep table header is {header}, expected {names}")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise SweepError(f"table line {number}: {len(fields)} fields, "
                             f"expected {len(names)}")
        for column, field in zip(columns, fields):
            if not NUMBER_FIELD.match(field):
                raise SweepError(f"table line {number}: cannot read {field!r}")
            column.append(float(field))
    if len(columns[0]) != sweep.points:
        raise SweepError(f"sweep table has {len(columns[0])} rows, "
                         f"expected {sweep.points}")
    vgs = columns[0]
    for index, value in enumerate(vgs):
        if abs(value - index * sweep.vgs_step) > 1e-9:
            raise SweepError(f"table row {index + 1}: Vgs {value} is off the sweep grid")
    currents = {length: [-value for value in column]
                for length, column in zip(sweep.lengths_um, columns[1:])}
    return vgs, currents


# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------

def current_at(vgs, currents, value):
    """Drain current at |Vgs| = value, log-linear between swept points."""
    if not vgs[0] - 1e-12 <= value <= vgs[-1] + 1e-12:
        raise SweepError(f"|Vgs| = {value} V is outside the swept "
                         f"{vgs[0]:g} to {vgs[-1]:g} V")
    upper = min(max(bisect.bisect_left(vgs, value), 1), len(vgs) - 1)
    lower = upper - 1
    low, high = currents[lower], currents[upper]
    if low <= 0 or high <= 0:
        raise SweepError(f"drain current is not positive near |Vgs| = {value} V")
    share = (value - vgs[lower]) / (vgs[upper] - vgs[lower])
    return math.exp(math.log(low) + share * (math.log(high) - math.log(low)))


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Result:
    sweep:     Sweep
    vgs:       list
    currents:  dict

    def density(self, length, value):
        """Drain current per um of width in A/um at |Vgs| = value."""
        return current_at(self.vgs, self.currents[length], value) / self.sweep.width_um


def run_sweep(sweep, build):
    folder = pathlib.Path(build) / sweep.name
    try:
        runner.run_deck(folder, "sweep.sp", deck_text(sweep), outputs=("sweep.dat",),
                        end_mark=END_MARK)
        vgs, currents = parse_table((folder / "sweep.dat").read_text(), sweep)
    except RunError as error:
        raise SweepError(f"{sweep.name}: {error}") from None
    return Result(sweep, vgs, currents)


def run_all(sweeps, build):
    return runner.run_parallel(lambda sweep: run_sweep(sweep, build), sweeps)


# ---------------------------------------------------------------------------
# Pass report
# ---------------------------------------------------------------------------
# cold corners at -40 C and Vsd = 0.2 V, hot corners at 125 C and Vsd = 0.5 V

COLD = (("ss", -40.0), ("sf", -40.0))
HOT  = (("ff", 125.0), ("fs", 125.0))
COLD_VDS = 0.2
HOT_VDS  = 0.5


def least(values):
    """Key of the smallest value, ties broken on the key."""
    if not values:
        raise ValueError("no values to pick from")
    return min(values, key=lambda key: (values[key], key))


def pass_sweeps(flavour, lengths_um, width_um, vgs_stop):
    sweeps = [Sweep(flavour, tuple(lengths_um), width_um, corner, temperature, COLD_VDS,
                    vgs_stop=vgs_stop) for corner, temperature in COLD]
    sweeps += [Sweep(flavour, tuple(lengths_um), width_um, corner, temperature, HOT_VDS,
                     vgs_stop=vgs_stop) for corner, temperature in HOT]
    return sweeps


def pass_rows(results, cold_vsg, hot_vsg, current):
    """One row per length with cold drive, width, hot current and ratios."""
    by_corner = {result.sweep.corner: result for result in results}
    rows = []
    for length in results[0].sweep.lengths_um:
        cold = {corner: by_corner[corner].density(length, cold_vsg) for corner, _ in COLD}
        hot  = {corner: by_corner[corner].density(length, hot_vsg) for corner, _ in HOT}
        limit = least(cold)
        row = {"length_um": length, "limit": limit}
        for corner, _ in COLD:
            row[f"{corner}_ua_per_um"] = cold[corner] * 1e6
            row[f"{corner}_width_um"]  = current / cold[corner]
        for corner, _ in HOT:
            row[f"{corner}_na_per_um"] = hot[corner] * 1e9
            row[f"{corner}_ratio_pct"] = 100 * hot[corner] / cold[limit]
        row["width_um"] = current / cold[limit]
        rows.append(row)
    return rows


PASS_COLUMNS = [
    ("L um",       "length_um",       "{:g}"),
    ("ss uA/um",   "ss_ua_per_um",    "{:.3f}"),
    ("W ss um",    "ss_width_um",     "{:.0f}"),
    ("sf uA/um",   "sf_ua_per_um",    "{:.3f}"),
    ("W sf um",    "sf_width_um",     "{:.0f}"),
    ("limit",      "limit",           "{}"),
    ("ff nA/um",   "ff_na_per_um",    "{:.2f}"),
    ("fs nA/um",   "fs_na_per_um",    "{:.2f}"),
    ("ff/cold %",  "ff_ratio_pct",    "{:.2f}"),
    ("fs/cold %",  "fs_ratio_pct",    "{:.2f}"),
]


def columns_text(columns, rows):
    cells = [[title for title, _, _ in columns]]
    cells += [[form.format(row[key]) for _, key, form in columns] for row in rows]
    return report.aligned(cells)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def _lengths(values):
    lengths = []
    for value in values:
        length = round(value, 2)
        if abs(length - value) > 1e-9:
            raise SweepError(f"L = {value} um is off the 0.01 um grid")
        lengths.append(length)
    return tuple(lengths)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m namsa.devsweep",
                                     description="single-device dc sweeps")
    parser.add_argument("--build", default=str(ROOT / "build/devsweep"))
    commands = parser.add_subparsers(dest="command", required=True)

    sweep_parser = commands.add_parser("sweep", help="current per um at given |Vgs|")
    sweep_parser.add_argument("--flavour", required=True, choices=sorted(FLAVOURS))
    sweep_parser.add_argument("--lengths", type=float, nargs="+", required=True)
    sweep_parser.add_argument("--width", type=float, default=10.0)
    sweep_parser.add_argument("--corner", required=True, choices=CORNERS)
    sweep_parser.add_argument("--temp", type=float, default=27.0)
    sweep_parser.add_argument("--vds", type=float, required=True)
    sweep_parser.add_argument("--vbs", type=float, default=0.0)
    sweep_parser.add_argument("--vgs", type=float, nargs="+", required=True)
    sweep_parser.add_argument("--vgs-stop", type=float, default=1.2)

    pass_parser = commands.add_parser("pass", help="pass-device drive and hot current")
    pass_parser.add_argument("--flavour", default="pfet_01v8_lvt", choices=sorted(FLAVOURS))
    pass_parser.add_argument("--lengths", type=float, nargs="+", required=True)
    pass_parser.add_argument("--width", type=float, default=10.0)
    pass_parser.add_argument("--cold-vsg", type=float, default=0.85)
    pass_parser.add_argument("--hot-vsg", type=float, default=0.12)
    pass_parser.add_argument("--current", type=float, default=1.0e-3)
    pass_parser.add_argument("--vgs-stop", type=float, default=1.2)

    args = parser.parse_args(argv)
    build = pathlib.Path(args.build).resolve()
    try:
        lengths = _lengths(args.lengths)
        if args.command == "sweep":
            sweep = Sweep(args.flavour, lengths, args.width, args.corner, args.temp,
                          args.vds, args.vbs, args.vgs_stop)
            sweep.check()
            for value in args.vgs:
                if not 0 <= value <= args.vgs_stop:
                    raise SweepError(f"|Vgs| = {value} V is outside the swept "
                                     f"0 to {args.vgs_stop:g} V")
            result = run_sweep(sweep, build)
            rows = [{"length_um": length, "vgs": value,
                     "density": result.density(length, value) * 1e9}
                    for length in lengths for value in args.vgs]
            print(f"{sweep.model} {sweep.corner} {sweep.temperature:g} C "
                  f"|Vds| = {sweep.vds:g} V |Vbs| = {sweep.vbs:g} V W = {sweep.width_um:g} um")
            print(columns_text([("L um", "length_um", "{:g}"), ("|Vgs| V", "vgs", "{:.4f}"),
                                ("nA/um", "density", "{:.4g}")], rows))
        else:
            for value in (args.cold_vsg, args.hot_vsg):
                if not 0 <= value <= args.vgs_stop:
                    raise SweepError(f"|Vgs| = {value} V is outside the swept "
                                     f"0 to {args.vgs_stop:g} V")
            sweeps = pass_sweeps(args.flavour, lengths, args.width, args.vgs_stop)
            for sweep in sweeps:
                sweep.check()
            results = run_all(sweeps, build)
            rows = pass_rows(results, args.cold_vsg, args.hot_vsg, args.current)
            print(f"{sweeps[0].model}, W = {args.width:g} um, cold Vsg = {args.cold_vsg:g} V "
                  f"at -40 C and Vsd = {COLD_VDS:g} V, hot Vsg = {args.hot_vsg:g} V at "
                  f"125 C and Vsd = {HOT_VDS:g} V, widths for {args.current * 1e3:g} mA")
            print(columns_text(PASS_COLUMNS, rows))
    except (RunError, OSError) as error:
        print(f"devsweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
