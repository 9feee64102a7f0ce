# ---------------------------------------------------------------------------
# test_mismatch.py    checks of the amplifier offset prediction
# ---------------------------------------------------------------------------

import dataclasses
import math
import re
import shlex
import shutil
import statistics
import subprocess

import pytest

from namsa import dcop, mismatch, netlist, runner
from namsa.mismatch import MismatchError

ROOT     = mismatch.ROOT
RUN_FILE = ROOT / "tests/cases/ldo_mismatch_tt.csv"
RUN_OUT  = "tests/cases/ldo_mismatch_tt.csv"
# the hand-sized LDO of plan step 1, on which the issue holds mismatch.py to ngspice
HAND_CELL   = "tests/cases/ldo_hand/ldo.spice"
HAND_DESIGN = "tests/cases/ldo_hand/design.yaml"
CELL     = ROOT / HAND_CELL
DESIGN   = ROOT / HAND_DESIGN

# condition of the committed run, as the issue names it
CORNER   = "tt"
TEMP_C   = 27
VDD_V    = 1.35
LOAD_A   = 1.0e-3
SAMPLES  = 40

# the issue's agreement between prediction and Monte Carlo
AGREEMENT = 0.25

NFET  = "sky130_fd_pr__nfet_01v8"
KEY   = f"sw_mm_vth0_{NFET}"
DRAW  = "mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"


def relative_error(predicted, measured):
    return abs(predicted - measured) / measured


# ---------------------------------------------------------------------------
# Shared runs
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def design():
    return netlist.load_design(DESIGN)


@pytest.fixture(scope="module")
def committed():
    return mismatch.read_run(RUN_FILE)


@pytest.fixture(scope="module")
def table_point(design):
    return dcop.solve(design, CORNER, TEMP_C, VDD_V, LOAD_A)


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    """One ngspice op of the cell at tt with mismatch off."""
    return mismatch.nominal_point(CELL, tmp_path_factory.mktemp("nominal"))


@pytest.fixture(scope="module")
def rerun(committed, tmp_path_factory):
    """One ngspice op of the committed run's worst seed, in a fresh folder."""
    _, rows = committed
    seed = mismatch.summarize(rows).worst_seed
    return mismatch.run_sample(seed, CELL, tmp_path_factory.mktemp("rerun"))


def amplifier_geometry(design):
    """Model, L, W and mult of each amplifier device as the netlist writes them."""
    cell_lines = CELL.read_text().splitlines()
    geometry = {}
    for instance in netlist.ldo_instances(design):
        if instance["name"] not in mismatch.AMPLIFIER:
            continue
        line = netlist.instance_line(instance)
        assert line in cell_lines, f"{instance['name']} differs in {mismatch.CELL}"
        fields = dict(field.split("=") for field in line.split()[6:])
        assert fields["mult"] == fields["m"]
        geometry[instance["name"]] = (instance["model"], float(fields["L"]),
                                      float(fields["W"]), int(fields["mult"]))
    assert sorted(geometry) == sorted(mismatch.AMPLIFIER)
    return geometry


# ---------------------------------------------------------------------------
# Prediction against the committed run
# ---------------------------------------------------------------------------

def test_table_prediction_within_25_percent_of_run(design, committed, table_point):
    _, rows = committed
    predicted = mismatch.offset_sigma(design, table_point.devices).sigma
    measured = mismatch.summarize(rows).sigma
    print(f"\noffset sigma, gm from tables   {predicted * 1e3:.3f} mV")
    print(f"vout sigma, {len(rows)}-sample run     {measured * 1e3:.3f} mV")
    assert relative_error(predicted, measured) <= AGREEMENT, \
        f"predicted {predicted * 1e3:.3f} mV, run {measured * 1e3:.3f} mV"


def test_ngspice_gm_prediction_within_25_percent_of_run(design, committed, nominal):
    _, rows = committed
    _, devices = nominal
    predicted = mismatch.offset_sigma(design, devices).sigma
    measured = mismatch.summarize(rows).sigma
    print(f"\noffset sigma, gm from ngspice  {predicted * 1e3:.3f} mV")
    print(f"vout sigma, {len(rows)}-sample run     {measured * 1e3:.3f} mV")
    assert relative_error(predicted, measured) <= AGREEMENT, \
        f"predicted {predicted * 1e3:.3f} mV, run {measured * 1e3:.3f} mV"


def test_offset_terms_use_the_netlist_area(design, table_point):
    geometry = amplifier_geometry(design)
    offset = mismatch.offset_sigma(design, table_point.devices)
    assert [term.name for term in offset.terms] == mismatch.AMPLIFIER
    for term in offset.terms:
        model, l_um, w_um, mult = geometry[term.name]
        assert term.area_um2 == pytest.approx(l_um * w_um * mult, rel=1e-12)
        assert term.sigma_vt == mismatch.threshold_sigma(model, l_um, w_um, mult)
    assert offset.sigma == pytest.approx(
        math.sqrt(sum(term.referred ** 2 for term in offset.terms)), rel=1e-12)


def test_one_draw_per_finger_scales_by_root_of_fingers(design, table_point):
    whole = mismatch.offset_sigma(design, table_point.devices)
    finger = mismatch.offset_sigma(design, table_point.devices, fingers_per_draw=1)
    geometry = amplifier_geometry(design)
    for whole_term, finger_term in zip(whole.terms, finger.terms):
        mult = geometry[whole_term.name][3]
        assert finger_term.sigma_vt == pytest.approx(whole_term.sigma_vt * math.sqrt(mult),
                                                     rel=1e-9)


@pytest.mark.parametrize("step", [-8, 8])
def test_unequal_load_legs_take_their_own_area(step):
    sized = netlist.load_design(ROOT / "designs/ldo/design.yaml")
    fingers = sized["nf_dict"]["amp_load"]
    design = dict(sized, output_leg={"amp_load": fingers + step})
    point = dcop.solve(design, CORNER, TEMP_C, VDD_V, LOAD_A)
    offset = mismatch.offset_sigma(design, point.devices)
    terms = {term.name: term for term in offset.terms}
    load = {i["name"]: i for i in netlist.ldo_instances(design)}["XMld_d"]
    model, l_um, w_um = load["model"], load["params"]["l"], load["params"]["w"]
    for name, count in (("XMld_d", fingers), ("XMld_o", fingers + step)):
        assert terms[name].area_um2 == pytest.approx(l_um * w_um * count, rel=1e-12)
        assert terms[name].sigma_vt == mismatch.threshold_sigma(model, l_um, w_um, count)
    # the leg of fewer fingers has the larger threshold sigma
    assert (terms["XMld_o"].sigma_vt - terms["XMld_d"].sigma_vt) * step < 0
    assert terms["XMld_o"].sigma_vt == pytest.approx(
        terms["XMld_d"].sigma_vt * math.sqrt(fingers / (fingers + step)), rel=1e-9)
    assert offset.sigma == pytest.approx(
        math.sqrt(sum(term.referred ** 2 for term in offset.terms)), rel=1e-12)


