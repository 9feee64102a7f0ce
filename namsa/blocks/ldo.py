# ---------------------------------------------------------------------------
# ldo.py    least-current design loop of the LDO
# ---------------------------------------------------------------------------
"""The regulator's design loop of the plan, section 6.6.

The loop re-derives the generator report's meet_spec, dsn_fet and dsn_amp
(its Appendix D) and extends them to the window, every corner and load,
large-signal error, mismatch and the compensation network.

  1. Window.  For each pass length, the pass fingers are the fewest that
     keep the pass gate at or above the amplifier's lowest output at the
     drive-limiting corner, lowest supply and largest load.  The bleed is
     the least that keeps the gate at or below the amplifier's highest
     output at the leakage-limiting corner, highest supply and least load.
     Both corners are read from the tables.  The bleed is a mirror sink or
     the sink below an nfet gated by the pass gate, each with the least
     bleed that closes the window and with the most the budget holds.
  2. Amplifier.  The five amplifier devices are sized for one V* from the
     tt tables at their own lengths: the mirror for iref, the tail at the
     mirror's finger count plus finger pairs in steps of TAIL_STEP up to
     what iamp_max leaves, with the mirror's finger width and length, and
     the input pair and the load for half the tail current.  Every finger
     count is even.
  3. Figures.  dcop.py gives the dc state and large-signal figures at every
     corner, supply and load, mismatch.py the offset sigma, lti.py the phase
     margin, unity-gain frequency and PSRR, the last at the spec's psrr_fbw.
     The loop rows are taken with no external load and at the spec's cload.
  4. Compensation.  cc on a grid of square plates, the load bank from one
     unit up to what cdecap leaves, and a poly nulling resistor rz in series
     with cc, each at the passive corner of the process corner.
  5. Until some candidate meets every row, each candidate is evaluated at
     every condition unless its figures so far already rank below the best
     (beyond), the dc rows first, then the Monte Carlo row, then each
     compensation, and dropout once for the compensation kept.  Once one
     meets every row, a later compensation candidate is rejected at its
     first failing condition.  Every candidate evaluated is counted, up to
     CANDIDATES_MAX, and a search that reaches the bound says so
     (Search.stopped).
  6. The candidate that meets every row with the least amplifier current is
     kept.  If none does, the best is kept, ranked by its binding rows'
     shortfalls sorted worst first, each a share of the limit rounded up to
     its predictor's bound (ROW_BOUNDS), the rows of the spec's
     out_of_reach after the others, then by stretch rows met, then by least
     current.  A guarded search target is the larger of the limit less the
     predictor's bound and half the limit, and a row searched at half its
     limit is reported as unconfirmed by prediction.
  7. The Monte Carlo row is predicted at every spec corner and supply end,
     and at tt and the middle supply, where the locked row's samples run:
     the largest output error plus three sigma of offset over the load
     sweep and those conditions.  Each sized candidate first takes the
     output leg that centres its error between the window's ends
     (centring_leg), so that the row ranks the centred error.

Before the search, check_tables refuses a spec whose devices lack a table
at one of its conditions or lengths, so that the sizer starts no
characterisation run.
"""

import dataclasses
import itertools
import math
import pathlib

import numpy as np
import yaml

from namsa import dcop, lti, mismatch, netlist, passive
from namsa import spec as specs
from namsa.char import build, grid, lookup

# ---------------------------------------------------------------------------
# Search grid
# ---------------------------------------------------------------------------
# finger width of each device in um, as w_dict times wm_dict; every width
# here must have its tables (namsa tables builds the ones designs name)
FINGERS_UM = {"ser": 8.0, "amp_in": 1.0, "amp_load": 8.0, "amp_tail": 1.0,
              "amp_mir": 1.0, "bleed": 1.0}
VSTARS_V          = (0.10, 0.15, 0.20)
# devices that size_amplifier reads at one corner and temperature
SIZING_CONDITION  = ("tt", 27.0)
SIZED_AMPLIFIER   = ("amp_in", "amp_load", "amp_mir")
CC_SIDES_UM       = (10.0, 15.0, 20.0, 30.0, 40.0, 60.0)
BANK_UNITS        = (1, 2, 4, 8, 12, 16)
# rz targets at tt 27 C, 0 for cc straight on the pass gate
RZ_OHMS           = (0.0, 10.0e3, 20.0e3, 30.0e3, 45.0e3, 60.0e3)
RZ_MODEL          = "sky130_fd_pr__res_high_po_0p35"
BLEED_FORMS       = ("mirror", "gated")
BLEED_GATE_FINGERS = 2
# tail current steps up by this factor, at least two fingers a step
TAIL_STEP         = 1.25
# an external load capacitance above this is swept between zero and its value,
# since the phase margin then has a minimum between the ends
CLOAD_SWEPT_F     = 10.0e-9
CLOAD_PER_DECADE  = 2
# steps of the whole-budget bleed down to the predicted budget
BUDGET_ROUNDS     = 4
# margin of the pass gate inside the amplifier's output range at both ends
# of the window, V
WINDOW_MARGINS_V  = (0.0, 0.02, 0.04)
WINDOW_ROUNDS     = 4
# Output-side load leg as a share of the diode side's fingers, tried on the
# kept candidate.  A leg below one raises vout at every corner, so a ratio
# centres the output error between the ends of the ff 125 C window, which
# it does not narrow (LDO window, section 3).  The best ratio is refined by
# these finger steps.
LEG_RATIOS        = (0.80, 0.84, 0.88, 0.92, 0.96, 1.04, 1.08)
LEG_STEPS         = (-4, -2, 2, 4)
# Each sized candidate takes the output leg that centres its predicted error
# between the window's ends before it is ranked, since the Monte Carlo row
# judges the error at every corner; a shift below this is left alone, V.
CENTRE_TOLERANCE_V = 0.5e-3
UNIT_SIDE_UM      = 25.0
SER_FINGERS_MAX   = 2000
CANDIDATES_MAX    = 200000
SWEEP_POINTS      = 5
PROGRESS_EVERY    = 500
MC_SIGMAS         = 3.0
DROPOUT_FALL_V    = 0.010
DROPOUT_TOLERANCE = 0.5e-3

# A row counts as met in the search only where its prediction clears the
# limit by the bound to which the predictor was held to ngspice (Predictors,
# sections 2 and 3): 3 deg of phase margin, 10 % of unity-gain frequency and
# 2 mV of output error.  The limits themselves are the specification's.
PM_GUARD_DEG      = 3.0
# lti.py reads the phase margin of a design with an nfet_g5v0d10v5 input pair
# 6.1 to 8.3 deg above the loop bench, where the thin-oxide pair's stays
# within 3 deg, since it leaves out the transistors' non-reciprocal charge
# terms (LDO window, section 4.2), so such a design takes a larger guard.
# A later probe read 9.2 deg, and a loop whose gain lies near 0 dB over a
# band is not held by any guard, so specs/ldo.yaml does not name the pair.
PM_GUARD_THICK_DEG = 9.0
THICK_INPUT       = "g5v0d10v5"
UGF_GUARD         = 1.10
ERROR_GUARD_V     = 0.002
# The loop rows also carry an allowance for the layout's wiring, which the
# predictors leave out.  Two sign-offs of extracted cells read the phase
# margin 4.1 and 5.2 deg and the unity-gain frequency 14 % and 19.5 % below
# prediction, where the schematic read 1.4 to 2.1 deg and about 1.3 % below
# (LDO sizing, section 1), so the layout takes about 3 deg and 20 %.
PM_LAYOUT_DEG     = 3.0
UGF_LAYOUT        = 1.20

# Tested bound of each row's predictor, as (value, unit), "relative" meaning
# a share of the limit.  Shortfalls are ranked in steps of these bounds.
# Load regulation, dropout and the Monte Carlo row are built from vout and
# take its 2 mV bound, amp_current the tail current's 10 % and amp_range the
# pass gate's 20 mV (Predictors, sections 2 and 3).
ROW_BOUNDS = {
    "amp_range":       (0.020, "V"),
    "amp_current":     (0.10,  "relative"),
    "vout_error":      (0.002, "V"),
    "load_regulation": (0.002, "V"),
    "dropout":         (0.002, "V"),
    "phase_margin":    (3.0,   "deg"),
    "loop_ugf":        (0.10,  "relative"),
    "vout_error_mc":   (0.002, "V"),
    "psrr_1k":         (2.0,   "dB"),
}
# amp_range has a limit of 0 V, so its shortfall is taken relative to 1 V
ZERO_LIMIT_SCALE  = 1.0

# reference biases of the corner choice, V
DRIVE_VSG_DROP_V  = 0.4
LEAK_VSG_V        = 0.1

BINDING = ("amp_range", "amp_current", "vout_error", "load_regulation", "dropout",
           "phase_margin", "loop_ugf", "vout_error_mc")
STRETCH = ("psrr_1k",)
DC_ROWS = ("amp_range", "amp_current", "vout_error", "load_regulation", "dropout")
AC_ROWS = ("phase_margin", "loop_ugf", "psrr_1k")


