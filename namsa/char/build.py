# ---------------------------------------------------------------------------
# build.py    characterisation table builder
# ---------------------------------------------------------------------------
"""Build, store and load the gm/ID tables of the plan, section 6.2.

One batch-ngspice run makes one table, for one flavour, corner and
temperature.  Every grid length is its own instance on shared gate, drain
and body sources.  The control script steps VBS with `alter` and, at each
VBS, runs one nested `dc` per pair of VGS and VDS segments, VGS inner and
VDS outer.  Every plot goes to one binary rawfile, which a strict reader
turns into one array per quantity of shape (lengths, vbs, vds, vgs).
"""

import argparse
import dataclasses
import functools
import hashlib
import json
import os
import pathlib
import re
import subprocess
import sys
import threading
import time
import zipfile
import zlib

import numpy as np

from namsa import netlist, runner
from namsa.char import grid
from namsa.runner import RunError

END_MARK  = "NAMSA-TABLE-END"
DECK      = "table.sp"
RAWFILE   = "table.raw"
LIBRARY   = "sky130A/libs.tech/combined/sky130.lib.spice"
TOLERANCE = 1e-9


class TableError(RunError):
    pass


class StaleTableError(TableError):
    pass


# ---------------------------------------------------------------------------
# Axes
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Axes:
    """Bias axes as segments of even step, each swept by one dc source."""
    vgs:  tuple
    vds:  tuple
    vbs:  tuple

    @property
    def vgs_points(self):
        return np.concatenate(self.vgs)

    @property
    def vds_points(self):
        return np.concatenate(self.vds)

    def check(self):
        """Raise ValueError unless each segment is even and the axes rise."""
        for name, segments in (("vgs", self.vgs), ("vds", self.vds)):
            for segment in segments:
                steps = np.diff(segment)
                if len(segment) == 0 or np.any(steps <= 0) or \
                        (len(steps) and np.ptp(steps) > TOLERANCE):
                    raise ValueError(f"{name} segment {[float(v) for v in segment]} is not an even "
                                     f"rising sweep")
            if np.any(np.diff(np.concatenate(segments)) <= 0):
                raise ValueError(f"{name} segments overlap or fall")


PLAN_AXES = Axes(vgs=(grid.VGS_FINE, grid.VGS_COARSE),
                 vds=(grid.VDS_FINE, grid.VDS_COARSE),
                 vbs=grid.VBS)

# coarse axes of the committed unit-test fixture, kept under 300 kB
FIXTURE_AXES = Axes(vgs=grid.segments(0.3, 0.05, 0.05, 1.8),
                    vds=grid.segments(0.3, 0.1, 0.15, 1.8),
                    vbs=grid.VBS)
FIXTURE_LENGTHS = (0.5, 1.0)


@dataclasses.dataclass(frozen=True)
class TableRun:
    """One ngspice run: a flavour at one corner and temperature."""
    flavour:  str
    corner:   str
    temp_c:   float
    lengths:  tuple
    axes:     Axes = PLAN_AXES
    width_um: float = grid.FINGER_WIDTH_UM

    @property
    def model(self):
        return f"sky130_fd_pr__{self.flavour}"

    @property
    def polarity(self):
        return grid.FLAVOURS[self.flavour]["polarity"]

    @property
    def name(self):
        return grid.table_name(self.flavour, self.corner, self.temp_c, self.width_um)

    @property
    def label(self):
        width = "" if self.width_um == grid.FINGER_WIDTH_UM else f" W {self.width_um:g} um"
        return f"{self.flavour} {self.corner} {self.temp_c:g} C{width}"

    @property
    def shape(self):
        return (len(self.lengths), len(self.axes.vbs), len(self.axes.vds_points),
                len(self.axes.vgs_points))

    def vector(self, index, quantity):
        return netlist.kit_vector(f"x{index}", self.model, quantity)


def check_condition(flavour, corner):
    """Raise ValueError on an unknown flavour or corner."""
    if flavour not in grid.FLAVOURS:
        raise ValueError(f"unknown flavour {flavour!r}")
    if corner not in grid.CORNERS:
        raise ValueError(f"unknown corner {corner!r}, known are {' '.join(grid.CORNERS)}")