@pytest.mark.parametrize("gm", [0.0, -1e-6, float("nan"), float("inf"), True, None])
def test_bad_gm_refused(design, table_point, gm):
    devices = {name: mismatch.DeviceGm(name, "x", device.gm)
               for name, device in table_point.devices.items()}
    devices["XMld_o"] = mismatch.DeviceGm("XMld_o", "x", gm)
    with pytest.raises(MismatchError, match="gm must be positive"):
        mismatch.offset_sigma(design, devices)


def test_missing_device_refused(design, table_point):
    devices = {name: device for name, device in table_point.devices.items()
               if name != "XMin_o"}
    with pytest.raises(MismatchError, match="no device XMin_o"):
        mismatch.offset_sigma(design, devices)


# ---------------------------------------------------------------------------
# Committed run is current
# ---------------------------------------------------------------------------

def test_run_cell_is_the_hand_sized_ldo(design, committed):
    header, _ = committed
    assert header["cell"] == HAND_CELL
    assert CELL.read_text() == netlist.ldo_text(design, HAND_DESIGN)
    assert header["cell_sha256"] == mismatch.cell_hash(CELL)


def test_run_header_command_and_samples(committed):
    header, rows = committed
    argv = shlex.split(header["command"])
    assert argv[:3] == ["python3", "-m", "namsa.mismatch"]
    args = mismatch.build_parser().parse_args(argv[3:])
    assert args.command == "run"
    assert args.out == RUN_OUT
    assert args.cell == header["cell"]
    assert args.samples == int(header["samples"]) == len(rows) == SAMPLES
    assert [row["seed"] for row in rows] == list(range(args.seed, args.seed + args.samples))
    assert header["condition"] == mismatch.run_condition()
    assert mismatch.condition_of(args) == mismatch.parse_condition(header["condition"]) \
        == mismatch.DEFAULT_CONDITION


def test_run_condition_is_the_issue_condition():
    assert (mismatch.CORNER, mismatch.TEMP_C, mismatch.VDD_V, mismatch.LOAD_A) \
        == (CORNER, TEMP_C, VDD_V, LOAD_A)


def test_rerun_of_one_seed_reproduces_its_row(committed, rerun):
    _, rows = committed
    row = next(row for row in rows if row["seed"] == rerun["seed"])
    print(f"\nseed {row['seed']} vout: run file {row['vout_v']:.10e} V, "
          f"rerun {rerun['vout_v']:.10e} V")
    assert abs(rerun["vout_v"] - row["vout_v"]) <= 1e-6
    for column in mismatch.COLUMNS[2:]:
        assert rerun[column] == pytest.approx(row[column], rel=1e-9)


def test_nominal_vout_matches_header(committed, nominal):
    header, _ = committed
    vout, _ = nominal
    assert abs(vout - float(header["nominal_vout_v"])) <= 1e-6


# ---------------------------------------------------------------------------
# Sigma per device
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", mismatch.AMPLIFIER)
def test_device_sigma_matches_run(design, committed, name):
    _, rows = committed
    model, l_um, w_um, mult = amplifier_geometry(design)[name]
    predicted = mismatch.threshold_sigma(model, l_um, w_um, mult)
    measured = statistics.stdev(row[f"delvto_{name.lower()}_v"] for row in rows)
    print(f"\n{name} delvto sigma: predicted {predicted * 1e3:.3f} mV, "
          f"run {measured * 1e3:.3f} mV")
    assert relative_error(predicted, measured) <= AGREEMENT


def test_sigma_follows_the_kit_expressions():
    # hand evaluation of the kit's delvto expressions of the two flavours
    nfet = 3.356e-3 / math.sqrt(4 * 1 * 2) * (0.008 * 8 / 4 + 0.992) \
        * (0.035 * 7 / 1 + 0.965) * (0.001 * 56 / (1 * 4) + 0.999)
    pfet = 1.089e-2 / math.sqrt(2 * 8 * 4)
    assert mismatch.threshold_sigma("nfet_01v8", 4, 1, 2) == pytest.approx(nfet, rel=1e-9)
    assert mismatch.threshold_sigma("pfet_01v8_lvt", 2, 8, 4) == pytest.approx(pfet, rel=1e-9)


# ---------------------------------------------------------------------------
# Matching constants from the kit
# ---------------------------------------------------------------------------

@pytest.fixture
def kit_copy(tmp_path):
    global_path, fet_path = mismatch.kit_files()
    global_copy = tmp_path / "models_global.spice"
    fet_copy = tmp_path / "models_fet.spice"
    shutil.copy(global_path, global_copy)
    shutil.copy(fet_path, fet_copy)
    return global_copy, fet_copy


def constant_text(global_path):
    match = re.search(rf"^\+ {KEY} = (\S+)", global_path.read_text(), re.MULTILINE)
    assert match, f"{KEY} not found in {global_path}"
    return match.group(1)


def set_constant(global_path, new_text):
    text = global_path.read_text()
    old_line = f"{KEY} = {constant_text(global_path)}"
    changed = text.replace(old_line, new_text)
    assert changed != text
    global_path.write_text(changed)


def test_constant_of_the_copy_equals_the_kit(kit_copy):
    global_path, _ = mismatch.kit_files()
    for flavour in mismatch.FLAVOURS:
        assert mismatch.matching_constant(flavour, kit_copy[0]) \
            == mismatch.matching_constant(flavour, global_path)
    assert mismatch.matching_constant("nfet_01v8", kit_copy[0]) \
        == float(constant_text(kit_copy[0]))


