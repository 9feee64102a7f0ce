# ---------------------------------------------------------------------------
# test_benches.py    LDO benches on hand cells and the schematic
# ---------------------------------------------------------------------------
"""The decks of benches/ and benches/area.py on circuits known by hand, and their defaults.

Each hand cell of tests/cases/bench/ is an `ldo` subcircuit of ideal
sources, resistors and capacitors whose figure follows in closed form.
The limits are tight enough that a factor of 2, a swapped sense or a
swapped load order fails.  Each refusal of a bench also runs on a case
just inside and a case just past its limit.  The schematic tests run each
bench of a specification row on cells/ldo.spice and count its printed
values against the loads that the row's `about` names.
"""

import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import pytest

from namsa import bench, runner

ROOT        = pathlib.Path(__file__).resolve().parents[1]
CASES       = ROOT / "tests/cases/bench"
SCHEMATIC   = ROOT / "cells/ldo.spice"
LIMITS_PATH = ROOT / "signoff/ldo.limits.toml"
AREA_BENCH  = ROOT / "benches/area.py"

# ---------------------------------------------------------------------------
# Conditions of the runs
# ---------------------------------------------------------------------------
# the specification's conditions, each deck's defaults
CORNER      = "tt"
TEMP_C      = 27.0
VDD         = 1.35
VREF        = 1.0
ILOAD_LO    = 10e-6
ILOAD_MID   = 100e-6
ILOAD_HI    = 1e-3
ISTEP_LO    = 0.1e-3
ISTEP_HI    = 1e-3
PSRR_HZ     = 1e3

# bench timing, as the decks set it
DC_POINTS       = 5                     # spaced evenly in log
STEP_EDGE_S     = 10e-9
STEP_AFTER_S    = 5e-6
RAMP_S          = 10e-6
SETTLE_BAND_V   = 10e-3
DROPOUT_FALL_V  = 10e-3

# rounding of the smooth lesser-of-two in the hand cells
ROUNDING_V  = 1e-3

# ---------------------------------------------------------------------------
# Hand cells
# ---------------------------------------------------------------------------
# loop_two_pole: 1000 (vref - fb) / (1 + s/p1) / (1 + s/p2), p2 set by the load
LOOP_GAIN           = 1000.0
LOOP_POLE1_HZ       = 1e3
LOOP_POLE2_BASE_HZ  = 200e3
LOOP_POLE2_SLOPE    = 800e3 / 1e-3          # Hz per A of load

# cload_ext on loop_two_pole's 1 ohm output adds a pole, 1 MHz with 159.15494 nF
LOOP_ROUT           = 1.0
LOOP_CLOAD_F        = 159.15494e-9

# regulator: smooth lesser of vref - 3 mV - 2 ohm I and vdd - 150 ohm I
REGULATOR_OFFSET_V  = 3e-3
REGULATOR_DROOP     = 2.0
REGULATOR_DROPOUT   = 150.0
REGULATOR_IQ_A      = 5e-6
REGULATOR_IQ_SHARE  = 0.02

# supply_return: vref behind 2 ohm, supply current I - 5 uA
RETURN_DROOP        = 2.0
RETURN_CURRENT_A    = 5e-6

# psrr_highpass: vref + k h, h the supply through a 1 kHz high pass
PSRR_R              = 1e3
PSRR_C              = 159.15494e-9
PSRR_K_BASE         = 0.01
PSRR_K_SLOPE        = 10.0                  # per A of load

# step_dip: vref - 2 ohm I - 20 ohm (I - Ilp), Ilp through a 1 us low pass
DIP_DROOP           = 2.0
DIP_DEPTH           = 20.0
DIP_TAU_S           = 1e-6

# step_thevenin: vref behind 10 ohm with 20 nF
THEVENIN_R          = 10.0
THEVENIN_C          = 20e-9

# startup_rc: lesser of vdd and vref through a 5 us low pass
STARTUP_TAU_S       = 5e-6

# startup_bump: lesser of vdd and vref plus k h, h the supply through a 10 us high pass
BUMP_TAU_S          = 10e-6
BUMP_K_BASE         = 0.05
BUMP_K_SLOPE        = 50.0                  # per A of load

# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------
PM_LIMIT_DEG        = 1.0
UGF_LIMIT           = 0.03
EXACT_LIMIT         = 1e-4                  # dc sweeps, printed to 7 digits
# ngspice's Newton stops within about 1 uV, so a mV figure differs from the
# hand value by a few uV with or without the benches' .nodeset
NEWTON_LIMIT_MV     = 5e-3
# 5 mV steps of the dropout sweep cut across the 1 mV rounding of the cell's
# corner, so the interpolated crossing reads up to its 0.025 mV term low
DROPOUT_LIMIT_MV    = 0.05
TRAN_LIMIT          = 2e-3                  # transients on a 0.2 us grid
PSRR_LIMIT_DB       = 0.01
ZERO_LIMIT_MV       = 0.01


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

@pytest.fixture
def stub_kit(tmp_path, monkeypatch):
    """Point the runner at an empty corner section in place of the kit's library.

    Run hand cells against an empty library section, because they hold no
    kit device and the kit's models cost each run most of its time (dc on a
    three-element cell took 5.2 s with the kit's tt section, 0.2 s without).
    """
    library = tmp_path / "stub.lib.spice"
    library.write_text(f"* empty corner section\n.lib {CORNER}\n.endl {CORNER}\n")
    monkeypatch.setattr(runner, "kit_library", lambda: library)
    return library


def run_hand(tmp_path, benches, cell, values=None, defaults=None):
    """Run benches on a hand cell, or on a copy of it with other .param defaults."""
    path = CASES / f"{cell}.spice"
    if defaults:
        path = cell_copy(tmp_path, cell, defaults)
    return bench.run(tmp_path / "run", benches, path, CORNER, TEMP_C, VDD, values)


def cell_copy(tmp_path, cell, defaults):
    """A copy of a hand cell in tmp_path, each `.param name=value` line given a new value."""
    text = (CASES / f"{cell}.spice").read_text()
    for name, value in defaults.items():
        text, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value:.9g}", text,
                              flags=re.MULTILINE)
        assert count == 1, f"{cell}.spice does not hold one .param line of {name}"
    path = tmp_path / f"{cell}.spice"
    path.write_text(text)
    return path


def smooth_min(first, second, rounding=ROUNDING_V):
    """Lesser of two voltages with the hand cells' rounding at the corner."""
    return 0.5 * (first + second - math.sqrt((first - second) ** 2 + rounding ** 2))


def sweep_loads(low, high):
    return [low * (high / low) ** (k / (DC_POINTS - 1)) for k in range(DC_POINTS)]


def printed_values(log, figure):
    """Every value printed as `figure = number` in a log, in print order."""
    pattern = re.compile(rf"^{figure}\s+=\s+(\S+)$")
    return [float(match.group(1)) for line in log.splitlines()
            if (match := pattern.match(line.strip()))]


# ---------------------------------------------------------------------------
# Loop, two poles and a load-dependent second pole
# ---------------------------------------------------------------------------

def two_pole_crossing(gain, pole1_hz, pole2_hz):
    """Unity-gain frequency and phase margin of A0 / ((1 + s/p1)(1 + s/p2)).

    |T| = 1 gives (1 + u/p1^2)(1 + u/p2^2) = A0^2 with u = f^2, so
    u^2 + (p1^2 + p2^2) u + p1^2 p2^2 (1 - A0^2) = 0, and the margin is
    180 deg - atan(f/p1) - atan(f/p2).
    """
    b = pole1_hz ** 2 + pole2_hz ** 2
    c = pole1_hz ** 2 * pole2_hz ** 2 * (1.0 - gain ** 2)
    ugf_hz = math.sqrt((-b + math.sqrt(b * b - 4.0 * c)) / 2.0)
    margin_deg = 180.0 - math.degrees(math.atan(ugf_hz / pole1_hz)) \
        - math.degrees(math.atan(ugf_hz / pole2_hz))
    return ugf_hz, margin_deg


