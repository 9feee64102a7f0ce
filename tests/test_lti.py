# ---------------------------------------------------------------------------
# test_lti.py    small-signal engine against hand figures and ngspice
# ---------------------------------------------------------------------------
import copy
import dataclasses
import math
import pathlib

import numpy as np
import pytest

from namsa import dcop, lti, netlist, passive, probe

ROOT = pathlib.Path(__file__).resolve().parents[1]
# the hand-sized LDO of plan step 1, on which the issue holds lti.py to ngspice
DESIGN_PATH = ROOT / "tests/cases/ldo_hand/design.yaml"

# limits of the issue, lti at the dcop operating point against ngspice
PM_LIMIT_DEG        = 3.0
UGF_LIMIT           = 0.10
PSRR_LIMIT_DB       = 2.0

# tighter limits with lti at the ngspice operating point (the MNA alone)
PM_SPICE_LIMIT_DEG  = 1.0
UGF_SPICE_LIMIT     = 0.01
PSRR_SPICE_LIMIT_DB = 0.1

# two-pole loop of the hand check
HAND_GAIN           = 1000.0
HAND_POLE_LOW_HZ    = 1.0e3
HAND_POLE_HIGH_HZ   = 1.0e6
STAGE_RESISTANCE    = 1.0e4
STAGE1_GM           = 1.0e-3
STAGE2_GM           = 1.0e-2
HAND_LIMIT_DEG      = 0.5

# stand-ins for namsa.passive, the kit's typical MIM and a poly resistor
STAND_IN_OHMS_PER_UM = 2000.0
RZ_MODEL             = netlist.RESISTOR_MODELS[0]
RZ_LENGTH_UM         = 2.0


# ---------------------------------------------------------------------------
# Passive stand-ins
# ---------------------------------------------------------------------------
# namsa.passive is being filled in while these tests are written, so every
# test takes these stand-ins, and the corner tests put corner-dependent ones
# over them

def stand_in_ohms(model, l_um, corner, temp_c, folder=None):
    return STAND_IN_OHMS_PER_UM * l_um


def stand_in_mim(w_um, l_um, corner="tt", temp_c=27.0, folder=None):
    return netlist.mim_capacitance(w_um, l_um)


@pytest.fixture(autouse=True)
def typical_passives(monkeypatch):
    monkeypatch.setattr(passive, "ohms", stand_in_ohms)
    monkeypatch.setattr(passive, "mim_capacitance", stand_in_mim)


# ---------------------------------------------------------------------------
# Hand circuits
# ---------------------------------------------------------------------------

def stage_capacitance(pole_hz):
    return 1.0 / (2 * math.pi * pole_hz * STAGE_RESISTANCE)


def two_stage_loop(pole1_hz, pole2_hz, negative=True):
    """Loop broken at x: x drives an inverting stage into n1, n1 a stage into y.

    The second stage is non-inverting for negative feedback and inverting
    for positive feedback.
    """
    circuit = lti.Circuit("0")
    circuit.add_voltage_source("vtest", "x", "0")
    circuit.add_transconductance("n1", "0", "x", "0", STAGE1_GM)
    circuit.add_resistance("n1", "0", STAGE_RESISTANCE)
    circuit.add_capacitance("n1", "0", stage_capacitance(pole1_hz))
    if negative:
        circuit.add_transconductance("0", "y", "n1", "0", STAGE2_GM)
    else:
        circuit.add_transconductance("y", "0", "n1", "0", STAGE2_GM)
    circuit.add_resistance("y", "0", STAGE_RESISTANCE)
    circuit.add_capacitance("y", "0", stage_capacitance(pole2_hz))
    return circuit


def one_stage_loop(pole_hz):
    circuit = lti.Circuit("0")
    circuit.add_voltage_source("vtest", "x", "0")
    circuit.add_transconductance("y", "0", "x", "0", HAND_GAIN / STAGE_RESISTANCE)
    circuit.add_resistance("y", "0", STAGE_RESISTANCE)
    circuit.add_capacitance("y", "0", stage_capacitance(pole_hz))
    return circuit


def loop_margins(circuit, refine=True):
    grid = lti.log_grid()

    def evaluate(points):
        return circuit.loop_gain(points, "vtest", "x", "y")

    return lti.stability_margins(grid, evaluate(grid), evaluate if refine else None)


def textbook_margin(gain, pole1_hz, pole2_hz):
    """Crossing and phase margin of A0 / ((1 + s/p1)(1 + s/p2)) in closed form."""
    p1, p2 = 2 * math.pi * pole1_hz, 2 * math.pi * pole2_hz
    # (1 + u/p1^2)(1 + u/p2^2) = A0^2 with u = w^2
    a = 1.0 / (p1 * p1 * p2 * p2)
    b = 1.0 / (p1 * p1) + 1.0 / (p2 * p2)
    c = 1.0 - gain * gain
    u = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    omega = math.sqrt(u)
    margin = 180.0 - math.degrees(math.atan(omega / p1)) - math.degrees(math.atan(omega / p2))
    return omega / (2 * math.pi), margin


# ---------------------------------------------------------------------------
# Two-pole hand check
# ---------------------------------------------------------------------------

def test_two_pole_margin_matches_textbook():
    ugf, margin = textbook_margin(HAND_GAIN, HAND_POLE_LOW_HZ, HAND_POLE_HIGH_HZ)
    found = loop_margins(two_stage_loop(HAND_POLE_LOW_HZ, HAND_POLE_HIGH_HZ))
    print(f"two-pole: lti {found.phase_margin_deg:.4f} deg {found.ugf_hz:.6g} Hz, "
          f"textbook {margin:.4f} deg {ugf:.6g} Hz")
    assert found.crossed
    assert found.phase_margin_deg == pytest.approx(margin, abs=HAND_LIMIT_DEG)
    assert found.ugf_hz == pytest.approx(ugf, rel=1e-6)
    assert found.dc_gain_db == pytest.approx(20 * math.log10(HAND_GAIN), abs=0.01)


def test_two_pole_interpolated_crossing_matches_textbook():
    _, margin = textbook_margin(HAND_GAIN, HAND_POLE_LOW_HZ, HAND_POLE_HIGH_HZ)
    found = loop_margins(two_stage_loop(HAND_POLE_LOW_HZ, HAND_POLE_HIGH_HZ), refine=False)
    assert found.phase_margin_deg == pytest.approx(margin, abs=HAND_LIMIT_DEG)


def test_two_pole_swapped_poles_same_margin():
    _, margin = textbook_margin(HAND_GAIN, HAND_POLE_LOW_HZ, HAND_POLE_HIGH_HZ)
    first = loop_margins(two_stage_loop(HAND_POLE_LOW_HZ, HAND_POLE_HIGH_HZ))
    swapped = loop_margins(two_stage_loop(HAND_POLE_HIGH_HZ, HAND_POLE_LOW_HZ))
    assert swapped.phase_margin_deg == pytest.approx(margin, abs=HAND_LIMIT_DEG)
    assert swapped.phase_margin_deg == pytest.approx(first.phase_margin_deg, abs=1e-6)
    assert swapped.ugf_hz == pytest.approx(first.ugf_hz, rel=1e-9)