def test_changed_constant_changes_the_result(kit_copy):
    global_copy, _ = kit_copy
    constant = mismatch.matching_constant("nfet_01v8", global_copy)
    sigma = mismatch.threshold_sigma("nfet_01v8", 4, 1, 2, kit_copy)
    other = mismatch.matching_constant("nfet_01v8_lvt", global_copy)
    set_constant(global_copy, f"{KEY} = {2 * constant!r}")
    assert mismatch.matching_constant("nfet_01v8", global_copy) == pytest.approx(2 * constant)
    assert mismatch.threshold_sigma("nfet_01v8", 4, 1, 2, kit_copy) \
        == pytest.approx(2 * sigma, rel=1e-9)
    assert mismatch.matching_constant("nfet_01v8_lvt", global_copy) == other


def test_changed_delvto_changes_the_result(kit_copy):
    _, fet_copy = kit_copy
    sigma = mismatch.threshold_sigma("nfet_01v8", 4, 1, 2, kit_copy)
    text = fet_copy.read_text()
    # the width factor of the nfet_01v8 delvto becomes 3
    old = "swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*"
    assert text.count(old) == 1
    fet_copy.write_text(text.replace(old, "swx_vth*(0.008*8/l+0.992)*3*"))
    changed = mismatch.threshold_sigma("nfet_01v8", 4, 1, 2, kit_copy)
    assert changed == pytest.approx(sigma * 3 / (0.035 * 7 / 1 + 0.965), rel=1e-9)


def test_small_positive_constant_accepted(kit_copy):
    global_copy, _ = kit_copy
    set_constant(global_copy, f"{KEY} = 1e-9")
    assert mismatch.matching_constant("nfet_01v8", global_copy) == 1e-9


@pytest.mark.parametrize("new_text, message", [
    ("", "no sw_mm_vth0"),
    (f"* + {KEY} = 3.356e-03", "no sw_mm_vth0"),
    (f"+ {KEY} = {{3.356e-03*agauss(1,0.1,1)}}", "not a positive constant"),
    (f"+ {KEY} = 0", "not a positive constant"),
    (f"+ {KEY} = -3.356e-03", "not a positive constant"),
    (f"+ {KEY} = {{3.356e-03*undefined_name}}", "not defined"),
    (f"+ {KEY} = 3.356m", "cannot parse"),
])
def test_bad_constant_refused(kit_copy, new_text, message):
    global_copy, _ = kit_copy
    # the whole line of the constant is replaced, an empty line removes it
    text = global_copy.read_text()
    line = next(line for line in text.splitlines() if f"{KEY} =" in line)
    global_copy.write_text(text.replace(line, new_text))
    with pytest.raises(MismatchError, match=message):
        mismatch.matching_constant("nfet_01v8", global_copy)
    with pytest.raises(MismatchError):
        mismatch.threshold_sigma("nfet_01v8", 4, 1, 2, kit_copy)


def test_missing_files_refused(tmp_path):
    global_path, fet_path = mismatch.kit_files()
    missing = tmp_path / "missing.spice"
    with pytest.raises(MismatchError, match="no global model file"):
        mismatch.matching_constant("nfet_01v8", missing)
    with pytest.raises(MismatchError, match="no global model file"):
        mismatch.threshold_sigma("nfet_01v8", 4, 1, 2, (missing, fet_path))
    with pytest.raises(MismatchError, match="no fet model file"):
        mismatch.threshold_sigma("nfet_01v8", 4, 1, 2, (global_path, missing))


@pytest.mark.parametrize("flavour", ["nokit", "sky130_fd_pr__nokit", "nfet_01v8_nokit", ""])
def test_unknown_flavour_refused(flavour):
    global_path, _ = mismatch.kit_files()
    with pytest.raises(MismatchError, match="unknown flavour"):
        mismatch.matching_constant(flavour, global_path)
    with pytest.raises(MismatchError, match="unknown flavour"):
        mismatch.threshold_sigma(flavour, 4, 1, 2)


# ---------------------------------------------------------------------------
# Synthetic fet file
# ---------------------------------------------------------------------------

def synthetic_fet(tmp_path, delvto, extra=""):
    path = tmp_path / "models_fet.spice"
    path.write_text(f"""* synthetic fet file
.subckt  {NFET}  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
M{NFET}  d g s b nshort_model l = {{l}} w = {{w}} nf = {{nf}}
* + deltox = sw_mm_tox_lv*{DRAW}
+ delvto = {{{delvto}}}
{extra}

.model nshort_model.1 nmos
+ level = 54
.ends {NFET}
""")
    return mismatch.kit_files()[0], path


def test_synthetic_flavour_gives_constant_over_root_area(tmp_path):
    kit = synthetic_fet(tmp_path, f"sw_vth0_{NFET}+{KEY}*{DRAW}")
    assert mismatch.active_terms(kit[1], NFET) == [KEY]
    constant = mismatch.matching_constant("nfet_01v8", kit[0])
    assert mismatch.threshold_sigma("nfet_01v8", 4, 1, 2, kit) \
        == pytest.approx(constant / math.sqrt(8), rel=1e-12)


def test_extra_mismatch_term_refused(tmp_path):
    kit = synthetic_fet(tmp_path, f"{KEY}*{DRAW}", extra=f"+ deltox = {{sw_mm_tox_lv*{DRAW}}}")
    with pytest.raises(MismatchError, match="applies mismatch terms"):
        mismatch.threshold_sigma("nfet_01v8", 4, 1, 2, kit)


@pytest.mark.parametrize("delvto, message", [
    (f"{KEY}*{DRAW}+1e-3*AGAUSS(0,1.0,1)", "2 random draws"),
    (f"{KEY}*mismatch_factor*MC_MM_SWITCH/sqrt(l*w*mult)", "0 random draws"),
    (f"({KEY}*{DRAW})**2", "not linear"),
    (f"{KEY}*{DRAW}*0", "draws no threshold mismatch"),
    (f"{KEY}*{DRAW}*temper", "not defined"),
])
def test_bad_delvto_refused(tmp_path, delvto, message):
    kit = synthetic_fet(tmp_path, delvto)
    with pytest.raises(MismatchError, match=message):
        mismatch.threshold_sigma("nfet_01v8", 4, 1, 2, kit)


def test_flavour_without_subcircuit_refused(tmp_path):
    kit = synthetic_fet(tmp_path, f"{KEY}*{DRAW}")
    with pytest.raises(MismatchError, match="no subcircuit"):
        mismatch.threshold_sigma("nfet_01v8_lvt", 4, 1, 2, kit)