def loop_pole2_hz(load):
    return LOOP_POLE2_BASE_HZ + LOOP_POLE2_SLOPE * load


@pytest.mark.ngspice
def test_loop_two_pole_margins_in_load_order(tmp_path, stub_kit):
    # fb's 1 Gohm against vout's 1 ohm scales the loop by 1 - 1e-9, left out
    loads = (ILOAD_LO, ILOAD_MID, ILOAD_HI)
    hand = [two_pole_crossing(LOOP_GAIN, LOOP_POLE1_HZ, loop_pole2_hz(load)) for load in loads]
    hand_margins = [margin for _, margin in hand]
    found = run_hand(tmp_path, ["loop"], "loop_two_pole")
    print(f"loop: pm {found['pm_deg']} deg, hand {[round(m, 3) for m in hand_margins]}; "
          f"ugf {found['ugf_mhz'][0]} MHz, hand {hand[-1][0] / 1e6:.6g}")
    # margins far enough apart that a swapped load order fails
    assert min(abs(a - b) for a in hand_margins for b in hand_margins if a != b) > 3.0
    assert found["pm_deg"] == [pytest.approx(margin, abs=PM_LIMIT_DEG) for margin in hand_margins]
    assert found["ugf_mhz"] == [pytest.approx(hand[-1][0] / 1e6, rel=UGF_LIMIT)]


def pole_crossing(gain, poles_hz):
    """Unity-gain frequency and phase margin of A0 over one factor (1 + s/p) a pole.

    |T| falls with frequency, so its fall through 1 is bisected in log frequency.
    """
    def magnitude(frequency):
        return gain / math.prod(math.hypot(1.0, frequency / pole) for pole in poles_hz)

    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1.0 else (low, middle)
    ugf_hz = math.sqrt(low * high)
    margin_deg = 180.0 - sum(math.degrees(math.atan(ugf_hz / pole)) for pole in poles_hz)
    return ugf_hz, margin_deg


def test_loop_deck_holds_an_external_capacitor_of_zero_by_default():
    deck = bench.read_deck("loop")
    assert deck.params["cload_ext"] == "0"
    capacitors = [line.split() for line in deck.circuit if line.lower().startswith("c")]
    assert capacitors == [["Cext_lp", "vout_lp", "0", "{cload_ext}"]]


@pytest.mark.ngspice
def test_loop_external_capacitance_adds_the_output_pole(tmp_path, stub_kit):
    # cload_ext against Rout is a third pole, the same at every load
    pole3_hz = 1.0 / (2.0 * math.pi * LOOP_ROUT * LOOP_CLOAD_F)
    loads = (ILOAD_LO, ILOAD_MID, ILOAD_HI)
    hand = [pole_crossing(LOOP_GAIN, (LOOP_POLE1_HZ, loop_pole2_hz(load), pole3_hz))
            for load in loads]
    hand_margins = [margin for _, margin in hand]
    # the same cell without the capacitor, and with twice or half of it
    bare = [two_pole_crossing(LOOP_GAIN, LOOP_POLE1_HZ, loop_pole2_hz(load))[1]
            for load in loads]
    found = run_hand(tmp_path, ["loop"], "loop_two_pole", {"cload_ext": LOOP_CLOAD_F})
    print(f"loop with cload_ext: pm {found['pm_deg']} deg, hand "
          f"{[round(m, 3) for m in hand_margins]}, without it {[round(m, 3) for m in bare]}; "
          f"ugf {found['ugf_mhz'][0]} MHz, hand {hand[-1][0] / 1e6:.6g}")
    for factor in (0.5, 2.0):
        other = [pole_crossing(LOOP_GAIN, (LOOP_POLE1_HZ, loop_pole2_hz(load),
                                           pole3_hz / factor))[1] for load in loads]
        assert min(abs(a - b) for a, b in zip(other, hand_margins)) > 3 * PM_LIMIT_DEG
    assert min(a - b for a, b in zip(bare, hand_margins)) > 3 * PM_LIMIT_DEG
    assert found["pm_deg"] == [pytest.approx(margin, abs=PM_LIMIT_DEG) for margin in hand_margins]
    assert found["ugf_mhz"] == [pytest.approx(hand[-1][0] / 1e6, rel=UGF_LIMIT)]


@pytest.mark.ngspice
@pytest.mark.parametrize("cell, refusal", [
    ("loop_positive",    "phase lies beyond 90 deg"),
    ("loop_no_crossing", "does not fall through 1 below 1 GHz"),
    ("loop_low_gain",    "not above 1 at the lowest frequency"),
])
def test_loop_refuses(tmp_path, stub_kit, cell, refusal):
    with pytest.raises(bench.BenchError, match=refusal):
        run_hand(tmp_path, ["loop"], cell)


# ---------------------------------------------------------------------------
# Load sweep
# ---------------------------------------------------------------------------

def regulator_vout(load, vdd=VDD):
    return smooth_min(VREF - REGULATOR_OFFSET_V - REGULATOR_DROOP * load,
                      vdd - REGULATOR_DROPOUT * load)


def regulator_dc(high):
    """err_mv, loadreg_mv and iq_ua of the regulator cell for a sweep up to `high`."""
    outputs = [regulator_vout(load) for load in sweep_loads(ILOAD_LO, high)]
    return {"err_mv":     [1e3 * max(abs(vout - VREF) for vout in outputs)],
            "loadreg_mv": [1e3 * abs(outputs[0] - outputs[-1])],
            "iq_ua":      [1e6 * (REGULATOR_IQ_A + REGULATOR_IQ_SHARE * high)]}


@pytest.mark.ngspice
@pytest.mark.parametrize("high", [ILOAD_HI, 2e-3])
def test_dc_regulator(tmp_path, stub_kit, high):
    values = None if high == ILOAD_HI else {"iload_hi": high}
    found = run_hand(tmp_path, ["dc"], "regulator", values)
    hand = regulator_dc(high)
    print(f"dc to {high * 1e3:g} mA: {found}, hand {hand}")
    for figure, value in hand.items():
        assert found[figure] == [pytest.approx(value[0], rel=EXACT_LIMIT,
                                               abs=NEWTON_LIMIT_MV)], figure


@pytest.mark.ngspice
def test_dc_current_returned_into_vdd_reads_negative(tmp_path, stub_kit):
    # the cell draws the load less 5 uA from vdd, so iq is -5 uA and not 5 uA
    found = run_hand(tmp_path, ["dc"], "supply_return")
    assert found["iq_ua"] == [pytest.approx(-1e6 * RETURN_CURRENT_A, rel=EXACT_LIMIT)]
    assert found["err_mv"] == [pytest.approx(1e3 * RETURN_DROOP * ILOAD_HI, rel=EXACT_LIMIT)]
    assert found["loadreg_mv"] == [pytest.approx(1e3 * RETURN_DROOP * (ILOAD_HI - ILOAD_LO),
                                                 rel=EXACT_LIMIT)]


# ---------------------------------------------------------------------------
# Dropout
# ---------------------------------------------------------------------------

def regulator_dropout_mv(load=ILOAD_HI):
    """vin - vout where the regulator's vout has fallen 10 mV below its value at vdd.

    With a the set point and t the fallen vout, smooth_min(a, b) = t gives
    b = t + r^2 / (4 (a - t)) for rounding r, and vin = b + 150 ohm I.
    """
    setpoint = VREF - REGULATOR_OFFSET_V - REGULATOR_DROOP * load
    target = regulator_vout(load) - DROPOUT_FALL_V
    return 1e3 * (REGULATOR_DROPOUT * load + ROUNDING_V ** 2 / (4.0 * (setpoint - target)))