class SizeError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Candidates
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Amplifier:
    vstar:    float
    l_in:     float       # um
    l_load:   float
    l_tail:   float       # tail, mirror and bleed
    nf_in:    int
    nf_load:  int
    nf_mir:   int
    nf_tail:  int
    nf_load_out: int = 0  # fingers of the output-side load, 0 for nf_load
    th_in:    str = ""    # input pair's threshold where the search chose one, "" for th_dict's


@dataclasses.dataclass(frozen=True)
class Candidate:
    l_ser:       float    # um
    nf_ser:      int
    amp:         Amplifier
    nf_bleed:    int      # 0 for no bleed
    cc_side_um:  float
    bank_units:  int
    bleed_form:  str = "mirror"
    rz_l_um:     float = 0.0      # 0 for no rz

    def tail_current(self, iref):
        return iref * self.amp.nf_tail / self.amp.nf_mir

    def bleed_current(self, iref):
        return iref * self.nf_bleed / self.amp.nf_mir


def _width(finger_um):
    """w_dict (m) and wm_dict of a finger width, wm 2 above 4 um."""
    if finger_um > 4.0:
        return round(finger_um / 2 * 1e-6, 12), 2
    return round(finger_um * 1e-6, 12), 1


def design_of(candidate, spec):
    """Design mapping of a candidate, in the form of designs/ldo/design.yaml."""
    amp = candidate.amp
    kinds = dict(specs.DEVICE_TYPES, ser=spec["ser_type"])
    lengths = {"ser": candidate.l_ser, "amp_in": amp.l_in, "amp_load": amp.l_load,
               "amp_tail": amp.l_tail, "amp_mir": amp.l_tail, "bleed": amp.l_tail}
    fingers = {"ser": candidate.nf_ser, "amp_in": amp.nf_in, "amp_load": amp.nf_load,
               "amp_tail": amp.nf_tail, "amp_mir": amp.nf_mir, "bleed": candidate.nf_bleed}
    keys = [key for key in kinds if key != "bleed" or candidate.nf_bleed > 0]
    design = {name: {} for name in ("type_dict", "th_dict", "l_dict", "w_dict", "wm_dict",
                                    "nf_dict")}
    for key in keys:
        width, multiple = _width(FINGERS_UM[key])
        design["type_dict"][key] = kinds[key]
        design["th_dict"][key] = spec["th_dict"][key]
        design["l_dict"][key] = round(lengths[key] * 1e-6, 12)
        design["w_dict"][key] = width
        design["wm_dict"][key] = multiple
        design["nf_dict"][key] = int(fingers[key])
    if amp.th_in:
        design["th_dict"]["amp_in"] = amp.th_in
    unit = netlist.mim_capacitance(UNIT_SIDE_UM, UNIT_SIDE_UM)
    cc = netlist.mim_capacitance(candidate.cc_side_um, candidate.cc_side_um)
    design["cap_dict"] = {"cdecap_amp": float(f"{cc:.4g}"),
                          "cdecap_load": float(f"{unit * candidate.bank_units:.4g}")}
    design["mim"] = {"unit_w": UNIT_SIDE_UM * 1e-6, "unit_l": UNIT_SIDE_UM * 1e-6,
                     "bank_units": int(candidate.bank_units),
                     "cc_w": candidate.cc_side_um * 1e-6, "cc_l": candidate.cc_side_um * 1e-6}
    if amp.nf_load_out and amp.nf_load_out != amp.nf_load:
        design["output_leg"] = {"amp_load": int(amp.nf_load_out)}
    if candidate.nf_bleed > 0:
        design["bleed"] = {"form": candidate.bleed_form}
        if candidate.bleed_form == "gated":
            design["bleed"]["gate_nf"] = BLEED_GATE_FINGERS
    if candidate.rz_l_um > 0:
        ohms = passive.ohms(RZ_MODEL, candidate.rz_l_um, *SIZING_CONDITION)
        design["rz"] = {"model": RZ_MODEL, "w": round(netlist.RESISTOR_WIDTH_UM * 1e-6, 12),
                        "l": round(candidate.rz_l_um * 1e-6, 12),
                        "ohms": float(f"{ohms:.6g}")}
    netlist.check_design(design)
    return design


# ---------------------------------------------------------------------------
# Conditions and corners
# ---------------------------------------------------------------------------

def corners(spec):
    return list(zip(spec["corners"], spec["temps"]))


