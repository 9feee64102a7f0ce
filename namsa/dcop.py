# ---------------------------------------------------------------------------
# dcop.py    closed-loop LDO operating point from the tables
# ---------------------------------------------------------------------------
"""Closed-loop operating point of the sized LDO from the gm/ID tables.

The plan, section 6.3, and design review findings O2 and O3 ask for the
regulator's dc state with vout as an unknown and fb joined to it, so that
output error, load regulation and dropout are large-signal figures and not
the 1/(1+T) estimate of the generator report, section 2.2.

The cell of the plan, section 3.1, has five unknown nets, ibias, tail, x,
gp and vout.  Every transistor's current comes from `Table.at_bias` at its
terminal-bias magnitudes, scaled by its total width (finger width times
fingers).  Kirchhoff's current law at the five nets is solved by Newton
steps with a finite-difference Jacobian, a bounded and damped step, and a
pseudo-transient continuation as fallback.

`solve` returns the state only where the loop regulates.  Where the pass
cannot carry the load at the amplifier's lowest gate drive, or the
amplifier's output has left its range so far that vout no longer follows
vref, it raises NoSolution with the margin by which the condition fails.
`dc_state` gives the circuit's dc state without that judgement, which the
dropout sweep needs once the loop has let go.  Where the load is more than
the pass carries with its gate and vout both at vss, no dc state exists,
and `dc_state` raises NoSolution with the current it falls short by.

`currents` gives a state's tail, mirror and bleed currents and iq, the
supply current beyond the load (tail plus bleed), and `amp_current` the
largest iq over a load sweep, the amp_current row's figure and the dc
bench's iq_ua.
"""

import argparse
import dataclasses
import math
import pathlib
import sys

import numpy as np
import yaml

from namsa import netlist, report
from namsa.char import grid, lookup

# ---------------------------------------------------------------------------
# Defaults and limits
# ---------------------------------------------------------------------------
VREF_V              = 1.0
IREF_A              = 1.0e-6
LIGHT_LOAD_A        = 10.0e-6
HEAVY_LOAD_A        = 1.0e-3
DEFAULT_LOADS_A     = (10e-6, 20e-6, 50e-6, 100e-6, 200e-6, 500e-6, 1e-3)
DROPOUT_FALL_V      = 0.010
DROPOUT_STEP_V      = 0.050
DROPOUT_TOLERANCE_V = 0.5e-3
DROPOUT_POINTS_MAX  = 1000

# A state is regulated while the dc gain to vout through each input of the
# amplifier, from fb (the loop gain) and from vref, is at least this.  The
# loop gain alone passed states where the tail path held it up while the
# output-side input sat deep in triode and vout no longer followed vref
# (sf -40 C, 1.0 V, 5 mA: loop gain 19.6, gain from vref 0.40, vout 0.624 V,
# dcop of this module).
LOOP_GAIN_MIN       = 10.0

# solver settings
STEP_H_V         = 1.0e-6
STEP_MAX_V       = 0.1
TOLERANCE_V      = 1.0e-9
ITERATIONS_MAX   = 80

KIT_PREFIX       = "sky130_fd_pr__"
UNKNOWNS         = ("ibias", "tail", "x", "gp", "vout")
# the gated bleed's node between its gate nfet and its sink
GATED_NODE       = "bx"
GATED_START_V    = 0.1
TERMINALS        = ("d", "g", "s", "b")


# ---------------------------------------------------------------------------
# Interface
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class DeviceOP:
    name: str            # instance, e.g. "XMin_o"
    flavour: str         # e.g. "nfet_01v8"
    nets: dict           # {"d": .., "g": .., "s": .., "b": ..}
    l_um: float
    w_um: float          # total width, finger width times fingers
    vgs: float           # magnitudes, V; vbs <= 0 is reverse bias
    vds: float
    vbs: float
    id: float            # A, magnitude
    vdsat: float         # V, the model's, from the table
    margin: float        # |vds| - vdsat, V
    gm: float
    gds: float
    gmbs: float          # S, whole device
    cgs: float
    cgd: float
    cgb: float
    cdb: float           # F, whole device (cgb = cgg - cgs - cgd)


@dataclasses.dataclass
class OperatingPoint:
    corner: str
    temp_c: float
    vdd: float
    iload: float
    vref: float
    iref: float
    nodes: dict            # net -> V: vdd, vss (0), vref, ibias, tail, x, gp, vout, fb, bx if gated
    devices: dict          # instance name -> DeviceOP
    amp_range: tuple       # (lowest, highest) gp the amplifier gives with its devices saturated, V
    iq: float              # supply current beyond the load, tail plus bleed, A
    vin: float             # supply applied to the pass source and the amplifier, V
    loop_gain: float       # dc loop gain with fb broken from vout
    reference_gain: float  # dc gain from vref to vout with fb broken from vout


class NoSolution(Exception):
    """A condition where the loop has no regulated state.

    The margin is positive and in the failing limit's unit: V for a voltage
    limit, A for a load beyond the pass, none for a gain.
    """

    def __init__(self, condition, margin, unit="V"):
        if unit == "V":
            text = f"{margin * 1e3:.1f} mV"
        else:
            text = f"{margin:.3g} {unit}".rstrip()
        super().__init__(f"{condition} (fails by {text})")
        self.condition = condition
        self.margin = margin
        self.unit = unit