@pytest.mark.ngspice
def test_dropout_regulator(tmp_path, stub_kit):
    found = run_hand(tmp_path, ["dropout"], "regulator")
    print(f"dropout: {found['dropout_mv']} mV, hand {regulator_dropout_mv():.6g}")
    assert found["dropout_mv"] == [pytest.approx(regulator_dropout_mv(), abs=DROPOUT_LIMIT_MV)]


@pytest.mark.ngspice
def test_dropout_refuses_output_that_never_falls(tmp_path, stub_kit):
    with pytest.raises(bench.BenchError, match="does not fall 10 mV"):
        run_hand(tmp_path, ["dropout"], "supply_return")


# ---------------------------------------------------------------------------
# Supply rejection
# ---------------------------------------------------------------------------

def highpass_psrr_db(load, frequency):
    """-20 log10 |k H|, k = 0.01 + 10 per A of load, H = (jf/fc) / (1 + jf/fc)."""
    ratio = frequency * 2.0 * math.pi * PSRR_R * PSRR_C
    gain = PSRR_K_BASE + PSRR_K_SLOPE * load
    return -20.0 * math.log10(gain * ratio / math.hypot(1.0, ratio))


@pytest.mark.ngspice
@pytest.mark.parametrize("frequency", [PSRR_HZ, 10e3])
def test_psrr_highpass_in_load_order(tmp_path, stub_kit, frequency):
    values = None if frequency == PSRR_HZ else {"psrr_hz": frequency}
    found = run_hand(tmp_path, ["psrr"], "psrr_highpass", values)
    hand = [highpass_psrr_db(load, frequency) for load in (ILOAD_LO, ILOAD_HI)]
    print(f"psrr at {frequency:g} Hz: {found['psrr_db']} dB, hand {hand}")
    assert found["psrr_db"] == [pytest.approx(value, abs=PSRR_LIMIT_DB) for value in hand]


# ---------------------------------------------------------------------------
# Load step
# ---------------------------------------------------------------------------

@pytest.mark.ngspice
def test_step_dip(tmp_path, stub_kit):
    # I - Ilp is g dI at the end of the 10 ns edge, g = (tau/te)(1 - exp(-te/tau))
    share = DIP_TAU_S / STEP_EDGE_S * (1.0 - math.exp(-STEP_EDGE_S / DIP_TAU_S))
    hand_mv = 1e3 * (ISTEP_HI - ISTEP_LO) * (DIP_DROOP + DIP_DEPTH * share)
    found = run_hand(tmp_path, ["step"], "step_dip")
    print(f"step dip: {found['undershoot_mv']} mV, hand {hand_mv:.6g}")
    assert found["undershoot_mv"] == [pytest.approx(hand_mv, rel=TRAN_LIMIT)]


@pytest.mark.ngspice
def test_step_thevenin_settles(tmp_path, stub_kit):
    # undershoot = dI R (1 - exp(-t/RC)), t = 5 us after the step, RC = 0.2 us
    tau = THEVENIN_R * THEVENIN_C
    hand_mv = 1e3 * (ISTEP_HI - ISTEP_LO) * THEVENIN_R * (1.0 - math.exp(-STEP_AFTER_S / tau))
    found = run_hand(tmp_path, ["step"], "step_thevenin")
    assert found["undershoot_mv"] == [pytest.approx(hand_mv, rel=TRAN_LIMIT)]


# ---------------------------------------------------------------------------
# Settled load regulation
# ---------------------------------------------------------------------------

@pytest.mark.ngspice
def test_settle_regulator(tmp_path, stub_kit):
    hand_mv = 1e3 * abs(regulator_vout(ILOAD_LO) - regulator_vout(ILOAD_HI))
    found = run_hand(tmp_path, ["settle"], "regulator")
    assert found["settled_loadreg_mv"] == [pytest.approx(hand_mv, rel=EXACT_LIMIT)]


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

@pytest.mark.ngspice
def test_startup_low_pass(tmp_path, stub_kit):
    # input rises at S to 1 V at t1 = 1/S; 1 - v(t1) = S tau (1 - exp(-t1/tau))
    slope = VDD / RAMP_S
    reach_s = VREF / slope
    short = slope * STARTUP_TAU_S * (1.0 - math.exp(-reach_s / STARTUP_TAU_S))
    settle_us = 1e6 * (reach_s + STARTUP_TAU_S * math.log(short / SETTLE_BAND_V))
    found = run_hand(tmp_path, ["startup"], "startup_rc")
    print(f"startup low pass: {found}, hand settle {settle_us:.6g} us")
    assert found["overshoot_mv"] == [pytest.approx(0.0, abs=ZERO_LIMIT_MV)] * 2
    assert found["settle_us"] == [pytest.approx(settle_us, rel=TRAN_LIMIT)] * 2


@pytest.mark.ngspice
def test_startup_bump_in_load_order(tmp_path, stub_kit):
    # h(T) = S tau (1 - exp(-T/tau)) at the ramp's end T, then falls with tau
    slope = VDD / RAMP_S
    peak = slope * BUMP_TAU_S * (1.0 - math.exp(-RAMP_S / BUMP_TAU_S))
    overshoots, settles = [], []
    for load in (ILOAD_LO, ILOAD_HI):
        # the bench's load is a resistor of vref / load, so the cell's k sees
        # vout / R: vout = (vref + k0 h) / (1 - k1 h / R)
        resistance = VREF / load

        def rise(h):
            return (VREF + BUMP_K_BASE * h) / (1.0 - BUMP_K_SLOPE * h / resistance) - VREF

        overshoots.append(1e3 * rise(peak))
        # h where the rise is the 10 mV band, by bisection on the monotone rise
        low, high = 0.0, peak
        for _ in range(200):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if rise(middle) < SETTLE_BAND_V else (low, middle)
        settles.append(1e6 * (RAMP_S + BUMP_TAU_S * math.log(peak / (0.5 * (low + high)))))
    found = run_hand(tmp_path, ["startup"], "startup_bump")
    print(f"startup bump: {found}, hand {overshoots} mV {settles} us")
    assert found["overshoot_mv"] == [pytest.approx(value, rel=TRAN_LIMIT) for value in overshoots]
    assert found["settle_us"] == [pytest.approx(value, rel=TRAN_LIMIT) for value in settles]


@pytest.mark.ngspice
@pytest.mark.parametrize("name, refusal", [
    ("step",    "still falling"),
    ("settle",  "not settled at iload_hi"),
    ("startup", "not settled 200 us after"),
])
def test_transient_bench_refuses_unsettled_output(tmp_path, stub_kit, name, refusal):
    # slow_output's 100 us time constant outlasts every transient bench
    with pytest.raises(bench.BenchError, match=refusal):
        run_hand(tmp_path, [name], "slow_output")


# ---------------------------------------------------------------------------
# Merged benches
# ---------------------------------------------------------------------------

@pytest.mark.ngspice
def test_merged_run_gives_each_bench_its_figures(tmp_path, stub_kit):
    found = run_hand(tmp_path, ["dc", "dropout", "settle"], "regulator")
    hand = regulator_dc(ILOAD_HI)
    hand["dropout_mv"] = [regulator_dropout_mv()]
    hand["settled_loadreg_mv"] = hand["loadreg_mv"]
    assert set(found) == set(hand)
    for figure, value in hand.items():
        limit = DROPOUT_LIMIT_MV if figure == "dropout_mv" else NEWTON_LIMIT_MV
        assert found[figure] == [pytest.approx(value[0], rel=EXACT_LIMIT, abs=limit)], figure


# ---------------------------------------------------------------------------
# Gate area
# ---------------------------------------------------------------------------
# 8 x 1.5 x 4 + 1 x 2 + 2 x 0.15 + 1 x 4 x 10 + 8 x 0.5, mult repeating nothing
AREA_HAND_UM2 = 8 * 1.5 * 4 + 1 * 2 + 2 * 0.15 + 1 * 4 * 10 + 8 * 0.5
AREA_NETLIST  = CASES / "area_netlist.spice"