def test_positive_feedback_has_no_phase_margin():
    negative = loop_margins(two_stage_loop(HAND_POLE_LOW_HZ, HAND_POLE_HIGH_HZ))
    positive = loop_margins(two_stage_loop(HAND_POLE_LOW_HZ, HAND_POLE_HIGH_HZ,
                                           negative=False))
    print(f"feedback sense: negative {negative.phase_margin_deg:.3f} deg, "
          f"positive {positive.text()}")
    assert negative.crossed
    assert not positive.crossed
    assert positive.phase_margin_deg is None and positive.ugf_hz is None
    assert "feedback is positive" in positive.note
    assert positive.dc_gain_db == pytest.approx(negative.dc_gain_db, abs=1e-9)


def test_single_pole_margin_is_90_deg():
    found = loop_margins(one_stage_loop(HAND_POLE_LOW_HZ))
    assert found.phase_margin_deg == pytest.approx(90.0, abs=HAND_LIMIT_DEG)
    ugf = HAND_POLE_LOW_HZ * math.sqrt(HAND_GAIN ** 2 - 1)
    assert found.ugf_hz == pytest.approx(ugf, rel=1e-6)


# ---------------------------------------------------------------------------
# MNA basics against closed-form values
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("upper, lower", [(1.0e3, 3.0e3), (3.0e3, 1.0e3)])
def test_resistor_divider(upper, lower):
    circuit = lti.Circuit("0")
    circuit.add_voltage_source("vin", "in", "0")
    circuit.add_resistance("in", "mid", upper)
    circuit.add_resistance("mid", "0", lower)
    solution = circuit.solve([1.0, 1.0e6], {"vin": 1.0})
    assert np.allclose(solution.voltage("mid"), lower / (upper + lower), rtol=1e-12)
    assert np.allclose(solution.voltage("0"), 0.0)


def test_rc_corner_is_3_db_down():
    resistance, capacitance = 1.0e3, 1.0e-9
    corner = 1.0 / (2 * math.pi * resistance * capacitance)
    circuit = lti.Circuit("0")
    circuit.add_voltage_source("vin", "in", "0")
    circuit.add_resistance("in", "out", resistance)
    circuit.add_capacitance("out", "0", capacitance)
    gain = circuit.transfer([corner / 1000, corner, corner * 1000], "vin", "out")
    assert abs(gain[0]) == pytest.approx(1.0, abs=1e-6)
    assert 20 * math.log10(abs(gain[1])) == pytest.approx(-10 * math.log10(2), abs=1e-9)
    assert math.degrees(np.angle(gain[1])) == pytest.approx(-45.0, abs=1e-9)
    assert 20 * math.log10(abs(gain[2])) == pytest.approx(-60.0, abs=0.01)


def test_transconductance_current_runs_from_out_p_to_out_n():
    # 1 V on the control pins drives gm from a, held at 0 V by ammeter va, to b
    circuit = lti.Circuit("0")
    circuit.add_voltage_source("vin", "in", "0")
    circuit.add_voltage_source("va", "a", "0")
    circuit.add_transconductance("a", "b", "in", "0", 2.0e-3)
    circuit.add_resistance("b", "0", 1.0e3)
    solution = circuit.solve([1.0], {"vin": 1.0})
    assert solution.voltage("b")[0] == pytest.approx(2.0)
    assert solution.current("va")[0] == pytest.approx(-2.0e-3)


def test_voltage_source_current_enters_first_terminal():
    circuit = lti.Circuit("0")
    circuit.add_voltage_source("vs", "a", "0")
    circuit.add_resistance("a", "0", 1.0e3)
    solution = circuit.solve([1.0], {"vs": 1.0})
    # SPICE sense, the source delivers 1 mA out of its first terminal
    assert solution.current("vs")[0] == pytest.approx(-1.0e-3)
    assert solution.voltage("a")[0] == pytest.approx(1.0)


def test_current_source_flows_into_second_node():
    circuit = lti.Circuit("0")
    circuit.add_current_source("is", "0", "a")
    circuit.add_resistance("a", "0", 1.0e3)
    assert circuit.transfer([1.0], "is", "a")[0] == pytest.approx(1.0e3)
    assert circuit.impedance([1.0], "is", "a")[0] == pytest.approx(1.0e3)


def test_undriven_sources_are_short_and_open():
    circuit = lti.Circuit("0")
    circuit.add_voltage_source("vin", "in", "0")
    circuit.add_resistance("in", "a", 1.0e3)
    circuit.add_voltage_source("vshort", "a", "0")
    circuit.add_current_source("iopen", "in", "a")
    solution = circuit.solve([1.0], {"vin": 1.0})
    assert solution.voltage("a")[0] == pytest.approx(0.0, abs=1e-15)
    assert solution.current("vshort")[0] == pytest.approx(1.0e-3)


def test_impedance_refuses_wrong_source_or_node():
    circuit = lti.Circuit("0")
    circuit.add_current_source("is", "0", "a")
    circuit.add_voltage_source("vs", "b", "0")
    circuit.add_resistance("a", "b", 1.0e3)
    with pytest.raises(lti.CircuitError, match="does not flow into"):
        circuit.impedance([1.0], "is", "b")
    with pytest.raises(lti.CircuitError, match="no current source"):
        circuit.impedance([1.0], "vs", "b")


def closed_two_stage():
    """Closed loop apart at x and y, each end with its own RC load."""
    circuit = lti.Circuit("0")
    circuit.add_resistance("x", "0", 1.0e4)
    circuit.add_capacitance("x", "0", 1.0e-12)
    circuit.add_transconductance("n1", "0", "x", "0", 1.0e-3)
    circuit.add_resistance("n1", "0", 1.0e5)
    circuit.add_capacitance("n1", "0", 1.0e-11)
    circuit.add_transconductance("0", "y", "n1", "0", 1.0e-3)
    circuit.add_resistance("y", "0", 1.0e4)
    circuit.add_capacitance("y", "0", 1.0e-12)
    return circuit


def test_tian_loop_gain_equals_directly_broken_loop():
    grid = lti.log_grid(1.0, 1.0e9, 10)
    tian = lti.tian_loop_gain(closed_two_stage(), grid, "x", "y")
    # the direct break drives x and hangs a copy of x's load on y
    broken = closed_two_stage()
    broken.add_voltage_source("vtest", "x", "0")
    broken.add_resistance("y", "0", 1.0e4)
    broken.add_capacitance("y", "0", 1.0e-12)
    direct = broken.loop_gain(grid, "vtest", "x", "y")
    assert direct[0].real == pytest.approx(500.0, rel=1e-6)
    assert np.allclose(tian, direct, rtol=1e-9, atol=0)


def test_tian_loop_gain_refuses_bad_nodes():
    circuit = closed_two_stage()
    with pytest.raises(lti.CircuitError, match="must differ"):
        lti.tian_loop_gain(circuit, [1.0], "x", "x")
    with pytest.raises(lti.CircuitError, match="no node 'z'"):
        lti.tian_loop_gain(circuit, [1.0], "x", "z")


# ---------------------------------------------------------------------------
# stability_margins refusals and limits
# ---------------------------------------------------------------------------

GRID_4 = [1.0, 10.0, 100.0, 1000.0]


