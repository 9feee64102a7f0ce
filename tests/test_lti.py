# ---------------------------------------------------------------------------
# test_lti.py    small-signal engine against hand figures and ngspice
# ---------------------------------------------------------------------------
import dataclasses
import math
import pathlib

import numpy as np
import pytest

from namsa import dcop, lti, netlist, probe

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


@pytest.mark.parametrize("seed", range(20))
def test_floating_network_with_unequal_values_refused(seed):
    # unequal values let LU end on a rounding-sized pivot instead of zero
    rng = np.random.default_rng(seed)
    values = 10 ** rng.uniform(-6, -2, 4)
    circuit = lti.Circuit("0")
    circuit.add_voltage_source("vs", "a", "0")
    circuit.add_resistance("a", "0", 1.0e3)
    circuit.add_conductance("b", "c", values[0])
    circuit.add_conductance("c", "d", values[1])
    circuit.add_conductance("d", "b", values[2])
    circuit.add_transconductance("b", "c", "a", "0", values[3])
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
    bank = design["mim"]["cload_units"] * netlist.mim_capacitance(25.0, 25.0)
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