def table_run(flavour, corner, temp_c, extra_lengths=(), axes=PLAN_AXES, lengths=None,
              width_um=None):
    """Checked run of the plan's grid; `lengths` replaces the grid lengths.

    `width_um` is the finger width, the grid's unless given.
    """
    check_condition(flavour, corner)
    width = grid.FINGER_WIDTH_UM if width_um is None else grid.check_width(flavour, width_um)
    if lengths is None:
        lengths = grid.lengths(flavour, extra_lengths)
    else:
        lmin = grid.FLAVOURS[flavour]["lmin"]
        for value in lengths:
            if round(value, 6) < lmin:
                raise ValueError(f"length {value} um is below {flavour}'s minimum of {lmin} um")
        lengths = tuple(sorted({round(value, 6) for value in lengths}))
    axes.check()
    return TableRun(flavour, corner, float(temp_c), lengths, axes, width)


# ---------------------------------------------------------------------------
# Provenance
# ---------------------------------------------------------------------------
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(?:\"([^\"]+)\"|'([^']+)'|(\S+))", re.IGNORECASE)
LIB     = re.compile(r"^\s*\.lib\s+(?:\"([^\"]+)\"|'([^']+)'|(\S+))\s+(\S+)", re.IGNORECASE)
SECTION = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
ENDL    = re.compile(r"^\s*\.endl\b", re.IGNORECASE)


def _section_lines(path, section):
    lines, inside, found = [], False, False
    for line in path.read_text(errors="replace").splitlines():
        match = SECTION.match(line)
        if match and not inside and match.group(1).lower() == section.lower():
            inside = found = True
            continue
        if inside and ENDL.match(line):
            inside = False
            continue
        if inside:
            lines.append(line)
    if not found:
        raise RunError(f"{path.name} has no section {section!r}")
    return lines


def model_files(library, corner):
    """The library and every file its corner section reads, in read order."""
    library = pathlib.Path(library).resolve()
    files = [library]
    pending = [(library, _section_lines(library, corner))]
    while pending:
        path, lines = pending.pop(0)
        for line in lines:
            include, lib = INCLUDE.match(line), LIB.match(line)
            if include:
                # ngspice resolves an include against the including file
                name = next(group for group in include.groups() if group)
                target = (path.parent / name).resolve()
                section = None
            elif lib:
                name = next(group for group in lib.groups()[:3] if group)
                target = (path.parent / name).resolve()
                section = lib.group(4)
            else:
                continue
            if not target.is_file():
                raise RunError(f"{path.name} reads {name}, which does not exist")
            if target in files and section is None:
                continue
            if target not in files:
                files.append(target)
            text_lines = (_section_lines(target, section) if section
                          else target.read_text(errors="replace").splitlines())
            pending.append((target, text_lines))
    return files


def model_hash(corner):
    """sha256 over the kit library and every model file of a corner."""
    library = runner.kit_library()
    base = library.resolve().parent
    digest = hashlib.sha256()
    digest.update(f"corner {corner}\n".encode())
    for path in model_files(library, corner):
        digest.update(os.path.relpath(path, base).encode() + b"\0")
        digest.update(path.read_bytes() + b"\0")
    return digest.hexdigest()


@functools.lru_cache(maxsize=None)
def ngspice_version():
    """Version line of the ngspice on PATH, e.g. ngspice-45."""
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RunError(f"ngspice -v failed: {error}") from None
    match = re.search(r"ngspice-\S+", result.stdout + result.stderr)
    if result.returncode != 0 or not match:
        raise RunError("ngspice -v gave no version")
    return match.group(0)


def run_command(run):
    """The namsa command that builds this table."""
    words = ["namsa", "tables", "--flavours", run.flavour,
             "--condition", f"{run.corner}:{run.temp_c:g}"]
    extra = [length for length in run.lengths if length not in grid.lengths(run.flavour)]
    if extra:
        words += ["--lengths"] + [f"{length:g}" for length in extra]
    if run.width_um != grid.FINGER_WIDTH_UM:
        words += ["--widths", f"{run.width_um:g}"]
    return " ".join(words)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
# Sources are oriented so that a grid magnitude is the source value for
# either polarity.  For a pfet the source sits at 0 and the gate, drain and
# body sources point the other way, so gate and drain go negative and a
# negative grid VBS raises the body above the source.

def _number(value):
    return f"{value:.6g}"


def _dc_words(source, points):
    start, stop = float(points[0]), float(points[-1])
    step = float(points[1] - points[0]) if len(points) > 1 else 1.0
    return f"{source} {_number(start)} {_number(stop)} {_number(step)}"


