# ---------------------------------------------------------------------------
# test_probe.py    parsers and double-injection formula of the probe
# ---------------------------------------------------------------------------
import math
import pathlib
import subprocess

import numpy as np
import pytest

from namsa import dcop, lti, netlist, probe, runner
from namsa import spec as specs

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGN_PATH = ROOT / "tests/cases/ldo_hand/design.yaml"

VECTORS = ["v(vout)", "i(vddp)", "@m.xp.xmser.msky130_fd_pr__pfet_01v8_lvt[gm]"]


def value_log(lines=None, begin=True, end=True, before=(), after=(), done=True):
    if lines is None:
        lines = [f"{vector} = {1.5e-3 * (k + 1):e}" for k, vector in enumerate(VECTORS)]
    text = ["Circuit: * lti probe, tt_1mA", "Doing analysis at TEMP = 27.000000"]
    text += list(before)
    text += ["PROBE-BEGIN"] if begin else []
    text += list(lines)
    text += ["PROBE-END"] if end else []
    text += list(after)
    text += ["PROBE-DONE"] if done else []
    return "\n".join(text) + "\n"


# ---------------------------------------------------------------------------
# parse_values
# ---------------------------------------------------------------------------

def test_good_block_parses():
    values = probe.parse_values(value_log(), VECTORS)
    assert values == {vector: pytest.approx(1.5e-3 * (k + 1))
                      for k, vector in enumerate(VECTORS)}


def test_good_block_of_every_design_vector_parses():
    vectors = probe.printed_vectors(netlist.load_design(DESIGN_PATH))
    lines = [f"{vector} = -2.5e-06" for vector in vectors]
    values = probe.parse_values(value_log(lines), vectors)
    assert len(values) == len(vectors) and set(values.values()) == {-2.5e-06}


def test_upper_case_vector_name_is_read_in_lower_case():
    lines = ["V(VOUT) = 1.0", "i(vddp) = 2.0", f"{VECTORS[2]} = 3.0"]
    assert probe.parse_values(value_log(lines), VECTORS)["v(vout)"] == 1.0


@pytest.mark.parametrize("where", ["before", "inside", "after"])
def test_ngspice_error_line_fails(where):
    error = "Error: no such vector @m.xp.xmser.msky130_fd_pr__pfet_01v8_lvt[gm]"
    if where == "inside":
        lines = [f"{vector} = 1.0" for vector in VECTORS[:2]] + [error]
        text = value_log(lines)
    else:
        text = value_log(**{where: [error]})
    with pytest.raises(probe.ProbeError, match="ngspice reported"):
        probe.parse_values(text, VECTORS)


def test_missing_vector_fails():
    lines = [f"{vector} = 1.0" for vector in VECTORS[:-1]]
    with pytest.raises(probe.ProbeError, match="missing vector"):
        probe.parse_values(value_log(lines), VECTORS)


def test_repeated_vector_fails():
    lines = [f"{vector} = 1.0" for vector in VECTORS] + ["v(vout) = 1.0"]
    with pytest.raises(probe.ProbeError, match="vector 'v\\(vout\\)' printed twice"):
        probe.parse_values(value_log(lines), VECTORS)


def test_unexpected_vector_fails():
    lines = [f"{vector} = 1.0" for vector in VECTORS] + ["v(gp) = 0.4"]
    with pytest.raises(probe.ProbeError, match="unexpected"):
        probe.parse_values(value_log(lines), VECTORS)


def test_log_cut_inside_block_fails():
    with pytest.raises(probe.ProbeError, match="missing or unterminated"):
        probe.parse_values(value_log(end=False, done=False), VECTORS)


def test_block_running_into_later_output_fails():
    with pytest.raises(probe.ProbeError, match="cannot parse 'PROBE-DONE'"):
        probe.parse_values(value_log(end=False), VECTORS)


def test_missing_block_fails():
    with pytest.raises(probe.ProbeError, match="missing or unterminated"):
        probe.parse_values(value_log(lines=[], begin=False, end=False), VECTORS)


def test_empty_block_fails():
    with pytest.raises(probe.ProbeError, match="missing vector"):
        probe.parse_values(value_log(lines=[]), VECTORS)


@pytest.mark.parametrize("line", ["stray text", "v(vout) = nan", "v(vout) = 1.0e-0x",
                                  "v(vout) = 1.2.3", "v(vout) =", "v(vout) = --1.0",
                                  "v(vout) = 1.0 V"])