def single_pole_gain(frequencies, gain=100.0, pole_hz=10.0):
    frequencies = np.asarray(frequencies, dtype=float)
    return gain / (1 + 1j * frequencies / pole_hz)


def test_gain_at_one_at_grid_start_is_no_crossing():
    found = lti.stability_margins(GRID_4, [1.0, 0.5, 0.2, 0.1])
    assert not found.crossed
    assert found.ugf_hz is None and found.phase_margin_deg is None
    assert "not above 1" in found.note
    assert "no phase margin" in found.text()


def test_gain_just_above_one_at_grid_start_crosses():
    found = lti.stability_margins(GRID_4, [1.0001, 0.5, 0.2, 0.1])
    assert found.crossed
    assert 1.0 < found.ugf_hz < 10.0


def test_gain_just_above_one_at_grid_end_is_no_crossing():
    found = lti.stability_margins(GRID_4, [100.0, 10.0, 2.0, 1.0001])
    assert not found.crossed
    assert "stays above 1 up to 1000 Hz" in found.note


def test_gain_at_one_at_grid_end_crosses_there():
    found = lti.stability_margins(GRID_4, [100.0, 10.0, 2.0, 1.0])
    assert found.crossed
    assert found.ugf_hz == pytest.approx(1000.0, rel=1e-12)
    assert found.phase_margin_deg == pytest.approx(180.0)


def test_real_gain_gives_180_deg_margin():
    found = lti.stability_margins(GRID_4, [100.0, 10.0, 0.1, 0.01])
    assert found.ugf_hz == pytest.approx(math.sqrt(1000.0), rel=1e-12)
    assert found.phase_margin_deg == pytest.approx(180.0)


def two_crossing_gain(first_deg, second_deg):
    """Gain crossing 1 falling twice, at a fixed phase in each pair of points."""
    magnitudes = [10.0, 0.1, 10.0, 0.1]
    phases = [first_deg, first_deg, second_deg, second_deg]
    return [m * np.exp(1j * math.radians(p)) for m, p in zip(magnitudes, phases)]


@pytest.mark.parametrize("first_deg, second_deg", [(-100.0, -130.0), (-130.0, -100.0)])
def test_first_of_two_crossings_is_taken(first_deg, second_deg):
    found = lti.stability_margins(GRID_4, two_crossing_gain(first_deg, second_deg))
    assert found.ugf_hz == pytest.approx(math.sqrt(10.0), rel=1e-12)
    assert found.phase_margin_deg == pytest.approx(180.0 + first_deg, abs=1e-9)


@pytest.mark.parametrize("frequencies, message", [
    ([1.0, 10.0, 10.0, 1000.0], "increase strictly"),
    ([1.0, 100.0, 10.0, 1000.0], "increase strictly"),
    ([1000.0, 100.0, 10.0, 1.0], "increase strictly"),
    ([0.0, 10.0, 100.0, 1000.0], "must be positive"),
    ([1.0, 10.0, float("nan"), 1000.0], "not finite"),
    ([1.0, 10.0, 100.0], "4 values for 3 frequencies"),
])
def test_bad_frequency_grid_refused(frequencies, message):
    gain = single_pole_gain(GRID_4)
    with pytest.raises(lti.CircuitError, match=message):
        lti.stability_margins(frequencies, gain)


def test_fewer_than_two_points_refused():
    with pytest.raises(lti.CircuitError, match="at least two points"):
        lti.stability_margins([10.0], [100.0])


@pytest.mark.parametrize("gain, message", [
    ([100.0, float("nan"), 1.0, 0.1], "not finite"),
    ([100.0, complex(float("inf"), 0), 1.0, 0.1], "not finite"),
    ([100.0, 10.0, 0.0, 0.1], "zero"),
    ([100.0, 10.0, 1.0], "3 values for 4 frequencies"),
    ([100.0, 10.0, 1.0, 0.1, 0.01], "5 values for 4 frequencies"),
    ([[100.0, 10.0], [1.0, 0.1]], "values for 4 frequencies"),
    (["100", "ten", "1", "0.1"], "not numbers"),
    (None, "1 values for 4 frequencies"),
])
def test_bad_gain_refused(gain, message):
    with pytest.raises(lti.CircuitError, match=message):
        lti.stability_margins(GRID_4, gain)


# ---------------------------------------------------------------------------
# Circuit refusals
# ---------------------------------------------------------------------------

def test_conductance_just_below_zero_refused():
    circuit = lti.Circuit("0")
    circuit.add_conductance("a", "0", 0.0)
    with pytest.raises(lti.CircuitError, match="negative"):
        circuit.add_conductance("a", "0", -1e-18)


def test_capacitance_just_below_zero_refused():
    circuit = lti.Circuit("0")
    circuit.add_capacitance("a", "0", 0.0)
    with pytest.raises(lti.CircuitError, match="negative"):
        circuit.add_capacitance("a", "0", -1e-21)


@pytest.mark.parametrize("value", [0.0, -1e-18, -1.0])
def test_resistance_not_positive_refused(value):
    with pytest.raises(lti.CircuitError, match="must be positive"):
        lti.Circuit("0").add_resistance("a", "0", value)


def test_tiny_resistance_accepted():
    circuit = lti.Circuit("0")
    circuit.add_resistance("a", "0", 1e-9)
    assert circuit.conductances[-1][2] == pytest.approx(1e9)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "1k", None, True])
def test_element_value_not_a_number_refused(value):
    with pytest.raises(lti.CircuitError):
        lti.Circuit("0").add_conductance("a", "0", value)
    with pytest.raises(lti.CircuitError):
        lti.Circuit("0").add_transconductance("a", "0", "b", "0", value)


@pytest.mark.parametrize("name", ["", " ", " a", "a ", None, 3])
def test_bad_node_name_refused(name):
    with pytest.raises(lti.CircuitError, match="node name"):
        lti.Circuit("0").add_resistance(name, "0", 1.0e3)


def test_empty_ground_name_refused():
    with pytest.raises(lti.CircuitError, match="node name"):
        lti.Circuit("")


@pytest.mark.parametrize("first, second", [("voltage", "voltage"), ("voltage", "current"),
                                           ("current", "voltage"), ("current", "current")])
def test_repeated_source_name_refused(first, second):
    circuit = lti.Circuit("0")
    adders = {"voltage": circuit.add_voltage_source, "current": circuit.add_current_source}
    adders[first]("s1", "a", "0")
    with pytest.raises(lti.CircuitError, match="already in the circuit"):
        adders[second]("s1", "b", "0")


@pytest.mark.parametrize("name", ["", None])
def test_empty_source_name_refused(name):
    with pytest.raises(lti.CircuitError, match="source name"):
        lti.Circuit("0").add_voltage_source(name, "a", "0")


def test_voltage_source_on_one_node_refused():
    with pytest.raises(lti.CircuitError, match="both ends"):
        lti.Circuit("0").add_voltage_source("vs", "a", "a")


