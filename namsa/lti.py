# ---------------------------------------------------------------------------
# lti.py    small-signal MNA engine, loop gain and PSRR
# ---------------------------------------------------------------------------
"""Small-signal analysis by modified nodal analysis in complex arithmetic.

A `Circuit` holds conductances, capacitances, voltage-controlled current
sources and independent sources between named nodes, and is solved with
numpy on a log frequency grid, as the plan sets out in section 6.4 after the
generator report's LTICircuit (the generator report, section 2.3 and
Appendix D).  Sources follow the SPICE sense.  A current source or a
transconductance drives its current from its first node through itself to
its second node, and the current of a voltage source is the current that
enters its first node's terminal.  Independent sources carry no value of
their own.  Each solve names the sources it drives, and every other source
is held at zero, so an undriven voltage source is a short and an undriven
current source is open.

A transistor enters with gm, gds, gmb, cgs, cgd, cgb and cdb of the whole
device.  Its drain current, into the drain and out of the source, is
gm vgs + gds vds + gmb vbs in incremental voltages.  The same form holds for
a PMOS with the magnitudes the models report, so both kinds enter alike
between their own terminals.

The LDO functions build the cell of the plan, section 3.1, from an operating
point (any object with the attributes of dcop.OperatingPoint) and the design
mapping.  The MIM capacitors cc and the load bank, and the resistor rz where
the design has one, enter with the kit's values at the operating point's
corner and temperature from namsa.passive, which takes the passive corner
that the specification pairs with the process corner.  rz enters as a
conductance between its ends r0 and r1.  Its body terminal b carries no
small-signal current, and its parasitic capacitance to b is left out, as
is the bottom-plate capacitance of each MIM.  cload is an external
capacitance from vout to vss beside the on-chip bank, never in its place.
Ground is vss, vref is an ideal source and ibias is fed by an ideal current
source, so both are held at zero in every analysis.

The loop is broken between fb and vout as the loop bench breaks it.  fb is
driven by a test source and vout carries a copy of what hangs on fb (the
gate capacitances of the diode-side input device), and the loop gain is
T = -v(vout) / v(fb), positive at low frequency for negative feedback.  The
phase margin is 180 deg plus the phase of T at its first unity crossing,
with the phase taken continuously from the lowest frequency of the grid,
where it is first brought into (-180, 180] deg.

LdoLoop stamps the transistors of one operating point once and takes the
compensation as values, so that a design loop tries its candidates without
stamping the cell again.  It solves the whole grid in one batched call,
checks for a singular system on the grid only and refines the crossing by
secant steps on log|T| against log f.
"""

import cmath
import dataclasses
import functools
import math
import numbers

import numpy as np

from namsa import netlist, passive

# ---------------------------------------------------------------------------
# Defaults
# ---------------------------------------------------------------------------

GRID_START_HZ       = 1.0
GRID_STOP_HZ        = 1.0e9
GRID_PER_DECADE     = 40
CROSSING_STEPS      = 60
# last secant step or bracket in log frequency, a part in 1e9
CROSSING_TOLERANCE  = 1.0e-9
# beyond this phase at the grid's lowest frequency no margin is read
LOW_PHASE_LIMIT_DEG = 135.0
SINGULAR_RATIO      = 1.0e-12
DEVICE_PARAMETERS   = ("gm", "gds", "gmbs", "cgs", "cgd", "cgb", "cdb")
TERMINALS           = ("d", "g", "s", "b")


class CircuitError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------

