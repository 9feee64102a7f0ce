# ---------------------------------------------------------------------------
# test_char_build.py    characterisation table builder checks
# ---------------------------------------------------------------------------
import dataclasses
import io
import json
import pathlib
import re
import subprocess

import numpy as np
import pytest
import yaml

from namsa import cli, runner
from namsa.char import build, grid

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ROOT  = CASES.parents[1]

# two lengths, two VBS, VGS in two segments and VDS in one
SMALL_AXES = build.Axes(vgs=(np.array([0.0, 0.1, 0.2]), np.array([0.4, 0.6])),
                        vds=(np.array([0.0, 0.9]),),
                        vbs=(0.0, -0.3))


def small_run(flavour="nfet_01v8"):
    return build.TableRun(flavour, "tt", 27.0, (0.5, 1.0), SMALL_AXES)


# ---------------------------------------------------------------------------
# Synthetic ngspice output
# ---------------------------------------------------------------------------

def plot_bytes(names, columns, points=None):
    points = len(columns[0]) if points is None else points
    head = ["Title: * synthetic", "Date: none", "Command: ngspice-45",
            "Plotname: DC transfer characteristic", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    head += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    values = np.column_stack(columns).astype("<f8")
    return ("\n".join(head) + "\nBinary:\n").encode() + values.tobytes()


def run_output(run, drop=None, points_off=0, value=1.0e-6):
    """Rawfile bytes that ngspice would write for a run, with faults on request."""
    sign = 1.0 if run.polarity == "n" else -1.0
    data = b""
    for vbs in run.axes.vbs:
        for vds in run.axes.vds:
            for vgs in run.axes.vgs:
                count = len(vds) * len(vgs) + points_off
                names = ["v(v-sweep)", "v(g)", "v(d)", "v(b)"]
                gate = np.resize(np.tile(vgs, len(vds)), count)
                columns = [gate, sign * gate, sign * np.resize(np.repeat(vds, len(vgs)), count),
                           np.full(count, sign * vbs)]
                for index in range(1, len(run.lengths) + 1):
                    for quantity in grid.QUANTITIES:
                        name = run.vector(index, quantity)
                        if name == drop:
                            continue
                        names.append(f"i({name})" if quantity == "id" else name)
                        columns.append(np.full(count, value))
                data += plot_bytes(names, columns)
    return data


def write_run(folder, run, log="NAMSA-TABLE-END\n", **faults):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ngspice.log").write_text(log)
    (folder / build.RAWFILE).write_bytes(run_output(run, **faults))
    return folder


# ---------------------------------------------------------------------------
# Lengths
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("flavour", sorted(grid.FLAVOURS))
def test_length_one_step_below_minimum_refused_before_ngspice(flavour, tmp_path, monkeypatch):
    def no_run(*args, **kwargs):
        raise AssertionError("ngspice ran")
    monkeypatch.setattr(runner, "run_deck", no_run)
    lmin = grid.FLAVOURS[flavour]["lmin"]
    below = round(lmin - 0.01, 2)
    with pytest.raises(ValueError, match="below"):
        build.ensure_table(flavour, "tt", 27.0, folder=tmp_path, extra_lengths=(below,))
    with pytest.raises(ValueError, match="below"):
        build.build_tables([flavour], [("tt", 27.0)], tmp_path, extra_lengths=(below,))
    assert lmin in grid.lengths(flavour, (lmin,))
    assert not list(tmp_path.iterdir())


def test_named_lengths_below_minimum():
    assert build.table_run("pfet_01v8_lvt", "tt", 27, extra_lengths=(0.35,)).lengths[0] == 0.35
    with pytest.raises(ValueError, match="0.34 um is below pfet_01v8_lvt"):
        build.table_run("pfet_01v8_lvt", "tt", 27, extra_lengths=(0.34,))
    with pytest.raises(ValueError, match="0.14 um is below nfet_01v8"):
        build.table_run("nfet_01v8", "tt", 27, extra_lengths=(0.14,))


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("words, message", [
    (["--flavours", "nokit"], "unknown flavour 'nokit'"),
    (["--corners", "nokit"], "unknown corner 'nokit'"),
    (["--condition", "nokit:27"], "unknown corner 'nokit'"),
    (["--condition", "tt"], "not CORNER:TEMP"),
    (["--flavours", "pfet_01v8_lvt", "--lengths", "0.34"], "below"),
    (["--flavours", "pfet_01v8_lvt", "--widths", "0.41"], "0.41 um is below"),
    (["--temps", "warm"], "invalid float"),
])
def test_bad_arguments_exit_2_in_one_line(words, message, tmp_path, monkeypatch, capsys):
    def no_run(*args, **kwargs):
        raise AssertionError("ngspice ran")
    monkeypatch.setattr(runner, "run_deck", no_run)
    assert cli.main(["tables", "--folder", str(tmp_path)] + words) == 2
    error = capsys.readouterr().err
    assert len(error.strip().splitlines()) == 1
    assert message in error


def test_condition_selection():
    assert cli.conditions(None, None, []) == list(grid.DEFAULT_CONDITIONS)
    assert cli.conditions(["tt"], [27.0], []) == [("tt", 27.0)]
    assert cli.conditions(["ss", "ff"], None, []) == [("ss", -40.0), ("ff", 125.0)]
    assert cli.conditions(None, None, [("tt", 125.0)]) == [("tt", 125.0)]
    assert len(cli.conditions(None, [0.0], [])) == len(grid.CORNERS)


def test_failed_run_exits_1(tmp_path, monkeypatch, capsys):
    def failed(*args, **kwargs):
        raise runner.RunError("ngspice exit status 1")
    monkeypatch.setattr(runner, "run_deck", failed)
    assert cli.main(["tables", "--flavours", "nfet_01v8", "--corners", "tt",
                     "--folder", str(tmp_path)]) == 1
    assert "nfet_01v8 tt 27 C: ngspice exit status 1" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("flavour", ["nfet_01v8", "pfet_01v8"])
def test_reader_places_points_on_the_grid(flavour, tmp_path):
    run = small_run(flavour)
    arrays = build.read_run(write_run(tmp_path, run), run)
    assert set(arrays) == set(grid.QUANTITIES)
    assert arrays["gm"].shape == (2, 2, 2, 5)
    assert np.all(arrays["id"] == 1.0e-6)


def test_reader_fails_on_error_line(tmp_path):
    run = small_run()
    log = "Error: unknown subckt: x1 d g 0 b sky130_fd_pr__nokit\nNAMSA-TABLE-END\n"
    with pytest.raises(runner.RunError, match="ngspice reported"):
        build.read_run(write_run(tmp_path, run, log=log), run)


def test_reader_fails_on_missing_end_mark(tmp_path):
    run = small_run()
    with pytest.raises(runner.RunError, match="end mark"):
        build.read_run(write_run(tmp_path, run, log="binary raw file\n"), run)


def test_reader_fails_on_missing_vector(tmp_path):
    run = small_run()
    drop = run.vector(2, "gds")
    with pytest.raises(build.TableError, match=re.escape(f"no vector {drop}")):
        build.read_run(write_run(tmp_path, run, drop=drop), run)


def test_reader_fails_on_wrong_point_count(tmp_path):
    run = small_run()
    with pytest.raises(build.TableError, match="has 7 points, the grid needs 2 x 3 = 6"):
        build.read_run(write_run(tmp_path, run, points_off=1), run)


def test_reader_fails_on_wrong_plot_count(tmp_path):
    run = small_run()
    folder = write_run(tmp_path, run)
    longer = build.TableRun(run.flavour, "tt", 27.0, run.lengths,
                            build.Axes(run.axes.vgs, run.axes.vds, (0.0, -0.3, -0.6)))
    with pytest.raises(build.TableError, match="holds 4 plots, expected 6"):
        build.read_run(folder, longer)


def test_reader_fails_on_truncated_rawfile(tmp_path):
    run = small_run()
    folder = write_run(tmp_path, run)
    raw = folder / build.RAWFILE
    raw.write_bytes(raw.read_bytes()[:-100])
    with pytest.raises(build.TableError, match="truncated"):
        build.read_run(folder, run)
    raw.write_bytes(b"")
    with pytest.raises(build.TableError, match="holds 0 plots"):
        build.read_run(folder, run)


def test_reader_fails_on_nan(tmp_path):
    run = small_run()
    with pytest.raises(build.TableError, match="not finite"):
        build.read_run(write_run(tmp_path, run, value=float("nan")), run)


def test_reader_fails_on_text_rawfile(tmp_path):
    run = small_run()
    folder = write_run(tmp_path, run)
    (folder / build.RAWFILE).write_text("Title: x\nValues:\n 0 0.0\n")
    with pytest.raises(build.TableError, match="no Binary: line"):
        build.read_run(folder, run)


# ---------------------------------------------------------------------------
# Storage
# ---------------------------------------------------------------------------

def stored_table(folder, run, model_hash=None, name=None, **changes):
    header = {
        "flavour": run.flavour, "corner": run.corner, "temp_c": run.temp_c,
        "lengths_um": list(run.lengths), "vgs": list(run.axes.vgs_points),
        "vds": list(run.axes.vds_points), "vbs": list(run.axes.vbs),
        "finger_width_um": run.width_um, "quantities": list(grid.QUANTITIES),
        "format": grid.FORMAT, "ngspice": "ngspice-45",
        "model_hash": model_hash or build.model_hash(run.corner),
        "command": build.run_command(run),
    }
    header.update(changes)
    arrays = {quantity: np.ones(run.shape) for quantity in grid.QUANTITIES}
    path = pathlib.Path(folder) / (name or run.name)
    build.store_table(path, header, arrays)
    return path


def test_table_round_trip(tmp_path):
    table = build.load_table(stored_table(tmp_path, small_run()))
    assert table.arrays["cgg"].shape == (2, 2, 2, 5)
    assert list(table.vbs) == [0.0, -0.3]


def test_load_fails_on_truncated_npz(tmp_path):
    path = stored_table(tmp_path, small_run())
    path.write_bytes(path.read_bytes()[:2000])
    with pytest.raises(build.TableError, match="truncated or not an npz"):
        build.load_table(path)


def test_load_fails_on_wrong_hash(tmp_path):
    path = stored_table(tmp_path, small_run(), model_hash="0" * 64)
    with pytest.raises(build.StaleTableError, match="other model files"):
        build.load_table(path)


def test_load_fails_on_shape_against_header(tmp_path):
    path = stored_table(tmp_path, small_run())
    with np.load(path) as data:
        contents = dict(data)
    header = json.loads(str(contents.pop("header")))
    header["lengths_um"] = [0.5]
    build.store_table(path, header, contents)
    with pytest.raises(build.TableError, match=r"array id has shape \(2, 2, 2, 5\), "
                                               r"the header's grid needs \(1, 2, 2, 5\)"):
        build.load_table(path)


def test_load_fails_on_missing_quantity(tmp_path):
    path = stored_table(tmp_path, small_run())
    with np.load(path) as data:
        contents = dict(data)
    header = json.loads(str(contents.pop("header")))
    del contents["vth"]
    build.store_table(path, header, contents)
    with pytest.raises(build.TableError, match="no array vth"):
        build.load_table(path)


def test_model_hash_follows_every_included_file(tmp_path, monkeypatch):
    combined = tmp_path / "sky130A/libs.tech/combined"
    (combined / "corners").mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(
        ".lib tt\n.include corners/tt.spice\n.endl tt\n.lib ss\n.include corners/ss.spice\n"
        ".endl ss\n")
    (combined / "corners/tt.spice").write_text('.include "deep.spice"\n')
    (combined / "corners/deep.spice").write_text("* model cards\n")
    (combined / "corners/ss.spice").write_text("* other corner\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    first = build.model_hash("tt")
    (combined / "corners/ss.spice").write_text("* other corner, changed\n")
    assert build.model_hash("tt") == first
    (combined / "corners/deep.spice").write_text("* model cards, changed\n")
    assert build.model_hash("tt") != first
    (combined / "corners/tt.spice").write_text('.include "nokit.spice"\n')
    with pytest.raises(runner.RunError, match="nokit.spice, which does not exist"):
        build.model_hash("tt")


# ---------------------------------------------------------------------------
# Staleness
# ---------------------------------------------------------------------------

def test_table_of_another_format_is_stale(tmp_path):
    path = stored_table(tmp_path, small_run(), format=grid.FORMAT - 1)
    with pytest.raises(build.StaleTableError, match=f"has format {grid.FORMAT - 1}"):
        build.load_table(path)
    assert build.plan(small_run(), tmp_path) is not None


def test_table_of_another_ngspice_is_stale(tmp_path):
    path = stored_table(tmp_path, small_run(), ngspice="ngspice-44")
    with pytest.raises(build.StaleTableError, match="built by ngspice-44"):
        build.load_table(path)
    # the same table from this ngspice loads
    path = stored_table(tmp_path, small_run(), ngspice=build.ngspice_version())
    build.load_table(path)


def test_stale_table_rebuilt_current_table_kept(tmp_path, monkeypatch):
    runs = []

    def fake_run_deck(folder, deck_name, text, outputs=(), end_mark=None, timeout=None):
        runs.append(text)
        pathlib.Path(folder).mkdir(parents=True, exist_ok=True)
        (pathlib.Path(folder) / build.RAWFILE).write_bytes(b"")
        return ""

    def fake_read_run(folder, run):
        return {quantity: np.full(run.shape, 2.0) for quantity in grid.QUANTITIES}

    monkeypatch.setattr(runner, "run_deck", fake_run_deck)
    monkeypatch.setattr(build, "read_run", fake_read_run)
    run = build.table_run("nfet_01v8", "tt", 27.0)
    stored_table(tmp_path, run, model_hash="0" * 64)
    table = build.ensure_table("nfet_01v8", "tt", 27.0, folder=tmp_path)
    assert len(runs) == 1
    assert table.header["model_hash"] == build.model_hash("tt")
    assert np.all(table.arrays["gm"] == 2.0)
    build.ensure_table("nfet_01v8", "tt", 27.0, folder=tmp_path)
    assert len(runs) == 1
    table = build.ensure_table("nfet_01v8", "tt", 27.0, folder=tmp_path, extra_lengths=(0.3,))
    assert len(runs) == 2
    assert 0.3 in table.header["lengths_um"]
    build.ensure_table("nfet_01v8", "tt", 27.0, folder=tmp_path)
    assert len(runs) == 2


# ---------------------------------------------------------------------------
# Fixture
# ---------------------------------------------------------------------------

def test_fixture_matches_its_header():
    table = build.load_table(CASES / "char_nfet_01v8_tt_27.npz", check_hash=False)
    assert table.header["command"] == build.FIXTURE_COMMAND
    assert table.header["lengths_um"] == list(build.FIXTURE_LENGTHS)
    assert table.arrays["id"].shape == (2, 3, 14, 37)
    assert (CASES / "char_nfet_01v8_tt_27.npz").stat().st_size < 300_000


# ---------------------------------------------------------------------------
# Second simulation
# ---------------------------------------------------------------------------
# The direct op deck applies signed voltages itself, so it also checks the
# builder's orientation of the pfet sources.

OP_BIAS = {"vgs": 0.6, "vds": 0.9, "vbs": -0.3}


def direct_op(folder, flavour, length):
    sign = 1.0 if grid.FLAVOURS[flavour]["polarity"] == "n" else -1.0
    model = f"sky130_fd_pr__{flavour}"
    vector = f"@m.x1.m{model}"
    text = "\n".join([
        f"* direct op {model}",
        f".lib {runner.kit_library()} tt",
        ".temp 27",
        f"Vg g 0 {sign * OP_BIAS['vgs']:g}",
        f"Vd d 0 {sign * OP_BIAS['vds']:g}",
        f"Vb b 0 {sign * OP_BIAS['vbs']:g}",
        f"X1 d g 0 b {model} W={grid.FINGER_WIDTH_UM:g} L={length:g} nf=1",
        ".control",
        "op",
        "print " + " ".join(f"{vector}[{quantity}]" for quantity in grid.QUANTITIES),
        "echo OP-END",
        ".endc",
        ".end",
        "",
    ])
    log = runner.run_deck(folder, "op.sp", text, end_mark="OP-END")
    values = {}
    for quantity in grid.QUANTITIES:
        match = re.search(rf"{re.escape(vector)}\[{quantity}\] = ({runner.NUMBER})", log)
        assert match, f"op printed no {quantity}"
        values[quantity] = float(match.group(1))
    return values


@pytest.mark.ngspice
@pytest.mark.parametrize("flavour", ["nfet_01v8", "pfet_01v8_lvt"])
def test_stored_values_equal_a_direct_op(flavour, tmp_path):
    axes = build.Axes(vgs=(np.array([0.0, 0.2]), np.array([0.4, 0.6, 0.8])),
                      vds=(np.array([0.0, 0.3]), np.array([0.9])),
                      vbs=(0.0, -0.3))
    run = build.table_run(flavour, "tt", 27.0, axes=axes,
                          lengths=(grid.FLAVOURS[flavour]["lmin"], 1.0))
    table = build.load_table(build.build_table(run, tmp_path / "tables"))
    point = (1, list(table.vbs).index(OP_BIAS["vbs"]), list(table.vds).index(OP_BIAS["vds"]),
             list(table.vgs).index(OP_BIAS["vgs"]))
    direct = direct_op(tmp_path / "op", flavour, 1.0)
    for quantity in grid.QUANTITIES:
        stored = table.arrays[quantity][point]
        assert stored == pytest.approx(direct[quantity], rel=5e-3), quantity


# ---------------------------------------------------------------------------
# Lengths named by specs and designs
# ---------------------------------------------------------------------------

def test_named_lengths_from_specs_and_designs(tmp_path):
    (tmp_path / "specs").mkdir()
    (tmp_path / "designs/ldo").mkdir(parents=True)
    (tmp_path / "specs/ldo.yaml").write_text("l_dict:\n  ser: [1.0e-6, 1.5e-6]\n  amp_in: 0.15e-6\n")
    (tmp_path / "designs/ldo/design.yaml").write_text("l_dict:\n  ser: 3.0e-6\n")
    assert grid.named_lengths(tmp_path) == (0.15, 1.0, 1.5, 3.0)
    named = grid.named_lengths(tmp_path)
    assert grid.flavour_lengths("pfet_01v8_lvt", named) == (1.0, 1.5, 3.0)
    assert grid.flavour_lengths("nfet_01v8", named) == named


@pytest.mark.parametrize("text, message", [
    ("l_dict: [1.0e-6\n", "not YAML"),
    ("l_dict:\n  ser: -1.0e-6\n", "not a length in m"),
    ("l_dict:\n  ser: [1.0e-6, nokit]\n", "not a length in m"),
    ("l_dict: 1.0e-6\n", "not a mapping"),
])
def test_named_lengths_refuse_garbled_files(tmp_path, text, message):
    (tmp_path / "specs").mkdir()
    (tmp_path / "specs/bad.yaml").write_text(text)
    with pytest.raises(ValueError, match=message):
        grid.named_lengths(tmp_path)


# ---------------------------------------------------------------------------
# Finger widths
# ---------------------------------------------------------------------------

def test_table_names_carry_a_finger_width_other_than_the_grids():
    assert grid.table_name("nfet_01v8", "ss", -40.0) == "nfet_01v8_ss_-40.npz"
    assert grid.table_name("nfet_01v8", "ss", -40.0, grid.FINGER_WIDTH_UM) == \
        "nfet_01v8_ss_-40.npz"
    assert grid.table_name("pfet_01v8_lvt", "tt", 27.0, 8.0) == "pfet_01v8_lvt_tt_27_w8.npz"
    run = build.table_run("pfet_01v8_lvt", "tt", 27.0, width_um=8.0)
    assert run.name == "pfet_01v8_lvt_tt_27_w8.npz"
    assert "W=8 " in build.deck_text(run)
    assert build.run_command(run).endswith("--widths 8")


def test_finger_width_just_below_the_least_refused():
    assert build.table_run("nfet_01v8", "tt", 27.0, width_um=grid.WMIN_UM).width_um == \
        grid.WMIN_UM
    with pytest.raises(ValueError, match="0.419 um is below nfet_01v8's minimum of 0.42 um"):
        build.table_run("nfet_01v8", "tt", 27.0, width_um=0.419)
    for garbled in (True, "8", float("nan")):
        with pytest.raises(ValueError, match="not a number"):
            grid.check_width("nfet_01v8", garbled)


def test_stored_width_other_than_asked_rebuilds(tmp_path):
    run = build.table_run("pfet_01v8_lvt", "tt", 27.0, width_um=8.0)
    stored_table(tmp_path, run)
    assert build.plan(run, tmp_path) is None
    other = dataclasses.replace(run, width_um=4.0)
    # the file of width 8 under the name of width 4 is not current for width 4
    (tmp_path / run.name).rename(tmp_path / other.name)
    assert build.plan(other, tmp_path) is not None


def test_named_widths_from_designs(tmp_path):
    (tmp_path / "designs/ldo").mkdir(parents=True)
    (tmp_path / "designs/ldo/design.yaml").write_text(
        "type_dict: {ser: p, amp_in: n, bleed: n}\n"
        "th_dict: {ser: lvt, amp_in: standard, bleed: standard}\n"
        "w_dict: {ser: 4.0e-6, amp_in: 1.0e-6, bleed: 2.0e-6}\n"
        "wm_dict: {ser: 2, amp_in: 1, bleed: 1}\n")
    assert grid.named_widths(tmp_path) == {"nfet_01v8": (1.0, 2.0), "pfet_01v8_lvt": (8.0,)}


@pytest.mark.parametrize("text, message", [
    ("w_dict: [1.0e-6\n", "not YAML"),
    ("w_dict: 1.0e-6\n", "not a mapping"),
    ("type_dict: {ser: p}\nth_dict: {ser: lvt}\nw_dict: {ser: -1.0e-6}\n", "not a positive"),
    ("type_dict: {ser: p}\nth_dict: {ser: nokit}\nw_dict: {ser: 1.0e-6}\n", "no known flavour"),
    ("type_dict: {ser: p}\nth_dict: {ser: lvt}\nw_dict: {ser: 0.41e-6}\n", "below"),
])
def test_named_widths_refuse_garbled_designs(tmp_path, text, message):
    (tmp_path / "designs/bad").mkdir(parents=True)
    (tmp_path / "designs/bad/design.yaml").write_text(text)
    with pytest.raises(ValueError, match=message):
        grid.named_widths(tmp_path)


def test_build_tables_adds_each_named_width(tmp_path, monkeypatch):
    built = []

    def fake_build_table(run, folder, command=None, name=None, work=None):
        built.append(run.name)
        return pathlib.Path(folder) / run.name

    monkeypatch.setattr(build, "build_table", fake_build_table)
    build.build_tables(["nfet_01v8", "pfet_01v8_lvt"], [("tt", 27.0)], tmp_path,
                       widths={"pfet_01v8_lvt": (8.0,)}, stream=io.StringIO())
    assert sorted(built) == ["nfet_01v8_tt_27.npz", "pfet_01v8_lvt_tt_27.npz",
                             "pfet_01v8_lvt_tt_27_w8.npz"]


# ---------------------------------------------------------------------------
# Generated deck
# ---------------------------------------------------------------------------

def test_written_deck_names_its_generator(tmp_path, monkeypatch):
    def ngspice(command, **options):
        return subprocess.CompletedProcess(command, 1, "", "")

    monkeypatch.setattr(runner.subprocess, "run", ngspice)
    run = small_run()
    with pytest.raises(runner.RunError, match="exit status 1"):
        build.build_table(run, tmp_path)
    deck = tmp_path / "runs" / pathlib.Path(run.name).stem / build.DECK
    lines = deck.read_text().splitlines()
    assert lines[0].startswith("* namsa table")
    assert lines[1] == "* generated by namsa/char/build.py; do not edit"


# ---------------------------------------------------------------------------
# Thick-oxide flavour
# ---------------------------------------------------------------------------
# The kit bins sky130_fd_pr__nfet_g5v0d10v5 from L 0.5 um and W 0.42 um.

THICK = "nfet_g5v0d10v5"


def test_thick_oxide_flavour_on_the_grid():
    assert grid.FLAVOURS[THICK] == {"polarity": "n", "lmin": 0.5}
    assert grid.KINDS[("n", "g5v0d10v5")] == THICK
    assert ("p", "g5v0d10v5") not in grid.KINDS
    assert grid.lengths(THICK) == (0.5, 0.75, 1.0, 2.0, 4.0, 8.0)
    assert grid.lengths(THICK, (1.5,)) == (0.5, 0.75, 1.0, 1.5, 2.0, 4.0, 8.0)


def test_thick_oxide_deck():
    run = build.table_run(THICK, "sf", -40.0, extra_lengths=(1.5,), width_um=6.0)
    assert run.name == "nfet_g5v0d10v5_sf_-40_w6.npz"
    assert run.polarity == "n"
    text = build.deck_text(run)
    assert "X1 d g 0 b sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.5 nf=1" in text
    assert "X7 d g 0 b sky130_fd_pr__nfet_g5v0d10v5 W=6 L=8 nf=1" in text
    # the nfet orientation: sources from the node to ground
    assert "Vg g 0 0" in text and "Vb b 0 0" in text
    assert f"save @m.x1.m{run.model}[id]" in text


def test_thick_oxide_named_widths(tmp_path):
    (tmp_path / "designs/ldo").mkdir(parents=True)
    design = yaml.safe_load((ROOT / "tests/cases/window/g5_input.yaml").read_text())
    (tmp_path / "designs/ldo/design.yaml").write_text(yaml.safe_dump(design))
    widths = grid.named_widths(tmp_path)
    assert widths[THICK] == (6.0,)
    assert widths["nfet_01v8"] == (1.0,)
    design["type_dict"]["amp_load"], design["th_dict"]["amp_load"] = "p", "g5v0d10v5"
    (tmp_path / "designs/ldo/design.yaml").write_text(yaml.safe_dump(design))
    with pytest.raises(ValueError, match="amp_load has no known flavour"):
        grid.named_widths(tmp_path)


@pytest.mark.ngspice
@pytest.mark.parametrize("corner, temp_c", grid.DEFAULT_CONDITIONS)
@pytest.mark.parametrize("width_um", [1.0, 6.0])
def test_thick_oxide_tables_hold_the_named_lengths(corner, temp_c, width_um):
    # tables of build/tables, built by `namsa tables --flavours nfet_g5v0d10v5
    # --widths 6` when missing
    table = build.ensure_table(THICK, corner, temp_c, folder=ROOT / "build/tables",
                               named=grid.named_lengths(ROOT), width_um=width_um)
    lengths = table.header["lengths_um"]
    assert {0.5, 0.75, 1.0, 2.0, 4.0, 8.0} <= set(lengths)
    for length in grid.flavour_lengths(THICK, grid.named_lengths(ROOT)):
        assert length in lengths
    assert table.header["finger_width_um"] == width_um
    assert table.header["flavour"] == THICK