def test_unknown_drive_source_refused():
    circuit = lti.Circuit("0")
    circuit.add_voltage_source("vs", "a", "0")
    circuit.add_resistance("a", "0", 1.0e3)
    with pytest.raises(lti.CircuitError, match="no source 'vx'"):
        circuit.solve([1.0], {"vx": 1.0})
    with pytest.raises(lti.CircuitError, match="at least one source"):
        circuit.solve([1.0], {})


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "1", True])
def test_drive_value_not_a_number_refused(value):
    circuit = lti.Circuit("0")
    circuit.add_voltage_source("vs", "a", "0")
    circuit.add_resistance("a", "0", 1.0e3)
    with pytest.raises(lti.CircuitError, match="finite number"):
        circuit.solve([1.0], {"vs": value})


def test_floating_node_refused():
    circuit = lti.Circuit("0")
    circuit.add_voltage_source("vs", "a", "0")
    circuit.add_resistance("a", "0", 1.0e3)
    circuit.add_resistance("b", "c", 1.0e3)
    with pytest.raises(lti.CircuitError, match="singular"):
        circuit.solve([1.0], {"vs": 1.0})


def floating_network(seed):
    """A driven node beside a floating network of unequal random values."""
    rng = np.random.default_rng(seed)
    values = 10 ** rng.uniform(-6, -2, 4)
    circuit = lti.Circuit("0")
    circuit.add_voltage_source("vs", "a", "0")
    circuit.add_resistance("a", "0", 1.0e3)
    circuit.add_conductance("b", "c", values[0])
    circuit.add_conductance("c", "d", values[1])
    circuit.add_conductance("d", "b", values[2])
    circuit.add_transconductance("b", "c", "a", "0", values[3])
    return circuit


@pytest.mark.parametrize("seed", range(20))
def test_floating_network_with_unequal_values_refused(seed):
    # unequal values let LU end on a rounding-sized pivot instead of zero
    circuit = floating_network(seed)
    with pytest.raises(lti.CircuitError, match="singular"):
        circuit.solve(lti.log_grid(1.0, 1.0e6, 2), {"vs": 1.0})


def test_shorted_voltage_source_loop_refused():
    circuit = lti.Circuit("0")
    circuit.add_voltage_source("v1", "a", "0")
    circuit.add_voltage_source("v2", "a", "0")
    circuit.add_resistance("a", "0", 1.0e3)
    with pytest.raises(lti.CircuitError, match="singular"):
        circuit.solve([1.0], {"v1": 1.0})


@pytest.mark.parametrize("frequencies, message", [
    ([], "non-empty"),
    ([0.0, 1.0], "positive"),
    ([-1.0], "positive"),
    ([float("inf")], "not finite"),
    (["ten"], "not numbers"),
])
def test_solve_bad_frequencies_refused(frequencies, message):
    circuit = lti.Circuit("0")
    circuit.add_voltage_source("vs", "a", "0")
    circuit.add_resistance("a", "0", 1.0e3)
    with pytest.raises(lti.CircuitError, match=message):
        circuit.solve(frequencies, {"vs": 1.0})


@pytest.mark.parametrize("start, stop, per_decade, message", [
    (0.0, 1.0e3, 10, "start_hz: must be positive"),
    (1.0e3, 1.0e3, 10, "is not above start_hz"),
    (1.0, 1.0e3, 0, "per_decade"),
    (1.0, 1.0e3, 2.5, "per_decade"),
])
def test_log_grid_refusals(start, stop, per_decade, message):
    with pytest.raises(lti.CircuitError, match=message):
        lti.log_grid(start, stop, per_decade)


def test_log_grid_holds_both_ends():
    grid = lti.log_grid(1.0, 1.0e3, 10)
    assert grid[0] == pytest.approx(1.0) and grid[-1] == pytest.approx(1.0e3)
    assert len(grid) == 31


# ---------------------------------------------------------------------------
# LDO against the ngspice probe, tt 27 C, 1.35 V, 1 mA
# ---------------------------------------------------------------------------

CONDITION = probe.CONDITIONS[0]


@pytest.fixture(scope="module")
def design():
    return netlist.load_design(DESIGN_PATH)


@pytest.fixture(scope="module")
def reference(design, tmp_path_factory):
    """One ngspice probe run of the cell written from the design."""
    assert CONDITION == ("tt_1mA", "tt", 27, 1.35, 1.0e-3)
    build = tmp_path_factory.mktemp("probe")
    cell = netlist.write_ldo(design, build / "ldo.spice", str(DESIGN_PATH))
    return probe.run_condition(CONDITION, design, cell, build)


@pytest.fixture(scope="module")
def table_point(design):
    _, corner, temperature, vdd, load = CONDITION
    return dcop.solve(design, corner, temperature, vdd, load)


def compare(label, model, reference, psrr_model, psrr_reference):
    print(f"{label}: pm {model.phase_margin_deg:.2f} / {reference.phase_margin_deg:.2f} deg, "
          f"ugf {model.ugf_hz / 1e6:.4f} / {reference.ugf_hz / 1e6:.4f} MHz, "
          f"psrr {psrr_model:.2f} / {psrr_reference:.2f} dB (lti / ngspice)")


def test_lti_at_table_point_matches_ngspice(design, reference, table_point):
    model = lti.ldo_stability(table_point, design)
    tian = lti.stability_margins(reference.frequencies, reference.tian)
    psrr_model = lti.ldo_psrr_db(table_point, design, probe.PSRR_FREQUENCY_HZ)
    psrr_reference = reference.psrr_db(probe.PSRR_FREQUENCY_HZ)
    compare("dcop point", model, tian, psrr_model, psrr_reference)
    assert model.crossed and tian.crossed
    assert model.phase_margin_deg == pytest.approx(tian.phase_margin_deg, abs=PM_LIMIT_DEG)
    assert model.ugf_hz == pytest.approx(tian.ugf_hz, rel=UGF_LIMIT)
    assert psrr_model == pytest.approx(psrr_reference, abs=PSRR_LIMIT_DB)


def test_lti_at_ngspice_point_matches_ngspice(design, reference):
    model = lti.ldo_stability(reference.op, design)
    tian = lti.stability_margins(reference.frequencies, reference.tian)
    psrr_model = lti.ldo_psrr_db(reference.op, design, probe.PSRR_FREQUENCY_HZ)
    psrr_reference = reference.psrr_db(probe.PSRR_FREQUENCY_HZ)
    compare("ngspice point", model, tian, psrr_model, psrr_reference)
    assert model.phase_margin_deg == pytest.approx(tian.phase_margin_deg,
                                                   abs=PM_SPICE_LIMIT_DEG)
    assert model.ugf_hz == pytest.approx(tian.ugf_hz, rel=UGF_SPICE_LIMIT)
    assert psrr_model == pytest.approx(psrr_reference, abs=PSRR_SPICE_LIMIT_DB)


def test_ngspice_loop_breaks_agree(reference):
    tian = lti.stability_margins(reference.frequencies, reference.tian)
    inductor = lti.stability_margins(reference.frequencies, reference.break_lc)
    print(f"ngspice breaks: pm {tian.phase_margin_deg:.3f} / {inductor.phase_margin_deg:.3f} "
          f"deg, ugf {tian.ugf_hz / 1e6:.4f} / {inductor.ugf_hz / 1e6:.4f} MHz (tian / lc)")
    assert tian.phase_margin_deg == pytest.approx(inductor.phase_margin_deg, abs=0.1)
    assert tian.ugf_hz == pytest.approx(inductor.ugf_hz, rel=0.01)


