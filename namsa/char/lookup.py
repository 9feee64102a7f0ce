# ---------------------------------------------------------------------------
# lookup.py    gm/ID table lookup by L, V*, VDS and VBS
# ---------------------------------------------------------------------------
"""Look up a device's small-signal values by L, V*, VDS and VBS.

A table holds the model's values on the grid of namsa.char.grid.  Lookup
re-keys each (L, VBS, VDS) curve over VGS by V* = 2 Id / gm, the measure of
the generator report, section 2.3, and interpolates in three steps.

  1. Along each curve, VGS is found from V* by monotone cubic (Fritsch-
     Carlson) interpolation over the curve's monotonic points, and every
     quantity linearly in VGS between the two grid points around it.
  2. Between the two VDS points, linearly in VDS.
  3. Between the two VBS points, linearly in VBS.

Lengths are not interpolated.  The kit's models are binned in L, and a
lookup between grid lengths missed a direct operating point by up to 19 %
in gds/Id (pfet_01v8 at L = 0.6 um, tt, 27 C, in the tests of this
module), so L must be a length of the table's grid, as in the generator
report's discrete database.  A design's own lengths join the grid through
`namsa tables --lengths`.

Current and gds/Id are interpolated as logarithms, and capacitances as
values per um^2 of gate, so that a value varying exponentially in VGS or as
a power of L is carried closely between grid points.  The others (gmb/gm,
VGS and vth) are interpolated as they are.  Capacitances stay on a linear
scale because the model's lumped cgs, cgd and cdd change sign in places.
gm/Id is returned as 2 / V*, which it is by definition.

Results are per um of width.  Capacitances include the overlap and
junction parts that BSIM4 reports apart: cgg_w is the total gate
capacitance (intrinsic cgg plus the three overlaps), cgs_w and cgd_w the
lumped gate-source and gate-drain capacitances (negated transcapacitance
plus overlap), cdd_w the total drain capacitance (intrinsic cdd, gate-drain
overlap and drain junction) and cdb_w the drain junction alone, at the
model's default junction area for one finger.  A point outside the grid, or
a length not on it, raises ValueError naming the axis and the bound.
"""

import pathlib

import numpy as np

from namsa.char import build, grid

ROOT    = pathlib.Path(__file__).resolve().parents[2]
TABLES  = ROOT / "build/tables"

# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------
# name, interpolation scale
RESULTS = (
    ("id_w",    "log"),
    ("gds_id",  "log"),
    ("cgg_w",   "area"),
    ("gmb_gm",  "linear"),
    ("cgs_w",   "area"),
    ("cgd_w",   "area"),
    ("cdd_w",   "area"),
    ("cdb_w",   "area"),
    ("vgs",     "linear"),
    ("vth",     "linear"),
)
NAMES        = tuple(name for name, _ in RESULTS)
LOGARITHMIC  = np.array([scale == "log" for _, scale in RESULTS])
AREA         = np.array([scale == "area" for _, scale in RESULTS])

# header keys of the grid axes and the finger width
AXES   = {"lengths": "lengths_um", "vbs": "vbs", "vds": "vds", "vgs": "vgs"}
WIDTH  = "finger_width_um"

# a bias within this of a grid bound counts as on it
TOLERANCE = 1e-9


# ---------------------------------------------------------------------------
# Loading
# ---------------------------------------------------------------------------

def load(path, check_hash=True):
    """Table from an npz file, read and checked by the builder's loader."""
    stored = build.load_table(path, check_hash=check_hash)
    return Table(stored.arrays, stored.header, source=pathlib.Path(path).name)


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