class ConvergenceError(RuntimeError):
    """The solver found no state, which says nothing about the circuit."""


# ---------------------------------------------------------------------------
# Devices of the cell
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class _Device:
    name: str
    flavour: str
    polarity: float      # +1 n, -1 p
    nets: dict
    l_um: float
    w_um: float
    finger_um: float     # finger width, which picks the device's table


def _design(design):
    if isinstance(design, (str, pathlib.Path)):
        try:
            return netlist.load_design(design)
        except yaml.YAMLError as error:
            raise ValueError(f"{design}: not YAML ({' '.join(str(error).split())})") from None
    if not isinstance(design, dict):
        raise ValueError(f"design: expected a mapping or a path, got {type(design).__name__}")
    netlist.check_design(design)
    return design


def cell_devices(design):
    """Transistors of the cell, with flavour, polarity, length and total width."""
    devices = []
    for instance in netlist.ldo_instances(design):
        if "d" not in instance["nets"]:
            continue
        flavour = instance["model"].removeprefix(KIT_PREFIX)
        if flavour not in grid.FLAVOURS:
            raise ValueError(f"{instance['name']}: no table flavour for {instance['model']}")
        params = instance["params"]
        sign = 1.0 if grid.FLAVOURS[flavour]["polarity"] == "n" else -1.0
        devices.append(_Device(instance["name"], flavour, sign, dict(instance["nets"]),
                               float(params["l"]), float(params["w"]) * int(params["nf"]),
                               float(params["w"])))
    names = {device.name for device in devices}
    for needed in ("XMser", "XMin_d", "XMin_o", "XMld_d", "XMld_o", "XMtail", "XMmir"):
        if needed not in names:
            raise ValueError(f"design: the cell has no {needed}")
    return devices


# ---------------------------------------------------------------------------
# Device currents
# ---------------------------------------------------------------------------

class _Cell:
    """The cell's devices and tables at one corner and temperature."""

    def __init__(self, design, corner, temp_c, scale=None):
        self.devices = cell_devices(design)
        # a width factor per instance, for a planted fault such as a 3:2 mirror leg
        for name, factor in (scale or {}).items():
            matches = [device for device in self.devices if device.name == name]
            if len(matches) != 1 or not factor > 0:
                raise ValueError(f"scale: no instance {name} or factor {factor!r} not positive")
            matches[0].w_um *= factor
        # one table per flavour and finger width, since current per width
        # depends on the finger width (characterisation page)
        self.tables = {}
        for device in self.devices:
            key = (device.flavour, device.finger_um)
            if key not in self.tables:
                self.tables[key] = lookup.table(device.flavour, corner, temp_c,
                                                width_um=device.finger_um)
        self.groups = {}
        for index, device in enumerate(self.devices):
            self.groups.setdefault((device.flavour, device.finger_um), []).append(index)
        self.lengths = np.array([device.l_um for device in self.devices])
        self.widths = np.array([device.w_um for device in self.devices])
        self.signs = np.array([device.polarity for device in self.devices])
        self.length_index = {}
        for flavour, members in self.groups.items():
            self.length_index[flavour] = self.tables[flavour].length_index(
                self.lengths[members])
        self.index = {device.name: index for index, device in enumerate(self.devices)}

    def biases(self, voltages):
        """Bias magnitudes (points, devices) from net voltages {net: (points,)}."""
        def net(name):
            return voltages[name]
        vgs = np.stack([device.polarity * (net(device.nets["g"]) - net(device.nets["s"]))
                        for device in self.devices], axis=-1)
        vds = np.stack([device.polarity * (net(device.nets["d"]) - net(device.nets["s"]))
                        for device in self.devices], axis=-1)
        vbs = np.stack([device.polarity * (net(device.nets["b"]) - net(device.nets["s"]))
                        for device in self.devices], axis=-1)
        return vgs, vds, vbs

    def currents(self, voltages):
        """Channel current into each drain, A, shape (points, devices)."""
        vgs, vds, vbs = self.biases(voltages)
        # reverse drain bias swaps drain and source
        reverse = vds < 0
        vgs_on = np.where(reverse, vgs - vds, vgs)
        vbs_on = np.where(reverse, vbs - vds, vbs)
        vds_on = np.abs(vds)
        magnitude = np.empty_like(vgs)
        for flavour, members in self.groups.items():
            table = self.tables[flavour]
            gate = vgs_on[:, members]
            top_gate = table.vgs_axis[-1]
            clipped_gate = np.clip(gate, 0.0, top_gate)
            drain = np.clip(vds_on[:, members], 0.0, table._sorted_vds()[-1])
            body = np.clip(vbs_on[:, members], table.vbs_axis[0], 0.0)
            lengths = np.broadcast_to(self.length_index[flavour], gate.shape)
            with np.errstate(invalid="ignore"):
                values = table.current_at(lengths.ravel(), clipped_gate.ravel(),
                                          drain.ravel(), body.ravel())
            current = values.reshape(gate.shape)
            # below the grid's VGS the current falls by a decade per 100 mV, a
            # smooth stand-in that only the solver's path ever visits
            current = current * np.exp(np.minimum(gate, 0.0) * math.log(10) / 0.1)
            magnitude[:, members] = current
        magnitude = magnitude * self.widths
        return self.signs * np.where(reverse, -magnitude, magnitude)