def deck_text(run):
    library = runner.kit_library()
    nmos = run.polarity == "n"
    orient = (lambda name, node: f"{name} {node} 0 0") if nmos else \
             (lambda name, node: f"{name} 0 {node} 0")
    lines = [
        f"* namsa table {run.model} {run.corner} {run.temp_c:g} C",
        "* generated by namsa/char/build.py; do not edit",
        f".lib {library} {run.corner}",
        f".temp {run.temp_c:g}",
        ".option noinit",
        "",
        orient("Vg", "g"),
        orient("Vd", "d"),
        orient("Vb", "b"),
    ]
    # one instance per length
    for index, length in enumerate(run.lengths, 1):
        lines.append(f"X{index} d g 0 b {run.model} W={_number(run.width_um)} "
                     f"L={_number(length)} nf=1")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "set appendwrite",
        "save v(g) v(d) v(b)",
    ]
    # saved vectors, one line per instance
    for index in range(1, len(run.lengths) + 1):
        lines.append("save " + " ".join(run.vector(index, quantity)
                                        for quantity in grid.QUANTITIES))
    # one dc per segment pair at each VBS
    for vbs in run.axes.vbs:
        lines.append(f"alter Vb dc = {_number(vbs)}")
        for vds in run.axes.vds:
            for vgs in run.axes.vgs:
                lines.append(f"dc {_dc_words('Vg', vgs)} {_dc_words('Vd', vds)}")
                lines.append(f"write {RAWFILE}")
                lines.append("destroy all")
    lines += [
        f"echo {END_MARK}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Rawfile reader
# ---------------------------------------------------------------------------
# An ngspice binary rawfile is a run of plots.  Each plot is a text header
# ending in "Binary:\n", then points x variables little-endian doubles.

HEADER_KEYS = ("Title", "Date", "Command", "Plotname", "Flags", "No. Variables",
               "No. Points", "Variables")
BINARY_MARK = b"Binary:\n"


def read_rawfile(data):
    """Plots of a real binary rawfile as a list of (plotname, {name: array})."""
    plots, position = [], 0
    while position < len(data):
        end = data.find(BINARY_MARK, position)
        if end < 0:
            raise TableError(f"rawfile plot {len(plots) + 1} has no Binary: line, "
                             f"the file is truncated or not binary")
        try:
            head = data[position:end].decode("ascii")
        except UnicodeDecodeError:
            raise TableError(f"rawfile plot {len(plots) + 1} header is garbled") from None
        fields, names = {}, []
        lines = head.splitlines()
        for number, line in enumerate(lines):
            key, _, value = line.partition(":")
            if key == "Variables":
                names = [entry.split() for entry in lines[number + 1:]]
                break
            fields[key] = value.strip()
        missing = [key for key in HEADER_KEYS[:-1] if key not in fields]
        if missing or "Variables" not in [line.partition(":")[0] for line in lines]:
            raise TableError(f"rawfile plot {len(plots) + 1} header lacks "
                             f"{', '.join(missing) or 'Variables'}")
        if fields["Flags"] != "real":
            raise TableError(f"rawfile plot {len(plots) + 1} flags are {fields['Flags']!r}, "
                             f"expected real")
        try:
            variables, points = int(fields["No. Variables"]), int(fields["No. Points"])
        except ValueError:
            raise TableError(f"rawfile plot {len(plots) + 1} counts are garbled") from None
        if len(names) != variables or any(len(entry) != 3 or entry[0] != str(index)
                                           for index, entry in enumerate(names)):
            raise TableError(f"rawfile plot {len(plots) + 1} variable list does not "
                             f"match its count of {variables}")
        start = end + len(BINARY_MARK)
        size = variables * points * 8
        if start + size > len(data):
            raise TableError(f"rawfile plot {len(plots) + 1} holds "
                             f"{(len(data) - start) // 8} values, expected "
                             f"{variables * points}, the file is truncated")
        values = np.frombuffer(data, dtype="<f8", count=variables * points, offset=start)
        values = values.reshape(points, variables)
        vectors = {}
        for index, (_, name, _) in enumerate(names):
            if name.lower() in vectors:
                raise TableError(f"rawfile plot {len(plots) + 1} names {name} twice")
            vectors[name.lower()] = values[:, index]
        plots.append((fields["Plotname"], vectors))
        position = start + size
    return plots


def _quantity_vector(vectors, name, plot_number):
    # ngspice wraps a current parameter in i() and a voltage one in v()
    found = [key for key in (name, f"i({name})", f"v({name})") if key in vectors]
    if not found:
        raise TableError(f"rawfile plot {plot_number} has no vector {name}")
    if len(found) > 1:
        raise TableError(f"rawfile plot {plot_number} holds {name} as {' and '.join(found)}")
    return vectors[found[0]]


def read_run(folder, run):
    """Arrays of one run from its log and rawfile; RunError on any fault."""
    folder = pathlib.Path(folder)
    log_path, raw_path = folder / "ngspice.log", folder / RAWFILE
    if not log_path.is_file():
        raise TableError(f"no ngspice log in {folder}")
    runner.check_log(log_path.read_text(errors="replace"), END_MARK)
    if not raw_path.is_file():
        raise TableError(f"ngspice wrote no {RAWFILE} in {folder}")
    plots = read_rawfile(raw_path.read_bytes())
    # plot count
    pairs = [(vds, vgs) for vds in run.axes.vds for vgs in run.axes.vgs]
    expected = len(run.axes.vbs) * len(pairs)
    if len(plots) != expected:
        raise TableError(f"rawfile holds {len(plots)} plots, expected {expected}")
    arrays = {quantity: np.empty(run.shape) for quantity in grid.QUANTITIES}
    sign = 1.0 if run.polarity == "n" else -1.0
    plot_number = 0
    for vbs_index, vbs in enumerate(run.axes.vbs):
        vds_start = 0
        for vds in run.axes.vds:
            vgs_start = 0
            for vgs in run.axes.vgs:
                plotname, vectors = plots[plot_number]
                plot_number += 1
                if not plotname.startswith("DC transfer"):
                    raise TableError(f"rawfile plot {plot_number} is {plotname!r}, "
                                     f"not a dc sweep")
                count = len(vds) * len(vgs)
                for name in ("v(g)", "v(d)", "v(b)"):
                    if name not in vectors:
                        raise TableError(f"rawfile plot {plot_number} has no vector {name}")
                points = len(vectors["v(g)"])
                if points != count:
                    raise TableError(f"rawfile plot {plot_number} has {points} points, "
                                     f"the grid needs {len(vds)} x {len(vgs)} = {count}")
                # VGS is the inner sweep and VDS the outer one
                bias = {"v(g)": np.tile(vgs, len(vds)), "v(d)": np.repeat(vds, len(vgs)),
                        "v(b)": np.full(count, vbs)}
                for name, wanted in bias.items():
                    error = np.abs(sign * vectors[name] - wanted)
                    if not np.all(error <= TOLERANCE):
                        worst = int(np.argmax(error))
                        raise TableError(f"rawfile plot {plot_number} point {worst}: "
                                         f"{name} is {vectors[name][worst]:g} V, the grid "
                                         f"needs {sign * wanted[worst]:g} V")
                # quantities into their grid block
                for index in range(1, len(run.lengths) + 1):
                    for quantity in grid.QUANTITIES:
                        name = run.vector(index, quantity)
                        values = _quantity_vector(vectors, name, plot_number)
                        if not np.all(np.isfinite(values)):
                            raise TableError(f"rawfile plot {plot_number}: {name} is not "
                                             f"finite at {np.count_nonzero(~np.isfinite(values))} "
                                             f"points")
                        arrays[quantity][index - 1, vbs_index,
                                         vds_start:vds_start + len(vds),
                                         vgs_start:vgs_start + len(vgs)] = \
                            values.reshape(len(vds), len(vgs))
                vgs_start += len(vgs)
            vds_start += len(vds)
    return arrays


# ---------------------------------------------------------------------------
# Storage
# ---------------------------------------------------------------------------

def header_of(run, command=None):
    return {
        "flavour":          run.flavour,
        "corner":           run.corner,
        "temp_c":           run.temp_c,
        "lengths_um":       list(run.lengths),
        "vgs":              [float(v) for v in run.axes.vgs_points],
        "vds":              [float(v) for v in run.axes.vds_points],
        "vbs":              [float(v) for v in run.axes.vbs],
        "finger_width_um":  run.width_um,
        "quantities":       list(grid.QUANTITIES),
        "format":           grid.FORMAT,
        "ngspice":          ngspice_version(),
        "library":          LIBRARY,
        "model_hash":       model_hash(run.corner),
        "command":          command or run_command(run),
    }


def store_table(path, header, arrays):
    """Write a table through a part file, so a broken write leaves no table."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(path.name + ".part")
    with open(part, "wb") as stream:
        np.savez_compressed(stream, header=np.array(json.dumps(header)), **arrays)
    os.replace(part, path)


@dataclasses.dataclass
class Table:
    """A loaded table: its header and one array per quantity."""
    header:  dict
    arrays:  dict

    @property
    def lengths(self):
        return np.array(self.header["lengths_um"])

    @property
    def vgs(self):
        return np.array(self.header["vgs"])

    @property
    def vds(self):
        return np.array(self.header["vds"])

    @property
    def vbs(self):
        return np.array(self.header["vbs"])


HEADER_FIELDS = ("flavour", "corner", "temp_c", "lengths_um", "vgs", "vds", "vbs",
                 "finger_width_um", "quantities", "format", "ngspice", "model_hash", "command")


def load_table(path, check_hash=True):
    """Load and check one table; TableError names the first fault."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"no table {path}")
    try:
        with np.load(path, allow_pickle=False) as data:
            contents = {name: data[name] for name in data.files}
    except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile, zlib.error) as error:
        raise TableError(f"table {path.name} is truncated or not an npz file ({error})") from None
    if "header" not in contents:
        raise TableError(f"table {path.name} has no header")
    try:
        header = json.loads(str(contents.pop("header")))
    except ValueError:
        raise TableError(f"table {path.name} header is not JSON") from None
    if not isinstance(header, dict):
        raise TableError(f"table {path.name} header is not a JSON object")
    missing = [field for field in HEADER_FIELDS if field not in header]
    if missing:
        raise TableError(f"table {path.name} header lacks {', '.join(missing)}")
    # a table of another format or ngspice is stale, not broken: it is rebuilt
    if header["format"] != grid.FORMAT:
        raise StaleTableError(f"table {path.name} has format {header['format']}, "
                              f"this namsa reads {grid.FORMAT}")
    shape = (len(header["lengths_um"]), len(header["vbs"]), len(header["vds"]),
             len(header["vgs"]))
    for quantity in header["quantities"]:
        if quantity not in contents:
            raise TableError(f"table {path.name} has no array {quantity}")
        if contents[quantity].shape != shape:
            raise TableError(f"table {path.name} array {quantity} has shape "
                             f"{contents[quantity].shape}, the header's grid needs {shape}")
        if not np.all(np.isfinite(contents[quantity])):
            raise TableError(f"table {path.name} array {quantity} is not finite")
    absent = [quantity for quantity in grid.QUANTITIES if quantity not in header["quantities"]]
    if absent:
        raise TableError(f"table {path.name} lacks quantities {', '.join(absent)}")
    if check_hash:
        if header["ngspice"] != ngspice_version():
            raise StaleTableError(f"table {path.name} was built by {header['ngspice']}, "
                                  f"PATH has {ngspice_version()}")
        current = model_hash(header["corner"])
        if header["model_hash"] != current:
            raise StaleTableError(f"table {path.name} was built from other model files "
                                  f"(hash {header['model_hash'][:12]}, kit {current[:12]})")
    return Table(header, {quantity: contents[quantity] for quantity in grid.QUANTITIES})


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def build_table(run, folder, command=None, name=None, work=None):
    """Run ngspice for one table and store it; return the table path.

    The run folder is FOLDER/runs/NAME unless `work` names another.
    """
    folder = pathlib.Path(folder)
    path = folder / (name or run.name)
    work = pathlib.Path(work or folder / "runs" / pathlib.Path(path.name).stem)
    try:
        runner.run_deck(work, DECK, deck_text(run), outputs=(RAWFILE,), end_mark=END_MARK)
        arrays = read_run(work, run)
    except RunError as error:
        raise RunError(f"{run.label}: {error}") from None
    store_table(path, header_of(run, command), arrays)
    # the rawfile repeats the table uncompressed, so it goes once stored
    (work / RAWFILE).unlink()
    return path