class Table:
    """One flavour, corner and temperature, re-keyed by V* for lookup.

    `raw` holds the stored arrays with VBS and VDS in ascending order.  The
    lookup's VDS axis is `vds_axis`, which starts `vds_offset` points into
    the stored one, at the first VDS where every curve has a V*.
    """

    def __init__(self, arrays, header, source="table"):
        self.source = source
        self.header = dict(header)
        self._check(arrays)
        self.flavour = self.header.get("flavour")
        self.corner = self.header.get("corner")
        self.temp_c = self.header.get("temp_c")
        self.width_um = float(self.header[WIDTH])
        self.lengths = np.array(self.header[AXES["lengths"]], dtype=float)
        self.vgs_axis = np.array(self.header[AXES["vgs"]], dtype=float)
        vbs = np.array(self.header[AXES["vbs"]], dtype=float)
        vds = np.array(self.header[AXES["vds"]], dtype=float)

        # biases in ascending order
        vbs_order = np.argsort(vbs)
        vds_order = np.argsort(vds)
        raw = {name: np.asarray(arrays[name], dtype=float)[:, vbs_order][:, :, vds_order]
               for name in grid.QUANTITIES}
        self.raw = raw
        self.vbs_axis = vbs[vbs_order]
        vds_axis = vds[vds_order]

        # V* and its monotonic points
        with np.errstate(divide="ignore", invalid="ignore"):
            vstar = 2.0 * raw["id"] / raw["gm"]
        defined = (raw["id"] > 0) & (raw["gm"] > 0) & np.isfinite(vstar)
        vstar = np.where(defined, vstar, np.nan)
        keep = monotonic_points(vstar)
        count = keep.sum(axis=-1)

        # VDS points where every curve has two monotonic points or more
        usable = (count >= 2).all(axis=(0, 1))
        if not usable.any():
            raise ValueError(f"{source}: no VDS point has a V* curve to look up")
        first = int(np.argmax(usable))
        if not usable[first:].all():
            hole = vds_axis[first + int(np.argmin(usable[first:]))]
            raise ValueError(f"{source}: V* is undefined along a curve at VDS = {hole:g} V")
        self.vds_axis = vds_axis[first:]
        self.vds_offset = first
        sliced = (slice(None), slice(None), slice(first, None))
        vstar, keep, count = vstar[sliced], keep[sliced], count[sliced]
        self.vstar = vstar

        # monotonic points packed to the front of each curve, +inf behind
        self.points = np.argsort(~keep, axis=-1, kind="stable")
        packed = np.take_along_axis(vstar, self.points, axis=-1)
        behind = np.arange(vstar.shape[-1]) >= count[..., None]
        self.keyed = np.where(behind, np.inf, packed)
        self.count = count
        self.vstar_min = self.keyed[..., 0]
        self.vstar_max = np.take_along_axis(self.keyed, count[..., None] - 1, axis=-1)[..., 0]

        # values on their interpolation scale
        values = derived({name: value[sliced] for name, value in raw.items()},
                         self.width_um, self.vgs_axis)
        for name, scale in RESULTS:
            if scale == "log" and not (values[name][keep] > 0).all():
                raise ValueError(f"{source}: {name} is not positive at every monotonic "
                                 f"point, it cannot be interpolated as a logarithm")
        stack = np.stack([values[name] for name in NAMES], axis=-1)
        stack = np.where(AREA, stack / self.lengths[:, None, None, None, None], stack)
        with np.errstate(divide="ignore", invalid="ignore"):
            self.values = np.where(LOGARITHMIC, np.log(np.where(LOGARITHMIC, stack, 1.0)),
                                   stack)

        # flat copies for one search over all curves
        # Each curve's V* is shifted by its curve number times a span above any
        # V*, so that one sorted array holds every curve in turn.
        self.span = float(np.max(self.vstar_max)) + 2.0
        curves = count.size
        self._points = self.points.reshape(curves, -1)
        self._packed = np.where(behind, self.span - 1.0, packed).reshape(curves, -1)
        self._search = (self._packed + self.span * np.arange(curves)[:, None]).ravel()
        self._values = np.take_along_axis(
            self.values.reshape(curves, -1, len(NAMES)), self._points[..., None], axis=1)
        self._count = count.ravel()
        self._slopes = gate_slopes(self._packed, self.vgs_axis[self._points], self._points,
                                   self._count)
        self._least = self.vstar_min.ravel()
        self._greatest = self.vstar_max.ravel()

    # -----------------------------------------------------------------------
    # Checks
    # -----------------------------------------------------------------------

    def _check(self, arrays):
        source = self.source
        for key in (*AXES.values(), WIDTH):
            if key not in self.header:
                raise ValueError(f"{source}: the header has no {key!r}")
        shape = []
        for axis, key in AXES.items():
            values = np.asarray(self.header[key], dtype=float)
            if values.ndim != 1 or len(values) < 2:
                raise ValueError(f"{source}: the header's {key} must list two values or more")
            steps = np.diff(np.sort(values))
            if not (steps > 0).all():
                raise ValueError(f"{source}: the header's {key} repeats a value")
            if axis in ("lengths", "vgs") and not (np.diff(values) > 0).all():
                raise ValueError(f"{source}: the header's {key} is not ascending")
            shape.append(len(values))
        if not float(self.header[WIDTH]) > 0:
            raise ValueError(f"{source}: the finger width must be positive")
        if min(self.header[AXES["lengths"]]) <= 0:
            raise ValueError(f"{source}: a length is not positive")
        for name in grid.QUANTITIES:
            if name not in arrays:
                raise ValueError(f"{source}: the table has no {name}")
            value = np.asarray(arrays[name])
            if value.shape != tuple(shape):
                raise ValueError(f"{source}: {name} has shape {value.shape}, the header's "
                                 f"grid gives {tuple(shape)}")
            if not np.isfinite(value).all():
                raise ValueError(f"{source}: {name} holds a value that is not finite")

    def _refuse(self, axis, values, bounds, unit):
        low, high = bounds
        below, above = values < low - TOLERANCE, values > high + TOLERANCE
        if below.any():
            value = values[below][0]
            raise ValueError(f"{axis} = {value:g} {unit} is below the grid's {low:g} {unit}")
        if above.any():
            value = values[above][0]
            raise ValueError(f"{axis} = {value:g} {unit} is above the grid's {high:g} {unit}")

    def _refuse_point(self, l_um, vds, vbs, vds_axis):
        """Refuse a length off the grid and a VDS or VBS outside it."""
        self._refuse("l", l_um, (self.lengths[0], self.lengths[-1]), "um")
        self._refuse_length(l_um)
        self._refuse("vds", vds, (vds_axis[0], vds_axis[-1]), "V")
        self._refuse("vbs", vbs, (self.vbs_axis[0], self.vbs_axis[-1]), "V")

    def _refuse_length(self, l_um):
        nearest = np.abs(l_um[:, None] - self.lengths[None, :]).min(axis=1)
        off = nearest > 1e-6
        if off.any():
            grid_text = ", ".join(f"{value:g}" for value in self.lengths)
            raise ValueError(f"l = {l_um[off][0]:g} um is not a grid length of this table "
                             f"({grid_text} um); lengths are not interpolated")

    # -----------------------------------------------------------------------
    # Lookup
    # -----------------------------------------------------------------------

    def query(self, l_um, vstar, vds, vbs=0.0):
        """Values at the given L (um), V*, VDS and VBS (V), per um of width.

        Arguments broadcast together; a scalar query returns floats.
        """
        scalar, (l_um, vstar, vds, vbs) = _broadcast(l_um, vstar, vds, vbs)
        self._refuse_point(l_um, vds, vbs, self.vds_axis)
        if not (vstar > 0).all():
            raise ValueError(f"vstar = {np.min(vstar):g} V is not positive")
        curve, weight = self._corners(l_um, vds, vbs)

        # V* within every corner curve
        least, greatest = self._least[curve], self._greatest[curve]
        self._refuse_vstar(vstar, least, greatest, curve)

        # segment along each curve
        query = vstar[:, None]
        points = self._packed.shape[1]
        found = np.searchsorted(self._search, curve * self.span + query, side="right") - 1
        place = np.maximum(np.minimum(found - curve * points, self._count[curve] - 2), 0)
        low = self._packed[curve, place]
        high = self._packed[curve, place + 1]
        point = self._points[curve, place]
        after = self._points[curve, place + 1]
        self._refuse_gap(vstar, low, high, point, after, curve)

        # VGS by monotone cubic in V*, then its share of the VGS step
        step = high - low
        share = (query - low) / step
        gate_low, gate_high = self.vgs_axis[point], self.vgs_axis[after]
        square, cube = share * share, share * share * share
        gate = ((2 * cube - 3 * square + 1) * gate_low
                + (cube - 2 * square + share) * step * self._slopes[curve, place]
                + (3 * square - 2 * cube) * gate_high
                + (cube - square) * step * self._slopes[curve, place + 1])
        share = (gate - gate_low) / (gate_high - gate_low)

        # values along the curve, linear in VGS, then across the corners
        lower = self._values[curve, place]
        upper = self._values[curve, place + 1]
        along = lower + share[..., None] * (upper - lower)
        mixed = np.einsum("nc,ncq->nq", weight, along)
        mixed = np.where(LOGARITHMIC, np.exp(mixed), mixed)
        mixed = np.where(AREA, mixed * l_um[:, None], mixed)

        result = {name: mixed[:, index] for index, name in enumerate(NAMES)}
        result["gm_id"] = 2.0 / vstar
        if scalar:
            return {name: float(value[0]) for name, value in result.items()}
        return result

    def _refuse_vstar(self, vstar, least, greatest, curve):
        low_bound = least.max(axis=1)
        high_bound = greatest.min(axis=1)
        below = vstar < low_bound - TOLERANCE
        above = vstar > high_bound + TOLERANCE
        if below.any():
            row = int(np.argmax(below))
            corner = int(np.argmax(least[row]))
            raise ValueError(f"vstar = {vstar[row]:g} V is below the least V* "
                             f"{low_bound[row]:.6g} V that the curve at "
                             f"{self._curve(curve[row, corner])} reaches")
        if above.any():
            row = int(np.argmax(above))
            corner = int(np.argmin(greatest[row]))
            raise ValueError(f"vstar = {vstar[row]:g} V is above the largest V* "
                             f"{high_bound[row]:.6g} V that the curve at "
                             f"{self._curve(curve[row, corner])} reaches")

    def _refuse_gap(self, vstar, low, high, point, after, curve):
        # a query strictly inside a stretch left out of the monotonic points
        inside = ((after - point > 1) & (vstar[:, None] > low + TOLERANCE)
                  & (vstar[:, None] < high - TOLERANCE))
        if inside.any():
            row, corner = (int(value) for value in np.argwhere(inside)[0])
            raise ValueError(
                f"vstar = {vstar[row]:g} V falls where V* is not monotonic in VGS along the "
                f"curve at {self._curve(curve[row, corner])}, between "
                f"{low[row, corner]:.6g} V at VGS = {self.vgs_axis[point[row, corner]]:g} V "
                f"and {high[row, corner]:.6g} V at VGS = {self.vgs_axis[after[row, corner]]:g} V")

    def _curve(self, curve):
        length, body, drain = np.unravel_index(int(curve), self.count.shape)
        return (f"L = {self.lengths[length]:g} um, VBS = {self.vbs_axis[body]:g} V, "
                f"VDS = {self.vds_axis[drain]:g} V")

    def _corners(self, l_um, vds, vbs):
        """Flat indices and weights of the eight curves around each point."""
        length_low, length_high, length_share = bracket(np.log(self.lengths), np.log(l_um))
        vbs_low, vbs_high, vbs_share = bracket(self.vbs_axis, vbs)
        vds_low, vds_high, vds_share = bracket(self.vds_axis, vds)
        _, bodies, drains = self.count.shape
        curves, weights = [], []
        for length, wl in ((length_low, 1 - length_share), (length_high, length_share)):
            for body, wb in ((vbs_low, 1 - vbs_share), (vbs_high, vbs_share)):
                for drain, wd in ((vds_low, 1 - vds_share), (vds_high, vds_share)):
                    curves.append((length * bodies + body) * drains + drain)
                    weights.append(wl * wb * wd)
        return np.stack(curves, axis=1), np.stack(weights, axis=1)

    def vstar_range(self, l_um, vds, vbs=0.0):
        """Least and largest V* that a lookup at this L, VDS and VBS accepts."""
        l_um, vds, vbs = (np.array([float(value)]) for value in (l_um, vds, vbs))
        self._refuse_point(l_um, vds, vbs, self.vds_axis)
        curve, _ = self._corners(l_um, vds, vbs)
        return float(self._least[curve].max()), float(self._greatest[curve].min())


    # -----------------------------------------------------------------------
    # Values at a bias
    # -----------------------------------------------------------------------

    def at_bias(self, l_um, vgs, vds, vbs=0.0, names=None):
        """Values at a terminal bias (V, magnitudes), per um of width.

        The operating-point solver needs the current at given terminal
        voltages rather than at a V*.  Each quantity is interpolated in VGS,
        then VBS, then VDS.  Current and conductances go geometrically where
        both neighbours are positive, since they vary exponentially in weak
        inversion and with the body bias, and linearly elsewhere (near
        VDS = 0); capacitances and vth go linearly.  L must be a grid
        length.  Returns id_w, gm_w, gds_w, gmbs_w, the capacitances of
        `query`, vth and the model's saturation voltage vdsat, or only
        those that `names` lists.
        """
        scalar, (l_um, vgs, vds, vbs) = _broadcast(l_um, vgs, vds, vbs)
        full_vds = self._full_vds()
        self._refuse("l", l_um, (self.lengths[0], self.lengths[-1]), "um")
        self._refuse_length(l_um)
        self._refuse("vgs", vgs, (self.vgs_axis[0], self.vgs_axis[-1]), "V")
        self._refuse("vds", vds, (full_vds[0], full_vds[-1]), "V")
        self._refuse("vbs", vbs, (self.vbs_axis[0], self.vbs_axis[-1]), "V")
        length = np.abs(l_um[:, None] - self.lengths[None, :]).argmin(axis=1)
        gate = bracket(self.vgs_axis, vgs)
        body = bracket(self.vbs_axis, vbs)
        drain = bracket(full_vds, vds)
        result = {}
        stored = self._bias_values()
        if names is not None:
            unknown = [name for name in names if name not in stored]
            if unknown:
                raise ValueError(f"no quantity {unknown[0]!r} at a bias")
            stored = {name: stored[name] for name in names}
        index = neighbours(length, gate, body, drain)
        for name, values in stored.items():
            result[name] = interpolate(values[index], gate[2], body[2], drain[2],
                                       name in GEOMETRIC)
        if scalar:
            return {name: float(value[0]) for name, value in result.items()}
        return result

    def current_at(self, length_index, vgs, vds, vbs):
        """id_w as at_bias gives it, for the operating-point solver's inner loop.

        The solver clips the biases to the grid and checks each device's
        length once, so this path leaves out at_bias's checks and takes the
        length as an index of the grid.  Arrays of one shape in, one out.
        """
        gate = bracket(self.vgs_axis, vgs)
        body = bracket(self.vbs_axis, vbs)
        drain = bracket(self._sorted_vds(), vds)
        corners = self._bias_values()["id_w"][neighbours(length_index, gate, body, drain)]
        return interpolate(corners, gate[2], body[2], drain[2], True)

    def length_index(self, l_um):
        """Grid index of each length; a length off the grid is refused."""
        l_um = np.atleast_1d(np.asarray(l_um, dtype=float))
        self._refuse_length(l_um)
        return np.abs(l_um[:, None] - self.lengths[None, :]).argmin(axis=1)

    def _sorted_vds(self):
        if getattr(self, "_vds_cache", None) is None:
            self._vds_cache = self._full_vds()
        return self._vds_cache

    def _full_vds(self):
        vds = np.array(self.header[AXES["vds"]], dtype=float)
        return np.sort(vds)

    def _bias_values(self):
        if getattr(self, "_bias_cache", None) is None:
            raw, width = self.raw, self.width_um
            values = derived(raw, width, self.vgs_axis)
            self._bias_cache = {
                "id_w":    raw["id"] / width,
                "gm_w":    raw["gm"] / width,
                "gds_w":   raw["gds"] / width,
                "gmbs_w":  raw["gmbs"] / width,
                "cgg_w":   values["cgg_w"],
                "cgs_w":   values["cgs_w"],
                "cgd_w":   values["cgd_w"],
                "cdd_w":   values["cdd_w"],
                "cdb_w":   values["cdb_w"],
                "vth":     raw["vth"],
                "vdsat":   raw["vdsat"],
            }
        return self._bias_cache