def ac_loads(spec):
    """Loads of the phase margin row: both ends of the sweep and its middle point."""
    loads = sweep_loads(spec)
    return (loads[0], loads[len(loads) // 2], loads[-1])


def sweep_loads(spec):
    """Load sweep of the dc rows, log-spaced between the spec's load ends."""
    low, high = spec["iload"]
    return tuple(float(f"{value:.6g}") for value in
                 np.logspace(math.log10(low), math.log10(high), SWEEP_POINTS))


def _pass_current(spec, corner, temp_c, l_ser, vsg, vsd):
    table = lookup.table(_flavour(spec, "ser"), corner, temp_c, width_um=FINGERS_UM["ser"])
    return table.at_bias(l_ser, vsg, vsd, 0.0)["id_w"]


def _flavour(spec, key):
    return specs.flavours(spec)[key]


def drive_corner(spec, l_ser):
    """The corner whose pass carries least at the lowest supply, from the tables."""
    vdd = min(spec["vdd"])
    currents = [(_pass_current(spec, corner, temp_c, l_ser, vdd - DRIVE_VSG_DROP_V,
                               vdd - spec["vout"]), index)
                for index, (corner, temp_c) in enumerate(corners(spec))]
    return corners(spec)[min(currents)[1]]


def leak_corner(spec, l_ser):
    """The corner whose pass carries most near off at the highest supply, from the tables."""
    vdd = max(spec["vdd"])
    currents = [(-_pass_current(spec, corner, temp_c, l_ser, LEAK_VSG_V, vdd - spec["vout"]),
                 index) for index, (corner, temp_c) in enumerate(corners(spec))]
    return corners(spec)[min(currents)[1]]


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def threshold_variants(spec):
    """A spec for each flavour choice of th_options, th_dict's own first.

    Each variant's th_dict holds one choice for every device.  A spec
    without th_options gives itself alone.
    """
    options = spec.get("th_options")
    if not options:
        return [spec]
    for name, choices in options.items():
        if name != "amp_in" and list(choices) != [spec["th_dict"][name]]:
            raise SizeError(f"th_options.{name}: the search chooses the input pair's "
                            f"flavour alone")
    names = list(spec["th_dict"])
    choices = [options.get(name, [spec["th_dict"][name]]) for name in names]
    variants = []
    for choice in itertools.product(*choices):
        thresholds = dict(zip(names, choice))
        variants.append(spec if thresholds == spec["th_dict"] else
                        {**spec, "th_dict": thresholds})
    return variants


def _stored_lengths(path):
    """Lengths in um of a stored table; build.load_table raises on a broken one."""
    header = build.load_table(path, check_hash=False).header
    return [round(float(value), 6) for value in header["lengths_um"]]


def _tables_command(flavour, conditions, lengths, width_um):
    """The namsa tables command that builds a flavour's tables with the given lengths."""
    words = ["namsa tables --flavours", flavour, "--condition",
             *(f"{corner}:{temp_c:g}" for corner, temp_c in conditions)]
    if lengths:
        words += ["--lengths", *(f"{value:g}" for value in lengths)]
    if width_um != grid.FINGER_WIDTH_UM:
        words += ["--widths", f"{width_um:g}"]
    return " ".join(words)


def check_tables(spec, spec_path, folder=None):
    """Refuse a spec whose devices lack a table at a condition or length.

    lookup.table builds a missing table, which would start a
    characterisation run inside the sizer, and refuses a length off the
    table's grid without naming the device.  So each device's table is
    checked at every condition the search reads, before the search starts.
    Raises specs.SpecError naming the key and the namsa tables command.
    """
    for variant in threshold_variants(spec):
        _check_variant_tables(variant, spec_path, folder)


def _check_variant_tables(spec, spec_path, folder=None):
    folder = pathlib.Path(lookup.TABLES if folder is None else folder)
    flavours = specs.flavours(spec)
    named = grid.named_lengths()
    for device in specs.DEVICE_TYPES:
        flavour, width = flavours[device], FINGERS_UM[device]
        lengths = [round(metres * 1e6, 6) for metres in spec["l_dict"][device]]
        conditions = corners(spec)
        if device in SIZED_AMPLIFIER and SIZING_CONDITION not in conditions:
            conditions.append(SIZING_CONDITION)
        paths = {pair: folder / grid.table_name(flavour, *pair, width) for pair in conditions}

        # conditions without a table
        absent = [pair for pair, path in paths.items() if not path.is_file()]
        if absent:
            corner, temp_c = absent[0]
            built = grid.lengths(flavour, grid.flavour_lengths(flavour, named))
            command = _tables_command(flavour, absent,
                                      [value for value in lengths if value not in built], width)
            if width != grid.FINGER_WIDTH_UM and \
                    (folder / grid.table_name(flavour, corner, temp_c)).is_file():
                raise specs.SpecError(spec_path, f"th_dict.{device}",
                                      f"the {flavour} table of {device} with {width:g} um "
                                      f"fingers at {corner} {temp_c:g} C "
                                      f"({paths[absent[0]].name}) is missing, and "
                                      f"`{command}` builds it")
            raise specs.SpecError(spec_path, "temps",
                                  f"the {flavour} table of {device} at {corner} {temp_c:g} C "
                                  f"({paths[absent[0]].name}) is missing, and `{command}` "
                                  f"builds it")

        # lengths off a table's grid
        lacking, short = set(), []
        for pair, path in paths.items():
            stored = _stored_lengths(path)
            missed = [value for value in lengths
                      if all(abs(value - other) > 1e-6 for other in stored)]
            if missed:
                lacking.update(missed)
                short.append(pair)
        if lacking:
            command = _tables_command(flavour, short, sorted(lacking), width)
            text = ", ".join(f"{value:g}" for value in sorted(lacking))
            raise specs.SpecError(spec_path, f"l_dict.{device}",
                                  f"{device} length {text} um is missing from table "
                                  f"{paths[short[0]].name}, and `{command}` builds it")


# ---------------------------------------------------------------------------
# Amplifier sizing
# ---------------------------------------------------------------------------

def _even_fingers(current, per_finger):
    """Even finger count, at least 2, nearest to carrying the current."""
    count = current / per_finger
    return max(2, 2 * int(round(count / 2)))


def _per_finger(spec, key, l_um, vstar, vds):
    # a V* outside the table's range is refused, never moved, so that the
    # five devices share the V* the search names
    table = lookup.table(_flavour(spec, key), *SIZING_CONDITION, width_um=FINGERS_UM[key])
    return table.query(l_um, vstar, vds)["id_w"] * FINGERS_UM[key]


def size_amplifier(spec, vstar, l_in, l_load, l_tail, extra=0):
    """The five amplifier devices at one V*, the tail `extra` pairs of fingers above the mirror."""
    iref = spec["iref"]
    nf_mir = _even_fingers(iref, _per_finger(spec, "amp_mir", l_tail, vstar, 0.5))
    nf_tail = nf_mir + 2 * extra
    half = iref * nf_tail / nf_mir / 2
    nf_in = _even_fingers(half, _per_finger(spec, "amp_in", l_in, vstar, 0.5))
    nf_load = _even_fingers(half, _per_finger(spec, "amp_load", l_load, vstar, 0.3))
    return Amplifier(vstar, l_in, l_load, l_tail, nf_in, nf_load, nf_mir, nf_tail)


# ---------------------------------------------------------------------------
# Window
# ---------------------------------------------------------------------------

def _gate(design, corner, temp_c, vdd, iload, spec, starts):
    """dcop.gate_state's (gp, amp_range), None where no state exists.

    `starts` keeps the last state solved, which starts the next count's
    solve.  NoSolution alone is caught, since a solver failure says nothing
    about the circuit and ends the run.
    """
    try:
        gate, span, state = dcop.gate_state(design, corner, temp_c, vdd, iload, spec["vout"],
                                            spec["iref"], start=starts.get("last"))
    except dcop.NoSolution:
        return None
    starts["last"] = state
    return gate, span


def _least_even(low, high, meets, hint=None):
    """Least even n in [low, high] with meets(n), meets rising in n; None if none.

    A `hint` near the answer, such as the count of the previous tail step,
    narrows the bracket by steps that double away from it before bisection.
    """
    if low % 2:
        low += 1
    if high % 2:
        high -= 1
    if high < low:
        return None
    if hint is not None:
        hint = min(max(2 * (int(hint) // 2), low), high)
        step = 2
        if meets(hint):
            # walk down while the count still meets
            high = hint
            while high > low:
                below = max(low, high - step)
                if not meets(below):
                    low = below + 2
                    break
                high, step = below, step * 2
            if high == low:
                return low
        else:
            # walk up until the count meets
            failing = hint
            while True:
                if failing >= high:
                    return None
                above = min(high, failing + step)
                if meets(above):
                    low, high = failing + 2, above
                    break
                failing, step = above, step * 2
    elif not meets(high):
        return None
    # bisection, meets(high) known true
    while high - low > 2:
        middle = low + 2 * ((high - low) // 4)
        middle = middle if middle > low else low + 2
        if meets(middle):
            high = middle
        else:
            low = middle
    return low if meets(low) else high


def window_pass(spec, l_ser, amp, drive, margin=0.0, nf_bleed=0, form="mirror", hint=None):
    """Fewest pass fingers with the gate `margin` above the amplifier's lowest output.

    The bleed of `nf_bleed` fingers of the given form loads vout beside the
    load (a gated bleed draws little there).
    """
    corner, temp_c = drive
    vdd, iload = min(spec["vdd"]), max(spec["iload"])

    starts = {}

    def meets(fingers):
        candidate = Candidate(l_ser, fingers, amp, nf_bleed, CC_SIDES_UM[0], 1, form)
        found = _gate(design_of(candidate, spec), corner, temp_c, vdd, iload, spec, starts)
        return found is not None and found[0] >= found[1][0] + margin

    return _least_even(2, SER_FINGERS_MAX, meets, hint)


def bleed_budget(spec, amp):
    """Most bleed fingers that the amp_current budget leaves beside the tail; None if none."""
    budget = spec["iamp_max"] / spec["iref"] - amp.nf_tail / amp.nf_mir
    most = 2 * int(math.floor(budget * amp.nf_mir / 2 + 1e-9))
    return None if most < 0 else most


def window_bleed(spec, l_ser, nf_ser, amp, leak, margin=0.0, form="mirror", hint=None):
    """Least bleed fingers with the gate `margin` below the amplifier's highest output."""
    corner, temp_c = leak
    vdd, iload = max(spec["vdd"]), min(spec["iload"])
    most = bleed_budget(spec, amp)
    if most is None:
        return None

    starts = {}

    def meets(fingers):
        candidate = Candidate(l_ser, nf_ser, amp, fingers, CC_SIDES_UM[0], 1, form)
        found = _gate(design_of(candidate, spec), corner, temp_c, vdd, iload, spec, starts)
        return found is not None and found[0] <= found[1][1] - margin

    return _least_even(0, most, meets, hint)


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Row:
    name:       str
    value:      float | None   # worst figure, None where a condition had no state
    limit:      float
    sense:      str            # "max" or "min"
    met:        bool           # against target
    condition:  str
    binding:    bool = True
    target:     float | None = None   # limit with the search's guard, the limit if None
    unconfirmed: bool = False         # searched at half its limit
    out_of_reach: bool = False        # recorded out of reach, ranked after the others

    def text(self):
        figure = "none" if self.value is None else f"{self.value:.6g}"
        state = "met" if self.met else "FAILS"
        guard = "" if self.target in (None, self.limit) else f" (search {self.target:g})"
        if self.unconfirmed:
            guard += " unconfirmed by prediction"
        return (f"{self.name:<16} {figure:>12} {self.sense} {self.limit:g}{guard}  {state}  "
                f"{self.condition}")


def _worse(sense, value, worst):
    if worst is None:
        return True
    return value > worst if sense == "max" else value < worst


def guarded_target(limit, guard):
    """Search target of a max row: the limit less the guard, never below half the limit.

    Returns (target, unconfirmed); unconfirmed where the target is half the
    limit, since the predictor's bound then exceeds what the search keeps.
    """
    if not (math.isfinite(limit) and math.isfinite(guard)) or limit <= 0 or guard < 0:
        raise ValueError(f"guarded_target: limit {limit!r} and guard {guard!r} must be "
                         f"finite, the limit positive and the guard not negative")
    if limit - guard <= limit / 2:
        return limit / 2, True
    return limit - guard, False


class _Tracker:
    """Worst value of a row over conditions, in any order."""

    def __init__(self, name, limit, sense, binding=True, target=None, unconfirmed=False,
                 out_of_reach=False):
        self.name, self.limit, self.sense, self.binding = name, limit, sense, binding
        self.target = limit if target is None else target
        self.unconfirmed, self.out_of_reach = unconfirmed, out_of_reach
        self.worst, self.where, self.missing = None, "", None

    def add(self, value, where):
        # a figure that is not a number fails the row in either order
        if value is None or not math.isfinite(value):
            self.fail(where, f"figure {value!r} is not a finite number at {where}")
            return
        if self.missing is None and _worse(self.sense, value, self.worst):
            self.worst, self.where = value, where

    def fail(self, where, reason=None):
        if self.missing is None:
            self.missing = reason or f"no regulated state at {where}"

    def _row(self, value, met, condition):
        return Row(self.name, value, self.limit, self.sense, met, condition, self.binding,
                   self.target, self.unconfirmed, self.out_of_reach)

    def row(self):
        if self.missing is not None:
            return self._row(None, False, self.missing)
        if self.worst is None:
            return self._row(None, False, "not evaluated")
        met = self.worst <= self.target if self.sense == "max" else self.worst >= self.target
        return self._row(self.worst, met, self.where)


def row_trackers(spec):
    """A tracker of every row with the search's target, in the order of design.yaml."""
    vref = spec["vout"]
    error_target, unconfirmed = guarded_target(spec["err"] * vref, ERROR_GUARD_V)
    trackers = {
        "amp_range":       _Tracker("amp_range", 0.0, "min"),
        "amp_current":     _Tracker("amp_current", spec["iamp_max"], "max"),
        "vout_error":      _Tracker("vout_error", spec["err"] * vref, "max",
                                    target=error_target, unconfirmed=unconfirmed),
        "load_regulation": _Tracker("load_regulation", spec["loadreg"], "max"),
        "dropout":         _Tracker("dropout", spec["dropout"], "max"),
        "vout_error_mc":   _Tracker("vout_error_mc", spec["err"] * vref, "max"),
        "phase_margin":    _Tracker("phase_margin", spec["pm"], "min",
                                    target=spec["pm"] + PM_GUARD_DEG + PM_LAYOUT_DEG),
        "loop_ugf":        _Tracker("loop_ugf", spec["ugf"], "min",
                                    target=spec["ugf"] * UGF_GUARD * UGF_LAYOUT),
        "psrr_1k":         _Tracker("psrr_1k", spec["psrr"], "min", binding=False),
    }
    for name in spec.get("out_of_reach", ()):
        trackers[name].out_of_reach = True
    return trackers


def margin_target(spec, design):
    """The phase margin row's search target for a design: limit, guard and layout allowance."""
    thick = design["th_dict"].get("amp_in") == THICK_INPUT
    return spec["pm"] + (PM_GUARD_THICK_DEG if thick else PM_GUARD_DEG) + PM_LAYOUT_DEG


def _label(corner, temp_c, vdd, iload=None):
    text = f"{corner} {temp_c:g} C {vdd:g} V"
    return text if iload is None else f"{text} {iload * 1e6:g} uA"


def lower_key(rows, sizes):
    """Least binding parts of the ranking key that rows still being evaluated can reach.

    A row's worst so far only worsens as conditions are added, so its
    shortfall is a lower bound, and a row not yet evaluated counts as met.
    Returns the (reachable, out of reach) parts of rank_key, each padded
    with met rows to the length in `sizes`.
    """
    parts = ([], [])
    for row in rows.values():
        if not row.binding or (row.value is None and row.condition == "not evaluated"):
            continue
        parts[bool(row.out_of_reach)].append(shortfall(row))
    return tuple(tuple(sorted(values + [0.0] * (size - len(values)), reverse=True))
                 for values, size in zip(parts, sizes))


def beyond(rows, bound):
    """True where rows still being evaluated already rank below the bound's binding parts.

    The parts compare as rank_key compares them, reachable rows first, so
    the lower bound of the pair is a lower bound of the key.
    """
    if bound is None:
        return False
    return lower_key(rows, (len(bound[0]), len(bound[1]))) > (bound[0], bound[1])


def condition_order(spec, drive=None, leak=None):
    """(corner, temp_c, vdd) of the dc rows, the window's ends first.

    The leakage end at the highest supply sets load regulation and error,
    and the drive end at the lowest supply sets the range, so a candidate
    that ranks below the best usually shows it there first.
    """
    conditions = [(corner, temp_c, vdd) for (corner, temp_c), vdd
                  in itertools.product(corners(spec), spec["vdd"])]
    first = []
    if leak is not None:
        first.append((*leak, max(spec["vdd"])))
    if drive is not None:
        first.append((*drive, min(spec["vdd"])))
    return [item for item in first if item in conditions] + \
           [item for item in conditions if item not in first]


def dc_rows(design, spec, scale=None, bound=None, window=None, dropout=True):
    """amp_range, amp_current, vout_error, load_regulation and dropout rows, and the ops.

    `scale` multiplies the width of named instances, as a planted fault does.
    With a `bound` (a ranking key), the conditions go in condition_order of
    the `window` (drive, leakage) corners, and the rows are None as soon as
    they rank below it.  Without `dropout`, the dropout row is left not
    evaluated, for dropout_row to fill in.
    """
    vref, iref = spec["vout"], spec["iref"]
    trackers = {name: tracker for name, tracker in row_trackers(spec).items()
                if name in DC_ROWS}
    loads = sweep_loads(spec)
    ops = {}
    drive, leak = window if window else (None, None)

    def rows():
        return {name: tracker.row() for name, tracker in trackers.items()}

    for corner, temp_c, vdd in condition_order(spec, drive, leak):
        vouts, start = {}, None
        for load in loads:
            where = _label(corner, temp_c, vdd, load)
            try:
                op = dcop.solve(design, corner, temp_c, vdd, load, vref, iref, start=start,
                                scale=scale)
                start = dcop.state_vector(op)
            except dcop.NoSolution:
                for name in ("amp_range", "amp_current", "vout_error", "load_regulation"):
                    trackers[name].fail(where)
                continue
            ops[(corner, temp_c, vdd, load)] = op
            vouts[load] = op.nodes["vout"]
            low, high = op.amp_range
            trackers["amp_range"].add(min(op.nodes["gp"] - low, high - op.nodes["gp"]), where)
            trackers["amp_current"].add(op.iq, where)
            trackers["vout_error"].add(abs(op.nodes["vout"] - vref), where)
        if loads[0] in vouts and loads[-1] in vouts:
            trackers["load_regulation"].add(abs(vouts[loads[0]] - vouts[loads[-1]]),
                                            _label(corner, temp_c, vdd))
        if beyond(rows(), bound):
            return None, ops
    if not dropout:
        return rows(), ops
    found = dropout_row(design, spec, bound, drive, rows())
    if found is None:
        return None, ops
    return {**rows(), "dropout": found}, ops


def dropout_row(design, spec, bound=None, drive=None, others=None):
    """The dropout row over the spec's corners at the highest supply, the drive corner first.

    With a `bound` and the candidate's `others` rows, the row is None as
    soon as the candidate ranks below the bound.
    """
    tracker = row_trackers(spec)["dropout"]
    dropout_corners = corners(spec)
    if drive in dropout_corners:
        dropout_corners = [drive] + [pair for pair in dropout_corners if pair != drive]
    for corner, temp_c in dropout_corners:
        vdd = max(spec["vdd"])
        where = _label(corner, temp_c, vdd, max(spec["iload"]))
        figure = dropout_figure(design, spec, corner, temp_c, vdd)
        if figure is None:
            tracker.fail(where)
        else:
            tracker.add(figure, where)
        if others is not None and beyond({**others, "dropout": tracker.row()}, bound):
            return None
    return tracker.row()


def dropout_figure(design, spec, corner, temp_c, vdd):
    """dcop.dropout at the largest load, V; None where vdd has no regulated state."""
    try:
        figure = dcop.dropout(design, corner, temp_c, vdd, max(spec["iload"]),
                              fall=DROPOUT_FALL_V, vref=spec["vout"], iref=spec["iref"],
                              tolerance=DROPOUT_TOLERANCE)
    except dcop.NoSolution:
        return None
    return figure["dropout"]


def cload_values(spec):
    """External load capacitances of the phase margin rows, F.

    Zero and the spec's cload; above CLOAD_SWEPT_F the values between are
    swept, CLOAD_PER_DECADE a decade from 10 pF, since the margin then has a
    minimum between the ends.  The on-chip bank stays at every value.
    """
    cload = float(spec.get("cload", 0.0))
    if cload <= 0:
        return (0.0,)
    values = [0.0]
    if cload > CLOAD_SWEPT_F:
        count = int(math.ceil(math.log10(cload / 10e-12) * CLOAD_PER_DECADE))
        values += [float(f"{value:.4g}") for value in
                   np.logspace(math.log10(10e-12), math.log10(cload), count + 1)[:-1]]
    return tuple(values + [cload])


def _ac_label(where, cload):
    return where if cload == 0 else f"{where} cload {cload * 1e12:g} pF"


def _compensation_key(design, corner, temp_c):
    """What the compensation's kit values at a corner depend on, None without a mim entry."""
    if "mim" not in design:
        return None
    mim, rz = design["mim"], design.get("rz") or {}
    return (corner, temp_c, mim["cc_w"], mim["cc_l"], mim["bank_units"], rz.get("model"),
            rz.get("l"))


def ac_rows(design, spec, ops, order=None, full=True, bound=None, fixed=None, loops=None,
            values=None):
    """phase_margin, loop_ugf and psrr_1k rows at every condition of `ops`.

    Each condition is taken at every external load capacitance of
    cload_values.  Where `full` is false, the rows stop at the first failing
    condition, and `order`, a list of op keys tried first, takes the failing
    key at its front, so that the next candidate meets its hardest
    condition first.  With a `bound` (a ranking key) and the candidate's
    `fixed` dc rows, the rows are None as soon as they rank below it.
    `loops` caches lti.LdoLoop objects of these ops between compensation
    candidates of one dc design, and `values` the compensation's kit values
    at each corner between candidates of one search.
    """
    trackers = row_trackers(spec)
    margin, ugf, psrr = (trackers[name] for name in AC_ROWS)
    margin.target = margin_target(spec, design)
    loads = ac_loads(spec)
    keys = [key for key in ops if key[3] in loads]
    if order:
        keys = [key for key in order if key in keys] + [key for key in keys if key not in order]
    light, heavy = sweep_loads(spec)[0], sweep_loads(spec)[-1]
    loops = {} if loops is None else loops
    values = {} if values is None else values

    def rows():
        return {"phase_margin": margin.row(), "loop_ugf": ugf.row(), "psrr_1k": psrr.row()}

    for key in keys:
        corner, temp_c, vdd, load = key
        kept = _compensation_key(design, corner, temp_c)
        if kept is not None and kept in values:
            compensation = values[kept]
        else:
            compensation = lti.compensation(design, corner, temp_c)
            if kept is not None:
                values[kept] = compensation
        failing = False
        for cload in cload_values(spec):
            where = _ac_label(_label(corner, temp_c, vdd, load), cload)
            if (key, cload) not in loops:
                loops[(key, cload)] = lti.LdoLoop(ops[key], design, cload)
            loop = loops[(key, cload)]
            found = loop.stability(*compensation, _AC_GRID)
            if not found.crossed:
                margin.fail(where, f"no unity-gain crossing at {where}")
                if load == heavy:
                    ugf.fail(where, f"no unity-gain crossing at {where}")
                failing = True
                continue
            margin.add(found.phase_margin_deg, where)
            if load == heavy:
                ugf.add(found.ugf_hz, where)
            if load in (light, heavy) and cload == 0:
                psrr.add(loop.psrr_db(*compensation, spec["psrr_fbw"]), where)
            failing = failing or (found.phase_margin_deg < margin.target
                                  or (load == heavy and found.ugf_hz < ugf.target))
        if failing and not full:
            _front(order, key)
            break
        if fixed is not None and beyond({**fixed, **rows()}, bound):
            _front(order, key)
            return None
    return rows()


_AC_GRID = lti.log_grid(1.0, 1.0e9, 10)


def _front(order, key):
    if order is None:
        return
    if key in order:
        order.remove(key)
    order.insert(0, key)


def mc_conditions(spec):
    """(corner, temp_c, vdd) of the Monte Carlo row, in order.

    The specification holds its binding rows at the typical and the extreme
    corners, so the row is predicted at every spec corner and supply end,
    and at tt and the middle supply, where the locked row's samples run.
    The ff 125 C window sets the widest spread of the output error over the
    load range, which tt alone never shows.
    """
    conditions = [(corner, temp_c, vdd) for (corner, temp_c), vdd
                  in itertools.product(corners(spec), spec["vdd"])]
    for corner, temp_c in corners(spec):
        if corner == "tt":
            middle = (corner, temp_c, mismatch.spec_condition(spec).vdd)
            if middle not in conditions:
                conditions.append(middle)
    return conditions


def worst_mc_figure(points):
    """The (figure, where, error, sigma) point of largest figure; ties keep the first."""
    worst = None
    for point in points:
        figure, _, error, sigma = point
        if not all(math.isfinite(value) for value in (figure, error, sigma)):
            raise ValueError(f"vout_error_mc: point {point!r} is not finite")
        if worst is None or figure > worst[0]:
            worst = point
    if worst is None:
        raise ValueError("vout_error_mc: no load to pick from")
    return worst


def mc_row(design, spec, ops=None):
    """vout_error_mc at every condition of mc_conditions, and the offset sigma of its worst.

    Each load of the sweep gives |vout - vref| plus three sigma of offset at
    that load's state, and the row takes the largest over the conditions.
    The sweep's own spread holds load regulation, so no separate term is
    added.  `ops`, the dc rows' states keyed (corner, temp_c, vdd, load),
    are used where they hold a condition, and the rest are solved here.
    """
    vref, iref = spec["vout"], spec["iref"]
    ops = {} if ops is None else ops
    tracker = row_trackers(spec)["vout_error_mc"]
    points = []
    for corner, temp_c, vdd in mc_conditions(spec):
        start = None
        for load in sweep_loads(spec):
            where = _label(corner, temp_c, vdd, load)
            op = ops.get((corner, temp_c, vdd, load))
            if op is None:
                try:
                    op = dcop.solve(design, corner, temp_c, vdd, load, vref, iref, start=start)
                except dcop.NoSolution:
                    tracker.fail(where)
                    return tracker.row(), None
            start = dcop.state_vector(op)
            sigma = mismatch.offset_sigma(design, op.devices).sigma
            error = abs(op.nodes["vout"] - vref)
            points.append((error + MC_SIGMAS * sigma, where, error, sigma))
    figure, where, error, sigma = worst_mc_figure(points)
    tracker.add(figure, f"{where}: output error {error * 1e3:.2f} mV plus "
                        f"{MC_SIGMAS:g} sigma of {sigma * 1e3:.3f} mV")
    return tracker.row(), sigma


# ---------------------------------------------------------------------------
# Ranking
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Result:
    candidate:  Candidate
    design:     dict
    rows:       dict
    current:    float          # largest supply current beyond the load, A
    sigma:      float | None

    @property
    def met(self):
        return all(row.met for row in self.rows.values() if row.binding)

    def key(self):
        return rank_key(self.rows, self.current)


def shortfall(row):
    """Relative shortfall of a row past its search target, in steps of its bound.

    The shortfall is taken as a share of the limit and rounded up to the
    next whole step of the row's predictor bound (ROW_BOUNDS), so that two
    misses within one bound of each other tie and a met row gives 0.  A row
    without a figure gives infinity.
    """
    if row.met:
        return 0.0
    if row.value is None or not math.isfinite(row.value):
        return math.inf
    bound, unit = ROW_BOUNDS[row.name]
    scale = abs(row.limit) if row.limit else ZERO_LIMIT_SCALE
    step = bound * scale if unit == "relative" else bound
    target = row.limit if row.target is None else row.target
    past = row.value - target if row.sense == "max" else target - row.value
    steps = max(1, math.ceil(past / step - 1e-9))
    return steps * step / scale


def rank_key(rows, current):
    """Ranking key, least best.

    Binding shortfalls worst first, then those of the rows recorded as out
    of reach (the spec's out_of_reach), then stretch rows met, then current.
    """
    binding = tuple(sorted((shortfall(row) for row in rows.values()
                            if row.binding and not row.out_of_reach), reverse=True))
    beyond = tuple(sorted((shortfall(row) for row in rows.values()
                           if row.binding and row.out_of_reach), reverse=True))
    stretch = sum(row.met for row in rows.values() if not row.binding)
    return (binding, beyond, -stretch, current)


def _may_beat(result, best):
    """Whether a result whose dropout row is not yet evaluated can still rank above `best`.

    Its key with dropout counted as met is the least it can reach, and a
    tie keeps the best, which came first.
    """
    if best is None:
        return True
    rows = {name: row for name, row in result.rows.items() if name != "dropout"}
    _, _, stretch, current = rank_key(result.rows, result.current)
    key = best.key()
    return (*lower_key(rows, (len(key[0]), len(key[1]))), stretch, current) < key


def better(first, second):
    """The better of two results by rank_key; a tie keeps the first.

    One deep miss loses to two small ones, since the binding shortfalls are
    compared worst first.
    """
    if first is None:
        return second
    if second is None:
        return first
    return second if second.key() < first.key() else first


# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Search:
    best:       Result | None
    count:      int
    stopped:    bool               # the candidate bound was reached
    corners:    dict               # pass length -> (drive corner, leakage corner)
    bound:      int = CANDIDATES_MAX


def amplifier_grid(spec):
    """(V*, l_in, l_load, l_tail) in search order, lengths in um."""
    lengths = {key: [round(value * 1e6, 6) for value in spec["l_dict"][key]]
               for key in ("amp_in", "amp_load", "amp_tail")}
    return list(itertools.product(VSTARS_V, lengths["amp_in"], lengths["amp_load"],
                                  lengths["amp_tail"]))


def compensation_grid(spec):
    """(cc side um, bank units) within the MIM budget cdecap."""
    unit = netlist.mim_capacitance(UNIT_SIDE_UM, UNIT_SIDE_UM)
    pairs = []
    for side in CC_SIDES_UM:
        cc = netlist.mim_capacitance(side, side)
        units = int(math.floor((spec["cdecap"] - cc) / unit + 1e-9))
        pairs += [(side, count) for count in BANK_UNITS if count <= units]
    return pairs


def rz_lengths():
    """rz lengths in um of the search, one for each target of RZ_OHMS, 0 for none."""
    return [0.0 if target == 0 else passive.length_for(RZ_MODEL, target, *SIZING_CONDITION)
            for target in RZ_OHMS]


def compensation_trials(spec):
    """(cc side um, bank units, rz length um) of the search, in its order."""
    return [(side, units, rz) for side, units in compensation_grid(spec)
            for rz in rz_lengths()]


def tail_extras(spec, vstar, l_in, l_load, l_tail):
    """Tail steps, as finger pairs above the mirror, from iref to what iamp_max leaves.

    Each step raises the tail current by about TAIL_STEP and by two fingers
    at least, so that the grid spans the budget in few steps.
    """
    nf_mir = size_amplifier(spec, vstar, l_in, l_load, l_tail, 0).nf_mir
    extras, extra = [], 0
    while spec["iref"] * (nf_mir + 2 * extra) / nf_mir <= spec["iamp_max"] * (1 + 1e-9):
        extras.append(extra)
        fingers = nf_mir + 2 * extra
        extra = max(extra + 1, int(math.ceil((fingers * TAIL_STEP - nf_mir) / 2)))
    return extras


def search(spec, candidates_max=CANDIDATES_MAX, log=None, progress=None):
    """The least-current design meeting every row, or the best one; see the module.

    `log` is called with each compensated candidate's best result, and
    `progress` with (count, best) after every sized amplifier.
    """
    iref = spec["iref"]
    count, best, found = 0, None, {}
    order = []
    stopped = False
    compensation = compensation_grid(spec)
    if not compensation:
        raise SizeError(f"cdecap {spec['cdecap']:g} F holds no cc with one load unit")
    trials = compensation_trials(spec)
    # kit values of each compensation at each corner, shared by the candidates
    values = {}
    for variant in threshold_variants(spec):
        # the input pair's flavour travels with the amplifier where the search chose it
        chosen = "" if variant is spec else variant["th_dict"]["amp_in"]
        for l_ser in [round(value * 1e6, 6) for value in spec["l_dict"]["ser"]]:
            drive, leak = drive_corner(spec, l_ser), leak_corner(spec, l_ser)
            found[l_ser] = (drive, leak)
            for (vstar, l_in, l_load, l_tail), margin, form in itertools.product(
                    amplifier_grid(variant), WINDOW_MARGINS_V, BLEED_FORMS):
                hints = None
                for extra in tail_extras(variant, vstar, l_in, l_load, l_tail):
                    amp = size_amplifier(variant, vstar, l_in, l_load, l_tail, extra)
                    if chosen:
                        amp = dataclasses.replace(amp, th_in=chosen)
                    tail = amp.nf_tail / amp.nf_mir * iref
                    # more tail cannot undercut a kept design that meets every row
                    if best is not None and best.met and tail >= best.current:
                        break
                    if count >= candidates_max:
                        stopped = True
                        break
                    count += 1
                    nf_ser, nf_bleed, failed = close_window(spec, l_ser, amp, drive, leak,
                                                            margin, form, hints)
                    # more tail leaves less of iamp_max for the bleed
                    if failed == "leakage":
                        break
                    if failed:
                        continue
                    hints = (nf_ser, nf_bleed)
                    options = []
                    # a gated bleed of no fingers is the mirror form's candidate
                    if form == "mirror" or nf_bleed > 0:
                        options.append((nf_ser, nf_bleed))
                    options += _full_bleed_option(spec, l_ser, amp, drive, leak, margin, form,
                                                  nf_ser, nf_bleed)
                    for fingers, bleed in options:
                        base = Candidate(l_ser, fingers, amp, bleed, *compensation[0], form)
                        base = centred(spec, base, (drive, leak), margin)
                        kept, stopped, count = _compensate(spec, base, trials, best, order,
                                                           count, candidates_max,
                                                           (drive, leak), values)
                        if log and kept is not None:
                            log(kept)
                        best = better(best, kept)
                        if stopped:
                            break
                    if progress:
                        progress(count, best)
                    if stopped:
                        break
                if stopped:
                    break
            if stopped:
                break
        if stopped:
            break
    if best is not None and not stopped:
        best, count, stopped = centre_leg(spec, best, found, count, candidates_max)
    # the fallback is written so that its rows can be marked, and is not a
    # candidate of the search, so it is not counted
    if best is None:
        best = _fallback(spec, compensation, found)
    return Search(best, count, stopped, found, candidates_max)


def leg_counts(nf_load, ratios=LEG_RATIOS):
    """Even output-leg finger counts of the ratios, in order, without repeats or nf_load."""
    if isinstance(nf_load, bool) or not isinstance(nf_load, int) or nf_load < 2 or nf_load % 2:
        raise SizeError(f"leg_counts: nf_load {nf_load!r} is not a positive even count")
    counts = []
    for ratio in ratios:
        if not ratio > 0:
            raise SizeError(f"leg_counts: ratio {ratio!r} is not positive")
        count = max(2, 2 * int(round(nf_load * ratio / 2)))
        if count != nf_load and count not in counts:
            counts.append(count)
    return counts


def leg_trial(spec, result, leg, window, bound=None):
    """`result`'s candidate with an output leg of `leg` fingers, evaluated; None if it loses.

    The candidate keeps its compensation, and with_leg sizes its pass and
    bleed with the leg.  A leg whose window does not close within the
    amp_current budget gives None, as does one that ranks below `bound` (a
    ranking key).
    """
    candidate = with_leg(spec, result.candidate, leg, window)
    if candidate is None:
        return None
    design = design_of(candidate, spec)
    rows, ops = dc_rows(design, spec, bound=bound, window=window)
    if rows is None:
        return None
    current = rows["amp_current"].value
    current = math.inf if current is None else current
    mc, sigma = mc_row(design, spec, ops)
    rows = {**rows, "vout_error_mc": mc}
    if beyond(rows, bound):
        return None
    ac = ac_rows(design, spec, ops, full=True, bound=bound, fixed=rows)
    if ac is None:
        return None
    return Result(candidate, design, {**rows, **ac}, current, sigma)


def leg_key(result):
    """Ranking key of a leg trial, then its output error; a missing error ranks last."""
    error = result.rows["vout_error"].value
    return (result.key(), math.inf if error is None else error)


def centre_leg(spec, best, windows, count, candidates_max):
    """The kept result with the output leg that ranks best; (result, count, stopped).

    `windows` maps each pass length to its (drive, leakage) corners.

    The legs of LEG_RATIOS are tried, then LEG_STEPS about the best of them.
    Each trial counts as a candidate.  Legs that tie in the ranking, whose
    shortfalls fall in one step of their bounds, are told apart by the
    output error itself, since centring it is the leg's purpose, and a
    full tie keeps the equal legs.
    """
    chosen = best
    window = windows[best.candidate.l_ser]
    tried = {best.candidate.amp.nf_load}
    nf_load = best.candidate.amp.nf_load

    def each(legs):
        nonlocal chosen, count
        for leg in legs:
            if leg in tried or leg < 2:
                continue
            if count >= candidates_max:
                return True
            count += 1
            tried.add(leg)
            trial = leg_trial(spec, best, leg, window, chosen.key())
            if trial is not None and leg_key(trial) < leg_key(chosen):
                chosen = trial
        return False

    if each(leg_counts(nf_load)):
        return chosen, count, True
    middle = chosen.candidate.amp.nf_load_out or nf_load
    stopped = each([middle + step for step in LEG_STEPS])
    return chosen, count, stopped


def _full_bleed_option(spec, l_ser, amp, drive, leak, margin, form, nf_ser, nf_bleed):
    """[(nf_ser, nf_bleed)] with the most bleed the budget holds, or [] where none closes.

    The bleed starts at what amp_current leaves of the tail's nominal share
    and steps down until the predicted supply current at the least load
    stays within iamp_max at every corner, since the engine keeps every
    candidate inside the cell's budgets and the mirror's ratio moves with
    its drain voltage.
    """
    whole = full_bleed(spec, l_ser, amp, drive, margin, form, nf_bleed, nf_ser)
    for _ in range(BUDGET_ROUNDS):
        if whole is None:
            return []
        fingers, bleed = whole
        # the larger pass leaks more, so the leakage end is checked again
        need = window_bleed(spec, l_ser, fingers, amp, leak, margin, form, bleed)
        if need is None or need > bleed:
            return []
        excess = _budget_excess(spec, Candidate(l_ser, fingers, amp, bleed, CC_SIDES_UM[0], 1, form))
        if excess is None:
            return []
        if excess <= 0:
            return [whole]
        bleed -= max(2, 2 * int(math.ceil(excess / spec["iref"] * amp.nf_mir / 2)))
        if bleed <= nf_bleed:
            return []
        found = window_pass(spec, l_ser, amp, drive, margin, bleed, form, fingers)
        whole = None if found is None else (found, bleed)
    return []


def _budget_excess(spec, candidate):
    """Largest predicted supply current beyond iamp_max at the least load, A; None without a state."""
    design = design_of(candidate, spec)
    worst = -math.inf
    for (corner, temp_c), vdd in itertools.product(corners(spec), spec["vdd"]):
        current = _supply(design, corner, temp_c, vdd, min(spec["iload"]), spec)
        if current is None:
            return None
        worst = max(worst, current)
    return worst - spec["iamp_max"]


def _supply(design, corner, temp_c, vdd, iload, spec):
    """dcop.supply_state's iq, A, None where no state exists; a solver failure ends the run."""
    try:
        current, _ = dcop.supply_state(design, corner, temp_c, vdd, iload, spec["vout"],
                                       spec["iref"])
    except dcop.NoSolution:
        return None
    return current


def _fallback(spec, compensation, found):
    """A candidate for a spec whose window or budget no candidate passes.

    It takes the first amplifier of the grid with the tail on the mirror,
    the most pass fingers the search allows, no bleed and the first
    compensation, so that its rows can be written and marked.
    """
    vstar, l_in, l_load, l_tail = amplifier_grid(spec)[0]
    amp = size_amplifier(spec, vstar, l_in, l_load, l_tail, 0)
    l_ser = min(found) if found else round(spec["l_dict"]["ser"][0] * 1e6, 6)
    base = Candidate(l_ser, SER_FINGERS_MAX, amp, 0, *compensation[0])
    design = design_of(base, spec)
    rows, ops = dc_rows(design, spec)
    current = math.inf if rows["amp_current"].value is None else rows["amp_current"].value
    mc, sigma = mc_row(design, spec, ops)
    ac = ac_rows(design, spec, ops)
    return Result(base, design, {**rows, **ac, "vout_error_mc": mc}, current, sigma)


def centring_leg(spec, candidate, window):
    """Output-leg fingers that centre the candidate's error between the window's ends.

    The error vout - vref is solved at the leakage end (highest supply,
    least load), where it is highest, and at the leakage and drive ends at
    the lowest supply and largest load, where it is lowest.  A leg of ratio
    rho against the diode side moves vout by -ln(rho) over the input pair's
    gm/ID, to first order the same at every load, so the leg that centres
    the two is rho = exp(-shift gm/ID) times the present leg, with the pair's
    mean gm/ID over the three states.  Returns an even count, or None where
    a state is missing, the shift is below CENTRE_TOLERANCE_V or the count
    stays as it is.
    """
    drive, leak = window
    vref, iref = spec["vout"], spec["iref"]
    design = design_of(candidate, spec)
    heavy, light = max(spec["iload"]), min(spec["iload"])
    states = []
    for (corner, temp_c), vdd, load in ((leak, max(spec["vdd"]), light),
                                        (leak, min(spec["vdd"]), heavy),
                                        (drive, min(spec["vdd"]), heavy)):
        try:
            states.append(dcop.solve(design, corner, temp_c, vdd, load, vref, iref))
        except dcop.NoSolution:
            return None
    errors = [op.nodes["vout"] - vref for op in states]
    ratios = [op.devices[name].gm / op.devices[name].id if op.devices[name].id > 0 else math.nan
              for op in states for name in ("XMin_d", "XMin_o")]
    if not (all(math.isfinite(value) for value in errors)
            and all(math.isfinite(value) and value > 0 for value in ratios)):
        raise ValueError(f"centring_leg: an error of {errors} or a gm/ID of {ratios} is not "
                         f"a finite number, or a gm/ID is not positive")
    shift = -(errors[0] + min(errors[1:])) / 2
    if abs(shift) < CENTRE_TOLERANCE_V:
        return None
    current = candidate.amp.nf_load_out or candidate.amp.nf_load
    leg = max(2, 2 * int(round(current * math.exp(-shift * sum(ratios) / len(ratios)) / 2)))
    return None if leg == current else leg


def with_leg(spec, candidate, leg, window, margin=0.0):
    """The candidate with an output leg of `leg` fingers, or None where it does not close.

    The leg takes the pass and the bleed that close the window with it,
    from the candidate's own counts up, and a larger bleed must stay within
    the amp_current budget.
    """
    amp = dataclasses.replace(candidate.amp, nf_load_out=leg)
    own = (candidate.nf_ser, candidate.nf_bleed)
    nf_ser, nf_bleed, failed = close_window(spec, candidate.l_ser, amp, *window, margin,
                                            candidate.bleed_form, own, floors=own)
    if failed:
        return None
    trial = dataclasses.replace(candidate, amp=amp, nf_ser=nf_ser, nf_bleed=nf_bleed)
    if nf_bleed > candidate.nf_bleed:
        excess = _budget_excess(spec, trial)
        if excess is None or excess > 0:
            return None
    return trial


def centred(spec, candidate, window, margin=0.0):
    """The candidate with the output leg of centring_leg, or the candidate as it is.

    Where no leg is needed, or the window or the budget does not hold with
    it (with_leg), the candidate keeps its leg.
    """
    leg = centring_leg(spec, candidate, window)
    trial = None if leg is None else with_leg(spec, candidate, leg, window, margin)
    return candidate if trial is None else trial


def close_window(spec, l_ser, amp, drive, leak, margin=0.0, form="mirror", hints=None,
                 floors=(0, 0)):
    """Pass and bleed fingers that close both ends of the window, and the end that failed.

    Returns (nf_ser, nf_bleed, None), or (None, None, END) where END is
    "drive" or "leakage".  The bleed loads vout at the drive end too, so the
    pass is sized again with it, and the bleed again for the new pass, until
    neither moves.  `hints` (nf_ser, nf_bleed) of a neighbouring candidate
    start both searches near their answers, and neither count falls below
    its `floors` (nf_ser, nf_bleed), as a candidate's own counts when a
    change of its amplifier is tried.
    """
    least_ser, nf_bleed = floors
    hint_ser, hint_bleed = hints if hints else (None, None)
    for _ in range(WINDOW_ROUNDS):
        nf_ser = window_pass(spec, l_ser, amp, drive, margin, nf_bleed, form, hint_ser)
        if nf_ser is None:
            return None, None, "drive"
        nf_ser = max(nf_ser, least_ser)
        bleed = window_bleed(spec, l_ser, nf_ser, amp, leak, margin, form, hint_bleed)
        if bleed is None:
            return None, None, "leakage"
        bleed = max(bleed, floors[1])
        if bleed == nf_bleed:
            return nf_ser, nf_bleed, None
        nf_bleed, hint_ser, hint_bleed = bleed, nf_ser, bleed
    return None, None, "drive"


def full_bleed(spec, l_ser, amp, drive, margin, form, least, hint=None):
    """Pass fingers with the whole remaining budget as bleed, or None where the drive end fails.

    Returns (nf_ser, nf_bleed), the bleed the most that amp_current leaves,
    where that is above the `least` bleed that closes the window.
    """
    most = bleed_budget(spec, amp)
    if most is None or most <= least:
        return None
    nf_ser = window_pass(spec, l_ser, amp, drive, margin, most, form, hint)
    return None if nf_ser is None else (nf_ser, most)


def _compensate(spec, base, trials, best, order, count, candidates_max, window=None,
                values=None):
    """Best compensation of one sized candidate, or None where it cannot beat `best`."""
    design = design_of(base, spec)
    bound = None if best is None else best.key()
    # The dropout row does not depend on the compensation, so it is taken
    # once, for the compensation kept, and a candidate that ranks below the
    # best before it never pays for its runs.
    rows, ops = dc_rows(design, spec, bound=bound, window=window, dropout=False)
    # first screen: the dc rows already rank below the best
    if rows is None:
        return None, False, count
    current = rows["amp_current"].value
    current = math.inf if current is None else current
    if best is not None and best.met and current >= best.current:
        return None, False, count
    mc, sigma = mc_row(design, spec, ops)
    rows = {**rows, "vout_error_mc": mc}
    if beyond(rows, bound):
        return None, False, count
    # every condition is evaluated until some candidate meets every row,
    # except where a candidate's figures so far already rank below the best
    full = best is None or not best.met
    chosen, loops = None, {}
    for side, units, rz_l in trials:
        if count >= candidates_max:
            return chosen, True, count
        count += 1
        candidate = dataclasses.replace(base, cc_side_um=side, bank_units=units, rz_l_um=rz_l)
        trial = design_of(candidate, spec)
        kept = better(best, chosen)
        ac = ac_rows(trial, spec, ops, order, full=full,
                     bound=None if kept is None else kept.key(), fixed=rows, loops=loops,
                     values=values)
        if ac is None:
            continue
        result = Result(candidate, trial, {**rows, **ac}, current, sigma)
        chosen = better(chosen, result)
        # stop at a compensation that meets every row but dropout, which
        # no compensation changes
        if all(row.met for name, row in result.rows.items()
               if row.binding and name != "dropout"):
            break
    if chosen is None or not _may_beat(chosen, best):
        return None, False, count
    found = dropout_row(chosen.design, spec, bound, window[0] if window else None, chosen.rows)
    if found is None:
        return None, False, count
    chosen.rows = {**chosen.rows, "dropout": found}
    return chosen, False, count


# ---------------------------------------------------------------------------
# Figures of the kept design
# ---------------------------------------------------------------------------

def figures(design, spec):
    """Every row at every condition, without early stops, for design.yaml."""
    rows, ops = dc_rows(design, spec)
    table = {}
    loads = sweep_loads(spec)
    heavy, light = loads[-1], loads[0]
    trackers = row_trackers(spec)
    margin, ugf, psrr = (trackers[name] for name in AC_ROWS)
    margin.target = margin_target(spec, design)
    for (corner, temp_c), vdd in itertools.product(corners(spec), spec["vdd"]):
        name = f"{corner}_{temp_c:g}C_{vdd:g}V"
        entry = {}
        vouts = [ops[(corner, temp_c, vdd, load)].nodes["vout"] for load in loads
                 if (corner, temp_c, vdd, load) in ops]
        if len(vouts) == len(loads):
            entry["err_mv"] = round(max(abs(v - spec["vout"]) for v in vouts) * 1e3, 3)
            entry["loadreg_mv"] = round(abs(vouts[0] - vouts[-1]) * 1e3, 3)
            entry["iq_ua"] = round(max(ops[(corner, temp_c, vdd, load)].iq
                                       for load in loads) * 1e6, 3)
            # the pass's saturation margin beside the amplifier's range, since
            # the pass can leave saturation while the gate stays in range
            gate, passing = range_and_pass_margin(
                [ops[(corner, temp_c, vdd, load)] for load in loads])
            entry["amp_range_mv"] = round(gate * 1e3, 2)
            entry["pass_margin_mv"] = round(passing * 1e3, 2)
        else:
            entry["dc"] = "no regulated state at some load"
        values = lti.compensation(design, corner, temp_c)
        for load, cload in itertools.product(ac_loads(spec), cload_values(spec)):
            key = (corner, temp_c, vdd, load)
            where = _ac_label(_label(corner, temp_c, vdd, load), cload)
            # figures at zero load capacitance, and at cload under names of their own
            suffix = "" if cload == 0 else f"_cload_{cload * 1e12:g}pf"
            if key not in ops:
                margin.fail(where)
                continue
            loop = lti.LdoLoop(ops[key], design, cload)
            found = loop.stability(*values, _AC_GRID)
            if not found.crossed:
                margin.fail(where, f"no unity-gain crossing at {where}")
                if load == heavy:
                    ugf.fail(where, f"no unity-gain crossing at {where}")
                entry[f"pm_deg_{load * 1e6:g}ua{suffix}"] = None
                continue
            margin.add(found.phase_margin_deg, where)
            entry[f"pm_deg_{load * 1e6:g}ua{suffix}"] = round(found.phase_margin_deg, 2)
            if load == heavy:
                ugf.add(found.ugf_hz, where)
                entry[f"ugf_mhz{suffix}"] = round(found.ugf_hz / 1e6, 4)
            if load in (light, heavy) and cload == 0:
                value = loop.psrr_db(*values, spec["psrr_fbw"])
                psrr.add(value, where)
                entry[f"psrr_db_{load * 1e6:g}ua"] = round(value, 2)
        if vdd == max(spec["vdd"]):
            figure = dropout_figure(design, spec, corner, temp_c, vdd)
            entry["dropout_mv"] = None if figure is None else round(figure * 1e3, 2)
        table[name] = entry
    mc, sigma = mc_row(design, spec, ops)
    rows.update({"phase_margin": margin.row(), "loop_ugf": ugf.row(), "psrr_1k": psrr.row(),
                 "vout_error_mc": mc})
    return rows, table, sigma, ops


def range_and_pass_margin(states):
    """Least gate distance inside the amplifier's range and least pass margin, V.

    Each is the least over the states, which may come in any order.
    """
    if not states:
        raise ValueError("range_and_pass_margin: no state")
    gate = min(min(op.nodes["gp"] - op.amp_range[0], op.amp_range[1] - op.nodes["gp"])
               for op in states)
    passing = min(op.devices["XMser"].margin for op in states)
    if not (math.isfinite(gate) and math.isfinite(passing)):
        raise ValueError("range_and_pass_margin: a figure is not finite")
    return gate, passing


def fault_figures(candidate, spec, ops):
    """Predicted figures of the three planted sizing faults of the plan, section 6.12.

    `ops` are the kept design's dc states, which a smaller bank leaves as they are.
    """
    quarter = dataclasses.replace(candidate, bank_units=max(1, round(candidate.bank_units / 4)))
    design = design_of(quarter, spec)
    loads = ac_loads(spec)
    margins = []
    for key, op in ops.items():
        if key[3] in loads:
            values = lti.compensation(design, key[0], key[1])
            for cload in cload_values(spec):
                found = lti.LdoLoop(op, design, cload).stability(*values, _AC_GRID)
                margins.append(found.phase_margin_deg if found.crossed else -math.inf)
    half = dataclasses.replace(candidate, nf_ser=max(2, 2 * (candidate.nf_ser // 4)))
    half_design = design_of(half, spec)
    drops = [dropout_figure(half_design, spec, corner, temp_c, max(spec["vdd"]))
             for corner, temp_c in corners(spec)]
    # the fault sets the output-side leg at 3:2 of the diode side's, whatever
    # the design's own leg
    amp = candidate.amp
    legs, _ = dc_rows(design_of(candidate, spec), spec,
                      scale={"XMld_o": 1.5 * amp.nf_load / (amp.nf_load_out or amp.nf_load)})
    return {
        "bank_quarter": {"bank_units": quarter.bank_units,
                         "phase_margin_deg": None if not margins else round(min(margins), 2)},
        "pass_half_width": {"nf_ser": half.nf_ser,
                            "dropout_mv": None if None in drops
                            else round(max(drops) * 1e3, 2)},
        "load_leg_3to2": {"vout_error_mv": None if legs["vout_error"].value is None
                          else round(legs["vout_error"].value * 1e3, 3)},
    }


def _row_record(row):
    target = row.limit if row.target is None else row.target
    if row.value is None:
        within = False
    else:
        within = row.value <= row.limit if row.sense == "max" else row.value >= row.limit
    return {"value": None if row.value is None else float(f"{row.value:.6g}"),
            "limit": row.limit, "search_target": float(f"{target:.6g}"), "sense": row.sense,
            "met": bool(row.met), "within_limit": bool(within),
            "unconfirmed": bool(row.unconfirmed),
            "binding": bool(row.binding), "condition": row.condition}


def design_record(result, search_result, spec, spec_path):
    """design.yaml contents of the kept candidate."""
    candidate, design = result.candidate, dict(result.design)
    rows, table, sigma, ops = figures(design, spec)
    heavy = max(spec["iload"])
    tt = [op for key, op in ops.items() if key[0] == "tt" and key[3] == heavy]
    op_dict = {}
    if tt:
        for name, device in tt[0].devices.items():
            op_dict[name] = {"vgs": round(device.vgs, 4), "vds": round(device.vds, 4),
                             "id": float(f"{device.id:.4g}"), "gm": float(f"{device.gm:.4g}"),
                             "margin": round(device.margin, 4)}
    met = all(row.met for row in rows.values() if row.binding)
    record = {
        "generator": f"namsa size {spec_path}",
        "met": bool(met),
        "op_dict": op_dict,
        "vstar": candidate.amp.vstar,
        **{key: design[key] for key in ("type_dict", "th_dict", "l_dict", "w_dict",
                                        "wm_dict", "nf_dict", "cap_dict", "mim")},
        "rz": design.get("rz", 0.0),
    }
    if "bleed" in design:
        record["bleed"] = {**design["bleed"],
                           "current": float(f"{candidate.bleed_current(spec['iref']):.4g}")}
    if "output_leg" in design:
        record["output_leg"] = design["output_leg"]
    record.update({
        "rows": {name: _row_record(row) for name, row in rows.items()},
        "figures": table,
        "offset_sigma": None if sigma is None else float(f"{sigma:.4g}"),
        "faults": fault_figures(candidate, spec, ops),
        "candidates": search_result.count,
        "candidates_max": search_result.bound,
        "bound_reached": bool(search_result.stopped),
        "window": {f"{l_ser:g}um": {"drive": f"{drive[0]} {drive[1]:g} C",
                                    "leakage": f"{leak[0]} {leak[1]:g} C"}
                   for l_ser, (drive, leak) in search_result.corners.items()},
    })
    return record, rows


# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------

def yaml_text(record, spec_path):
    lines = [f"# generated by namsa size from {spec_path}; do not edit",
             "# ---------------------------------------------------------------------------",
             "# design.yaml    sized LDO device table and its predicted figures",
             "# ---------------------------------------------------------------------------",
             "# SI units, metres and farads, as the hand-sized table before it.  rows hold",
             "# each row's worst predicted figure, figures every condition's."]
    body = yaml.safe_dump(record, sort_keys=False, default_flow_style=False, width=100)
    return "\n".join(lines) + "\n" + body


def write(record, spec_path, design_path, cell_path, source=None):
    """design.yaml and its netlist; `source` names the design in the netlist's first line."""
    design_path, cell_path = pathlib.Path(design_path), pathlib.Path(cell_path)
    design_path.parent.mkdir(parents=True, exist_ok=True)
    design_path.write_text(yaml_text(record, spec_path))
    netlist.write_ldo(netlist.load_design(design_path), cell_path,
                      str(design_path) if source is None else source)


def progress_text(count, best):
    """One progress line: candidates done and the best so far."""
    if best is None:
        return f"namsa size: {count} candidates, none sized yet"
    if best.met:
        return (f"namsa size: {count} candidates, best meets every row with "
                f"{best.current * 1e6:.3f} uA")
    unmet = [row for row in best.rows.values() if row.binding and not row.met]
    words = ", ".join(f"{row.name} {'none' if row.value is None else f'{row.value:.4g}'}"
                      for row in unmet)
    return f"namsa size: {count} candidates, best so far misses {words}"


class Progress:
    """Prints progress_text once the count passes each step of `every` candidates."""

    def __init__(self, stream, every=PROGRESS_EVERY):
        self.stream, self.every, self.next = stream, every, every

    def __call__(self, count, best):
        if count >= self.next:
            print(progress_text(count, best), file=self.stream, flush=True)
            self.next = (count // self.every + 1) * self.every


def size(spec_path, design_path, cell_path, candidates_max=CANDIDATES_MAX, root=None,
         progress=None):
    """namsa size: search, record and write one spec's design.

    Paths are taken from `root` where it is given, and the files name the
    spec and the design by the paths as given.  `progress` is called with
    (count, best) as the search goes.  Returns the spec, the search, the
    record and its rows; raises specs.SpecError and SizeError.
    """
    base = pathlib.Path(root) if root is not None else pathlib.Path()
    spec = specs.load(base / spec_path)
    check_tables(spec, base / spec_path)
    found = search(spec, candidates_max=candidates_max, progress=progress)
    record, rows = design_record(found.best, found, spec, str(spec_path))
    write(record, str(spec_path), base / design_path, base / cell_path, str(design_path))
    return spec, found, record, rows