def test_unparsable_line_fails(line):
    lines = [line] + [f"{vector} = 1.0" for vector in VECTORS[1:]]
    with pytest.raises(probe.ProbeError, match="cannot parse"):
        probe.parse_values(value_log(lines), VECTORS)


# ---------------------------------------------------------------------------
# parse_wrdata
# ---------------------------------------------------------------------------

def wrdata_text(rows):
    return "\n".join(" ".join(f"{value:.8e}" if isinstance(value, float) else str(value)
                              for value in row) for row in rows) + "\n"


def two_vector_rows():
    return [[1.0, 0.5, -0.1, 1.0, 2.0, 0.0],
            [10.0, 0.4, -0.2, 10.0, 2.0, 0.5],
            [100.0, 0.1, -0.3, 100.0, 1.0, 1.0]]


def test_good_wrdata_parses():
    frequencies, (first, second) = probe.parse_wrdata(wrdata_text(two_vector_rows()), 2)
    assert list(frequencies) == [1.0, 10.0, 100.0]
    assert np.allclose(first, [0.5 - 0.1j, 0.4 - 0.2j, 0.1 - 0.3j])
    assert np.allclose(second, [2.0, 2.0 + 0.5j, 1.0 + 1.0j])


def test_blank_lines_are_passed_over():
    text = "\n" + wrdata_text(two_vector_rows()).replace("\n", "\n\n")
    frequencies, _ = probe.parse_wrdata(text, 2)
    assert len(frequencies) == 3


@pytest.mark.parametrize("drop, add", [(1, 0), (0, 1)])
def test_wrong_column_count_fails(drop, add):
    rows = two_vector_rows()
    rows[1] = rows[1][:len(rows[1]) - drop] + [0.0] * add
    with pytest.raises(probe.ProbeError, match=f"line 2: {6 - drop + add} columns, expected 6"):
        probe.parse_wrdata(wrdata_text(rows), 2)


@pytest.mark.parametrize("field", ["abc", "1.0e-0x", "1,5"])
def test_non_number_fails(field):
    rows = two_vector_rows()
    rows[2][4] = field
    with pytest.raises(probe.ProbeError, match="line 3: cannot parse"):
        probe.parse_wrdata(wrdata_text(rows), 2)


@pytest.mark.parametrize("count", [0, 1])
def test_fewer_than_two_points_fails(count):
    with pytest.raises(probe.ProbeError, match="fewer than two points"):
        probe.parse_wrdata(wrdata_text(two_vector_rows()[:count]), 2)


def test_two_points_accepted():
    frequencies, _ = probe.parse_wrdata(wrdata_text(two_vector_rows()[:2]), 2)
    assert len(frequencies) == 2


@pytest.mark.parametrize("field", ["nan", "inf", "-inf"])
def test_value_not_finite_fails(field):
    rows = two_vector_rows()
    rows[1][2] = field
    with pytest.raises(probe.ProbeError, match="not finite"):
        probe.parse_wrdata(wrdata_text(rows), 2)


def test_unequal_frequency_scales_fail():
    rows = two_vector_rows()
    rows[2][3] = 100.0 * (1 + 1e-6)
    with pytest.raises(probe.ProbeError, match="one frequency scale"):
        probe.parse_wrdata(wrdata_text(rows), 2)


def test_frequency_scales_equal_to_rounding_accepted():
    rows = two_vector_rows()
    rows[2][3] = 100.0 * (1 + 1e-12)
    frequencies, _ = probe.parse_wrdata(wrdata_text(rows), 2)
    assert frequencies[-1] == 100.0


@pytest.mark.parametrize("scale", [[1.0, 10.0, 10.0], [1.0, 100.0, 10.0], [100.0, 10.0, 1.0],
                                   [0.0, 10.0, 100.0], [-1.0, 10.0, 100.0]])
def test_frequency_not_positive_and_increasing_fails(scale):
    rows = two_vector_rows()
    for row, frequency in zip(rows, scale):
        row[0] = row[3] = frequency
    with pytest.raises(probe.ProbeError, match="strictly increasing"):
        probe.parse_wrdata(wrdata_text(rows), 2)


# ---------------------------------------------------------------------------
# ProbeResult.psrr_db
# ---------------------------------------------------------------------------