def run_area(*arguments, netlist_variable=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_NETLIST", None)
    if netlist_variable is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist_variable)
    return subprocess.run([sys.executable, str(AREA_BENCH), *map(str, arguments)],
                          capture_output=True, text=True, env=environment, timeout=60)


def test_area_of_hand_netlist():
    result = run_area(AREA_NETLIST)
    assert result.returncode == 0, result.stderr
    assert printed_values(result.stdout, "gate_area_um2") == \
        [pytest.approx(AREA_HAND_UM2, rel=1e-6)]


def test_area_reads_netlist_from_signoff_variable():
    result = run_area(netlist_variable=AREA_NETLIST)
    assert result.returncode == 0, result.stderr
    assert printed_values(result.stdout, "gate_area_um2") == \
        [pytest.approx(AREA_HAND_UM2, rel=1e-6)]


@pytest.mark.parametrize("change, reason", [
    (("L=1.5", "L=1.5x"), "is not a number"),
    (("L=1.5 ", ""),      "has no L"),
    (("m=10", "m=ten"),   "is not a number"),
])
def test_area_refuses_bad_fet(tmp_path, change, reason):
    text = AREA_NETLIST.read_text()
    assert change[0] in text
    path = tmp_path / "bad.spice"
    path.write_text(text.replace(change[0], change[1], 1))
    result = run_area(path)
    assert result.returncode == 1
    assert "gate_area_um2" not in result.stdout
    assert reason in result.stderr


def test_area_refuses_netlist_without_fet(tmp_path):
    lines = [line for line in AREA_NETLIST.read_text().splitlines()
             if "fet_" not in line and not line.startswith("+")]
    path = tmp_path / "no_fet.spice"
    path.write_text("\n".join(lines) + "\n")
    result = run_area(path)
    assert result.returncode == 1
    assert "gate_area_um2" not in result.stdout
    assert "no transistor" in result.stderr


def test_area_refuses_missing_file(tmp_path):
    result = run_area(tmp_path / "absent.spice")
    assert result.returncode == 1
    assert "gate_area_um2" not in result.stdout


def test_area_refuses_no_netlist():
    result = run_area()
    assert result.returncode == 1
    assert "gate_area_um2" not in result.stdout


# ---------------------------------------------------------------------------
# Figures of a log
# ---------------------------------------------------------------------------

def loop_log(margins=(60.0, 55.0, 50.0), ugf=(1.5,), extra=()):
    lines = ["Circuit: * benches loop, tt 27 C 1.35 V", "Doing analysis at TEMP = 27.000000"]
    lines += [f"pm_deg = {value:e}" for value in margins]
    lines += [f"ugf_mhz = {value:e}" for value in ugf]
    lines += list(extra)
    return "\n".join(lines + [bench.END_MARK]) + "\n"


@pytest.mark.parametrize("margins", [(60.0, 50.0, 70.0), (70.0, 50.0, 60.0)])
def test_figures_keep_print_order(margins):
    found = bench.figures(loop_log(margins), ["loop"])
    assert found == {"pm_deg": list(margins), "ugf_mhz": [1.5]}


def test_figures_of_other_benches_are_passed_over():
    found = bench.figures(loop_log(extra=["err_mv = 3.0", "vout = 1.0"]), ["loop"])
    assert set(found) == {"pm_deg", "ugf_mhz"}


@pytest.mark.parametrize("margins, ugf, count", [
    ((60.0, 55.0), (1.5,), "pm_deg printed 2 times"),
    ((60.0, 55.0, 50.0, 45.0), (1.5,), "pm_deg printed 4 times"),
    ((60.0, 55.0, 50.0), (), "ugf_mhz printed 0 times"),
    ((60.0, 55.0, 50.0), (1.5, 1.5), "ugf_mhz printed 2 times"),
])
def test_figures_printed_too_few_or_too_many_times_fail(margins, ugf, count):
    with pytest.raises(bench.BenchError, match=count):
        bench.figures(loop_log(margins, ugf), ["loop"])


@pytest.mark.parametrize("text, reason", [
    ("nan",      "is not a number"),
    ("-inf",     "is not a number"),
    ("1.2.3",    "is not a number"),
    ("5.8e+0x",  "is not a number"),
    ("--1.0",    "is not a number"),
    ("1e999",    "is not finite"),
])
def test_figure_that_is_no_finite_number_fails(text, reason):
    log = loop_log(margins=(60.0, 55.0), extra=[f"pm_deg = {text}"])
    with pytest.raises(bench.BenchError, match=reason):
        bench.figures(log, ["loop"])


# ---------------------------------------------------------------------------
# Deck parts and merging
# ---------------------------------------------------------------------------

def small_deck(name, element="R1 a 0 1k", params=".param vref=1.0"):
    return bench.parse_deck(name, f"* {name}\n{params}\n{element}\n.control\nop\n.endc\n.end\n")


def test_parse_deck_splits_a_bench():
    deck = bench.read_deck("settle")
    assert deck.params == {"vref": "1.0", "iref": "1u", "iload_lo": "10u", "iload_hi": "1m"}
    # the continuation line joins its element
    load = [line for line in deck.circuit if line.lower().startswith("il_se")]
    assert len(load) == 1 and "pwl(" in load[0]
    assert deck.control[0].startswith("tran")


@pytest.mark.parametrize("text, reason", [
    ("* t\n.lib kit.lib tt\n.control\nop\n.endc\n", "which the runner supplies"),
    ("* t\n.include cell.spice\n.control\nop\n.endc\n", "which the runner supplies"),
    ("* t\n.temp 27\n.control\nop\n.endc\n", "which the runner supplies"),
    ("* t\nR1 a 0 1k\n.end\n", "has no control block"),
    ("* t\nR1 a 0 1k\n.control\nop\n.end\n", "has no .endc"),
    ("* t\nR1 a 0 1k\n.endc\n", ".endc without .control"),
    ("* t\n.control\nop\n.endc\n.control\nop\n.endc\n", "more than one .control"),
    ("* t\n+ R1 a 0 1k\n.control\nop\n.endc\n", "continuation line follows no line"),
    ("* t\n.param vref 1.0\n.control\nop\n.endc\n", "cannot read"),
    ("* t\n.model d1 d\n.control\nop\n.endc\n", "unexpected card"),
])
def test_parse_deck_refuses(text, reason):
    with pytest.raises(bench.BenchError, match=reason):
        bench.parse_deck("t", text)


def test_element_nodes():
    assert bench.element_nodes("Xdc vdd_dc 0 vref_dc ib_dc vout_dc vout_dc ldo") == \
        ["vdd_dc", "0", "vref_dc", "ib_dc", "vout_dc", "vout_dc"]
    assert bench.element_nodes("Xm d g s b sky130_fd_pr__nfet_01v8 W=1 L=1") == \
        ["d", "g", "s", "b"]
    assert bench.element_nodes("E1 a 0 b c 10") == ["a", "0", "b", "c"]
    with pytest.raises(bench.BenchError, match="unknown element kind"):
        bench.element_nodes("Q1 c b e npn")


def test_every_bench_merges_with_the_others():
    decks = [bench.read_deck(name) for name in bench.BENCHES]
    lines = bench.merge(decks, {"iload_hi": 2e-3, "psrr_hz": 10e3})
    assert lines[0].startswith(".param ")
    assert "iload_hi=0.002" in lines[0].split() and "psrr_hz=10000" in lines[0].split()
    assert lines[-3:] == [f"echo {bench.END_MARK}", ".endc", ".end"]
    # control blocks run in bench order, each closed by its end mark
    control = lines[lines.index(".control") + 1:]
    ends = [control.index(f"echo {bench.BENCH_END}{deck.name}") for deck in decks]
    assert ends == sorted(ends)
    assert bench.finished("\n".join(line[len("echo "):] for line in control
                                     if line.startswith("echo BENCH-END-"))) == \
        [deck.name for deck in decks]