def vout_capacitances(point, design):
    """Every capacitance with one end on vout (fb joined to it), in farads."""
    values = [netlist.mim_capacitance(i["params"]["w"], i["params"]["l"])
              for i in netlist.ldo_instances(design)
              if i["model"] == netlist.MIM_MODEL and "vout" in i["nets"].values()]
    pairs = {"cgs": ("g", "s"), "cgd": ("g", "d"), "cgb": ("g", "b"), "cdb": ("d", "b")}
    for device in point.devices.values():
        nets = {terminal: "vout" if net == "fb" else net for terminal, net in device.nets.items()}
        for key, (one, other) in pairs.items():
            if (nets[one] == "vout") != (nets[other] == "vout"):
                values.append(getattr(device, key))
    return values


def test_output_impedance_is_capacitive_at_1_ghz(design, table_point):
    # The capacitance seen from vout lies above the load bank, which hangs
    # straight on vout, and below the sum of every branch that touches vout.
    impedance = lti.ldo_output_impedance(table_point, design, [1.0e9])[0]
    capacitance = 1 / (2 * math.pi * 1.0e9 * abs(impedance))
    branches = vout_capacitances(table_point, design)
    bank = design["mim"]["bank_units"] * netlist.mim_capacitance(25.0, 25.0)
    print(f"vout at 1 GHz: {capacitance * 1e12:.3f} pF, load bank {bank * 1e12:.3f} pF, "
          f"sum on vout {sum(branches) * 1e12:.3f} pF")
    assert math.degrees(np.angle(impedance)) == pytest.approx(-90.0, abs=2.0)
    assert bank < capacitance < sum(branches)


# ---------------------------------------------------------------------------
# ldo_circuit refusals
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("mode", ["open", "Loop", "", None])
def test_unknown_mode_refused(design, table_point, mode):
    with pytest.raises(lti.CircuitError, match="mode"):
        lti.ldo_circuit(table_point, design, mode)


def test_missing_device_refused(design, table_point):
    devices = dict(table_point.devices)
    del devices["XMin_d"]
    point = dataclasses.replace(table_point, devices=devices)
    with pytest.raises(lti.CircuitError, match="no device XMin_d"):
        lti.ldo_circuit(point, design, "loop")


def test_point_without_devices_refused(design, table_point):
    point = dataclasses.replace(table_point, devices=None)
    with pytest.raises(lti.CircuitError, match="no devices mapping"):
        lti.ldo_circuit(point, design, "closed")


@pytest.mark.parametrize("terminal, net", [("g", "vref"), ("d", "gp"), ("b", "tail")])
def test_device_nets_that_differ_refused(design, table_point, terminal, net):
    devices = dict(table_point.devices)
    device = devices["XMin_d"]
    devices["XMin_d"] = dataclasses.replace(device, nets={**device.nets, terminal: net})
    point = dataclasses.replace(table_point, devices=devices)
    with pytest.raises(lti.CircuitError, match="differ"):
        lti.ldo_circuit(point, design, "loop")


@pytest.mark.parametrize("value", [float("nan"), None, "1e-5"])
def test_garbled_device_value_refused(design, table_point, value):
    devices = dict(table_point.devices)
    devices["XMser"] = dataclasses.replace(devices["XMser"], gm=value)
    point = dataclasses.replace(table_point, devices=devices)
    with pytest.raises(lti.CircuitError, match="XMser.gm"):
        lti.ldo_circuit(point, design, "closed")


def test_device_missing_parameter_refused(design, table_point):
    class Partial:
        name = "XMtail"
        nets = table_point.devices["XMtail"].nets
        gm, gds, gmbs, cgs, cgd, cgb = 1e-5, 1e-7, 1e-6, 1e-14, 1e-15, 1e-15

    devices = dict(table_point.devices)
    devices["XMtail"] = Partial()
    point = dataclasses.replace(table_point, devices=devices)
    with pytest.raises(lti.CircuitError, match="missing parameter cdb"):
        lti.ldo_circuit(point, design, "loop")


def test_garbled_design_refused(table_point, design):
    broken = {key: value for key, value in design.items() if key != "mim"}
    with pytest.raises(lti.CircuitError, match="design"):
        lti.ldo_circuit(table_point, broken, "loop")


@pytest.mark.parametrize("frequency", [0.0, -1.0e3, float("nan"), "1k"])
def test_psrr_bad_frequency_refused(design, table_point, frequency):
    with pytest.raises(lti.CircuitError):
        lti.ldo_psrr_db(table_point, design, frequency)


@pytest.mark.parametrize("start_deg, read", [(134.0, True), (-134.0, True),
                                             (136.0, False), (-136.0, False)])
def test_phase_at_grid_start_just_past_the_limit(start_deg, read):
    gain = [10.0 * np.exp(1j * math.radians(start_deg)), 0.1 * np.exp(1j * math.radians(start_deg)),
            0.01, 0.001]
    found = lti.stability_margins(GRID_4, gain)
    assert found.crossed is read
    if not read:
        assert "positive at low frequency" in found.note


# ---------------------------------------------------------------------------
# rz against a closed-form loop
# ---------------------------------------------------------------------------
# A hand operating point on the hand design's nets makes the cell two
# stages.  The input pair has gm1 and no gds or gmbs, so the tail sits at
# v(fb) / 2, and both loads share one gm, so the mirror delivers
# gm1 v(fb) / 2 beside the gm1 v(fb) / 2 of XMin_o, gm1 v(fb) in all, into
# gp.  XMld_o alone loads gp with g1, and XMser's cgs puts C1 from gp to
# ac ground.  The pass has gm2 and, with the bleed, go on vout, where CL
# (cload plus bank) hangs.  With Y = s Cc / (1 + s Cc Rz) from gp to vout,
# KCL at gp and at vout gives
#   (g1 + s C1 + Y) v(gp) - Y v(vout) = gm1 v(fb)
#   (gm2 - Y) v(gp) + (go + s CL + Y) v(vout) = 0
# and so T = -v(vout) / v(fb) = gm1 gm2 (1 - s Cc (1/gm2 - Rz)) / D(s) with
#   D(s) = (g1 + s C1)(go + s CL)(1 + s Cc Rz) + s Cc (g1 + go + gm2)
#          + s^2 Cc (C1 + CL).
# The zero lies in the right half plane below Rz = 1/gm2 and in the left
# above it.  With the values below, closed_form_margin gives 70.07 deg at
# Rz = 0, 72.56 deg at 1 kohm and 75.03 deg at 2 kohm, and with the zero
# mirrored 71.14 and 68.25 deg, so the bound tells each apart.

HAND_GM1            = 50.0e-6
HAND_GM_LOAD        = 40.0e-6
HAND_G1             = 0.5e-6
HAND_GM2            = 5.0e-3
HAND_GDS_PASS       = 20.0e-6
HAND_GDS_BLEED      = 1.0e-6
HAND_GM_BIAS        = 10.0e-6
HAND_C1             = 1.0e-12
HAND_CC             = 2.0e-12
HAND_CL             = 50.0e-12
HAND_RZ             = 1.0e3
# refinement to a part in 1e9 of frequency, rounding besides
CLOSED_PM_LIMIT_DEG = 1.0e-6
CLOSED_UGF_LIMIT    = 1.0e-8
# least distance of a wrong loop's margin from the true one
WRONG_LOOP_DEG      = 0.5