def test_transistor_without_delvto_refused(tmp_path):
    global_path, fet_path = synthetic_fet(tmp_path, f"{KEY}*{DRAW}")
    fet_path.write_text(fet_path.read_text().replace("+ delvto", "+ mulu0"))
    with pytest.raises(MismatchError, match="no delvto"):
        mismatch.threshold_sigma("nfet_01v8", 4, 1, 2, (global_path, fet_path))


# ---------------------------------------------------------------------------
# Geometry limits
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("l_um, w_um, fingers", [
    (0, 1, 2), (-4, 1, 2), (0.0, 1, 2), (float("nan"), 1, 2), (float("inf"), 1, 2),
    (True, 1, 2), ("4", 1, 2),
    (4, -1, 2), (4, 0, 2), (4, None, 2),
    (4, 1, 0), (4, 1, -1), (4, 1, True), (4, 1, False), (4, 1, 2.0),
])
def test_bad_geometry_refused(l_um, w_um, fingers):
    with pytest.raises(MismatchError, match="must be"):
        mismatch.threshold_sigma("nfet_01v8", l_um, w_um, fingers)


def test_geometry_just_inside_accepted():
    one = mismatch.threshold_sigma("nfet_01v8", 4, 1, 1)
    assert one > 0
    assert mismatch.threshold_sigma("nfet_01v8", 4, 1, 4) == pytest.approx(one / 2, rel=1e-12)
    assert mismatch.threshold_sigma("pfet_01v8_lvt", 1e-3, 1e-3, 1) > 0


# ---------------------------------------------------------------------------
# Expression evaluator
# ---------------------------------------------------------------------------

def evaluate(definitions, name="a", draw=0.0):
    return mismatch.Expression(definitions, "test").value(name, draw)


def test_arithmetic():
    definitions = {"a": "{2*(3+4)/7 - 2**3 + sqrt(16) + abs(-1) + max(1,2) + min(3,4) + exp(0)}",
                   "b": "'-a/5 + +1'", "C": "{B * 10}"}
    assert evaluate(definitions) == (5.0, 0)
    assert evaluate(definitions, "b") == (0.0, 0)
    # names are case-insensitive, as in SPICE
    assert evaluate(definitions, "c") == (0.0, 0)
    assert evaluate({"a": "1.5e-3"}) == (1.5e-3, 0)


def test_unknown_name_refused():
    with pytest.raises(MismatchError, match="parameter x is not defined"):
        evaluate({"a": "{2*x}"})


@pytest.mark.parametrize("definitions", [
    {"a": "{a+1}"},
    {"a": "{b*2}", "b": "{c}", "c": "{a}"},
])
def test_self_reference_refused(definitions):
    with pytest.raises(MismatchError, match="refers to itself"):
        evaluate(definitions)


@pytest.mark.parametrize("text", [
    "{5 % 2}", "{5 // 2}", "{1 ^ 2}", "{foo(1)}", "{1 if 1 else 2}", "{1 > 0}",
    "{math.sqrt(4)}", "{[1]}", "{1j}", "{not 1}",
])
def test_unsupported_term_refused(text):
    with pytest.raises(MismatchError, match="unsupported term"):
        evaluate({"a": text})


@pytest.mark.parametrize("text", ["{1/0}", "{sqrt(-1)}", "{(-8)**0.5}", "{exp(1000)}",
                                  "{1e999}", "{sqrt(1,2)}", "{sqrt(x=4)}", "{max()}",
                                  "{agauss(0,1,0)}"])
def test_arithmetic_fault_refused(text):
    with pytest.raises(MismatchError):
        evaluate({"a": text})


@pytest.mark.parametrize("text", ["{2*(3}", "{}", "3.356m", "{1 2}"])
def test_garbled_text_refused(text):
    with pytest.raises(MismatchError, match="cannot parse"):
        evaluate({"a": text})


def test_agauss_draw_and_count():
    # agauss(nominal, variation, sigmas) is nominal + variation/sigmas times the draw
    assert evaluate({"a": "{agauss(1, 0.3, 3)}"}, draw=2.0) == (pytest.approx(1.2), 1)
    assert evaluate({"a": "{AGAUSS(0,1,1) + agauss(0,1,1)}"}, draw=1.0) == (2.0, 2)
    # a parameter holds one draw however often it is named
    assert evaluate({"a": "{b + b}", "b": "{agauss(0,1,1)}"}, draw=1.0) == (2.0, 1)
    # the count starts again at each evaluation
    expression = mismatch.Expression({"a": "{agauss(0,1,1)}"}, "test")
    assert expression.value("a", 1.0) == (1.0, 1)
    assert expression.value("a", -1.0) == (-1.0, 1)


@pytest.mark.parametrize("text", ["{agauss(0,1)}", "{agauss(0,1,1,1)}", "{agauss(0,1,sigma=1)}"])
def test_agauss_argument_count_refused(text):
    with pytest.raises(MismatchError, match="needs 3 arguments"):
        evaluate({"a": text})


# ---------------------------------------------------------------------------
# Run file
# ---------------------------------------------------------------------------

def run_rows():
    values = [(7, 0.9981615728, 1.4164291969e-03, -2.2794705200e-04, -7.2616061340e-04,
               1.2083801029e-03),
              (8, 1.0008365116, 2.7826318704e-03, -3.9751933520e-04, -9.0668308000e-04,
               -1.2159074140e-04),
              (9, 1.0014671273, 2.6731233439e-04, 8.3474662298e-04, -1.6427510360e-03,
               -1.2901484080e-03)]
    return [dict(zip(mismatch.COLUMNS, row)) for row in values]


def run_header():
    return {"command":        "python3 -m namsa.mismatch run --samples 3 --seed 7 --out x.csv",
            "cell":           mismatch.CELL,
            "cell_sha256":    "0" * 64,
            "condition":      mismatch.run_condition(),
            "samples":        "3",
            "nominal_vout_v": "9.9743675340e-01"}


@pytest.fixture
def run_file(tmp_path):
    path = tmp_path / "run.csv"
    mismatch.write_run(path, run_rows(), run_header())
    return path


def test_run_file_round_trip(run_file):
    header, rows = mismatch.read_run(run_file)
    assert header == run_header()
    assert rows == run_rows()