def test_merge_refuses_shared_element():
    with pytest.raises(bench.BenchError, match="element r1 is also in first"):
        bench.merge([small_deck("first", "R1 a 0 1k"), small_deck("second", "R1 b 0 1k")])


def test_merge_refuses_shared_node():
    with pytest.raises(bench.BenchError, match="node a is also in first"):
        bench.merge([small_deck("first", "R1 a 0 1k"), small_deck("second", "R2 a 0 1k")])


def test_deck_loads_the_passive_corner_of_the_process_corner():
    deck = bench.deck_text(["dc"], CASES / "regulator.spice", "ss", -40.0, 1.2)
    assert "/parameters_res_high.spice" in deck and "/res_high__cap_high.spice" in deck
    assert "res_nom" not in deck and not any(line.startswith(".lib ")
                                             for line in deck.splitlines())


def test_merge_allows_shared_ground():
    lines = bench.merge([small_deck("first", "R1 a 0 1k"), small_deck("second", "R2 b 0 1k")])
    assert "R1 a 0 1k" in lines and "R2 b 0 1k" in lines


def test_merge_refuses_differing_default():
    with pytest.raises(bench.BenchError, match="parameter vref = 1.2 differs"):
        bench.merge([small_deck("first", "R1 a 0 1k"),
                     small_deck("second", "R2 b 0 1k", ".param vref=1.2")])


@pytest.mark.parametrize("values, reason", [
    ({"iload_top": 1e-3}, "takes parameter iload_top"),
    ({"vref": math.nan},  "not a finite number"),
    ({"vref": True},      "not a finite number"),
])
def test_merge_refuses_bad_values(values, reason):
    with pytest.raises(bench.BenchError, match=reason):
        bench.merge([small_deck("first")], values)


# ---------------------------------------------------------------------------
# Schematic against the specification's rows
# ---------------------------------------------------------------------------
# deck parameters behind the quantities each row's about names, in its order
ROW_CONDITIONS = {
    "phase_margin":    ("iload_lo", "iload_mid", "iload_hi"),
    "loop_ugf":        ("iload_hi",),
    "vout_error":      ("iload_lo", "iload_hi"),
    "vout_error_mc":   (),
    "dropout":         ("iload_hi",),
    "load_regulation": ("iload_lo", "iload_hi"),
    "amp_current":     (),
    "psrr_1k":         ("psrr_hz", "iload_lo", "iload_hi"),
    "undershoot":      ("istep_lo", "istep_hi", "st_edge"),
    "gate_area":       (),
}
QUANTITY     = re.compile(r"(\d+(?:\.\d+)?) (uA|mA|kHz|ns)\b")
UNIT_SCALES  = {"uA": 1e-6, "mA": 1e-3, "kHz": 1e3, "ns": 1e-9}
SPICE_SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
                "meg": 1e6, "g": 1e9}
PRINTED_AT   = re.compile(r"printed at loads of (.+)$")


def spec_rows():
    with open(LIMITS_PATH, "rb") as handle:
        return tomllib.load(handle)["spec"]


def printed_count(about):
    """Values a row's figure is printed as: one per load listed after 'printed at loads of'."""
    match = PRINTED_AT.search(about)
    return len(QUANTITY.findall(match.group(1))) if match else 1


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.\d*|\.\d+|\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?",
                         text.lower())
    assert match, f"{text!r} is not a SPICE number"
    return float(match.group(1)) * SPICE_SCALES.get(match.group(2), 1.0)


def schematic_counts():
    """{(bench, figure): values the rows' about strings name} over the specification."""
    counts = {}
    for row in spec_rows():
        name, figure = row["figure"].split(".")
        count = printed_count(row["about"])
        assert counts.setdefault((name, figure), count) == count, row["name"]
    return counts


def test_about_strings_name_each_decks_conditions():
    rows = spec_rows()
    assert {row["name"] for row in rows} == set(ROW_CONDITIONS)
    for row in rows:
        name = row["figure"].split(".")[0]
        named = [float(value) * UNIT_SCALES[unit]
                 for value, unit in QUANTITY.findall(row["about"])]
        parameters = ROW_CONDITIONS[row["name"]]
        if parameters:
            deck = bench.read_deck(name)
            defaults = [spice_number(deck.params[parameter]) for parameter in parameters]
        else:
            defaults = []
        assert named == pytest.approx(defaults, rel=1e-9), row["name"]


def test_rows_name_the_counts_of_the_benches():
    # the runner's own count per figure must agree with the rows
    counts = schematic_counts()
    for (name, figure), count in counts.items():
        if name in bench.FIGURES:
            assert dict(bench.FIGURES[name])[figure] == count, f"{name}.{figure}"
    assert counts[("loop", "pm_deg")] == 3 and counts[("psrr", "psrr_db")] == 2


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["loop", "dc", "dropout", "psrr", "step"])
def test_schematic_prints_what_the_rows_name(tmp_path, name):
    counts = {figure: count for (owner, figure), count in schematic_counts().items()
              if owner == name}
    assert counts, f"no row of {LIMITS_PATH.name} names bench {name}"
    found = bench.run(tmp_path / "run", [name], SCHEMATIC, CORNER, TEMP_C, VDD)
    log = (tmp_path / "run" / "ngspice.log").read_text()
    print(f"schematic {name}: {found}")
    for figure, count in counts.items():
        values = printed_values(log, figure)
        assert len(values) == count, figure
        assert all(math.isfinite(value) for value in values), figure
        assert found[figure] == values


def test_schematic_area_prints_what_the_row_names():
    counts = schematic_counts()
    result = run_area(SCHEMATIC)
    assert result.returncode == 0, result.stderr
    values = printed_values(result.stdout, "gate_area_um2")
    assert len(values) == counts[("area", "gate_area_um2")]
    assert all(math.isfinite(value) for value in values)


# ---------------------------------------------------------------------------
# Partial runs of merged benches
# ---------------------------------------------------------------------------

@pytest.mark.ngspice
def test_partial_run_keeps_the_benches_before_a_refusal(tmp_path, stub_kit):
    found, failure = bench.run_partial(tmp_path / "run", ["dc", "step", "settle"],
                                       CASES / "slow_output.spice", CORNER, TEMP_C, VDD)
    assert set(found) == {"err_mv", "loadreg_mv", "iq_ua"}
    assert failure.startswith("step: error: ")


@pytest.mark.ngspice
def test_strict_run_raises_where_a_partial_run_keeps_figures(tmp_path, stub_kit):
    with pytest.raises(bench.BenchError, match="step: error: "):
        run_hand(tmp_path, ["dc", "step"], "slow_output")


@pytest.mark.ngspice
def test_partial_run_of_a_broken_deck_keeps_nothing(tmp_path, stub_kit):
    cell = tmp_path / "broken.spice"
    cell.write_text(".subckt ldo vdd vss vref ibias fb vout\nRx vout vss nothing\n.ends ldo\n")
    found, failure = bench.run_partial(tmp_path / "run", ["dc", "step"], cell, CORNER,
                                       TEMP_C, VDD)
    assert found == {} and failure


@pytest.mark.parametrize("lines, expected", [
    (["step: error: vout is still falling"], ("step", "step: error: vout is still falling")),
    (["step: error: vout is still falling", "Error: measure failed"], None),
    (["Error: measure failed"], None),
    (["other: error: not a bench of the run"], None),
])
def test_refusal_is_the_one_error_line_of_a_bench(lines, expected):
    log = "\n".join(["Circuit: * benches", "BENCH-END-dc", *lines])
    assert bench.refusal(log, ["dc", "step"]) == expected