# ---------------------------------------------------------------------------
# Curve helpers
# ---------------------------------------------------------------------------

def _broadcast(*values):
    """Whether all arguments are scalars, and them as flat float arrays of one shape."""
    scalar = all(np.ndim(value) == 0 for value in values)
    return scalar, [np.ravel(value).astype(float) for value in np.broadcast_arrays(*values)]


def monotonic_points(vstar):
    """Points of each curve whose V* is below that of every later point.

    Undefined points are NaN and never kept.  Where V* falls and rises again
    in VGS, the kept points leave out the fall and follow the later, stronger
    inversion branch, and the lookup refuses V* inside the stretch left out.
    """
    defined = np.isfinite(vstar)
    filled = np.where(defined, vstar, np.inf)
    later = np.full(vstar.shape, np.inf)
    later[..., :-1] = np.minimum.accumulate(filled[..., :0:-1], axis=-1)[..., ::-1]
    return defined & (filled < later)


def gate_slopes(vstar, vgs, points, count):
    """Slope of VGS against V* at each kept point, Fritsch-Carlson style.

    Arrays are the packed kept points of each curve.  A step that crosses a
    stretch left out does not count, so each side of it takes the slope of
    its own steps.
    """
    size = vstar.shape[-1]
    index = np.arange(size - 1)
    with np.errstate(divide="ignore", invalid="ignore"):
        secant = np.diff(vgs, axis=-1) / np.diff(vstar, axis=-1)
    valid = (index < count[:, None] - 1) & (np.diff(points, axis=-1) == 1)
    left = np.full(vstar.shape, np.nan)
    right = np.full(vstar.shape, np.nan)
    left[:, 1:] = np.where(valid, secant, np.nan)
    right[:, :-1] = np.where(valid, secant, np.nan)
    left_step = np.full(vstar.shape, np.nan)
    right_step = np.full(vstar.shape, np.nan)
    left_step[:, 1:] = np.diff(vstar, axis=-1)
    right_step[:, :-1] = np.diff(vstar, axis=-1)
    # weighted harmonic mean where both sides count, else the one side
    with np.errstate(divide="ignore", invalid="ignore"):
        first = 2 * right_step + left_step
        second = right_step + 2 * left_step
        both = (first + second) / (first / left + second / right)
    slopes = np.where(np.isnan(left), right, np.where(np.isnan(right), left, both))
    # a lone kept point between two stretches left out has no step of its own
    return np.where(np.isnan(slopes), 0.0, slopes)