def probe_result(frequencies, supply_gain):
    frequencies = np.asarray(frequencies, dtype=float)
    ones = np.ones(len(frequencies), dtype=complex)
    return probe.ProbeResult(probe.CONDITIONS[0], None, frequencies, ones, ones,
                             np.asarray(supply_gain, dtype=complex))


def test_psrr_at_grid_point_and_between():
    # gain -40 dB at 10 Hz and -20 dB at 100 Hz, so -30 dB at their log middle
    result = probe_result([10.0, 100.0], [0.01, 0.1j])
    assert result.psrr_db(10.0) == pytest.approx(40.0)
    assert result.psrr_db(100.0) == pytest.approx(20.0)
    assert result.psrr_db(math.sqrt(1000.0)) == pytest.approx(30.0)


@pytest.mark.parametrize("frequency", [10.0 * (1 - 1e-9), 100.0 * (1 + 1e-9), 0.0, -50.0,
                                       float("nan"), float("inf")])
def test_psrr_outside_grid_refused(frequency):
    result = probe_result([10.0, 100.0], [0.01, 0.1])
    with pytest.raises(probe.ProbeError, match="outside the ac grid"):
        result.psrr_db(frequency)


def test_psrr_with_dead_supply_path_refused():
    result = probe_result([10.0, 100.0, 1000.0], [0.01, 0.0, 0.1])
    with pytest.raises(probe.ProbeError, match="does not respond"):
        result.psrr_db(10.0)


# ---------------------------------------------------------------------------
# Double injection on synthetic numbers
# ---------------------------------------------------------------------------
# The return side is a source of -A v_x behind an impedance z_y and the
# forward side an impedance z_x to ground, so the loop gain with the
# forward side's load on the return side is T = A z_x / (z_x + z_y).

def injection_runs(gain, z_x, z_y):
    """(v_x, v_y) with 1 V from x to y, and (i_x, i_y) with 1 A into the junction."""
    # voltage run: the current through z_x comes from the return side
    v_x = 1.0 / (1.0 + gain + z_y / z_x)
    v_y = v_x - 1.0
    # current run: both sides at v, each current flowing into its side
    v = 1.0 / (1.0 / z_x + (1.0 + gain) / z_y)
    return v_x, v_y, v / z_x, v * (1.0 + gain) / z_y


CASES = [
    (1000.0, 1.0e4, 1.0e4),
    (1.0, 1.0e4, 1.0e4),
    (50.0 * np.exp(-1j * math.radians(100.0)), 2.0e3 - 5.0e3j, 30.0 + 80.0j),
    (0.8 * np.exp(-1j * math.radians(130.0)), 1.0e6 / 1j, 10.0),
    (20.0, 10.0, 1.0e6),
]


@pytest.mark.parametrize("gain, z_x, z_y", CASES)
def test_double_injection_gives_known_loop_gain(gain, z_x, z_y):
    v_x, v_y, i_x, i_y = injection_runs(gain, z_x, z_y)
    assert i_x + i_y == pytest.approx(1.0)
    expected = gain * z_x / (z_x + z_y)
    found = lti.double_injection(v_x, v_y, i_x, i_y)
    assert complex(found) == pytest.approx(expected, rel=1e-9)


def test_double_injection_over_arrays():
    runs = [injection_runs(*case) for case in CASES]
    found = lti.double_injection(*zip(*runs))
    expected = [gain * z_x / (z_x + z_y) for gain, z_x, z_y in CASES]
    assert np.allclose(found, expected, rtol=1e-9, atol=0)


def test_double_injection_reduces_to_voltage_ratio_for_ideal_sides():
    # a gate on x and a stiff source on y: i_x vanishes beside i_y
    v_x, v_y, i_x, i_y = injection_runs(200.0, 1.0e15, 1.0e-3)
    assert complex(lti.double_injection(v_x, v_y, i_x, i_y)) == pytest.approx(-v_y / v_x,
                                                                              rel=1e-9)


# ---------------------------------------------------------------------------
# Conditions from a spec
# ---------------------------------------------------------------------------

SPEC = ROOT / "specs/ldo.yaml"
CELL_PATH = ROOT / "tests/cases/ldo_hand/ldo.spice"


def test_spec_conditions_of_the_committed_spec_are_the_defaults():
    assert probe.spec_conditions(specs.load(SPEC)) == probe.CONDITIONS