def test_finished_benches_in_order():
    log = "x\nBENCH-END-loop\ny = 1\nBENCH-END-dc\n"
    assert bench.finished(log) == ["loop", "dc"]


# ---------------------------------------------------------------------------
# Refusal limits, a case on each side
# ---------------------------------------------------------------------------
# each deck's refusal limit, as its header states it
SETTLE_SWING_V      = 50e-6
STARTUP_SWING_V     = 1e-3
STEP_SWING_SHARE    = 0.01
LOOP_PHASE_DEG      = 90.0
LOOP_LOWEST_HZ      = 1.0
LOOP_HIGHEST_HZ     = 1e9
DROPOUT_BOTTOM_V    = VREF - 0.1

# bench windows
SETTLE_RISE_S       = (1e-6, 2e-6)          # load edge to iload_hi
SETTLE_FALL_S       = (101e-6, 102e-6)      # load edge back to iload_lo
SETTLE_HEAVY_S      = (91e-6, 101e-6)       # last 10 us of iload_hi
SETTLE_LIGHT_S      = (191e-6, 201e-6)      # last 10 us of iload_lo
STARTUP_WINDOW_S    = (190e-6, 200e-6)
STEP_BEGIN_S        = 0.2e-6
STEP_END_S          = STEP_BEGIN_S + STEP_AFTER_S
STEP_TAIL_S         = STEP_END_S - 0.1 * STEP_AFTER_S

# settle_tail: vref - 2 ohm I - depth (I - Ilp), Ilp through a 20 us low pass
TAIL_DROOP          = 2.0
TAIL_TAU_S          = 20e-6
TAIL_DEPTHS         = (9.0, 13.5)           # ohm, inside and past the limit

# startup_tail: (1 - share) m + share lp, lp through a 40 us low pass
LAG_TAU_S           = 40e-6
LAG_SHARES          = (0.4, 0.6)

# step_sag: vref - 10 ohm I - sag Ilp, Ilp through a 2 us low pass
SAG_DROOP           = 10.0
SAG_TAU_S           = 2e-6
SAG_DEPTHS          = (5.0, 9.7)            # ohm

# loop_edge: gain / (1 + s/p1) / (1 + s/p2)
EDGE_GAIN           = 1000.0
EDGE_POLE1_HZ       = (0.19, 0.0125)        # phase at 1 Hz inside and past 90 deg
EDGE_POLE2_HZ       = 10.0
EDGE_LOW_GAINS      = (1.06, 0.94)          # gain at 1 Hz above and below 1
EDGE_LOW_POLE1_HZ   = 1e3
EDGE_LOW_POLE2_HZ   = 1e6

# dropout_edge: smooth lesser of vref - 200 mV and vin - headroom
EDGE_SETPOINT_V     = VREF - 0.2
EDGE_HEADROOMS_V    = (0.115, 0.105, 0.095)
DROPOUT_STEP_V      = 50e-3

# area: W or L about the bench's least size
AREA_SIZES_UM       = (0.011, 0.009)
AREA_FLOOR_LINE     = "W=8 L=1.5"

# Compare the transient benches' swings with the closed form to 2 %, since
# ngspice's meas reads a window from its first time point inside it, which
# lies 0.1 us in for settle and startup and 2 ns in for step on these runs.
SAMPLE_LIMIT        = 0.02


def measured(tmp_path, name):
    """A value that the bench's meas line `name = number ...` printed to the run's log."""
    log = (tmp_path / "run" / "ngspice.log").read_text()
    values = [float(match.group(1)) for line in log.splitlines()
              if (match := re.match(rf"{name}\s+=\s+(\S+)", line.strip()))]
    assert values, f"the log has no meas line of {name}"
    return values


def lag_share(tau, edge):
    """(I - Ilp) / dI at the end of a linear load edge, Ilp the load through a low pass."""
    return tau / edge * (1.0 - math.exp(-edge / tau))


def decay_mean(start, window, tau):
    """Mean of exp(-(t - start) / tau) over a window."""
    low, high = window
    return tau / (high - low) * (math.exp(-(low - start) / tau) - math.exp(-(high - start) / tau))


# ---------------------------------------------------------------------------
# Settle, 50 uV over the last 10 us of a level
# ---------------------------------------------------------------------------

def tail_lag(time):
    """I - Ilp of settle_tail in A after both load edges, each of 1 us."""
    step = ILOAD_HI - ILOAD_LO
    share = lag_share(TAIL_TAU_S, SETTLE_RISE_S[1] - SETTLE_RISE_S[0])
    lag = math.exp(-(time - SETTLE_RISE_S[1]) / TAIL_TAU_S)
    if time >= SETTLE_FALL_S[1]:
        lag -= math.exp(-(time - SETTLE_FALL_S[1]) / TAIL_TAU_S)
    return step * share * lag


def tail_swing(depth, window):
    # the lag decays without a turn inside each window
    return depth * abs(tail_lag(window[0]) - tail_lag(window[1]))


def tail_loadreg_mv(depth):
    """|vout(iload_lo) - vout(iload_hi)| of settle_tail, each the mean of its window."""
    step = ILOAD_HI - ILOAD_LO
    share = lag_share(TAIL_TAU_S, SETTLE_RISE_S[1] - SETTLE_RISE_S[0])
    heavy = decay_mean(SETTLE_RISE_S[1], SETTLE_HEAVY_S, TAIL_TAU_S)
    light = decay_mean(SETTLE_RISE_S[1], SETTLE_LIGHT_S, TAIL_TAU_S) \
        - decay_mean(SETTLE_FALL_S[1], SETTLE_LIGHT_S, TAIL_TAU_S)
    return 1e3 * step * (TAIL_DROOP + depth * share * (heavy - light))


@pytest.mark.ngspice
def test_settle_tail_just_inside_50_uv(tmp_path, stub_kit):
    depth = TAIL_DEPTHS[0]
    swings = [tail_swing(depth, window) for window in (SETTLE_HEAVY_S, SETTLE_LIGHT_S)]
    assert 0.7 * SETTLE_SWING_V < max(swings) < 0.9 * SETTLE_SWING_V
    found = run_hand(tmp_path, ["settle"], "settle_tail", defaults={"depth": depth})
    heavy, light = measured(tmp_path, "se_heavy_pp"), measured(tmp_path, "se_light_pp")
    print(f"settle depth {depth:g} ohm: swings {swings} V, bench {heavy + light} V; "
          f"{found['settled_loadreg_mv']} mV, hand {tail_loadreg_mv(depth):.6g}")
    assert heavy + light == [pytest.approx(swing, rel=SAMPLE_LIMIT) for swing in swings]
    assert found["settled_loadreg_mv"] == [pytest.approx(tail_loadreg_mv(depth),
                                                         rel=TRAN_LIMIT)]


@pytest.mark.ngspice
def test_settle_tail_just_past_50_uv(tmp_path, stub_kit):
    depth = TAIL_DEPTHS[1]
    swing = tail_swing(depth, SETTLE_HEAVY_S)
    assert 1.1 * SETTLE_SWING_V < swing < 1.3 * SETTLE_SWING_V
    with pytest.raises(bench.BenchError, match="settle: error: vout has not settled at "
                                               "iload_hi") as refusal:
        run_hand(tmp_path, ["settle"], "settle_tail", defaults={"depth": depth})
    heavy = measured(tmp_path, "se_heavy_pp")
    print(f"settle depth {depth:g} ohm: swing {swing:.6g} V, bench {heavy} V, {refusal.value}")
    assert heavy == [pytest.approx(swing, rel=SAMPLE_LIMIT)]


# ---------------------------------------------------------------------------
# Start-up, 1 mV over the last 10 us of the run
# ---------------------------------------------------------------------------