def derived(raw, width_um, vgs_axis):
    """Per-width and ratio quantities on the table's grid."""
    with np.errstate(divide="ignore", invalid="ignore"):
        return {
            "id_w":    raw["id"] / width_um,
            "gds_id":  raw["gds"] / raw["id"],
            "cgg_w":   (raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"]) / width_um,
            "gmb_gm":  raw["gmbs"] / raw["gm"],
            "cgs_w":   (raw["cgso"] - raw["cgs"]) / width_um,
            "cgd_w":   (raw["cgdo"] - raw["cgd"]) / width_um,
            "cdd_w":   (raw["cdd"] + raw["cgdo"] + raw["capbd"]) / width_um,
            "cdb_w":   raw["capbd"] / width_um,
            "vgs":     np.broadcast_to(vgs_axis, raw["id"].shape),
            "vth":     raw["vth"],
        }


GEOMETRIC = ("id_w", "gm_w", "gds_w", "gmbs_w")

# upper neighbour of each of the eight around a bias point, in at_bias's order
NEIGHBOUR_DRAIN = np.array([False] * 4 + [True] * 4)
NEIGHBOUR_BODY  = np.array([False, False, True, True] * 2)
NEIGHBOUR_GATE  = np.array([False, True] * 4)


def neighbours(length_index, gate, body, drain):
    """Index of the eight grid neighbours of each point, from the brackets of each axis.

    The neighbours are ordered drain, body, gate, so that each step of
    interpolate pairs neighbours along one axis.
    """
    return (length_index[:, None],
            np.where(NEIGHBOUR_BODY, body[1][:, None], body[0][:, None]),
            np.where(NEIGHBOUR_DRAIN, drain[1][:, None], drain[0][:, None]),
            np.where(NEIGHBOUR_GATE, gate[1][:, None], gate[0][:, None]))


def interpolate(corners, gate_share, body_share, drain_share, geometric):
    """Value at each point from its eight neighbours, in VGS, then VBS, then VDS."""
    by_body = between(corners[:, 0::2], corners[:, 1::2], gate_share[:, None], geometric)
    by_drain = between(by_body[:, 0::2], by_body[:, 1::2], body_share[:, None], geometric)
    return between(by_drain[:, 0], by_drain[:, 1], drain_share, geometric)


def between(low, high, share, geometric):
    """Value at a share of the way from low to high."""
    linear = low + share * (high - low)
    if not geometric:
        return linear
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        ratio = np.power(high / low, share)
    return np.where((low > 0) & (high > 0), low * ratio, linear)


def bracket(axis, values):
    """Lower index, upper index and upper weight of each value on an axis.

    A value on a grid point gets that point as both neighbours, so that a
    neighbour of weight zero cannot limit the lookup.
    """
    values = np.minimum(np.maximum(values, axis[0]), axis[-1])
    low = np.maximum(np.searchsorted(axis, values, side="right") - 1, 0)
    high = np.minimum(low + 1, len(axis) - 1)
    high = np.where(np.abs(values - axis[low]) <= TOLERANCE, low, high)
    span = axis[high] - axis[low]
    share = (values - axis[low]) / np.where(span == 0, 1.0, span)
    return low, high, np.where(high == low, 0.0, share)


# ---------------------------------------------------------------------------
# Tables by name
# ---------------------------------------------------------------------------
_OPEN = {}


def table(flavour, corner, temp_c, folder=TABLES, width_um=None):
    """The table of a flavour, corner, temperature and finger width (um).

    The grid's finger width unless one is given.  A table missing or stale
    is built first, and is loaded once per process and kept.
    """
    if flavour not in grid.FLAVOURS:
        raise ValueError(f"unknown flavour {flavour!r}")
    width = grid.FINGER_WIDTH_UM if width_um is None else grid.check_width(flavour, width_um)
    key = (str(pathlib.Path(folder).resolve()), flavour, corner, float(temp_c), width)
    if key not in _OPEN:
        stored = build.ensure_table(flavour, corner, float(temp_c), folder=folder,
                                    named=grid.named_lengths(), width_um=width)
        _OPEN[key] = Table(stored.arrays, stored.header,
                           source=grid.table_name(flavour, corner, temp_c, width))
    return _OPEN[key]


def query(flavour, corner, temp_c, l_um, vstar, vds, vbs=0.0, folder=TABLES, width_um=None):
    """Look up one flavour at one corner, temperature and finger width; see Table.query."""
    return table(flavour, corner, temp_c, folder, width_um).query(l_um, vstar, vds, vbs)