def test_spec_corners_and_loads_reach_the_conditions():
    spec = dict(specs.load(SPEC), iload=[2.0e-5, 2.0e-3], vdd=[1.3, 1.7],
                corners=["ff", "tt"], temps=[85.0, 27.0])
    names = [condition[0] for condition in probe.spec_conditions(spec)]
    assert names == ["ff_85C_20uA", "tt_2mA", "tt_200uA", "tt_20uA"]
    assert probe.spec_conditions(spec)[0][3:] == (1.7, 2.0e-5)
    assert {condition[3] for condition in probe.spec_conditions(spec)[1:]} == {1.5}


def test_zero_light_load_gives_the_two_load_ends():
    spec = dict(specs.load(SPEC), iload=[0.0, 1.0e-3], corners=["tt"], temps=[27.0])
    assert [condition[4] for condition in probe.spec_conditions(spec)] == [1.0e-3, 0.0]


def test_spec_values_reach_the_deck():
    design = netlist.load_design(DESIGN_PATH)
    deck = probe.deck_text(CELL_PATH, design, probe.CONDITIONS[0], vref=0.9, iref=2.0e-6)
    sources = {fields[0]: fields[-1] for fields in map(str.split, deck.splitlines())
               if fields and fields[0] in ("Vref", "Ibp", "Ibt", "Ibl")}
    assert sources == {"Vref": "0.9", "Ibp": "2e-06", "Ibt": "2e-06", "Ibl": "2e-06"}


def test_deck_loads_the_passive_corner_of_the_process_corner():
    design = netlist.load_design(DESIGN_PATH)
    condition = next(condition for condition in probe.CONDITIONS if condition[1] == "ff")
    deck = probe.deck_text(CELL_PATH, design, condition)
    assert "/parameters_res_low.spice" in deck and "/res_low__cap_low.spice" in deck
    assert "res_nom" not in deck and not any(line.startswith(".lib ")
                                             for line in deck.splitlines())


# ---------------------------------------------------------------------------
# Command line and conditions without a state
# ---------------------------------------------------------------------------
# run_condition is replaced by a result at the tables' tt operating point with
# a one-pole loop gain, so that no ngspice run is needed

FREQUENCIES = np.logspace(0.0, 9.0, 91)


@pytest.fixture(scope="module")
def table_op():
    return dcop.solve(netlist.load_design(DESIGN_PATH), "tt", 27, 1.35, 1.0e-3)


def probe_args(tmp_path, *more):
    return ["--design", str(DESIGN_PATH), "--cell", str(CELL_PATH),
            "--build", str(tmp_path), "--jobs", "1", *more]


def fake_runs(monkeypatch, op, failing=(), calls=None):
    def run(condition, design, cell, build, vref=probe.VREF_V, iref=probe.IREF_A):
        if calls is not None:
            calls.append((condition[0], vref, iref))
        if condition[0] in failing:
            raise probe.ProbeError(f"{condition[0]}: ngspice exit status 1")
        loop = 1000.0 / (1.0 + 1j * FREQUENCIES / 1.0e3)
        return probe.ProbeResult(condition, op, FREQUENCIES, loop, loop,
                                 np.full(len(FREQUENCIES), 0.01 + 0j))
    monkeypatch.setattr(probe, "run_condition", run)


def rows_by_name(text):
    return {line.split()[0]: line for line in text.splitlines()[1:]}


def test_condition_without_a_state_is_a_row(tmp_path, monkeypatch, capsys, table_op):
    solve = dcop.solve

    def no_state_at_sf(design, corner, *args, **options):
        if corner == "sf":
            raise dcop.NoSolution("the pass cannot carry the load", 0.0123)
        return solve(design, corner, *args, **options)

    fake_runs(monkeypatch, table_op)
    monkeypatch.setattr(dcop, "solve", no_state_at_sf)
    assert probe.main(probe_args(tmp_path)) == 1
    captured = capsys.readouterr()
    assert "Traceback" not in captured.err
    rows = rows_by_name(captured.out)
    assert list(rows) == [condition[0] for condition in probe.CONDITIONS]
    fields = rows["sf_1mA"].split()
    assert fields[1] == fields[5] == fields[9] == "none"
    assert fields[3] == "90.057"
    assert "no regulated state in dcop.py, the pass cannot carry the load " \
           "(fails by 12.3 mV)" in rows["sf_1mA"]
    assert rows["ss_1mA"].split()[1] != "none" and "dcop.py" not in rows["ss_1mA"]
    assert "1 of 6 conditions without every figure: sf_1mA" in captured.err