def lag_startup(share):
    """(swing, overshoot_mv, settle_us) of startup_tail over the bench's last 10 us.

    m rises at S = vdd / 10 us to vref at t1 = vref / S, and lp lags it
    by S tau (1 - exp(-t1/tau)) there, a lag that decays with tau after t1.
    vout = vref - share lag rises without a turn, so its most is at 200 us.
    """
    slope = VDD / RAMP_S
    reach_s = VREF / slope
    tail = share * slope * LAG_TAU_S * (1.0 - math.exp(-reach_s / LAG_TAU_S))
    at_start, at_end = (math.exp(-(time - reach_s) / LAG_TAU_S) for time in STARTUP_WINDOW_S)
    below = tail * decay_mean(reach_s, STARTUP_WINDOW_S, LAG_TAU_S)
    overshoot_mv = 1e3 * (below - tail * at_end)
    settle_us = 1e6 * (reach_s + LAG_TAU_S * math.log(tail / (SETTLE_BAND_V + below)))
    return tail * (at_start - at_end), overshoot_mv, settle_us


@pytest.mark.ngspice
def test_startup_tail_just_inside_1_mv(tmp_path, stub_kit):
    share = LAG_SHARES[0]
    swing, overshoot_mv, settle_us = lag_startup(share)
    assert 0.7 * STARTUP_SWING_V < swing < 0.9 * STARTUP_SWING_V
    found = run_hand(tmp_path, ["startup"], "startup_tail", defaults={"share": share})
    swings = measured(tmp_path, "su_final_pp")
    print(f"startup share {share:g}: swing {swing:.6g} V, bench {swings} V; {found}, "
          f"hand overshoot {overshoot_mv:.6g} mV, settle {settle_us:.6g} us")
    assert swings == [pytest.approx(swing, rel=SAMPLE_LIMIT)] * 2
    # compare the 0.4 mV overshoot in mV, since the late window start moves it 1 %
    assert found["overshoot_mv"] == [pytest.approx(overshoot_mv, abs=ZERO_LIMIT_MV)] * 2
    assert found["settle_us"] == [pytest.approx(settle_us, rel=TRAN_LIMIT)] * 2


@pytest.mark.ngspice
def test_startup_tail_just_past_1_mv(tmp_path, stub_kit):
    share = LAG_SHARES[1]
    swing = lag_startup(share)[0]
    assert 1.1 * STARTUP_SWING_V < swing < 1.3 * STARTUP_SWING_V
    with pytest.raises(bench.BenchError, match="startup: error: vout has not settled 200 us "
                                               "after the ramp began") as refusal:
        run_hand(tmp_path, ["startup"], "startup_tail", defaults={"share": share})
    swings = measured(tmp_path, "su_final_pp")
    print(f"startup share {share:g}: swing {swing:.6g} V, bench {swings} V, {refusal.value}")
    assert swings == [pytest.approx(swing, rel=SAMPLE_LIMIT)]


# ---------------------------------------------------------------------------
# Load step, a tail of 1 % of the undershoot
# ---------------------------------------------------------------------------

def sag_step(sag):
    """(undershoot_mv, tail swing in V) of step_sag, vout falling to the end of the run.

    Ilp trails I by dI g exp(-(t - tr)/tau) after the edge that ends at tr,
    g the share of lag_share at the edge's end.
    """
    step = ISTEP_HI - ISTEP_LO
    edge_end = STEP_BEGIN_S + STEP_EDGE_S
    lag = step * lag_share(SAG_TAU_S, STEP_EDGE_S)
    at_tail, at_end = (math.exp(-(time - edge_end) / SAG_TAU_S)
                       for time in (STEP_TAIL_S, STEP_END_S))
    undershoot_mv = 1e3 * (SAG_DROOP * step + sag * (step - lag * at_end))
    return undershoot_mv, sag * lag * (at_tail - at_end)


@pytest.mark.ngspice
def test_step_sag_just_inside_1_percent(tmp_path, stub_kit):
    sag = SAG_DEPTHS[0]
    undershoot_mv, swing = sag_step(sag)
    share = swing / (1e-3 * undershoot_mv)
    assert 0.7 * STEP_SWING_SHARE < share < 0.9 * STEP_SWING_SHARE
    found = run_hand(tmp_path, ["step"], "step_sag", defaults={"sag": sag})
    least, tail_least = measured(tmp_path, "st_least"), measured(tmp_path, "st_tail_least")
    bench_swing = measured(tmp_path, "st_tail_swing")
    print(f"step sag {sag:g} ohm: tail {share:.4%} of {undershoot_mv:.6g} mV, bench swing "
          f"{bench_swing} V; {found}")
    # the least vout is at the run's end, so only the 1 % test lets the figure through
    assert least == tail_least
    assert bench_swing == [pytest.approx(swing, rel=SAMPLE_LIMIT)]
    assert found["undershoot_mv"] == [pytest.approx(undershoot_mv, rel=TRAN_LIMIT)]


@pytest.mark.ngspice
def test_step_sag_just_past_1_percent(tmp_path, stub_kit):
    sag = SAG_DEPTHS[1]
    undershoot_mv, swing = sag_step(sag)
    share = swing / (1e-3 * undershoot_mv)
    assert 1.1 * STEP_SWING_SHARE < share < 1.3 * STEP_SWING_SHARE
    with pytest.raises(bench.BenchError, match="step: error: vout is still falling at the "
                                               "end of the run") as refusal:
        run_hand(tmp_path, ["step"], "step_sag", defaults={"sag": sag})
    bench_swing = measured(tmp_path, "st_tail_swing")
    print(f"step sag {sag:g} ohm: tail {share:.4%} of {undershoot_mv:.6g} mV, bench swing "
          f"{bench_swing} V, {refusal.value}")
    assert measured(tmp_path, "st_least") == measured(tmp_path, "st_tail_least")
    assert bench_swing == [pytest.approx(swing, rel=SAMPLE_LIMIT)]


# ---------------------------------------------------------------------------
# Loop, phase and gain at 1 Hz
# ---------------------------------------------------------------------------

def edge_phase_deg(pole1_hz, pole2_hz, frequency=LOOP_LOWEST_HZ):
    return -math.degrees(math.atan(frequency / pole1_hz) + math.atan(frequency / pole2_hz))


def edge_gain_db(gain, pole1_hz, pole2_hz, frequency=LOOP_LOWEST_HZ):
    return 20.0 * math.log10(gain / math.hypot(1.0, frequency / pole1_hz)
                             / math.hypot(1.0, frequency / pole2_hz))


@pytest.mark.ngspice
def test_loop_phase_just_inside_90_deg(tmp_path, stub_kit):
    pole1 = EDGE_POLE1_HZ[0]
    phase = edge_phase_deg(pole1, EDGE_POLE2_HZ)
    assert -LOOP_PHASE_DEG < phase < -0.9 * LOOP_PHASE_DEG
    ugf_hz, margin_deg = two_pole_crossing(EDGE_GAIN, pole1, EDGE_POLE2_HZ)
    found = run_hand(tmp_path, ["loop"], "loop_edge", defaults={"pole1": pole1})
    print(f"loop pole1 {pole1:g} Hz: phase {phase:.4g} deg at 1 Hz; {found}, "
          f"hand pm {margin_deg:.6g} deg, ugf {ugf_hz / 1e6:.6g} MHz")
    assert found["pm_deg"] == [pytest.approx(margin_deg, abs=PM_LIMIT_DEG)] * 3
    assert found["ugf_mhz"] == [pytest.approx(ugf_hz / 1e6, rel=UGF_LIMIT)]