def test_missing_run_file_refused(tmp_path):
    with pytest.raises(MismatchError, match="no run file"):
        mismatch.read_run(tmp_path / "missing.csv")


def test_header_without_key_not_written(tmp_path):
    header = run_header()
    del header["cell_sha256"]
    with pytest.raises(MismatchError, match="missing cell_sha256"):
        mismatch.write_run(tmp_path / "run.csv", run_rows(), header)


COLUMN_ROW = ",".join(mismatch.COLUMNS)
SECOND_ROW = "8,1.0008365116e+00,2.7826318704e-03,-3.9751933520e-04,-9.0668308000e-04," \
             "-1.2159074140e-04"

RUN_FAULTS = {
    "missing header key":   ("# cell_sha256", "# cell_hash", "header has no cell_sha256"),
    "header key no value":  ("# samples          3", "# samples", "samples has no value"),
    "header key twice":     ("# samples          3", "# samples          3\n# samples 3",
                             "samples appears twice"),
    "column row swapped":   ("delvto_xmin_d_v,delvto_xmld_d_v", "delvto_xmld_d_v,delvto_xmin_d_v",
                             "column row is not"),
    "column row missing":   (COLUMN_ROW + "\n", "", "column row is not"),
    "too few fields":       (SECOND_ROW, SECOND_ROW.rsplit(",", 1)[0], "5 fields, expected 6"),
    "too many fields":      (SECOND_ROW, SECOND_ROW + ",0", "7 fields, expected 6"),
    "blank row":            (SECOND_ROW, SECOND_ROW + "\n", "1 fields, expected 6"),
    "seed with a point":    ("\n8,", "\n8.0,", "is not an integer"),
    "negative seed":        ("\n8,", "\n-8,", "is not an integer"),
    "seed of letters":      ("\n8,", "\nx,", "is not an integer"),
    "field of letters":     ("2.7826318704e-03", "abc", "is not a number"),
    "field nan":            ("2.7826318704e-03", "nan", "is not a number"),
    "field garbled":        ("2.7826318704e-03", "2.78e-0x", "is not a number"),
    "field empty":          ("2.7826318704e-03", "", "is not a number"),
    "seed twice":           ("\n8,", "\n7,", "seed 7 appears twice"),
    "samples too many":     ("# samples          3", "# samples          4", "names 4 samples"),
    "samples too few":      ("# samples          3", "# samples          2", "names 2 samples"),
    "samples not a number": ("# samples          3", "# samples          three",
                             "names three samples"),
    "nominal garbled":      ("9.9743675340e-01", "0.99x", "nominal_vout_v '0.99x'"),
    "condition unit":       ("load 1 mA", "load 1 A", "condition .* is not of the form"),
    "condition cut":        (", fb joined to vout", "", "condition .* is not of the form"),
    "condition corner":     ("# condition        tt_mm", "# condition        ss_mm",
                             "condition .* is not of the form"),
    "condition zero vdd":   ("vdd 1.35 V", "vdd 0.0 V", "vdd must be a positive"),
    "condition no value":   ("ibias 1 uA", "ibias  uA", "condition .* is not of the form"),
}


@pytest.mark.parametrize("fault", sorted(RUN_FAULTS))
def test_faulty_run_file_refused(run_file, fault):
    old, new, message = RUN_FAULTS[fault]
    text = run_file.read_text()
    assert text.count(old) == 1
    run_file.write_text(text.replace(old, new))
    with pytest.raises(MismatchError, match=message):
        mismatch.read_run(run_file)


# ---------------------------------------------------------------------------
# Run condition
# ---------------------------------------------------------------------------

STUDY          = ROOT / "tests/cases/study"
RELAXED        = "tests/cases/ldo_relaxed.yaml"
RUN_ARGUMENTS  = ["run", "--samples", "2", "--seed", "1", "--out", "unused.csv"]
# an odd condition, every value unlike the default
ODD            = mismatch.Condition(vdd=1.5, load=2.0e-3, vref=0.9, iref=0.5e-6)


def deck_sources(deck):
    """Value of each source line of a deck, by source name."""
    names = ("Vdd", "Vref", "Ibias", "Iload")
    return {fields[0]: float(fields[-1]) for fields in map(str.split, deck.splitlines())
            if fields and fields[0] in names}


def test_condition_reaches_the_deck():
    for library, seed in (("tt_mm", 7), ("tt", None)):
        deck = mismatch.deck_text(CELL, library, seed, VECTORS, ODD)
        assert deck_sources(deck) == {"Vdd": 1.5, "Vref": 0.9, "Ibias": 0.5e-6,
                                      "Iload": 2.0e-3}
    default = mismatch.deck_text(CELL, "tt", None, VECTORS)
    assert deck_sources(default) == {"Vdd": VDD_V, "Vref": 1.0, "Ibias": 1.0e-6,
                                     "Iload": LOAD_A}


def relaxed_copy(tmp_path):
    """ldo_relaxed.yaml with vdd, vout, iload and iref moved off the default."""
    text = (ROOT / RELAXED).read_text()
    for old, new in (("vdd:       [1.2, 1.5]", "vdd:       [1.2, 1.6]"),
                     ("vout:      1.0", "vout:      0.9"),
                     ("iload:     [10.0e-6, 1.0e-3]", "iload:     [10.0e-6, 2.0e-3]"),
                     ("iref:      1.0e-6", "iref:      0.5e-6")):
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = tmp_path / "spec.yaml"
    path.write_text(text)
    return path


def test_spec_gives_the_condition(tmp_path):
    path = relaxed_copy(tmp_path)
    condition = mismatch.spec_file_condition(path)
    assert dataclasses.astuple(condition) == pytest.approx((1.4, 2.0e-3, 0.9, 0.5e-6),
                                                           rel=1e-12)
    args = mismatch.build_parser().parse_args(RUN_ARGUMENTS + ["--spec", str(path)])
    assert mismatch.condition_of(args) == condition
    # the committed relaxed spec sits at the default condition
    assert mismatch.spec_file_condition(ROOT / RELAXED) == mismatch.DEFAULT_CONDITION


def test_values_given_one_by_one():
    args = mismatch.build_parser().parse_args(RUN_ARGUMENTS + ["--load", "2.0e-3"])
    assert mismatch.condition_of(args) == mismatch.Condition(VDD_V, 2.0e-3, 1.0, 1.0e-6)