@pytest.mark.ngspice
def test_supply_below_the_window_is_a_row(tmp_path, capsys):
    # at 1.05 V the pass of the hand design cannot carry 1 mA at sf -40 C
    text = SPEC.read_text()
    changes = (("vdd:       [1.2, 1.5]", "vdd:       [1.05, 1.5]"),
               ("corners:   [tt, ss, sf, ff]", "corners:   [sf]"),
               ("temps:     [27.0, -40.0, -40.0, 125.0]", "temps:     [-40.0]"))
    for old, new in changes:
        assert text.count(old) == 1, f"specs/ldo.yaml no longer holds {old!r}"
        text = text.replace(old, new)
    path = tmp_path / "spec.yaml"
    path.write_text(text)
    assert probe.main(probe_args(tmp_path / "build", "--spec", str(path))) == 1
    captured = capsys.readouterr()
    row = rows_by_name(captured.out)["sf_1mA"]
    assert row.split()[1] == "none" and row.split()[2] != "none"
    assert "no regulated state in dcop.py, the pass cannot carry the load" in row
    assert "1 of 1 conditions without every figure: sf_1mA" in captured.err


def test_failed_run_is_a_row(tmp_path, monkeypatch, capsys, table_op):
    fake_runs(monkeypatch, table_op, failing=("ff_10uA",))
    assert probe.main(probe_args(tmp_path)) == 1
    captured = capsys.readouterr()
    row = rows_by_name(captured.out)["ff_10uA"]
    assert row.split()[1:12] == ["none"] * 11
    assert row.endswith("no ngspice result, ff_10uA: ngspice exit status 1")
    assert "1 of 6 conditions without every figure: ff_10uA" in captured.err


def test_every_condition_with_a_state_passes(tmp_path, monkeypatch, capsys, table_op):
    fake_runs(monkeypatch, table_op)
    assert probe.main(probe_args(tmp_path)) == 0
    out = capsys.readouterr().out
    assert "none" not in out
    assert all(line == line.rstrip() for line in out.splitlines())


def test_spec_conditions_and_values_reach_the_runs(tmp_path, monkeypatch, capsys, table_op):
    text = SPEC.read_text()
    old = "corners:   [tt, ss, sf, ff]\ntemps:     [27.0, -40.0, -40.0, 125.0]"
    assert text.count(old) == 1 and text.count("iref:      1.0e-6\n") == 1
    path = tmp_path / "spec.yaml"
    path.write_text(text.replace(old, "corners:   [tt, ss]\ntemps:     [27.0, -40.0]")
                        .replace("iref:      1.0e-6\n", "iref:      2.0e-6\n"))
    calls = []
    fake_runs(monkeypatch, table_op, calls=calls)
    assert probe.main(probe_args(tmp_path / "build", "--spec", str(path))) == 0
    assert calls == [(name, 1.0, 2.0e-6) for name in
                     ("tt_1mA", "tt_100uA", "tt_10uA", "ss_1mA")]


@pytest.mark.parametrize("text", ["vdd: [1.2, 1.5\n", "- a list\n", "vdd: [1.2, 1.5]\n"])
def test_garbled_spec_exits_2(text, tmp_path, capsys):
    path = tmp_path / "spec.yaml"
    path.write_text(text)
    assert probe.main(probe_args(tmp_path, "--spec", str(path))) == 2
    assert capsys.readouterr().err.startswith(f"probe: {path}: ")


def test_missing_spec_exits_2(tmp_path, capsys):
    assert probe.main(probe_args(tmp_path, "--spec", str(tmp_path / "absent.yaml"))) == 2
    assert "probe:" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Generated deck
# ---------------------------------------------------------------------------

def test_written_deck_names_its_generator(tmp_path, monkeypatch):
    def ngspice(command, **options):
        return subprocess.CompletedProcess(command, 1, "", "")

    monkeypatch.setattr(runner.subprocess, "run", ngspice)
    design = netlist.load_design(DESIGN_PATH)
    with pytest.raises(probe.ProbeError, match="exit status 1"):
        probe.run_condition(probe.CONDITIONS[0], design, CELL_PATH, tmp_path)
    lines = (tmp_path / "tt_1mA" / "probe.sp").read_text().splitlines()
    assert lines[0].startswith("* lti probe")
    assert lines[1] == "* generated by namsa/probe.py; do not edit"