@pytest.mark.ngspice
def test_loop_phase_just_past_90_deg(tmp_path, stub_kit):
    pole1 = EDGE_POLE1_HZ[1]
    phase = edge_phase_deg(pole1, EDGE_POLE2_HZ)
    assert -1.1 * LOOP_PHASE_DEG < phase < -LOOP_PHASE_DEG
    # gain above 1 at 1 Hz and a fall through 1 in the sweep, so only the phase refuses
    assert edge_gain_db(EDGE_GAIN, pole1, EDGE_POLE2_HZ) > 0
    assert two_pole_crossing(EDGE_GAIN, pole1, EDGE_POLE2_HZ)[0] < LOOP_HIGHEST_HZ
    with pytest.raises(bench.BenchError, match="loop: error: the loop phase lies beyond "
                                               "90 deg at the lowest frequency") as refusal:
        run_hand(tmp_path, ["loop"], "loop_edge", defaults={"pole1": pole1})
    print(f"loop pole1 {pole1:g} Hz: phase {phase:.4g} deg at 1 Hz, {refusal.value}")


@pytest.mark.ngspice
def test_loop_gain_just_above_1(tmp_path, stub_kit):
    gain = EDGE_LOW_GAINS[0]
    level_db = edge_gain_db(gain, EDGE_LOW_POLE1_HZ, EDGE_LOW_POLE2_HZ)
    assert 0 < level_db < 1.0
    ugf_hz, margin_deg = two_pole_crossing(gain, EDGE_LOW_POLE1_HZ, EDGE_LOW_POLE2_HZ)
    found = run_hand(tmp_path, ["loop"], "loop_edge",
                     defaults={"gain": gain, "pole1": EDGE_LOW_POLE1_HZ,
                               "pole2": EDGE_LOW_POLE2_HZ})
    print(f"loop gain {gain:g}: {level_db:.4g} dB at 1 Hz; {found}, "
          f"hand pm {margin_deg:.6g} deg, ugf {ugf_hz / 1e6:.6g} MHz")
    assert found["pm_deg"] == [pytest.approx(margin_deg, abs=PM_LIMIT_DEG)] * 3
    assert found["ugf_mhz"] == [pytest.approx(ugf_hz / 1e6, rel=UGF_LIMIT)]


@pytest.mark.ngspice
def test_loop_gain_just_below_1(tmp_path, stub_kit):
    gain = EDGE_LOW_GAINS[1]
    level_db = edge_gain_db(gain, EDGE_LOW_POLE1_HZ, EDGE_LOW_POLE2_HZ)
    assert -1.0 < level_db < 0
    with pytest.raises(bench.BenchError, match="loop: error: the loop gain is not above 1 "
                                               "at the lowest frequency") as refusal:
        run_hand(tmp_path, ["loop"], "loop_edge",
                 defaults={"gain": gain, "pole1": EDGE_LOW_POLE1_HZ,
                           "pole2": EDGE_LOW_POLE2_HZ})
    print(f"loop gain {gain:g}: {level_db:.4g} dB at 1 Hz, {refusal.value}")


# ---------------------------------------------------------------------------
# Dropout, a fall of 10 mV about vin = vref - 0.1 V
# ---------------------------------------------------------------------------

def edge_dropout(headroom):
    """(vin, dropout_mv) where dropout_edge's vout has fallen 10 mV below its value at vdd.

    As in regulator_dropout_mv, smooth_min(a, b) = t gives b = t + r^2 / (4 (a - t)),
    and vin = b + headroom.
    """
    target = smooth_min(EDGE_SETPOINT_V, VDD - headroom) - DROPOUT_FALL_V
    vin = target + ROUNDING_V ** 2 / (4.0 * (EDGE_SETPOINT_V - target)) + headroom
    return vin, 1e3 * (vin - target)


def dropout_last_step_v():
    """Least vin of the dropout sweep: its last step is cut at the bottom."""
    vin = VDD
    while vin > DROPOUT_BOTTOM_V + 1e-6:
        vin = max(vin - DROPOUT_STEP_V, DROPOUT_BOTTOM_V)
    return vin


@pytest.mark.ngspice
def test_dropout_fall_just_above_the_sweep_bottom(tmp_path, stub_kit):
    headroom = EDGE_HEADROOMS_V[0]
    vin, dropout_mv = edge_dropout(headroom)
    assert DROPOUT_BOTTOM_V < vin < DROPOUT_BOTTOM_V + 0.01
    found = run_hand(tmp_path, ["dropout"], "dropout_edge", defaults={"headroom": headroom})
    print(f"dropout headroom {headroom:g} V: fall at vin {vin:.6g} V; {found}, "
          f"hand {dropout_mv:.6g} mV")
    assert found["dropout_mv"] == [pytest.approx(dropout_mv, abs=DROPOUT_LIMIT_MV)]


@pytest.mark.ngspice
def test_dropout_fall_just_below_the_sweep_bottom(tmp_path, stub_kit):
    headroom = EDGE_HEADROOMS_V[1]
    vin, dropout_mv = edge_dropout(headroom)
    assert DROPOUT_BOTTOM_V - 0.01 < vin < DROPOUT_BOTTOM_V
    print(f"dropout headroom {headroom:g} V: fall at vin {vin:.6g} V, hand {dropout_mv:.6g} mV")
    with pytest.raises(bench.BenchError, match="dropout: error: vout does not fall 10 mV "
                                               "within the sweep"):
        print(run_hand(tmp_path, ["dropout"], "dropout_edge", defaults={"headroom": headroom}))


@pytest.mark.ngspice
def test_dropout_fall_below_the_sweeps_last_step(tmp_path, stub_kit):
    # the last step is cut at vref - 0.1 V, so a fall below it is refused
    headroom = EDGE_HEADROOMS_V[2]
    vin, _ = edge_dropout(headroom)
    assert vin < dropout_last_step_v() == pytest.approx(DROPOUT_BOTTOM_V)
    with pytest.raises(bench.BenchError, match="dropout: error: vout does not fall 10 mV "
                                               "within the sweep") as refusal:
        run_hand(tmp_path, ["dropout"], "dropout_edge", defaults={"headroom": headroom})
    print(f"dropout headroom {headroom:g} V: fall at vin {vin:.6g} V, last step "
          f"{dropout_last_step_v():.6g} V, {refusal.value}")


# ---------------------------------------------------------------------------
# Gate area, W and L about 0.01 um
# ---------------------------------------------------------------------------

def sized_netlist(tmp_path, key, size):
    """area_netlist with XMser's W or L, 8 um or 1.5 um, set to `size` um."""
    text = AREA_NETLIST.read_text()
    assert text.count(AREA_FLOOR_LINE) == 1
    width, length = (size, 1.5) if key == "W" else (8, size)
    path = tmp_path / f"{key}_{size:g}.spice"
    path.write_text(text.replace(AREA_FLOOR_LINE, f"W={width:g} L={length:g}"))
    # XMser repeats 4 times and holds 48 um2 of the hand area
    return path, AREA_HAND_UM2 - 8 * 1.5 * 4 + width * length * 4


@pytest.mark.parametrize("key", ["W", "L"])
def test_area_size_just_above_0_01_um(tmp_path, key):
    path, area = sized_netlist(tmp_path, key, AREA_SIZES_UM[0])
    result = run_area(path)
    print(f"area {key} {AREA_SIZES_UM[0]:g} um: {result.stdout.strip()}, hand {area:.6g} um2")
    assert result.returncode == 0, result.stderr
    assert printed_values(result.stdout, "gate_area_um2") == [pytest.approx(area, rel=1e-6)]


@pytest.mark.parametrize("key", ["W", "L"])
def test_area_size_just_below_0_01_um(tmp_path, key):
    path, _ = sized_netlist(tmp_path, key, AREA_SIZES_UM[1])
    result = run_area(path)
    print(f"area {key} {AREA_SIZES_UM[1]:g} um: {result.stderr.strip()}")
    assert result.returncode == 1
    assert "gate_area_um2" not in result.stdout
    assert f"{key} {AREA_SIZES_UM[1]:g} um" in result.stderr
    assert "is below 0.01 um" in result.stderr