HAND_DEVICES = {
    "XMser":   {"gm": HAND_GM2, "gds": HAND_GDS_PASS, "cgs": HAND_C1},
    "XMin_d":  {"gm": HAND_GM1},
    "XMin_o":  {"gm": HAND_GM1},
    "XMld_d":  {"gm": HAND_GM_LOAD},
    "XMld_o":  {"gm": HAND_GM_LOAD, "gds": HAND_G1},
    "XMtail":  {"gm": HAND_GM_BIAS},
    "XMmir":   {"gm": HAND_GM_BIAS},
    "XMbleed": {"gm": HAND_GM_BIAS, "gds": HAND_GDS_BLEED},
}


@dataclasses.dataclass
class HandDevice:
    name: str
    nets: dict
    gm: float
    gds: float = 0.0
    gmbs: float = 0.0
    cgs: float = 0.0
    cgd: float = 0.0
    cgb: float = 0.0
    cdb: float = 0.0


@dataclasses.dataclass
class HandPoint:
    corner: str
    temp_c: float
    devices: dict


def hand_point(design, changes=None):
    """Hand operating point on the design's nets, with some device values changed."""
    devices = {}
    for instance in netlist.ldo_instances(design):
        name = instance["name"]
        if name in HAND_DEVICES:
            values = {**HAND_DEVICES[name], **(changes or {}).get(name, {})}
            devices[name] = HandDevice(name, instance["nets"], **values)
    assert sorted(devices) == sorted(HAND_DEVICES)
    return HandPoint("tt", 27.0, devices)


def closed_form_gain(frequency, rz, load=HAND_CL, zero_sign=1.0):
    """T(j 2 pi f) of the derivation above; zero_sign -1 mirrors the zero."""
    s = 2j * math.pi * frequency
    go = HAND_GDS_PASS + HAND_GDS_BLEED
    numerator = HAND_GM1 * HAND_GM2 * (1 - zero_sign * s * HAND_CC * (1 / HAND_GM2 - rz))
    denominator = ((HAND_G1 + s * HAND_C1) * (go + s * load) * (1 + s * HAND_CC * rz)
                   + s * HAND_CC * (HAND_G1 + go + HAND_GM2)
                   + s * s * HAND_CC * (HAND_C1 + load))
    return numerator / denominator


def closed_form_margin(rz, load=HAND_CL, zero_sign=1.0):
    """Unity crossing by bisection to rounding, and the margin there."""
    low, high = math.log(1.0e3), math.log(1.0e9)
    assert abs(closed_form_gain(math.exp(low), rz, load, zero_sign)) > 1
    assert abs(closed_form_gain(math.exp(high), rz, load, zero_sign)) < 1
    for _ in range(200):
        middle = 0.5 * (low + high)
        if abs(closed_form_gain(math.exp(middle), rz, load, zero_sign)) > 1:
            low = middle
        else:
            high = middle
    ugf = math.exp(0.5 * (low + high))
    margin = 180.0 + math.degrees(np.angle(closed_form_gain(ugf, rz, load, zero_sign)))
    assert 0.0 < margin < 180.0
    return ugf, margin


@pytest.mark.parametrize("rz", [0.0, HAND_RZ])
def test_rz_loop_matches_closed_form(design, rz):
    loop = lti.LdoLoop(hand_point(design), design, cload=HAND_CL)
    found = loop.stability(HAND_CC, rz, 0.0)
    ugf, margin = closed_form_margin(rz)
    print(f"rz {rz:g} ohm: lti {found.phase_margin_deg:.9f} deg {found.ugf_hz:.10g} Hz, "
          f"closed form {margin:.9f} deg {ugf:.10g} Hz")
    assert found.crossed
    assert found.ugf_hz == pytest.approx(ugf, rel=CLOSED_UGF_LIMIT)
    assert found.phase_margin_deg == pytest.approx(margin, abs=CLOSED_PM_LIMIT_DEG)
    assert found.dc_gain_db == pytest.approx(
        20 * math.log10(abs(closed_form_gain(1.0, rz))), abs=1e-9)
    # the bound would fail a loop with twice rz or the zero mirrored
    wrong = [closed_form_margin(rz, zero_sign=-1.0)[1]]
    if rz:
        wrong.append(closed_form_margin(2 * rz)[1])
    for other in wrong:
        assert abs(other - found.phase_margin_deg) > WRONG_LOOP_DEG


def test_cload_sits_beside_the_bank_in_the_closed_form(design):
    # half the load as cload and half as bank is the closed form's whole CL
    loop = lti.LdoLoop(hand_point(design), design, cload=HAND_CL / 2)
    found = loop.stability(HAND_CC, HAND_RZ, HAND_CL / 2)
    ugf, margin = closed_form_margin(HAND_RZ)
    assert found.ugf_hz == pytest.approx(ugf, rel=CLOSED_UGF_LIMIT)
    assert found.phase_margin_deg == pytest.approx(margin, abs=CLOSED_PM_LIMIT_DEG)


@pytest.mark.parametrize("smaller, larger", [(HAND_CL, 2 * HAND_CL), (2 * HAND_CL, HAND_CL)])
def test_cload_lowers_the_hand_margin(design, smaller, larger):
    low, high = sorted((smaller, larger))
    light = lti.LdoLoop(hand_point(design), design, cload=low).stability(HAND_CC, HAND_RZ, 0.0)
    heavy = lti.LdoLoop(hand_point(design), design, cload=high).stability(HAND_CC, HAND_RZ, 0.0)
    assert heavy.phase_margin_deg == pytest.approx(closed_form_margin(HAND_RZ, high)[1],
                                                   abs=CLOSED_PM_LIMIT_DEG)
    # the output pole moves down with the load and takes margin with it
    assert heavy.phase_margin_deg < light.phase_margin_deg - 10.0


# ---------------------------------------------------------------------------
# Crossing refinement
# ---------------------------------------------------------------------------

def counted(evaluate, calls):
    def wrapper(points):
        calls.append(points[0])
        return evaluate(points)
    return wrapper


def test_secant_crossing_takes_few_evaluations():
    # bisection to a part in 1e9 from a tenth of a decade takes some 28
    calls = []
    grid = lti.log_grid(1.0, 1.0e9, 10)
    found = lti.stability_margins(grid, closed_form_gain(grid, HAND_RZ),
                                  counted(lambda f: closed_form_gain(f, HAND_RZ), calls))
    ugf, margin = closed_form_margin(HAND_RZ)
    print(f"secant crossing: {len(calls)} evaluations")
    assert len(calls) <= 6
    assert found.ugf_hz == pytest.approx(ugf, rel=CLOSED_UGF_LIMIT)
    assert found.phase_margin_deg == pytest.approx(margin, abs=CLOSED_PM_LIMIT_DEG)