def _grid_matches(header, run):
    def same(left, right):
        return len(left) == len(right) and np.allclose(left, right, rtol=0, atol=TOLERANCE)
    return (header["flavour"] == run.flavour and header["corner"] == run.corner
            and header["temp_c"] == run.temp_c
            and same(header["vgs"], run.axes.vgs_points)
            and same(header["vds"], run.axes.vds_points)
            and same(header["vbs"], run.axes.vbs)
            and header["finger_width_um"] == run.width_um
            and all(any(abs(length - stored) <= TOLERANCE for stored in header["lengths_um"])
                    for length in run.lengths))


def plan(run, folder):
    """The run a table needs, or None when the stored one is current.

    A stale hash or other axes rebuild the table.  A table that already holds
    every requested length stands, and a rebuild keeps its stored lengths.
    """
    path = pathlib.Path(folder) / run.name
    if not path.is_file():
        return run
    try:
        table = load_table(path)
    except StaleTableError:
        return run
    if _grid_matches(table.header, run):
        return None
    stored = [length for length in table.header["lengths_um"]
              if length >= grid.FLAVOURS[run.flavour]["lmin"]]
    lengths = tuple(sorted({*run.lengths, *stored}))
    return dataclasses.replace(run, lengths=lengths)


def ensure_table(flavour, corner, temp_c, folder="build/tables", extra_lengths=(), named=(),
                 width_um=None):
    """Load a table, building or rebuilding it first when needed.

    `named` lengths join the table where the flavour's model accepts them;
    `extra_lengths` must all be legal for the flavour.  `width_um` is the
    finger width, the grid's unless given.
    """
    run = table_run(flavour, corner, temp_c,
                    (*extra_lengths, *grid.flavour_lengths(flavour, named)),
                    width_um=width_um)
    needed = plan(run, folder)
    if needed is not None:
        build_table(needed, folder)
    return load_table(pathlib.Path(folder) / run.name)