def test_written_options_reproduce_the_condition(tmp_path):
    parser = mismatch.build_parser()
    for options in (["--vdd", "1.5", "--load", "2e-3", "--vref", "0.9", "--iref", "5e-7"],
                    ["--spec", str(relaxed_copy(tmp_path))], []):
        args = parser.parse_args(RUN_ARGUMENTS + options)
        again = parser.parse_args(RUN_ARGUMENTS + shlex.split(mismatch.condition_options(args)))
        assert mismatch.condition_of(again) == mismatch.condition_of(args)


def test_spec_with_a_value_refused(capsys):
    argv = RUN_ARGUMENTS + ["--spec", RELAXED, "--load", "1e-3"]
    with pytest.raises(MismatchError, match="--load cannot be given with it"):
        mismatch.condition_of(mismatch.build_parser().parse_args(argv))
    assert mismatch.main(argv) == 1
    assert capsys.readouterr().err.count("\n") == 1


@pytest.mark.parametrize("name, text", [("vdd", "0"), ("load", "-1e-3"), ("vref", "nan"),
                                        ("iref", "inf"), ("iref", "-0.0")])
def test_bad_value_refused(tmp_path, capsys, name, text):
    with pytest.raises(MismatchError, match=f"{name} must be a positive finite number"):
        dataclasses.replace(mismatch.DEFAULT_CONDITION, **{name: float(text)})
    out = tmp_path / "run.csv"
    argv = ["run", "--samples", "2", "--seed", "1", "--out", str(out), f"--{name}={text}"]
    assert mismatch.main(argv) == 1
    assert capsys.readouterr().err.count("\n") == 1
    assert not out.exists()


@pytest.mark.parametrize("value", [True, "1.35", None])
def test_value_of_wrong_type_refused(value):
    with pytest.raises(MismatchError, match="vdd must be a positive finite number"):
        dataclasses.replace(mismatch.DEFAULT_CONDITION, vdd=value)


@pytest.mark.parametrize("condition", [
    mismatch.DEFAULT_CONDITION,
    ODD,
    mismatch.Condition(1.35, 0.5e-3, 1.0, 2.0e-6),
    mismatch.Condition(1.234567891, 1.2345678912e-3, 0.987654321, 3.3333333333e-7),
])
def test_condition_round_trips_through_the_run_file(tmp_path, condition):
    path = tmp_path / "run.csv"
    mismatch.write_run(path, run_rows(), dict(run_header(),
                                              condition=mismatch.run_condition(condition)))
    header, _ = mismatch.read_run(path)
    assert mismatch.header_condition(header) == condition


def test_default_condition_line_is_unchanged():
    assert mismatch.run_condition() == ("tt_mm 27 C, vdd 1.35 V, load 1 mA, vref 1.0 V, "
                                        "ibias 1 uA, fb joined to vout")


@pytest.mark.parametrize("line", [
    "",
    "tt_mm 27 C, vdd 1.35 V, load 1 mA, vref 1.0 V, ibias 1 uA",
    "tt_mm 27 C, vdd 1.35 V, load 1 mA, vref 1.0 V, ibias 1 uA, fb joined to vout, extra",
    "tt_mm 27 C, vdd 1.35 V, load 1 mA, vref 1.0 V, ibias 1 nA, fb joined to vout",
    "tt_mm 27 C, vdd nan V, load 1 mA, vref 1.0 V, ibias 1 uA, fb joined to vout",
    "tt_mm 27 C, vdd 1.35 V, vref 1.0 V, load 1 mA, ibias 1 uA, fb joined to vout",
    "tt_mm 27 C, vdd -1.35 V, load 1 mA, vref 1.0 V, ibias 1 uA, fb joined to vout",
    "tt_mm 27 C, vdd 1.35 V, load 0 mA, vref 1.0 V, ibias 1 uA, fb joined to vout",
])
def test_garbled_condition_line_refused(line):
    with pytest.raises(MismatchError, match="condition"):
        mismatch.parse_condition(line)
    with pytest.raises(MismatchError, match="condition"):
        mismatch.header_condition(dict(run_header(), condition=line))


def test_header_without_condition_refused():
    header = run_header()
    del header["condition"]
    with pytest.raises(MismatchError, match="header has no condition"):
        mismatch.header_condition(header)


# ---------------------------------------------------------------------------
# Committed runs of the prediction study
# ---------------------------------------------------------------------------
# The cells of the study cases are build products, so their sha256 is checked
# by the study, which regenerates them, and not here.

STUDY_CASES = sorted(path.stem for path in STUDY.glob("*.yaml"))


def study_run(case):
    """Spec and cell of one study run, specs/ldo.yaml with the committed cell last."""
    if case == "ldo":
        return "specs/ldo.yaml", "cells/ldo.spice"
    return f"tests/cases/study/{case}.yaml", f"build/study/{case}/ldo.spice"


def test_each_study_case_has_a_run():
    # the plan asks for at least eight cases beside specs/ldo.yaml
    assert len(STUDY_CASES) >= 8
    runs = sorted(path.name for path in STUDY.glob("*.mismatch.csv"))
    assert runs == sorted(f"{case}.mismatch.csv" for case in STUDY_CASES + ["ldo"])


@pytest.mark.parametrize("case", STUDY_CASES + ["ldo"])
def test_study_run_header_names_its_spec(case):
    spec_path, cell = study_run(case)
    header, rows = mismatch.read_run(STUDY / f"{case}.mismatch.csv")
    argv = shlex.split(header["command"])
    assert argv[:3] == ["python3", "-m", "namsa.mismatch"]
    args = mismatch.build_parser().parse_args(argv[3:])
    assert (args.command, args.spec, args.cell, args.out) \
        == ("run", spec_path, cell, f"tests/cases/study/{case}.mismatch.csv")
    assert header["cell"] == cell
    assert args.samples == int(header["samples"]) == len(rows) == SAMPLES
    assert [row["seed"] for row in rows] == list(range(1, 1 + SAMPLES))
    condition = mismatch.parse_condition(header["condition"])
    assert condition == mismatch.condition_of(args) == mismatch.spec_file_condition(ROOT / spec_path)


# ---------------------------------------------------------------------------
# Worst sample and summary
# ---------------------------------------------------------------------------

def samples(*pairs):
    return [{"seed": seed, "vout_v": vout} for seed, vout in pairs]