# ---------------------------------------------------------------------------
# Residuals
# ---------------------------------------------------------------------------

class _Problem:
    """Kirchhoff's current law at the five unknown nets."""

    def __init__(self, cell, vin, vref, iref, iload):
        self.cell, self.vin, self.vref, self.iref, self.iload = cell, vin, vref, iref, iload
        self.unknowns = unknowns(cell.devices)

    def voltages(self, states):
        states = np.atleast_2d(states)
        points = states.shape[0]
        voltages = {name: states[:, k] for k, name in enumerate(self.unknowns)}
        voltages["fb"] = voltages["vout"]
        voltages["vdd"] = np.full(points, self.vin)
        voltages["vss"] = np.zeros(points)
        voltages["vref"] = np.full(points, self.vref)
        return voltages

    def residuals(self, states):
        """Current leaving each unknown net, A, shape (points, 5)."""
        states = np.atleast_2d(states)
        return _leaving(self, self.voltages(states), states.shape, fb_on_vout=True)

    def scales(self, state):
        """Current scale of each net, A, for a weighted residual norm."""
        currents = np.abs(self.cell.currents(self.voltages(state)))[0]
        scale = np.zeros(len(self.unknowns))
        position = {name: k for k, name in enumerate(self.unknowns)}
        position["fb"] = position["vout"]
        for index, device in enumerate(self.cell.devices):
            for terminal in ("d", "s"):
                net = device.nets[terminal]
                if net in position:
                    scale[position[net]] += currents[index]
        scale[position["ibias"]] += self.iref
        scale[position["vout"]] += self.iload
        return np.maximum(scale, 1e-12)

    def jacobian(self, state, extra=None):
        """Residual and forward-difference Jacobian at one state."""
        points = np.vstack([state, state + STEP_H_V * np.eye(len(state))])
        values = self.residuals(points)
        residual = values[0]
        jacobian = (values[1:] - residual).T / STEP_H_V
        return residual, jacobian


# ---------------------------------------------------------------------------
# Solver
# ---------------------------------------------------------------------------

def _newton(problem, state, lower, upper, conductance=None, anchor=None,
            iterations=ITERATIONS_MAX):
    """Damped, bounded Newton steps; returns (state, converged)."""
    state = np.clip(state, lower, upper)
    for _ in range(iterations):
        residual, jacobian = problem.jacobian(state)
        if conductance is not None:
            residual = residual + conductance * (state - anchor)
            jacobian = jacobian + np.diag(conductance)
        try:
            step = -np.linalg.solve(jacobian, residual)
        except np.linalg.LinAlgError:
            return state, False
        if not np.isfinite(step).all():
            return state, False
        largest = np.max(np.abs(step))
        if largest > STEP_MAX_V:
            step = step * (STEP_MAX_V / largest)
        state_new = np.clip(state + step, lower, upper)
        if np.max(np.abs(state_new - state)) < TOLERANCE_V:
            # A step cut to nothing by a bound is not convergence, so the
            # state is refused.  Without this check a load of 0.999 times the
            # pass's largest current (ff 125 C, 1.5 V) returned vout on vss
            # with 0.69 mA unbalanced there.
            return state_new, bool(np.max(np.abs(step)) < TOLERANCE_V)
        state = state_new
    return state, False


def _start(problem, lower, upper):
    """A first state from monotone one-net solves."""
    vin, vref = problem.vin, problem.vref
    state = [0.5 * vin, max(vref - 0.6, 0.05), vin - 0.4, 0.5 * vin, vref]
    if GATED_NODE in problem.unknowns:
        state.append(GATED_START_V)
    return np.clip(np.array(state), lower, upper)


def unknowns(devices):
    """Unknown nets of a cell: UNKNOWNS, and bx where a gated bleed has it."""
    nets = {device.nets[terminal] for device in devices for terminal in ("d", "s")}
    return UNKNOWNS + ((GATED_NODE,) if GATED_NODE in nets else ())


def _fitted_start(problem, start):
    """A start of another cell's unknowns fitted to this one's, bx at its first guess."""
    start = [float(value) for value in start]
    count = len(problem.unknowns)
    if len(start) < count:
        start += [GATED_START_V] * (count - len(start))
    return np.array(start[:count])


def _solve_state(problem, start=None):
    vin = problem.vin
    lower = np.zeros(len(problem.unknowns))
    upper = np.full(len(problem.unknowns), vin)
    state = _start(problem, lower, upper) if start is None else _fitted_start(problem, start)
    state, done = _newton(problem, state, lower, upper)
    if done:
        return state
    # pseudo-transient continuation, a conductance to the last state at
    # each net that falls as the steps succeed
    state = _start(problem, lower, upper) if start is None else _fitted_start(problem, start)
    scale = problem.scales(state[None, :])
    conductance = scale / 0.01
    for _ in range(200):
        anchor = state.copy()
        trial, done = _newton(problem, state, lower, upper, conductance, anchor, iterations=30)
        if done:
            state = trial
            conductance = conductance / 4.0
            if np.max(conductance / scale) < 1e-3:
                final, done = _newton(problem, state, lower, upper)
                if done:
                    return final
        else:
            conductance = conductance * 8.0
    raise ConvergenceError("no state found by Newton steps or pseudo-transient continuation")