def _real(value, where):
    if not isinstance(value, float):
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise CircuitError(f"{where}: expected a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise CircuitError(f"{where}: not finite, got {value!r}")
    return value


def _node(name, where):
    if not isinstance(name, str) or not name.strip() or name != name.strip():
        raise CircuitError(f"{where}: node name must be a non-empty word, got {name!r}")
    return name


def frequency_array(frequencies):
    """Check a frequency grid in Hz and return it as a 1-D float array."""
    try:
        array = np.atleast_1d(np.asarray(frequencies, dtype=float))
    except (TypeError, ValueError):
        raise CircuitError(f"frequencies: not numbers, got {frequencies!r}") from None
    if array.ndim != 1 or array.size == 0:
        raise CircuitError("frequencies: need a non-empty list")
    if not np.all(np.isfinite(array)):
        raise CircuitError("frequencies: not finite")
    if np.any(array <= 0):
        raise CircuitError(f"frequencies: must be positive, got {array.min():g} Hz")
    return array


def log_grid(start_hz=GRID_START_HZ, stop_hz=GRID_STOP_HZ, per_decade=GRID_PER_DECADE):
    """Log frequency grid from start to stop, both included."""
    start = _real(start_hz, "start_hz")
    stop = _real(stop_hz, "stop_hz")
    if start <= 0:
        raise CircuitError(f"start_hz: must be positive, got {start:g}")
    if stop <= start:
        raise CircuitError(f"stop_hz: {stop:g} is not above start_hz {start:g}")
    if isinstance(per_decade, bool) or not isinstance(per_decade, int) or per_decade < 1:
        raise CircuitError(f"per_decade: must be a positive integer, got {per_decade!r}")
    count = int(math.ceil(math.log10(stop / start) * per_decade)) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def _regular(system):
    """True for each matrix whose row- and column-scaled form is not singular."""
    scaled = np.array(system, dtype=complex)
    rows = np.abs(scaled).max(axis=2, keepdims=True)
    scaled = scaled / np.where(rows > 0, rows, 1.0)
    columns = np.abs(scaled).max(axis=1, keepdims=True)
    scaled = scaled / np.where(columns > 0, columns, 1.0)
    values = np.linalg.svd(scaled, compute_uv=False)
    return values[:, -1] > SINGULAR_RATIO * values[:, 0]


# ---------------------------------------------------------------------------
# Circuit
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Solution:
    """Node voltages and voltage-source currents over a frequency grid."""
    frequencies: np.ndarray
    voltages: dict
    currents: dict

    def voltage(self, node):
        if node not in self.voltages:
            raise CircuitError(f"no node {node!r} in the circuit")
        return self.voltages[node]

    def current(self, source):
        if source not in self.currents:
            raise CircuitError(f"no voltage source {source!r} in the circuit")
        return self.currents[source]


class Circuit:
    """Linear small-signal circuit solved by modified nodal analysis."""

    def __init__(self, ground="0"):
        self.ground = _node(ground, "ground")
        self.nodes = []
        self.conductances = []
        self.capacitances = []
        self.transconductances = []
        self.voltage_sources = {}
        self.current_sources = {}

    # elements

    def _add_node(self, name, where):
        _node(name, where)
        if name != self.ground and name not in self.nodes:
            self.nodes.append(name)
        return name

    def _source_name(self, name):
        if not isinstance(name, str) or not name:
            raise CircuitError(f"source name must be a non-empty string, got {name!r}")
        if name in self.voltage_sources or name in self.current_sources:
            raise CircuitError(f"source {name!r} is already in the circuit")
        return name

    def add_conductance(self, node_p, node_n, value):
        value = _real(value, f"conductance {node_p}-{node_n}")
        if value < 0:
            raise CircuitError(f"conductance {node_p}-{node_n}: negative, got {value:g} S")
        self._stamp_conductance(node_p, node_n, value)

    def add_resistance(self, node_p, node_n, value):
        value = _real(value, f"resistance {node_p}-{node_n}")
        if value <= 0:
            raise CircuitError(f"resistance {node_p}-{node_n}: must be positive, got {value:g}")
        self._stamp_conductance(node_p, node_n, 1.0 / value)

    def add_capacitance(self, node_p, node_n, value):
        value = _real(value, f"capacitance {node_p}-{node_n}")
        if value < 0:
            raise CircuitError(f"capacitance {node_p}-{node_n}: negative, got {value:g} F")
        self._stamp_capacitance(node_p, node_n, value)

    def add_transconductance(self, out_p, out_n, in_p, in_n, value):
        """Current value * (v(in_p) - v(in_n)) from out_p through the source to out_n."""
        value = _real(value, f"transconductance {out_p}-{out_n}")
        nodes = [self._add_node(name, "transconductance")
                 for name in (out_p, out_n, in_p, in_n)]
        self.transconductances.append((*nodes, value))

    def add_voltage_source(self, name, node_p, node_n):
        self._source_name(name)
        if node_p == node_n:
            raise CircuitError(f"voltage source {name!r}: both ends on {node_p!r}")
        self.voltage_sources[name] = (self._add_node(node_p, name),
                                      self._add_node(node_n, name))

    def add_current_source(self, name, node_p, node_n):
        """Current from node_p through the source to node_n, as in SPICE."""
        self._source_name(name)
        self.current_sources[name] = (self._add_node(node_p, name),
                                      self._add_node(node_n, name))

    def add_transistor(self, name, nets, gm, gds, gmbs, cgs, cgd, cgb, cdb):
        """Whole-device small-signal model between nets d, g, s and b."""
        values = {}
        for key, value in zip(DEVICE_PARAMETERS, (gm, gds, gmbs, cgs, cgd, cgb, cdb)):
            values[key] = _real(value, f"{name}.{key}")
        self._add_checked_transistor(name, nets, values)

    def _add_checked_transistor(self, name, nets, values):
        """add_transistor with values already checked as finite numbers."""
        if not isinstance(nets, dict) or sorted(nets) != sorted(TERMINALS):
            raise CircuitError(f"{name}: nets must name d, g, s and b, got {nets!r}")
        for key in ("gm", "gds"):
            if values[key] < 0:
                raise CircuitError(f"{name}.{key}: negative, got {values[key]:g} S")
        d, g, s, b = (self._add_node(nets[key], f"{name}.{key}") for key in TERMINALS)
        self.transconductances.append((d, s, g, s, values["gm"]))
        self.transconductances.append((d, s, b, s, values["gmbs"]))
        self.conductances.append((d, s, values["gds"]))
        # Model capacitances keep their sign, since lumped values may cross zero.
        self.capacitances += [(g, s, values["cgs"]), (g, d, values["cgd"]),
                              (g, b, values["cgb"]), (d, b, values["cdb"])]

    def add_device(self, device, nets=None):
        """Add an operating-point device object, nets from it unless given."""
        name = _device_name(device)
        values = device_values(device)
        if nets is None:
            nets = getattr(device, "nets", None)
        self.add_transistor(name, nets, **values)

    def _stamp_conductance(self, node_p, node_n, value):
        self.conductances.append((self._add_node(node_p, "conductance"),
                                  self._add_node(node_n, "conductance"), value))

    def _stamp_capacitance(self, node_p, node_n, value):
        self.capacitances.append((self._add_node(node_p, "capacitance"),
                                  self._add_node(node_n, "capacitance"), value))

    # solution

    def matrices(self):
        """Conductance and capacitance matrices of the MNA system, and its size."""
        index = {name: position for position, name in enumerate(self.nodes)}
        size = len(self.nodes) + len(self.voltage_sources)
        conductance = np.zeros((size, size))
        capacitance = np.zeros((size, size))

        def two_terminal(matrix, node_p, node_n, value):
            p, n = index.get(node_p), index.get(node_n)
            if p is not None:
                matrix[p, p] += value
            if n is not None:
                matrix[n, n] += value
            if p is not None and n is not None:
                matrix[p, n] -= value
                matrix[n, p] -= value

        for node_p, node_n, value in self.conductances:
            two_terminal(conductance, node_p, node_n, value)
        for node_p, node_n, value in self.capacitances:
            two_terminal(capacitance, node_p, node_n, value)
        for out_p, out_n, in_p, in_n, value in self.transconductances:
            for out_node, out_sign in ((out_p, 1.0), (out_n, -1.0)):
                row = index.get(out_node)
                if row is None:
                    continue
                for in_node, in_sign in ((in_p, 1.0), (in_n, -1.0)):
                    column = index.get(in_node)
                    if column is not None:
                        conductance[row, column] += out_sign * in_sign * value
        for offset, (node_p, node_n) in enumerate(self.voltage_sources.values()):
            row = len(self.nodes) + offset
            for node, sign in ((node_p, 1.0), (node_n, -1.0)):
                position = index.get(node)
                if position is not None:
                    conductance[position, row] += sign
                    conductance[row, position] += sign
        return conductance, capacitance, size

    def solve(self, frequencies, drive):
        """Solve with the named sources at the given values, all others at zero."""
        frequencies = frequency_array(frequencies)
        if not isinstance(drive, dict) or not drive:
            raise CircuitError("drive: name at least one source and its value")
        index = {name: position for position, name in enumerate(self.nodes)}
        conductance, capacitance, size = self.matrices()
        if size == 0:
            raise CircuitError("circuit has no node besides ground")
        excitation = np.zeros(size, dtype=complex)
        source_rows = {name: len(self.nodes) + offset
                       for offset, name in enumerate(self.voltage_sources)}
        for name, value in drive.items():
            if isinstance(value, bool) or not isinstance(value, numbers.Number) \
                    or not np.isfinite(value):
                raise CircuitError(f"drive.{name}: expected a finite number, got {value!r}")
            if name in self.voltage_sources:
                excitation[source_rows[name]] += value
            elif name in self.current_sources:
                node_p, node_n = self.current_sources[name]
                if node_p in index:
                    excitation[index[node_p]] -= value
                if node_n in index:
                    excitation[index[node_n]] += value
            else:
                raise CircuitError(f"drive: no source {name!r} in the circuit")
        omega = 2 * np.pi * frequencies
        system = conductance[None, :, :] + 1j * omega[:, None, None] * capacitance[None, :, :]
        # Judge singularity by the singular values of the scaled matrix, since
        # LU on a floating node often ends on a rounding-sized pivot and
        # returns finite voltages that mean nothing.
        singular = np.nonzero(~_regular(system))[0]
        if singular.size:
            raise CircuitError(f"singular system at {frequencies[singular[0]]:g} Hz, a node "
                               f"floats or a loop of voltage sources is shorted")
        try:
            right = np.broadcast_to(excitation[:, None], (len(omega), size, 1))
            result = np.linalg.solve(system, right)[:, :, 0]
        except np.linalg.LinAlgError:
            raise CircuitError("singular system, a node floats or a loop of "
                               "voltage sources is shorted") from None
        if not np.all(np.isfinite(result)):
            raise CircuitError("solution is not finite, the system is near singular")
        voltages = {name: result[:, position] for name, position in index.items()}
        voltages[self.ground] = np.zeros(len(omega), dtype=complex)
        currents = {name: result[:, row] for name, row in source_rows.items()}
        return Solution(frequencies, voltages, currents)

    # figures

    def transfer(self, frequencies, source, node):
        """v(node) per unit of the named source, the others at zero."""
        return self.solve(frequencies, {source: 1.0}).voltage(node)

    def loop_gain(self, frequencies, source, driven_node, return_node):
        """Return ratio -v(return) / v(driven) with the loop broken at source."""
        solution = self.solve(frequencies, {source: 1.0})
        driven = solution.voltage(driven_node)
        if np.any(driven == 0):
            raise CircuitError(f"source {source!r} does not drive node {driven_node!r}")
        return -solution.voltage(return_node) / driven

    def psrr_db(self, frequency, supply_source, output_node):
        """20 log10 |v(supply) / v(output)| at one frequency, in dB."""
        gain = self.transfer([frequency], supply_source, output_node)[0]
        if gain == 0:
            raise CircuitError(f"{output_node!r} does not respond to {supply_source!r}")
        return float(-20 * np.log10(abs(gain)))

    def impedance(self, frequencies, current_source, node):
        """v(node) per ampere of the named current source flowing into node."""
        if current_source not in self.current_sources:
            raise CircuitError(f"no current source {current_source!r} in the circuit")
        if self.current_sources[current_source][1] != node:
            raise CircuitError(f"current source {current_source!r} does not flow into {node!r}")
        return self.transfer(frequencies, current_source, node)


# ---------------------------------------------------------------------------
# Double injection
# ---------------------------------------------------------------------------
# Tian's form of Middlebrook's method: x is the forward path's input side of
# the probe, y its return side

def double_injection(v_x, v_y, i_x, i_y):
    """Loop gain from a voltage run (v_x, v_y) and a current run (i_x, i_y).

    Currents flow away from the probe's junction into each side.
    """
    v_x, v_y, i_x, i_y = (np.asarray(value, dtype=complex) for value in (v_x, v_y, i_x, i_y))
    voltage_ratio = -v_y / v_x
    # Take i_y / i_x without a minus sign, since i_y flows into the return
    # side, against the direction of the loop.
    current_ratio = i_y / i_x
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def tian_loop_gain(circuit, frequencies, forward_node, return_node):
    """Loop gain of a closed circuit by double injection between two nodes.

    The circuit keeps forward_node and return_node apart, and a probe of a
    zero-volt source and a current source joins them here.
    """
    if forward_node == return_node:
        raise CircuitError("forward and return nodes must differ")
    for node in (forward_node, return_node):
        if node not in circuit.nodes:
            raise CircuitError(f"no node {node!r} in the circuit")
    probe = Circuit(circuit.ground)
    probe.nodes = list(circuit.nodes)
    probe.conductances = list(circuit.conductances)
    probe.capacitances = list(circuit.capacitances)
    probe.transconductances = list(circuit.transconductances)
    probe.voltage_sources = dict(circuit.voltage_sources)
    probe.current_sources = dict(circuit.current_sources)
    probe.add_voltage_source("_probe_v", forward_node, return_node)
    probe.add_current_source("_probe_i", probe.ground, forward_node)
    voltage_run = probe.solve(frequencies, {"_probe_v": 1.0})
    current_run = probe.solve(frequencies, {"_probe_i": 1.0})
    # the probe current enters at forward_node and flows on to return_node
    i_y = current_run.current("_probe_v")
    i_x = 1.0 - i_y
    return double_injection(voltage_run.voltage(forward_node),
                            voltage_run.voltage(return_node), i_x, i_y)


# ---------------------------------------------------------------------------
# Stability margins
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Margins:
    """Unity-gain frequency and phase margin, or the reason there is none."""
    crossed: bool
    ugf_hz: float | None
    phase_margin_deg: float | None
    dc_gain_db: float
    note: str

    def text(self):
        if not self.crossed:
            return f"no phase margin: {self.note}"
        return (f"ugf {self.ugf_hz / 1e6:.4g} MHz, phase margin "
                f"{self.phase_margin_deg:.2f} deg, low-frequency gain {self.dc_gain_db:.1f} dB")


def _gain_array(gain, count):
    try:
        array = np.atleast_1d(np.asarray(gain, dtype=complex))
    except (TypeError, ValueError):
        raise CircuitError("loop gain: not numbers") from None
    if array.ndim != 1 or array.size != count:
        raise CircuitError(f"loop gain: {array.size} values for {count} frequencies")
    if not np.all(np.isfinite(array)):
        raise CircuitError("loop gain: not finite")
    if np.any(array == 0):
        raise CircuitError("loop gain: zero at some frequency, the phase is undefined")
    return array


def _refine_crossing(evaluate, low, high, gain_low, gain_high):
    """log f of the unity crossing between low and high, and the loop gain there.

    log|T| is nearly linear in log f between grid points, so a secant step
    on it gains several digits per evaluation.  A step that would leave the
    bracket is replaced by bisection, and so is the step after two steps
    that together failed to halve the bracket.  The point last evaluated is
    taken once the next step would be shorter than CROSSING_TOLERANCE.
    """
    above, below = low, high
    previous, previous_level = low, math.log(abs(gain_low))
    current, current_level, value = high, math.log(abs(gain_high)), gain_high
    widths = [below - above]
    for _ in range(CROSSING_STEPS):
        if current_level == 0 or below - above < CROSSING_TOLERANCE:
            break
        point = math.nan
        halving = len(widths) < 3 or widths[-1] <= 0.5 * widths[-3]
        if halving and current_level != previous_level:
            step = -current_level * (current - previous) / (current_level - previous_level)
            if abs(step) < CROSSING_TOLERANCE:
                break
            point = current + step
        if not above < point < below:
            point = 0.5 * (above + below)
        value = _gain_array(evaluate(np.array([math.exp(point)])), 1)[0]
        level = math.log(abs(value))
        if level > 0:
            above = point
        else:
            below = point
        previous, previous_level = current, current_level
        current, current_level = point, level
        widths.append(below - above)
    return current, value


def stability_margins(frequencies, gain, evaluate=None):
    """Margins of a loop gain on an increasing grid.

    Without `evaluate`, the crossing is interpolated in log frequency, with
    magnitude in dB and phase linear between grid points.  With it (a
    function of a frequency array returning the loop gain), the crossing is
    refined by secant steps on log|T| against log f to a part in 1e9 of
    frequency.
    """
    frequencies = frequency_array(frequencies)
    if frequencies.size < 2:
        raise CircuitError("frequencies: need at least two points")
    if np.any(np.diff(frequencies) <= 0):
        raise CircuitError("frequencies: must increase strictly")
    gain = _gain_array(gain, frequencies.size)
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    # bring the lowest-frequency phase into (-pi, pi]
    turns = np.ceil((phase[0] - np.pi) / (2 * np.pi))
    phase = phase - 2 * np.pi * turns
    dc_gain_db = float(20 * np.log10(magnitude[0]))
    # refuse a loop whose low-frequency gain points backwards, since a margin
    # read from it would pass any limit by 180 deg
    if abs(phase[0]) > math.radians(LOW_PHASE_LIMIT_DEG):
        return Margins(False, None, None, dc_gain_db,
                       f"the loop gain's phase is {math.degrees(phase[0]):.1f} deg at "
                       f"{frequencies[0]:g} Hz, so the feedback is positive at low "
                       f"frequency or the grid starts above two poles")
    if magnitude[0] <= 1:
        return Margins(False, None, None, dc_gain_db,
                       f"loop gain {dc_gain_db:.2f} dB at {frequencies[0]:g} Hz is "
                       f"not above 1, the lowest frequency of the grid")
    falling = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if falling.size == 0:
        return Margins(False, None, None, dc_gain_db,
                       f"loop gain stays above 1 up to {frequencies[-1]:g} Hz, "
                       f"the highest frequency of the grid")
    k = int(falling[0])
    low, high = math.log(frequencies[k]), math.log(frequencies[k + 1])
    if evaluate is None:
        level_low = math.log(magnitude[k])
        level_high = math.log(magnitude[k + 1])
        share = level_low / (level_low - level_high)
        crossing = low + share * (high - low)
        crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
    else:
        crossing, value = _refine_crossing(evaluate, low, high, gain[k], gain[k + 1])
        guess = phase[k] + (crossing - low) / (high - low) * (phase[k + 1] - phase[k])
        angle = float(np.angle(value))
        crossing_phase = angle + 2 * np.pi * round((guess - angle) / (2 * np.pi))
    return Margins(True, float(math.exp(crossing)),
                   float(180.0 + math.degrees(crossing_phase)), dc_gain_db,
                   f"first crossing between {frequencies[k]:g} and {frequencies[k + 1]:g} Hz")


# ---------------------------------------------------------------------------
# Operating-point devices
# ---------------------------------------------------------------------------

def _device_name(device):
    name = getattr(device, "name", None)
    return repr(device) if name is None else name


def device_values(device):
    """gm, gds, gmbs, cgs, cgd, cgb and cdb of a device object, checked."""
    name = _device_name(device)
    values = {}
    for key in DEVICE_PARAMETERS:
        if not hasattr(device, key):
            raise CircuitError(f"{name}: missing parameter {key}")
        values[key] = _real(getattr(device, key), f"{name}.{key}")
    return values


def find_device(op, instance):
    """The operating point's device for a netlist instance, by name."""
    return _device_finder(op)(instance)


def _device_finder(op):
    """Function of an instance name giving the operating point's device."""
    devices = getattr(op, "devices", None)
    if not isinstance(devices, dict):
        raise CircuitError("operating point has no devices mapping")
    keys = {}
    for key in devices:
        keys.setdefault(str(key).lower(), []).append(key)

    def find(instance):
        matches = keys.get(instance.lower(), [])
        if len(matches) != 1:
            raise CircuitError(f"operating point has no device {instance} "
                               f"(devices: {', '.join(map(str, devices)) or 'none'})")
        return devices[matches[0]]

    return find


# ---------------------------------------------------------------------------
# LDO circuit
# ---------------------------------------------------------------------------
# ground, ideal sources and the probes of each analysis

LDO_GROUND      = "vss"
SUPPLY_SOURCE   = "vsupply"
REFERENCE       = "vreference"
TEST_SOURCE     = "vtest"
OUTPUT_SOURCE   = "itest"
LDO_MODES       = ("loop", "closed")

# nets of the cell that the analyses name
SUPPLY_NET      = "vdd"
REFERENCE_NET   = "vref"
GATE_NET        = "gp"
OUTPUT_NET      = "vout"
FEEDBACK_NET    = "fb"
ZERO_NET        = "cz"

# MIM ends of the compensation capacitor and of a load bank unit
CC_ENDS         = {(GATE_NET, OUTPUT_NET), (ZERO_NET, OUTPUT_NET)}
BANK_ENDS       = (OUTPUT_NET, LDO_GROUND)
RZ_ENDS         = (GATE_NET, ZERO_NET)


def _joined(nets):
    if not isinstance(nets, dict):
        return nets
    return {terminal: OUTPUT_NET if net == FEEDBACK_NET else net
            for terminal, net in nets.items()}


def _instances(design):
    try:
        return netlist.ldo_instances(design)
    except (KeyError, TypeError, ValueError) as error:
        raise CircuitError(f"design: {error}") from None


def _passive(instance):
    return instance["model"] == netlist.MIM_MODEL or instance["model"] in netlist.RESISTOR_MODELS


def _not_negative(value, where, unit):
    value = _real(value, where)
    if value < 0:
        raise CircuitError(f"{where}: negative, got {value:g} {unit}")
    return value


def _condition(op):
    """Process corner and temperature of an operating point."""
    corner = getattr(op, "corner", None)
    if not isinstance(corner, str) or not corner:
        raise CircuitError(f"operating point has no process corner, got {corner!r}")
    return corner, _real(getattr(op, "temp_c", None), "operating point temp_c")


def _transistors(op, instances, mode):
    """Circuit of the cell's transistors, and the gate capacitance that hangs on fb."""
    joined = {FEEDBACK_NET: OUTPUT_NET} if mode == "closed" else {}
    circuit = Circuit(LDO_GROUND)
    fb_load = 0.0
    find = _device_finder(op)
    for instance in instances:
        if _passive(instance):
            continue
        nets = {terminal: joined.get(net, net) for terminal, net in instance["nets"].items()}
        device = find(instance["name"])
        # compare nets with fb on vout, since a closed-loop solver may join them
        own = getattr(device, "nets", None)
        if own is not None and _joined(own) != _joined(instance["nets"]):
            raise CircuitError(f"{instance['name']}: operating point nets {own} differ "
                               f"from the netlist's {instance['nets']}")
        values = device_values(device)
        circuit._add_checked_transistor(_device_name(device), nets, values)
        # fb's own load, copied onto vout when the loop is broken
        for terminal, key in (("g", "cgs"), ("g", "cgd"), ("g", "cgb")):
            if instance["nets"][terminal] == FEEDBACK_NET:
                fb_load += values[key]
    if FEEDBACK_NET in circuit.nodes and mode == "closed":
        raise CircuitError("closed mode left fb apart from vout")
    return circuit, max(fb_load, 0.0)


# ---------------------------------------------------------------------------
# Passive values at the corner
# ---------------------------------------------------------------------------

def _passive_value(instance, corner, temp_c):
    """Kit value of a MIM in farads or of the rz resistor in ohms, from passive."""
    params = instance["params"]
    if instance["model"] == netlist.MIM_MODEL:
        value = passive.mim_capacitance(params["w"], params["l"], corner, temp_c)
    else:
        value = passive.ohms(instance["model"], params["l"], corner, temp_c)
    where = f"{instance['name']} at {corner} {temp_c:g} C"
    value = _real(value, where)
    if value <= 0:
        raise CircuitError(f"{where}: passive gave {value:g}, not positive")
    return value


def _compensation(instances, corner, temp_c):
    """(cc, rz, bank) of a cell's instances at a corner, rz 0 without a resistor."""
    cc = rz = bank = 0.0
    cc_net = None
    for instance in instances:
        if not _passive(instance):
            continue
        value = _passive_value(instance, corner, temp_c)
        nets = instance["nets"]
        if instance["model"] in netlist.RESISTOR_MODELS:
            if (nets["r0"], nets["r1"]) != RZ_ENDS or rz:
                raise CircuitError(f"{instance['name']}: a resistor on {nets} is not "
                                   f"the one rz from gp to cz")
            rz = value
        elif (nets["c0"], nets["c1"]) in CC_ENDS and cc_net is None:
            cc, cc_net = value, nets["c0"]
        elif (nets["c0"], nets["c1"]) == BANK_ENDS:
            bank += value
        else:
            raise CircuitError(f"{instance['name']}: a MIM on {nets} is neither cc "
                               f"nor a load bank unit")
    if (cc_net == ZERO_NET) != (rz > 0):
        raise CircuitError(f"cc ends on {cc_net} with rz {rz:g} ohm, but cc on cz needs "
                           f"rz and cc on gp needs none")
    return cc, rz, bank


def compensation(design, corner, temp_c):
    """(cc in F, rz in ohm, bank in F) of a design at a corner and temperature.

    The values are the kit's at the passive corner paired with the process
    corner, from namsa.passive, and rz is 0 where the design has none.
    """
    if not isinstance(corner, str) or not corner:
        raise CircuitError(f"corner: expected a name, got {corner!r}")
    return _compensation(_instances(design), corner, _real(temp_c, "temp_c"))


def ldo_circuit(op, design, mode, cload=0.0):
    """Small-signal LDO cell, loop broken at fb ("loop") or fb on vout ("closed").

    cload is an external capacitance from vout to vss in farads, beside the
    on-chip bank.
    """
    if mode not in LDO_MODES:
        raise CircuitError(f"mode: expected one of {', '.join(LDO_MODES)}, got {mode!r}")
    cload = _not_negative(cload, "cload", "F")
    instances = _instances(design)
    corner, temp_c = _condition(op)
    circuit, fb_load = _transistors(op, instances, mode)
    for instance in instances:
        if not _passive(instance):
            continue
        value = _passive_value(instance, corner, temp_c)
        nets = instance["nets"]
        if instance["model"] == netlist.MIM_MODEL:
            circuit.add_capacitance(nets["c0"], nets["c1"], value)
        else:
            # the body terminal b carries no small-signal current
            circuit.add_resistance(nets["r0"], nets["r1"], value)
    if cload > 0:
        circuit.add_capacitance(OUTPUT_NET, LDO_GROUND, cload)
    circuit.add_voltage_source(SUPPLY_SOURCE, SUPPLY_NET, LDO_GROUND)
    circuit.add_voltage_source(REFERENCE, REFERENCE_NET, LDO_GROUND)
    circuit.add_current_source(OUTPUT_SOURCE, LDO_GROUND, OUTPUT_NET)
    if mode == "loop":
        if FEEDBACK_NET not in circuit.nodes:
            raise CircuitError("no device has its gate on fb, the loop cannot be broken")
        circuit.add_voltage_source(TEST_SOURCE, FEEDBACK_NET, LDO_GROUND)
        circuit.add_capacitance(OUTPUT_NET, LDO_GROUND, fb_load)
    return circuit


# ---------------------------------------------------------------------------
# LDO loop with its compensation as values
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class _Reduced:
    """Nodal matrices of one analysis with the held and driven nets taken out."""
    conductance: np.ndarray
    capacitance: np.ndarray
    drive_conductance: np.ndarray
    drive_capacitance: np.ndarray
    output: int
    gate: int


def _reduced(conductance, capacitance, index, kept, driven, output_capacitance):
    rows = [index[name] for name in kept]
    block = np.ix_(rows, rows)
    output = kept.index(OUTPUT_NET)
    own_capacitance = capacitance[block]
    own_capacitance[output, output] += output_capacitance
    if driven in index:
        drive_conductance = -conductance[rows, index[driven]]
        drive_capacitance = -capacitance[rows, index[driven]]
    else:
        drive_conductance = drive_capacitance = np.zeros(len(rows))
    return _Reduced(conductance[block], own_capacitance, drive_conductance,
                    drive_capacitance, output, kept.index(GATE_NET))


def _largest(arrays):
    """Elementwise largest of a list of equal arrays."""
    return functools.reduce(np.maximum, arrays)


def _checked_output(system, right, output, frequencies):
    """One entry of the solution of each system, refused where a system is singular.

    Each n by n matrix is scaled so that every row and then every column
    peaks at 1, which bounds its 1-norm by n, and inverted.  n^2 times the
    largest entry of the inverse then bounds the 1-norm condition number,
    and a matrix is singular where that bound reaches 1 / SINGULAR_RATIO.
    The inverse costs a fraction of the singular values that Circuit.solve
    takes, and it shows the rounding-sized pivot of a floating node as a
    huge entry just as they show a vanishing value.
    """
    size = system.shape[1]
    magnitude = np.abs(system)
    rows = _largest([magnitude[:, :, column] for column in range(size)])
    rows[rows == 0] = 1.0
    magnitude /= rows[:, :, None]
    columns = _largest([magnitude[:, row, :] for row in range(size)])
    columns[columns == 0] = 1.0
    try:
        inverse = np.linalg.inv(system / (rows[:, :, None] * columns[:, None, :]))
        bound = size * size * np.abs(inverse).reshape(len(system), -1).max(axis=1)
        singular = np.nonzero(~(bound * SINGULAR_RATIO < 1.0))[0]
    except np.linalg.LinAlgError:
        singular = np.nonzero(~_regular(system))[0]
        if not singular.size:
            raise CircuitError("singular system, a node floats") from None
    if singular.size:
        raise CircuitError(f"singular system at {frequencies[singular[0]]:g} Hz, a node floats")
    # x = (1 / columns) S^-1 (right / rows), of which only the output entry
    result = (np.einsum("kj,kj->k", inverse[:, output, :], right / rows)
              / columns[:, output])
    if not np.all(np.isfinite(result)):
        raise CircuitError("solution is not finite, the system is near singular")
    return result


class LdoLoop:
    """The LDO cell stamped once without cc, rz and the load bank.

    The transistors of the operating point, the copy of fb's load on vout
    and cload enter once.  stability and psrr_db take cc in farads, rz in
    ohms (0 puts cc straight on gp) and the bank in farads, so that the
    compensation candidates of a design loop share one stamping.
    vdd and vref are held at zero and taken out of the nodal system, and fb
    is driven (loop) or joined to vout (closed).
    """

    compensation = staticmethod(compensation)

    def __init__(self, op, design, cload=0.0):
        self.cload = _not_negative(cload, "cload", "F")
        self.corner, self.temp_c = _condition(op)
        self._instances = _instances(design)
        circuit, fb_load = _transistors(op, self._instances, "loop")
        if FEEDBACK_NET not in circuit.nodes:
            raise CircuitError("no device has its gate on fb, the loop cannot be broken")
        for net in (GATE_NET, OUTPUT_NET):
            if net not in circuit.nodes:
                raise CircuitError(f"no device on {net}, the cell cannot be compensated")
        conductance, capacitance, _ = circuit.matrices()
        index = {name: position for position, name in enumerate(circuit.nodes)}
        kept = [name for name in circuit.nodes
                if name not in (SUPPLY_NET, REFERENCE_NET, FEEDBACK_NET)]
        self._loop = _reduced(conductance, capacitance, index, kept, FEEDBACK_NET,
                              fb_load + self.cload)
        # join fb to vout, row and column, for the closed loop
        feedback, output = index[FEEDBACK_NET], index[OUTPUT_NET]
        for matrix in (conductance, capacitance):
            matrix[output, :] += matrix[feedback, :]
            matrix[:, output] += matrix[:, feedback]
        self._closed = _reduced(conductance, capacitance, index, kept, SUPPLY_NET, self.cload)

    def design_compensation(self):
        """(cc, rz, bank) of the design at the operating point's corner."""
        return _compensation(self._instances, self.corner, self.temp_c)

    @staticmethod
    def _values(cc_farads, rz_ohms, bank_farads):
        return (_not_negative(cc_farads, "cc", "F"), _not_negative(rz_ohms, "rz", "ohm"),
                _not_negative(bank_farads, "bank", "F"))

    @staticmethod
    def _response(reduced, frequencies, values):
        """Output per unit of the driven net over a grid, checked for singularity."""
        cc, rz, bank = values
        slope = 2j * np.pi * frequencies
        system = reduced.conductance + slope[:, None, None] * reduced.capacitance
        # cc in series with rz as one admittance from gp to vout
        branch = slope * cc / (1.0 + slope * (cc * rz))
        gate, output = reduced.gate, reduced.output
        system[:, output, output] += slope * bank + branch
        system[:, gate, gate] += branch
        system[:, gate, output] -= branch
        system[:, output, gate] -= branch
        right = reduced.drive_conductance + slope[:, None] * reduced.drive_capacitance
        return _checked_output(system, right, output, frequencies)

    @staticmethod
    def _point_response(reduced, frequency, values):
        """Output per unit of the driven net at one frequency, unchecked."""
        cc, rz, bank = values
        slope = 2j * math.pi * frequency
        system = reduced.conductance + slope * reduced.capacitance
        branch = slope * cc / (1.0 + slope * (cc * rz))
        gate, output = reduced.gate, reduced.output
        system[output, output] += slope * bank + branch
        system[gate, gate] += branch
        system[gate, output] -= branch
        system[output, gate] -= branch
        right = reduced.drive_conductance + slope * reduced.drive_capacitance
        try:
            result = np.linalg.solve(system, right)[output]
        except np.linalg.LinAlgError:
            raise CircuitError(f"singular system at {frequency:g} Hz, a node floats") from None
        if not cmath.isfinite(result):
            raise CircuitError(f"solution is not finite at {frequency:g} Hz, "
                               f"the system is near singular")
        return result

    def loop_gain(self, cc_farads, rz_ohms, bank_farads, frequencies):
        """T = -v(vout) / v(fb) over a grid, checked for singularity at every point."""
        values = self._values(cc_farads, rz_ohms, bank_farads)
        return -self._response(self._loop, frequency_array(frequencies), values)

    def stability(self, cc_farads, rz_ohms, bank_farads, frequencies=None):
        """Unity-gain frequency and phase margin with the given compensation."""
        values = self._values(cc_farads, rz_ohms, bank_farads)
        grid = frequency_array(log_grid() if frequencies is None else frequencies)
        gain = -self._response(self._loop, grid, values)

        # the crossing's points lie between grid points already checked
        def evaluate(points):
            return np.array([-self._point_response(self._loop, point, values)
                             for point in points])

        return stability_margins(grid, gain, evaluate)

    def psrr_db(self, cc_farads, rz_ohms, bank_farads, frequency):
        """PSRR from vdd to vout at one frequency, closed loop, in dB."""
        values = self._values(cc_farads, rz_ohms, bank_farads)
        frequency = _real(frequency, "frequency")
        gain = self._response(self._closed, frequency_array([frequency]), values)[0]
        if gain == 0:
            raise CircuitError(f"{OUTPUT_NET!r} does not respond to {SUPPLY_SOURCE!r}")
        return float(-20 * np.log10(abs(gain)))


# ---------------------------------------------------------------------------
# LDO figures
# ---------------------------------------------------------------------------

def ldo_loop_gain(op, design, frequencies, cload=0.0):
    """T = -v(vout) / v(fb) with fb driven and vout loaded as fb loads it."""
    circuit = ldo_circuit(op, design, "loop", cload)
    return circuit.loop_gain(frequencies, TEST_SOURCE, FEEDBACK_NET, OUTPUT_NET)


def ldo_stability(op, design, frequencies=None, cload=0.0):
    """Unity-gain frequency and phase margin of the LDO loop."""
    loop = LdoLoop(op, design, cload)
    return loop.stability(*loop.design_compensation(), frequencies)


def ldo_psrr_db(op, design, frequency, cload=0.0):
    """PSRR from vdd to vout at one frequency, closed loop, in dB."""
    frequency = _real(frequency, "frequency")
    frequency_array([frequency])
    loop = LdoLoop(op, design, cload)
    return loop.psrr_db(*loop.design_compensation(), frequency)


def ldo_output_impedance(op, design, frequencies, cload=0.0):
    """Closed-loop impedance at vout in ohms, complex, over a grid."""
    circuit = ldo_circuit(op, design, "closed", cload)
    return circuit.impedance(frequencies, OUTPUT_SOURCE, OUTPUT_NET)