@pytest.mark.parametrize("rows, seed", [
    (samples((1, 1.002), (2, 0.995)), 2),
    (samples((1, 1.006), (2, 0.997)), 1),
])
def test_worst_sample_ignores_order(rows, seed):
    assert mismatch.worst_sample(rows)["seed"] == seed
    assert mismatch.worst_sample(rows[::-1])["seed"] == seed


def test_worst_sample_tie_goes_to_lower_seed():
    # 1.25 and 0.75 lie the same binary distance from 1.0
    rows = samples((5, 1.25), (3, 0.75))
    assert mismatch.worst_sample(rows)["seed"] == 3
    assert mismatch.worst_sample(rows[::-1])["seed"] == 3


def test_worst_sample_of_nothing_refused():
    with pytest.raises(MismatchError, match="no samples"):
        mismatch.worst_sample([])


def test_summary_ignores_order():
    rows = samples((4, 1.25), (2, 0.75), (3, 1.0))
    for ordered in (rows, rows[::-1]):
        summary = mismatch.summarize(ordered)
        assert summary.samples == 3
        assert summary.mean == pytest.approx(1.0, abs=1e-15)
        assert summary.sigma == pytest.approx(0.25, rel=1e-12)
        assert summary.systematic == pytest.approx(0.0, abs=1e-15)
        assert (summary.worst_seed, summary.worst_error) == (2, -0.25)


def test_summary_of_unequal_errors_in_both_orders():
    rows = samples((1, 1.001), (2, 0.99))
    for ordered in (rows, rows[::-1]):
        summary = mismatch.summarize(ordered)
        assert summary.worst_seed == 2
        assert summary.worst_error == pytest.approx(-0.01, rel=1e-9)


@pytest.mark.parametrize("rows", [[], samples((1, 1.0))])
def test_summary_of_fewer_than_two_refused(rows):
    with pytest.raises(MismatchError, match="at least 2 samples"):
        mismatch.summarize(rows)


def test_summary_of_two_accepted():
    assert mismatch.summarize(samples((1, 1.0), (2, 1.0))).sigma == 0.0


# ---------------------------------------------------------------------------
# Log parser and decks
# ---------------------------------------------------------------------------

VECTORS = mismatch.sample_vectors(mismatch.cell_models(CELL))


def good_log(value="1.0000000000e-03", skip=None, extra=(), begin=True, end=True):
    lines = ["Circuit: * ldo mismatch", "Doing analysis at TEMP = 27.000000"]
    lines += ["MISMATCH-BEGIN"] if begin else []
    lines += [f"{vector} = {value}" for vector in VECTORS if vector != skip]
    lines += list(extra)
    lines += ["MISMATCH-END"] if end else []
    lines += ["Note: Simulation executed from .control section"]
    return "\n".join(lines) + "\n"


def test_good_log_parses():
    values = mismatch.parse_log(good_log("-2.5e-06"), VECTORS)
    assert set(values) == set(VECTORS)
    assert all(value == -2.5e-06 for value in values.values())


def test_vectors_name_the_amplifier():
    assert VECTORS[0] == "v(vout)"
    assert VECTORS[1] == f"@m.xldo.xmin_d.m{NFET}[delvto]"
    assert len(VECTORS) == 1 + len(mismatch.AMPLIFIER)


def test_missing_block_refused():
    with pytest.raises(MismatchError, match="value block is missing or unterminated"):
        mismatch.parse_log(good_log(begin=False, end=False), VECTORS)


def test_log_without_end_refused():
    with pytest.raises(MismatchError):
        mismatch.parse_log(good_log(end=False), VECTORS)
    # a log cut off just after its values
    text = good_log(end=False).replace("Note: Simulation executed from .control section\n", "")
    with pytest.raises(MismatchError, match="value block is missing or unterminated"):
        mismatch.parse_log(text, VECTORS)


def test_log_without_begin_refused():
    with pytest.raises(MismatchError, match="missing"):
        mismatch.parse_log(good_log(begin=False), VECTORS)


@pytest.mark.parametrize("skip", [VECTORS[0], VECTORS[-1]])
def test_missing_vector_refused(skip):
    with pytest.raises(MismatchError, match="missing"):
        mismatch.parse_log(good_log(skip=skip), VECTORS)


@pytest.mark.parametrize("line, message", [("stray text", "cannot parse"),
                                           ("v(vout) = 1.2.3", "cannot parse"),
                                           ("v(vout) = nan", "cannot parse"),
                                           ("v(vout) =", "cannot parse"),
                                           ("v(gp) = 1.0", "unexpected vector")])
def test_unparsable_line_refused(line, message):
    with pytest.raises(MismatchError, match=message):
        mismatch.parse_log(good_log(extra=[line]), VECTORS)


def test_unknown_instance_refused():
    with pytest.raises(MismatchError, match="no instance XMnokit"):
        mismatch.device_vector(mismatch.cell_models(CELL), "XMnokit", "gm")


def test_deck_seed_and_thread():
    sample = mismatch.deck_text(CELL, "tt_mm", 7, VECTORS)
    nominal = mismatch.deck_text(CELL, "tt", None, VECTORS)
    assert ".option seed=7" in sample.splitlines()
    assert "seed" not in nominal
    for deck in (sample, nominal):
        assert "set num_threads=1" in deck.splitlines()


@pytest.mark.parametrize("jobs", [0, -1, True, 1.5])
def test_bad_job_count_refused(jobs):
    with pytest.raises(MismatchError, match="jobs must be"):
        mismatch.run_samples([1], CELL, "unused", jobs=jobs)


# ---------------------------------------------------------------------------
# Switches of the Monte Carlo section
# ---------------------------------------------------------------------------

def library_copy(tmp_path, factor="1", switch="1", section="tt_mm"):
    path = tmp_path / "sky130.lib.spice"
    path.write_text(f"* copy\n.lib {section}\n.param MC_MM_SWITCH={switch}\n"
                    f".param mismatch_factor={factor}\n.endl {section}\n")
    return path


def test_switches_read_from_the_kit_section():
    assert mismatch.section_switches() == {"mismatch_factor": "1", "mc_mm_switch": "1"}


def test_mismatch_factor_scales_the_sigma(tmp_path):
    switches = mismatch.section_switches(library_copy(tmp_path, factor="2"))
    single = mismatch.threshold_sigma("nfet_01v8", 4, 1, 2)
    double = mismatch.threshold_sigma("nfet_01v8", 4, 1, 2, switches=switches)
    assert double == pytest.approx(2 * single, rel=1e-12)