# ---------------------------------------------------------------------------
# Operating point
# ---------------------------------------------------------------------------

def _check_inputs(corner, temp_c, vdd, iload, vref, iref, vin):
    if corner not in grid.CORNERS:
        raise ValueError(f"corner {corner!r} has no table (corners {', '.join(grid.CORNERS)})")
    for name, value in (("temp_c", temp_c), ("vdd", vdd), ("iload", iload), ("vref", vref),
                        ("iref", iref), ("vin", vin)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise ValueError(f"{name}: expected a finite number, got {value!r}")
    if iload < 0:
        raise ValueError(f"iload = {iload:g} A is negative")
    if iref <= 0:
        raise ValueError(f"iref = {iref:g} A is not positive")
    if vdd <= 0:
        raise ValueError(f"vdd = {vdd:g} V is not positive")
    if vin <= 0:
        raise ValueError(f"vin = {vin:g} V is not positive")
    if vref <= 0:
        raise ValueError(f"vref = {vref:g} V is not positive")


def _check_table_range(cell, vin, vref, iload):
    for (flavour, _), table in cell.tables.items():
        top = min(table.vgs_axis[-1], table._full_vds()[-1])
        for name, value in (("vin", vin), ("vref", vref)):
            if value > top + lookup.TOLERANCE:
                raise ValueError(f"{name} = {value:.9g} V is above the {flavour} table's "
                                 f"{top:g} V")
    ser = cell.devices[cell.index["XMser"]]
    table = cell.tables[(ser.flavour, ser.finger_um)]
    most = table.at_bias(ser.l_um, table.vgs_axis[-1], table._full_vds()[-1], 0.0)["id_w"]
    most *= ser.w_um
    if iload > most:
        raise ValueError(f"iload = {iload:.9g} A is above the {most:.9g} A the pass carries "
                         f"at the table's top bias")


def _check_pass_carries(cell, corner, temp_c, vin, iload):
    """NoSolution where the pass cannot carry the load at any state."""
    # The pass current rises with both its VGS and its VDS, so its largest
    # current over states with gp and vout between vss and vin is at both
    # nets on vss.  A heavier load has no dc state, and the solver would
    # only fail to converge.
    ser = cell.devices[cell.index["XMser"]]
    table = cell.tables[(ser.flavour, ser.finger_um)]
    most = table.at_bias(ser.l_um, vin, vin, 0.0)["id_w"] * ser.w_um
    if iload > most:
        raise NoSolution(f"the pass cannot carry the load even with its gate and vout at "
                         f"vss ({corner} {temp_c:g} C, vin {vin:g} V, load {iload:g} A, "
                         f"pass current at most {most:.4g} A)", iload - most, "A")


def dc_state(design, corner, temp_c, vdd, iload, vref=VREF_V, iref=IREF_A, vin=None,
             start=None, scale=None):
    """The circuit's dc state, OperatingPoint, without the regulation check.

    Raises NoSolution only where no dc state exists, a load beyond what the
    pass carries with its gate and vout at vss.  `scale` multiplies the width
    of named instances, as a planted fault does.
    """
    design = _design(design)
    vin = vdd if vin is None else vin
    _check_inputs(corner, temp_c, vdd, iload, vref, iref, vin)
    cell = _Cell(design, corner, temp_c, scale)
    return _dc_state(cell, corner, temp_c, vdd, iload, vref, iref, vin, start)


def _light_state(design, corner, temp_c, vdd, iload, vref, iref, start):
    """The problem and its solved state, without the operating point's device figures."""
    design = _design(design)
    _check_inputs(corner, temp_c, vdd, iload, vref, iref, vdd)
    return _solved(_Cell(design, corner, temp_c), corner, temp_c, vdd, iload, vref, iref,
                   start)


def _solved(cell, corner, temp_c, vin, iload, vref, iref, start):
    """The problem of a cell at one condition and its solved state."""
    _check_table_range(cell, vin, vref, iload)
    _check_pass_carries(cell, corner, temp_c, vin, iload)
    problem = _Problem(cell, float(vin), float(vref), float(iref), float(iload))
    try:
        state = _solve_state(problem, start)
    except ConvergenceError as error:
        raise ConvergenceError(f"{error} ({corner} {temp_c:g} C, vin {vin:g} V, "
                               f"load {iload:g} A)") from None
    return problem, state


def gate_state(design, corner, temp_c, vdd, iload, vref=VREF_V, iref=IREF_A, start=None):
    """(gp, amp_range, state) of the dc state, for the window's searches.

    It solves the same state as dc_state but reads only the two devices that
    set the amplifier's range, and skips the loop gains, so that a search
    over finger counts costs less.  Raises NoSolution as dc_state does.
    """
    problem, state = _light_state(design, corner, temp_c, vdd, iload, vref, iref, start)
    cell = problem.cell
    voltages = problem.voltages(state)
    vgs, vds, vbs = (value[0] for value in cell.biases(voltages))
    vdsat = {}
    for name in ("XMin_o", "XMld_o"):
        index = cell.index[name]
        device = cell.devices[index]
        table = cell.tables[(device.flavour, device.finger_um)]
        with np.errstate(invalid="ignore"):
            values = table.at_bias(cell.lengths[[index]], np.clip(vgs[[index]], 0, None),
                                   np.clip(vds[[index]], 0, None),
                                   np.clip(vbs[[index]], table.vbs_axis[0], 0.0),
                                   names=("vdsat",))
        vdsat[name] = float(values["vdsat"][0])
    gate = float(voltages["gp"][0])
    lowest = float(voltages["tail"][0]) + vdsat["XMin_o"]
    highest = float(vdd) - vdsat["XMld_o"]
    return gate, (lowest, highest), [float(value) for value in state]


def supply_state(design, corner, temp_c, vdd, iload, vref=VREF_V, iref=IREF_A, start=None):
    """(iq, state): the supply current beyond the load at the dc state, A, as dc_state's iq.

    It skips the device figures and loop gains, for the budget checks of
    the design loop.  Raises NoSolution as dc_state does.
    """
    problem, state = _light_state(design, corner, temp_c, vdd, iload, vref, iref, start)
    currents = np.abs(problem.cell.currents(problem.voltages(state))[0])
    supply = sum(float(currents[index]) for index, device in enumerate(problem.cell.devices)
                 if device.nets["s"] == "vdd")
    return supply - float(iload), [float(value) for value in state]


def _dc_state(cell, corner, temp_c, vdd, iload, vref, iref, vin, start=None):
    problem, state = _solved(cell, corner, temp_c, vin, iload, vref, iref, start)
    return _operating_point(problem, state, corner, temp_c, vdd, iload, vref, iref, vin)


def _operating_point(problem, state, corner, temp_c, vdd, iload, vref, iref, vin):
    cell = problem.cell
    voltages = {name: float(value[0]) for name, value in problem.voltages(state).items()}
    vgs, vds, vbs = (value[0] for value in cell.biases(problem.voltages(state)))
    devices = {}
    for flavour, members in cell.groups.items():
        table = cell.tables[flavour]
        with np.errstate(invalid="ignore"):
            values = table.at_bias(cell.lengths[members], np.clip(vgs[members], 0, None),
                                   np.clip(vds[members], 0, None),
                                   np.clip(vbs[members], table.vbs_axis[0], 0.0))
        for k, index in enumerate(members):
            device = cell.devices[index]
            width = device.w_um
            cgg = values["cgg_w"][k] * width
            cgs = values["cgs_w"][k] * width
            cgd = values["cgd_w"][k] * width
            devices[device.name] = DeviceOP(
                name=device.name, flavour=device.flavour, nets=dict(device.nets),
                l_um=device.l_um, w_um=width,
                vgs=float(vgs[index]), vds=float(vds[index]), vbs=float(vbs[index]),
                id=float(values["id_w"][k] * width), vdsat=float(values["vdsat"][k]),
                margin=float(abs(vds[index]) - values["vdsat"][k]),
                gm=float(values["gm_w"][k] * width), gds=float(values["gds_w"][k] * width),
                gmbs=float(values["gmbs_w"][k] * width),
                cgs=float(cgs), cgd=float(cgd), cgb=float(cgg - cgs - cgd),
                cdb=float(values["cdb_w"][k] * width))
    lowest = voltages["tail"] + devices["XMin_o"].vdsat
    highest = vin - devices["XMld_o"].vdsat
    supply = sum(device.id for device in devices.values() if device.nets["s"] == "vdd")
    nodes = {net: voltages[net] for net in
             ("vdd", "vss", "vref", "ibias", "tail", "x", "gp", "vout", "fb")}
    if GATED_NODE in problem.unknowns:
        nodes[GATED_NODE] = voltages[GATED_NODE]
    loop_gain, reference_gain = _open_loop_gains(problem, state)
    return OperatingPoint(corner=corner, temp_c=float(temp_c), vdd=float(vdd),
                          iload=float(iload), vref=float(vref), iref=float(iref),
                          nodes=nodes, devices=devices, amp_range=(lowest, highest),
                          iq=float(supply - iload), vin=float(vin),
                          loop_gain=loop_gain, reference_gain=reference_gain)


def _open_loop_gains(problem, state):
    """Dc gains to vout from fb (negated) and from vref, fb broken from vout."""
    # open loop: fb is an input, vout a net like the others
    base = problem.voltages(state)

    def residual(states, fb, vref):
        voltages = problem.voltages(states)
        voltages["fb"] = np.full(states.shape[0], fb)
        voltages["vref"] = np.full(states.shape[0], vref)
        return _leaving(problem, voltages, states.shape)

    fb, vref = base["fb"][0], problem.vref
    points = np.vstack([state, state + STEP_H_V * np.eye(len(state))])
    values = residual(points, fb, vref)
    jacobian = (values[1:] - values[0]).T / STEP_H_V
    gains = []
    for drive_fb, drive_vref in ((STEP_H_V, 0.0), (0.0, STEP_H_V)):
        moved = residual(state[None, :], fb + drive_fb, vref + drive_vref)[0]
        response = -np.linalg.solve(jacobian, (moved - values[0]) / STEP_H_V)
        gains.append(float(response[problem.unknowns.index("vout")]))
    return -gains[0], gains[1]


def _leaving(problem, voltages, shape, fb_on_vout=False):
    """Current leaving each unknown net; with fb_on_vout, fb's devices count at vout."""
    currents = problem.cell.currents(voltages)
    leaving = np.zeros(shape)
    position = {name: k for k, name in enumerate(problem.unknowns)}
    if fb_on_vout:
        position["fb"] = position["vout"]
    for index, device in enumerate(problem.cell.devices):
        drain, source = device.nets["d"], device.nets["s"]
        if drain in position:
            leaving[:, position[drain]] += currents[:, index]
        if source in position:
            leaving[:, position[source]] -= currents[:, index]
    leaving[:, position["ibias"]] -= problem.iref
    leaving[:, position["vout"]] += problem.iload
    return leaving


def solve(design, corner, temp_c, vdd, iload, vref=VREF_V, iref=IREF_A, vin=None,
          start=None, scale=None):
    """The closed-loop operating point; NoSolution where the loop does not regulate.

    `start` (voltages of UNKNOWNS) seeds the solver, for example with the
    state of the previous point of a sweep.
    """
    op = dc_state(design, corner, temp_c, vdd, iload, vref, iref, vin, start, scale)
    judge(op)
    return op


def state_vector(op):
    """Voltages of the unknown nets at an operating point, a start for the next solve."""
    return [op.nodes[name] for name in UNKNOWNS + ((GATED_NODE,) if GATED_NODE in op.nodes
                                                   else ())]


def judge(op):
    """Raise NoSolution where the state is not a regulated one.

    The loop regulates while its dc loop gain and its dc gain from vref to
    vout both stay at LOOP_GAIN_MIN or above.  The margin names the limit
    that was passed furthest, in V: the gate below the amplifier's lowest
    saturated output, above its highest, or a transistor's drain voltage
    short of its saturation voltage.  Where no such limit is passed, the
    margin is the gain's shortfall, without unit.
    """
    least_gain = min(op.loop_gain, op.reference_gain)
    if least_gain >= LOOP_GAIN_MIN:
        return
    gate = op.nodes["gp"]
    lowest, highest = op.amp_range
    where = (f"{op.corner} {op.temp_c:g} C, vin {op.vin:g} V, load {op.iload:g} A: "
             f"loop gain {op.loop_gain:.3g}, gain from vref {op.reference_gain:.3g}, "
             f"least allowed {LOOP_GAIN_MIN:g}")
    shortfalls = [
        (lowest - gate,  f"the pass cannot carry the load at the amplifier's lowest gate "
                         f"drive ({where}, gate {gate:.4f} V below {lowest:.4f} V)"),
        (gate - highest, f"the amplifier output leaves its range at the top ({where}, "
                         f"gate {gate:.4f} V above {highest:.4f} V)"),
    ]
    # XMin_o and XMld_o set the gate's range above
    for name, device in sorted(op.devices.items()):
        if name in ("XMin_o", "XMld_o"):
            continue
        what = "the pass" if name == "XMser" else name
        shortfalls.append((-device.margin, f"{what} leaves saturation ({where}, margin "
                                           f"{device.margin * 1e3:.1f} mV)"))
    margin, condition = max(shortfalls, key=lambda item: item[0])
    if margin > 0:
        raise NoSolution(condition, margin)
    raise NoSolution(f"the loop has too little gain with every transistor saturated "
                     f"({where})", LOOP_GAIN_MIN - least_gain, "")


# ---------------------------------------------------------------------------
# Large-signal figures
# ---------------------------------------------------------------------------

def _condition(corner, temp_c, vdd, **more):
    return {"corner": corner, "temp_c": float(temp_c), "vdd": float(vdd), **more}


def worst_error(errors):
    """The (load, error) pair of largest |error|; ties go to the lighter load."""
    errors = _pairs(errors, "error")
    return max(errors, key=lambda pair: (abs(pair[1]), -pair[0]))


def _pairs(pairs, what):
    """(load, value) pairs as floats, refused if empty or not finite."""
    pairs = [(float(load), float(value)) for load, value in pairs]
    if not pairs:
        raise ValueError("no loads to pick from")
    for load, value in pairs:
        if not (math.isfinite(load) and math.isfinite(value)):
            raise ValueError(f"{what} at load {load:g} A: not a finite number ({value:g})")
    return pairs


def _load_sweep(design, corner, temp_c, vdd, loads, vref, iref):
    """(load, operating point) at each load of a sweep; NoSolution at the first that fails."""
    design = _design(design)
    if len(loads) == 0:
        raise ValueError("loads: the sweep holds no load")
    return [(float(load), solve(design, corner, temp_c, vdd, load, vref, iref))
            for load in loads]


def error_over_loads(design, corner, temp_c, vdd, loads=DEFAULT_LOADS_A, vref=VREF_V,
                     iref=IREF_A):
    """Worst |vout - vref| over a load sweep, and the load that set it."""
    errors = [(load, op.nodes["vout"] - vref) for load, op
              in _load_sweep(design, corner, temp_c, vdd, loads, vref, iref)]
    load, error = worst_error(errors)
    return {"error": error, "magnitude": abs(error), "iload": load,
            "errors": sorted(errors),
            "condition": _condition(corner, temp_c, vdd, iload=load)}


def load_regulation(design, corner, temp_c, vdd, light=LIGHT_LOAD_A, heavy=HEAVY_LOAD_A,
                    vref=VREF_V, iref=IREF_A):
    """vout at the light load less vout at the heavy load, V, signed."""
    design = _design(design)
    if not light < heavy:
        raise ValueError(f"light load {light:g} A is not below heavy load {heavy:g} A")
    light_vout = solve(design, corner, temp_c, vdd, light, vref, iref).nodes["vout"]
    heavy_vout = solve(design, corner, temp_c, vdd, heavy, vref, iref).nodes["vout"]
    regulation = light_vout - heavy_vout
    return {"regulation": regulation, "magnitude": abs(regulation),
            "vout_light": light_vout, "vout_heavy": heavy_vout,
            "condition": _condition(corner, temp_c, vdd, light=float(light),
                                    heavy=float(heavy))}


def dropout(design, corner, temp_c, vdd, iload=HEAVY_LOAD_A, step=DROPOUT_STEP_V,
            fall=DROPOUT_FALL_V, vref=VREF_V, iref=IREF_A, tolerance=DROPOUT_TOLERANCE_V):
    """vin - vout where vout has fallen `fall` below its value at vin = vdd.

    The state at vin = vdd must be a regulated one, or NoSolution is raised.
    vin is then stepped down from vdd in `step` to the first point below
    the target, and that step is halved down to `tolerance` (dropout_search).
    Each point starts from the state of the point above it.
    """
    design = _design(design)
    for name, value in (("step", step), ("fall", fall), ("tolerance", tolerance)):
        if not value > 0:
            raise ValueError(f"{name} = {value:g} V is not positive")
    nominal = solve(design, corner, temp_c, vdd, iload, vref, iref)
    cell = _Cell(design, corner, temp_c)

    def vout_at(vin, start):
        op = _dc_state(cell, corner, temp_c, vdd, iload, vref, iref, vin,
                       start=np.minimum(start, vin))
        return op.nodes["vout"], state_vector(op)

    figure = dropout_search(vout_at, vdd, nominal.nodes["vout"], state_vector(nominal),
                            step, fall, tolerance)
    figure["condition"] = _condition(corner, temp_c, vdd, iload=float(iload))
    return figure


def dropout_search(vout_at, vdd, vout_nominal, state, step=DROPOUT_STEP_V,
                   fall=DROPOUT_FALL_V, tolerance=DROPOUT_TOLERANCE_V):
    """Dropout by coarse steps of vin down from vdd, then bisection of the last step.

    `vout_at(vin, start)` gives (vout, state) at a supply, solved from the
    state `start`, and raises NoSolution where no dc state exists.  The
    steps stop at the first point where vout is below its value at vdd less
    `fall`, and the last step is cut at vin equal to that target, since vout
    stays below vin.  Bisection then narrows the bracket to `tolerance`,
    each point starting from the upper end's state, and the crossing is
    interpolated linearly between the bracket's ends.  ValueError where vout
    never falls.
    """
    target = vout_nominal - fall
    if not target > 0:
        raise ValueError(f"dropout: the target vout {target:g} V is not positive")
    high = (float(vdd), vout_nominal, state)
    points = [(float(vdd), vout_nominal)]
    low = None
    # coarse steps, each from the state above it
    while low is None:
        if high[0] <= target:
            raise ValueError(f"dropout: vout never fell {fall * 1e3:g} mV below its value "
                             f"at {vdd:g} V down to vin = {target:g} V")
        if len(points) >= DROPOUT_POINTS_MAX:
            raise ValueError(f"dropout: vout never fell {fall * 1e3:g} mV in "
                             f"{len(points)} points of the sweep from {vdd:g} V "
                             f"in {step * 1e3:g} mV steps")
        vin = max(high[0] - step, target)
        high, low = _dropout_point(vout_at, vin, high, low, target, points)
    # bisection of the bracket, each point from the upper end's state
    while high[0] - low[0] > tolerance:
        high, low = _dropout_point(vout_at, 0.5 * (high[0] + low[0]), high, low, target,
                                   points)
    if low[1] is None:
        # the lower end has no dc state and no vout, so take the bracket's middle
        crossing = 0.5 * (high[0] + low[0])
        figure = {"dropout": crossing - target, "vin": crossing, "vout": target,
                  "vout_nominal": vout_nominal}
    else:
        figure = dropout_crossing([(vin, vout) for vin, vout in points if vout is not None],
                                  fall)
    figure.update({"step": float(step), "points": len(points)})
    return figure


def _dropout_point(vout_at, vin, high, low, target, points):
    """(high, low) bracket ends after one point; a point without dc state has fallen."""
    try:
        vout, state = vout_at(vin, high[2])
    except NoSolution:
        # no state even with the pass gate and vout at vss, so vout is below the target
        points.append((vin, None))
        return high, (vin, None)
    points.append((vin, vout))
    if vout < target:
        return high, (vin, vout)
    return (vin, vout, state), low


def dropout_crossing(points, fall=DROPOUT_FALL_V):
    """Dropout from (vin, vout) sweep points, the first at vin = vdd.

    Points are taken in falling vin whatever their order.  The crossing of
    vout with its first value less `fall` is interpolated linearly between
    the two points around it.
    """
    if not fall > 0:
        raise ValueError(f"fall = {fall:g} V is not positive")
    points = sorted(((float(vin), float(vout)) for vin, vout in points), reverse=True)
    if len(points) < 2:
        raise ValueError("dropout: the sweep needs two points or more")
    if len({vin for vin, _ in points}) != len(points):
        raise ValueError("dropout: the sweep repeats a supply")
    if not all(math.isfinite(value) for point in points for value in point):
        raise ValueError("dropout: the sweep holds a value that is not finite")
    vdd, vout_nominal = points[0]
    target = vout_nominal - fall
    for (vin_high, vout_high), (vin_low, vout_low) in zip(points, points[1:]):
        if vout_low < target:
            share = (vout_high - target) / (vout_high - vout_low)
            crossing = vin_high + share * (vin_low - vin_high)
            return {"dropout": crossing - target, "vin": crossing, "vout": target,
                    "vout_nominal": vout_nominal}
    raise ValueError(f"dropout: vout never fell {fall * 1e3:g} mV below its value at "
                     f"{vdd:g} V within the sweep")


# ---------------------------------------------------------------------------
# Supply currents
# ---------------------------------------------------------------------------

def currents(op):
    """Tail, mirror and bleed currents and iq of an operating point, A.

    iq is the supply current beyond the load, the tail's plus the bleed's,
    which the dc bench prints as iq_ua and the amp_current row bounds.  The
    mirror's current comes in at the ibias port and not from vdd, so iq
    leaves it out.  A cell without XMbleed has a bleed current of zero.
    """
    tail = op.devices["XMtail"].id
    mirror = op.devices["XMmir"].id
    bleed = op.devices["XMbleed"].id if "XMbleed" in op.devices else 0.0
    return {"tail": tail, "mirror": mirror, "bleed": bleed, "iq": op.iq}


def largest_iq(iqs):
    """The (load, iq) pair of largest iq; ties go to the lighter load."""
    iqs = _pairs(iqs, "iq")
    return max(iqs, key=lambda pair: (pair[1], -pair[0]))


def amp_current(design, corner, temp_c, vdd, loads=DEFAULT_LOADS_A, vref=VREF_V,
                iref=IREF_A):
    """Largest iq over a load sweep and its load, as the dc bench measures iq_ua."""
    iqs = [(load, op.iq) for load, op
           in _load_sweep(design, corner, temp_c, vdd, loads, vref, iref)]
    load, iq = largest_iq(iqs)
    return {"iq": iq, "iload": load, "iqs": sorted(iqs),
            "condition": _condition(corner, temp_c, vdd, iload=load)}


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
# corner, temperature C; each at the supplies of SUPPLIES_V
REPORT_CORNERS = (("tt", 27), ("ss", -40), ("sf", -40), ("ff", 125), ("fs", 125))
SUPPLIES_V     = (1.2, 1.35, 1.5)


def _figure_text(function, scale, digits):
    try:
        return f"{function() * scale:.{digits}f}"
    except NoSolution as error:
        unit = {"V": "mV", "A": "mA"}.get(error.unit, error.unit)
        scaled = error.margin * 1e3 if error.unit in ("V", "A") else error.margin
        return f"none by {scaled:.1f} {unit}"


def report_rows(design, corners=REPORT_CORNERS, supplies=SUPPLIES_V):
    """Large-signal figures of a design at each corner and supply, as text cells."""
    design = _design(design)
    rows = []
    for corner, temp_c in corners:
        for vdd in supplies:
            rows.append((corner, f"{temp_c:g}", f"{vdd:.2f}",
                         _figure_text(lambda: error_over_loads(design, corner, temp_c,
                                                               vdd)["error"], 1e3, 2),
                         _figure_text(lambda: load_regulation(design, corner, temp_c,
                                                              vdd)["regulation"], 1e3, 2),
                         _figure_text(lambda: amp_current(design, corner, temp_c,
                                                          vdd)["iq"], 1e6, 2),
                         _figure_text(lambda: dropout(design, corner, temp_c,
                                                      vdd)["dropout"], 1e3, 1)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m namsa.dcop",
                                     description="large-signal figures of a design "
                                                 "from the tables")
    parser.add_argument("design", nargs="?", default="designs/ldo/design.yaml")
    args = parser.parse_args(argv)
    header = ("corner", "temp_c", "vdd_v", "err_mv", "loadreg_mv", "iq_ua", "dropout_mv")
    try:
        rows = [header] + report_rows(args.design)
    except (OSError, ValueError, ConvergenceError) as error:
        print(f"dcop: {error}", file=sys.stderr)
        return 1
    print(report.aligned(rows))
    print("none by X: no regulated state at that condition, which fails by X")
    return 0


if __name__ == "__main__":
    sys.exit(main())