@pytest.mark.parametrize("power", [8, 40, 200])
def test_crossing_of_a_steep_bend_is_found(power):
    # log|T| flat near the low grid point and plunging near the high one;
    # at the steepest bend secant steps stall on one side until bisection
    # takes over
    low, high = math.log(100.0), math.log(1000.0)
    crossing = low + 0.999 * (high - low)

    def gain(frequencies):
        share = (np.log(np.asarray(frequencies, dtype=float)) - low) / (high - low)
        level = np.maximum(1.0 - (np.maximum(share, 0.0) / 0.999) ** power, -5.0)
        return np.exp(level) * np.exp(-1j * share)

    calls = []
    grid = [10.0, 100.0, 1000.0, 10000.0]
    found = lti.stability_margins(grid, gain(grid), counted(gain, calls))
    print(f"steep bend, power {power}: {len(calls)} evaluations")
    assert found.ugf_hz == pytest.approx(math.exp(crossing), rel=1e-9)
    assert len(calls) < lti.CROSSING_STEPS


def test_crossing_on_a_grid_point_needs_no_evaluation():
    calls = []
    grid = [1.0, 10.0, 100.0, 1000.0]
    found = lti.stability_margins(grid, [100.0, 10.0, 1.0, 0.1],
                                  counted(lambda f: np.full(len(f), 0.5 + 0j), calls))
    assert found.ugf_hz == pytest.approx(100.0, rel=1e-12)
    assert calls == []


# ---------------------------------------------------------------------------
# LdoLoop against the circuit path
# ---------------------------------------------------------------------------
# ldo_circuit stamps every element into a Circuit and solves the full MNA
# system with its sources, as lti did before LdoLoop

SAME_UGF            = 1.0e-9
SAME_PM_DEG         = 1.0e-7
SAME_PSRR_DB        = 1.0e-9
PSRR_FREQUENCIES    = (1.0e3, 1.0e6)


def with_rz(design, length_um=RZ_LENGTH_UM, form=None):
    """The design with rz of the given length, and another bleed form if named."""
    changed = copy.deepcopy(design)
    changed["rz"] = {"model": RZ_MODEL, "w": netlist.RESISTOR_WIDTH_UM * 1e-6,
                     "l": length_um * 1e-6, "ohms": STAND_IN_OHMS_PER_UM * length_um}
    if form == "gated":
        changed["bleed"] = {**changed["bleed"], "form": "gated", "gate_nf": 8}
    netlist.check_design(changed)
    return changed


@pytest.fixture(scope="module")
def gated_design(design):
    return with_rz(design, form="gated")


@pytest.fixture(scope="module")
def gated_point(gated_design):
    _, corner, temperature, vdd, load = CONDITION
    return dcop.solve(gated_design, corner, temperature, vdd, load)


def circuit_margins(point, design, cload=0.0, grid=None):
    circuit = lti.ldo_circuit(point, design, "loop", cload)
    grid = lti.log_grid() if grid is None else grid

    def evaluate(points):
        return circuit.loop_gain(points, lti.TEST_SOURCE, "fb", "vout")

    return lti.stability_margins(grid, evaluate(grid), evaluate)


def circuit_psrr(point, design, frequency, cload=0.0):
    return lti.ldo_circuit(point, design, "closed", cload).psrr_db(
        frequency, lti.SUPPLY_SOURCE, "vout")


def assert_same(found, expected):
    assert found.crossed and expected.crossed
    assert found.ugf_hz == pytest.approx(expected.ugf_hz, rel=SAME_UGF)
    assert found.phase_margin_deg == pytest.approx(expected.phase_margin_deg, abs=SAME_PM_DEG)
    assert found.dc_gain_db == pytest.approx(expected.dc_gain_db, abs=1e-9)


@pytest.mark.parametrize("cload", [0.0, 100.0e-12])
@pytest.mark.parametrize("case", ["mirror", "gated with rz"])
def test_ldo_loop_equals_the_circuit_path(design, table_point, gated_design, gated_point,
                                          case, cload):
    point, cell = (table_point, design) if case == "mirror" else (gated_point, gated_design)
    assert ("XMbgate" in point.devices) == (case != "mirror")
    found = lti.ldo_stability(point, cell, cload=cload)
    expected = circuit_margins(point, cell, cload)
    print(f"{case}, cload {cload:g} F: {found.text()}")
    assert_same(found, expected)
    grid = lti.log_grid(1.0, 1.0e9, 10)
    assert_same(lti.ldo_stability(point, cell, grid, cload),
                circuit_margins(point, cell, cload, grid))
    for frequency in PSRR_FREQUENCIES:
        assert lti.ldo_psrr_db(point, cell, frequency, cload) == pytest.approx(
            circuit_psrr(point, cell, frequency, cload), abs=SAME_PSRR_DB)


def test_ldo_loop_gain_equals_the_circuit_path(gated_design, gated_point):
    grid = lti.log_grid(1.0, 1.0e9, 10)
    loop = lti.LdoLoop(gated_point, gated_design, cload=10.0e-12)
    found = loop.loop_gain(*loop.design_compensation(), grid)
    expected = lti.ldo_loop_gain(gated_point, gated_design, grid, cload=10.0e-12)
    assert np.allclose(found, expected, rtol=1e-10, atol=0)


@pytest.mark.parametrize("length_um, cc_um, units", [(1.0, 15.0, 2), (4.0, 30.0, 6),
                                                     (None, 20.0, 4)])
def test_one_stamping_serves_every_candidate(design, table_point, length_um, cc_um, units):
    # the loop is stamped from the hand design, the candidates differ in
    # compensation only, as the design loop tries them
    loop = lti.LdoLoop(table_point, design)
    candidate = design if length_um is None else with_rz(design, length_um)
    candidate = copy.deepcopy(candidate)
    candidate["mim"].update(cc_w=cc_um * 1e-6, cc_l=cc_um * 1e-6, bank_units=units)
    values = lti.compensation(candidate, table_point.corner, table_point.temp_c)
    assert values[1] == (0.0 if length_um is None else STAND_IN_OHMS_PER_UM * length_um)
    assert_same(loop.stability(*values), circuit_margins(table_point, candidate))
    assert loop.psrr_db(*values, 1.0e3) == pytest.approx(
        circuit_psrr(table_point, candidate, 1.0e3), abs=SAME_PSRR_DB)


def test_rz_moves_the_margin_of_the_cell(design, table_point):
    # rz is no spectator: the cell's margin moves with it
    straight = lti.ldo_stability(table_point, design)
    through = lti.ldo_stability(table_point, with_rz(design, 10.0))
    assert abs(through.phase_margin_deg - straight.phase_margin_deg) > WRONG_LOOP_DEG


# ---------------------------------------------------------------------------
# cload
# ---------------------------------------------------------------------------

def test_cload_lowers_the_cell_margin(design, table_point):
    margins = [lti.ldo_stability(table_point, design, cload=value).phase_margin_deg
               for value in (0.0, 100.0e-12, 1.0e-9)]
    print(f"margins at cload 0, 100 pF and 1 nF: {margins}")
    assert margins[0] > margins[1] > margins[2]