def test_switch_off_refused(tmp_path):
    switches = mismatch.section_switches(library_copy(tmp_path, switch="0"))
    with pytest.raises(mismatch.MismatchError, match="draws no threshold mismatch"):
        mismatch.threshold_sigma("nfet_01v8", 4, 1, 2, switches=switches)


@pytest.mark.parametrize("changes, message", [
    ({"section": "ff_mm"}, "has no section tt_mm"),
    ({"factor": "one"}, "not a number"),
])
def test_garbled_library_refused(tmp_path, changes, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.section_switches(library_copy(tmp_path, **changes))


def test_library_without_a_switch_refused(tmp_path):
    path = tmp_path / "sky130.lib.spice"
    path.write_text(".lib tt_mm\n.param mismatch_factor=1\n.endl tt_mm\n")
    with pytest.raises(mismatch.MismatchError, match="sets no mc_mm_switch"):
        mismatch.section_switches(path)
    with pytest.raises(mismatch.MismatchError, match="no model library"):
        mismatch.section_switches(tmp_path / "nokit.lib.spice")


# ---------------------------------------------------------------------------
# Generated decks
# ---------------------------------------------------------------------------

def test_written_decks_name_their_generator(tmp_path, monkeypatch):
    def ngspice(command, **options):
        return subprocess.CompletedProcess(command, 1, "", "")

    monkeypatch.setattr(runner.subprocess, "run", ngspice)
    with pytest.raises(runner.RunError, match="exit status 1"):
        mismatch.run_sample(7, CELL, tmp_path)
    with pytest.raises(runner.RunError, match="exit status 1"):
        mismatch.nominal_point(CELL, tmp_path)
    for deck in (tmp_path / "seed_7" / "sample.sp", tmp_path / "nominal" / "nominal.sp"):
        lines = deck.read_text().splitlines()
        assert lines[0].startswith("* ldo mismatch")
        assert lines[1] == "* generated by namsa/mismatch.py; do not edit"
    # the seed line follows the comment, so the draws stay those of the committed runs
    assert (tmp_path / "seed_7" / "sample.sp").read_text().splitlines()[2] == ".option seed=7"


# ---------------------------------------------------------------------------
# Thick-oxide input pair
# ---------------------------------------------------------------------------
# The kit's nfet_g5v0d10v5 adds its draw to delvto after the width and
# length factor of its corner shift:
#   delvto = swx_vth*(0.10*8/l+0.90)*(0.045*7/w+0.955)*(-0.0007*56/(l*w)+1.0007)
#          + sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5*mismatch_factor*MC_MM_SWITCH
#            *AGAUSS(0,1.0,1)/sqrt(l*w*mult)
# with the constant 8.200e-03 in the global model file.

THICK        = "nfet_g5v0d10v5"
THICK_KEY    = f"sw_mm_vth0_sky130_fd_pr__{THICK}"
THICK_DESIGN = ROOT / "tests/cases/window/g5_input.yaml"


def test_thick_oxide_sigma_by_hand():
    global_path, fet_path = mismatch.kit_files()
    assert mismatch.matching_constant(THICK, global_path) == 8.2e-3
    assert mismatch.active_terms(fet_path, mismatch.model_name(THICK)) == [THICK_KEY]
    assert mismatch.section_switches() == {"mismatch_factor": "1", "mc_mm_switch": "1"}
    # 10 fingers of 6 um at L 2 um, the hand cell's input device
    hand = 8.2e-3 * 1 * 1 / math.sqrt(2.0 * 6.0 * 10)
    assert mismatch.threshold_sigma(THICK, 2.0, 6.0, 10) == pytest.approx(hand, rel=1e-12)
    assert hand == pytest.approx(0.7486e-3, rel=1e-4)


@pytest.mark.parametrize("l_um, w_um", [(0.5, 1.0), (8.0, 8.0), (2.0, 6.0)])
def test_thick_oxide_constant_holds_at_every_geometry(l_um, w_um):
    # the geometry factor scales the corner shift only, while nfet_01v8's
    # scales its draw too, above its constant of 3.356e-03 at small geometries
    # and below it at 8 um by 8 um
    assert mismatch.effective_constant(THICK, l_um, w_um) == pytest.approx(8.2e-3, rel=1e-12)
    assert mismatch.effective_constant("nfet_01v8", l_um, w_um) \
        != pytest.approx(3.356e-3, rel=1e-3)


def test_thick_oxide_extra_mismatch_term_refused(kit_copy):
    global_copy, fet_copy = kit_copy
    text = fet_copy.read_text()
    start = text.index(".subckt  sky130_fd_pr__nfet_g5v0d10v5 ")
    end = text.index(".model", start)
    commented = "* + deltox = 0.3*(sw_tox_hv_corner - sw_tox_hv_nom)"
    assert text[start:end].count(commented) == 1
    body = text[start:end].replace(commented, "+ deltox = {0.3*(sw_tox_hv_corner - sw_tox_hv_nom)")
    body = body.replace("/sqrt(l*w*mult)\n", "/sqrt(l*w*mult)}\n", 1)
    fet_copy.write_text(text[:start] + body + text[end:])
    assert "sw_mm_tox_hv" in mismatch.active_terms(fet_copy, mismatch.model_name(THICK))
    with pytest.raises(MismatchError, match="applies mismatch terms"):
        mismatch.threshold_sigma(THICK, 2.0, 6.0, 10, kit_copy)


def test_thick_oxide_offset_terms(tmp_path):
    design = netlist.load_design(THICK_DESIGN)
    point = dcop.solve(design, CORNER, TEMP_C, VDD_V, LOAD_A)
    offset = mismatch.offset_sigma(design, point.devices)
    terms = {term.name: term for term in offset.terms}
    hand = 8.2e-3 / math.sqrt(2.0 * 6.0 * 10)
    for name in ("XMin_d", "XMin_o"):
        assert terms[name].model == THICK
        assert terms[name].area_um2 == pytest.approx(2.0 * 6.0 * 10, rel=1e-12)
        assert terms[name].sigma_vt == pytest.approx(hand, rel=1e-12)
    assert terms["XMld_d"].model == "pfet_01v8_lvt"