def build_tables(flavours, conditions, folder="build/tables", extra_lengths=(), named=(), force=False,
                 jobs=None, stream=sys.stderr, widths=None):
    """Build every flavour at every (corner, temp_c); return the table paths.

    Each flavour gets a table at the grid's finger width and one at each
    finger width that `widths` (flavour to widths in um) names for it.  All
    arguments are checked before the first ngspice run.  Tables already
    current are kept unless `force` is set.
    """
    folder = pathlib.Path(folder)
    widths = widths or {}
    # one run per table name, since two runs of one name would share a folder
    runs = {}
    for corner, temp_c in conditions:
        for flavour in flavours:
            for width in (grid.FINGER_WIDTH_UM, *widths.get(flavour, ())):
                run = table_run(flavour, corner, temp_c,
                                (*extra_lengths, *grid.flavour_lengths(flavour, named)),
                                width_um=width)
                runs.setdefault(run.name, run)
    runs = list(runs.values())
    planned = [run if force else plan(run, folder) for run in runs]
    pending = [run for run in planned if run is not None]
    total, done, lock = len(pending), [0], threading.Lock()
    start = time.monotonic()
    jobs = min(jobs or runner.workers(), runner.workers(), max(total, 1))
    if total:
        print(f"tables: {len(runs)} tables, {len(runs) - total} current, {total} to build, "
              f"{jobs} at once", file=stream, flush=True)
    else:
        print(f"tables: {len(runs)} tables, all current", file=stream, flush=True)

    def one(run):
        begun = time.monotonic()
        path = build_table(run, folder)
        with lock:
            done[0] += 1
            print(f"tables: {done[0]}/{total} done, {run.label}, "
                  f"{time.monotonic() - begun:.0f} s", file=stream, flush=True)
        return path

    runner.run_parallel(one, pending, jobs)
    if total:
        print(f"tables: {total} runs in {time.monotonic() - start:.0f} s", file=stream,
              flush=True)
    return [folder / run.name for run in runs]


# ---------------------------------------------------------------------------
# Fixture
# ---------------------------------------------------------------------------

FIXTURE_COMMAND = "python3 -m namsa.char.build fixture tests/cases/char_nfet_01v8_tt_27.npz"


def build_fixture(path, work="build/fixture"):
    """The small unit-test table: nfet_01v8 tt 27 C, two lengths, coarse axes."""
    path = pathlib.Path(path)
    run = table_run("nfet_01v8", "tt", 27.0, axes=FIXTURE_AXES, lengths=FIXTURE_LENGTHS)
    return build_table(run, path.parent, command=FIXTURE_COMMAND, name=path.name, work=work)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m namsa.char.build",
                                     description="characterisation table builder")
    commands = parser.add_subparsers(dest="command", required=True)
    fixture = commands.add_parser("fixture", help="the small unit-test table")
    fixture.add_argument("path")
    args = parser.parse_args(argv)
    try:
        print(build_fixture(args.path))
    except RunError as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