def test_cload_zero_keeps_the_bank(design, table_point):
    loop = lti.LdoLoop(table_point, design, cload=0.0)
    cc, rz, bank = loop.design_compensation()
    assert bank == pytest.approx(design["mim"]["bank_units"] * netlist.mim_capacitance(25.0, 25.0))
    found = lti.ldo_stability(table_point, design, cload=0.0)
    assert_same(found, loop.stability(cc, rz, bank))
    without = loop.stability(cc, rz, 0.0)
    assert abs(without.phase_margin_deg - found.phase_margin_deg) > WRONG_LOOP_DEG


@pytest.mark.parametrize("value", [-1.0e-18, -1.0e-9, float("nan"), float("inf"),
                                   float("-inf"), "1p", None, True])
def test_bad_cload_refused(design, table_point, value):
    with pytest.raises(lti.CircuitError, match="cload"):
        lti.ldo_stability(table_point, design, cload=value)
    with pytest.raises(lti.CircuitError, match="cload"):
        lti.ldo_psrr_db(table_point, design, 1.0e3, cload=value)
    with pytest.raises(lti.CircuitError, match="cload"):
        lti.ldo_circuit(table_point, design, "loop", value)
    with pytest.raises(lti.CircuitError, match="cload"):
        lti.LdoLoop(table_point, design, value)


@pytest.mark.parametrize("position", [0, 1, 2])
def test_compensation_just_below_zero_refused(design, table_point, position):
    loop = lti.LdoLoop(table_point, design)
    values = list(loop.design_compensation())
    values[position] = 0.0
    assert loop.stability(*values).dc_gain_db > 0
    values[position] = -1.0e-21
    with pytest.raises(lti.CircuitError, match="negative"):
        loop.stability(*values)
    with pytest.raises(lti.CircuitError, match="negative"):
        loop.psrr_db(*values, 1.0e3)


# ---------------------------------------------------------------------------
# Passive values at the operating point's corner
# ---------------------------------------------------------------------------
# unequal stand-in values at two corners, in both orders, so that a point
# that read the other corner's values would show

PASSIVE_CORNERS = (("ss", -40.0), ("ff", 125.0))


@pytest.mark.parametrize("scales", [{"ss": 1.25, "ff": 0.8}, {"ss": 0.8, "ff": 1.25}])
def test_passive_values_come_from_the_points_corner(design, table_point, monkeypatch, scales):
    calls = []

    def mim(w_um, l_um, corner, temp_c, folder=None):
        calls.append((corner, temp_c))
        return scales[corner] * netlist.mim_capacitance(w_um, l_um)

    def ohms(model, l_um, corner, temp_c, folder=None):
        calls.append((corner, temp_c))
        return STAND_IN_OHMS_PER_UM * l_um / scales[corner]

    monkeypatch.setattr(passive, "mim_capacitance", mim)
    monkeypatch.setattr(passive, "ohms", ohms)
    cell = with_rz(design, 10.0)
    typical = (netlist.mim_capacitance(30.0, 30.0), STAND_IN_OHMS_PER_UM * 10.0,
               design["mim"]["bank_units"] * netlist.mim_capacitance(25.0, 25.0))
    cell["mim"].update(cc_w=30.0e-6, cc_l=30.0e-6)
    found = {}
    for corner, temp_c in PASSIVE_CORNERS:
        point = dataclasses.replace(table_point, corner=corner, temp_c=temp_c)
        calls.clear()
        values = lti.compensation(cell, corner, temp_c)
        scale = scales[corner]
        assert values == pytest.approx((typical[0] * scale, typical[1] / scale, typical[2] * scale))
        loop = lti.LdoLoop(point, cell)
        assert loop.design_compensation() == values
        found[corner] = lti.ldo_stability(point, cell)
        assert_same(found[corner], loop.stability(*values))
        assert_same(found[corner], circuit_margins(point, cell))
        assert lti.ldo_psrr_db(point, cell, 1.0e6) == pytest.approx(
            circuit_psrr(point, cell, 1.0e6), abs=SAME_PSRR_DB)
        assert calls and set(calls) == {(corner, temp_c)}
    # the two corners' values give two crossings, so a swap would show
    assert abs(found["ss"].ugf_hz / found["ff"].ugf_hz - 1) > 0.2


@pytest.mark.parametrize("which, value", [("mim_capacitance", float("nan")),
                                          ("mim_capacitance", 0.0),
                                          ("ohms", -1.0), ("ohms", None)])
def test_garbled_passive_value_refused(design, table_point, monkeypatch, which, value):
    monkeypatch.setattr(passive, which, lambda *args, **options: value)
    cell = with_rz(design)
    with pytest.raises(lti.CircuitError, match="at tt 27 C"):
        lti.ldo_stability(table_point, cell)
    with pytest.raises(lti.CircuitError, match="at tt 27 C"):
        lti.ldo_circuit(table_point, cell, "closed")


@pytest.mark.parametrize("corner, temp_c, message", [(None, 27.0, "process corner"),
                                                     ("", 27.0, "process corner"),
                                                     ("tt", float("nan"), "temp_c"),
                                                     ("tt", None, "temp_c")])
def test_point_without_corner_refused(design, table_point, corner, temp_c, message):
    point = dataclasses.replace(table_point, corner=corner, temp_c=temp_c)
    with pytest.raises(lti.CircuitError, match=message):
        lti.ldo_stability(point, design)
    with pytest.raises(lti.CircuitError, match=message):
        lti.ldo_circuit(point, design, "loop")


# ---------------------------------------------------------------------------
# LdoLoop refusals
# ---------------------------------------------------------------------------

def test_floating_bias_node_refused(design):
    # with the mirror and every gate on ibias empty, ibias floats
    empty = {"gm": 0.0, "gds": 0.0}
    point = hand_point(design, {"XMmir": empty})
    loop = lti.LdoLoop(point, design, cload=HAND_CL)
    with pytest.raises(lti.CircuitError, match="singular system at 1 Hz"):
        loop.stability(HAND_CC, HAND_RZ, 0.0)
    with pytest.raises(lti.CircuitError, match="singular"):
        loop.psrr_db(HAND_CC, HAND_RZ, 0.0, 1.0e3)


@pytest.mark.parametrize("seed", range(20))
def test_grid_check_finds_a_floating_network_with_unequal_values(seed):
    # the network of test_floating_network_with_unequal_values_refused,
    # through the inverse check of LdoLoop instead of singular values
    circuit = floating_network(seed)
    conductance, capacitance, size = circuit.matrices()
    grid = lti.log_grid(1.0, 1.0e6, 2)
    system = conductance + 2j * np.pi * grid[:, None, None] * capacitance
    right = np.zeros((len(grid), size), dtype=complex)
    right[:, size - 1] = 1.0
    with pytest.raises(lti.CircuitError, match="singular"):
        lti._checked_output(system, right, 0, grid)


def test_ldo_loop_refuses_what_ldo_circuit_refuses(design, table_point):
    devices = dict(table_point.devices)
    del devices["XMld_o"]
    with pytest.raises(lti.CircuitError, match="no device XMld_o"):
        lti.LdoLoop(dataclasses.replace(table_point, devices=devices), design)
    broken = {key: value for key, value in design.items() if key != "mim"}
    with pytest.raises(lti.CircuitError, match="design"):
        lti.LdoLoop(table_point, broken)
    with pytest.raises(lti.CircuitError, match="design"):
        lti.compensation(broken, "tt", 27.0)
