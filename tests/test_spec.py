# ---------------------------------------------------------------------------
# test_spec.py    spec YAML loading and refusal checks
# ---------------------------------------------------------------------------
import os
import pathlib
import subprocess
import sys

import pytest
import yaml

from namsa import cli, spec
from namsa.char import grid

ROOT = pathlib.Path(__file__).resolve().parents[1]
LDO  = ROOT / "specs/ldo.yaml"


def ldo_data():
    return yaml.safe_load(LDO.read_text())


def write(tmp_path, data, name="block.yaml"):
    path = tmp_path / name
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def edited(tmp_path, **changes):
    """The LDO spec with keys replaced, or removed where the value is None."""
    data = ldo_data()
    for key, value in changes.items():
        if value is None:
            data.pop(key, None)
        else:
            data[key] = value
    return write(tmp_path, data)


def refused(path, key):
    """The SpecError of a file, checked to name the file and key in one line."""
    with pytest.raises(spec.SpecError) as caught:
        spec.load(path)
    error = caught.value
    assert error.key == key
    assert str(error).startswith(f"{path}: {key}: ")
    assert "\n" not in str(error)
    return str(error)


# ---------------------------------------------------------------------------
# The LDO spec
# ---------------------------------------------------------------------------

def test_ldo_spec_loads():
    ldo = spec.load(LDO)
    assert ldo["vdd"] == [1.2, 1.5]
    assert ldo["iload"] == [10.0e-6, 1.0e-3]
    assert (ldo["vout"], ldo["iref"], ldo["iamp_max"]) == (1.0, 1.0e-6, 20.0e-6)
    assert (ldo["err"], ldo["pm"], ldo["ugf"], ldo["loadreg"]) == (0.01, 55.0, 1.0e6, 5.0e-3)
    assert (ldo["dropout"], ldo["psrr"], ldo["cload"]) == (0.2, 40.0, 0.0)
    assert list(zip(ldo["corners"], ldo["temps"])) == [
        ("tt", 27.0), ("ss", -40.0), ("sf", -40.0), ("ff", 125.0)]
    assert ldo["l_dict"]["ser"] == [1.0e-6, 1.5e-6]
    # specs/ldo.yaml names no th_options, so each device searches its th_dict value
    assert ldo["defaulted"] == ["th_options"]
    assert ldo["th_options"] == {device: [threshold]
                                 for device, threshold in ldo["th_dict"].items()}


def test_ldo_spec_flavours_match_hand_design():
    design = yaml.safe_load((ROOT / "designs/ldo/design.yaml").read_text())
    ldo = spec.load(LDO)
    assert ldo["th_dict"] == design["th_dict"]
    for device, length in design["l_dict"].items():
        assert length in ldo["l_dict"][device], device
    assert spec.flavours(ldo) == {
        "ser": "pfet_01v8_lvt", "amp_in": "nfet_01v8", "amp_load": "pfet_01v8_lvt",
        "amp_tail": "nfet_01v8", "amp_mir": "nfet_01v8", "bleed": "nfet_01v8"}


def test_ldo_spec_lengths_join_tables():
    named = grid.named_lengths(ROOT)
    for lengths in spec.load(LDO)["l_dict"].values():
        for metres in lengths:
            assert round(metres * 1e6, 6) in named


def test_printed_spec_loads_to_same_values(tmp_path):
    ldo = spec.load(LDO)
    path = tmp_path / "printed.yaml"
    path.write_text(spec.text(ldo, "specs/ldo.yaml"))
    # the printed spec writes every key, th_options included, so none is defaulted
    assert spec.load(path) == {**ldo, "defaulted": []}


# ---------------------------------------------------------------------------
# Defaults and normal forms
# ---------------------------------------------------------------------------

def test_defaults(tmp_path):
    path = edited(tmp_path, ugf=None, dropout=None, corners=None, temps=None,
                  out_of_reach=None, th_options=None)
    loaded = spec.load(path)
    assert loaded["defaulted"] == ["ugf", "dropout", "corners", "temps", "out_of_reach",
                                   "th_options"]
    assert loaded["out_of_reach"] == []
    assert loaded["ugf"] == 0.0
    assert loaded["dropout"] == pytest.approx(0.2)
    assert (loaded["corners"], loaded["temps"]) == (["tt"], [27.0])


def test_dropout_default_follows_least_supply(tmp_path):
    assert spec.load(edited(tmp_path, dropout=None, vdd=[1.3, 1.5]))["dropout"] == pytest.approx(0.3)


def test_temps_default_per_corner(tmp_path):
    loaded = spec.load(edited(tmp_path, corners=["ff", "ss"], temps=None))
    assert loaded["temps"] == [125.0, -40.0]
    assert loaded["defaulted"] == ["temps", "th_options"]


def test_scalars_become_pairs_and_lists(tmp_path):
    data = ldo_data()
    data["vdd"], data["iload"] = 1.35, 1.0e-3
    data["l_dict"]["ser"] = 1.5e-6
    loaded = spec.load(write(tmp_path, data))
    assert loaded["vdd"] == [1.35, 1.35]
    assert loaded["iload"] == [1.0e-3, 1.0e-3]
    assert loaded["l_dict"]["ser"] == [1.5e-6]


@pytest.mark.parametrize("order", [[2.0e-6, 4.0e-6], [4.0e-6, 2.0e-6]])
def test_lengths_sorted_in_either_order(tmp_path, order):
    data = ldo_data()
    data["l_dict"]["amp_in"] = order
    assert spec.load(write(tmp_path, data))["l_dict"]["amp_in"] == [2.0e-6, 4.0e-6]


def test_integers_read_as_numbers(tmp_path):
    loaded = spec.load(edited(tmp_path, pm=60, rsource=0))
    assert loaded["pm"] == 60.0 and isinstance(loaded["pm"], float)


# ---------------------------------------------------------------------------
# Unknown and missing keys, garbled files
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("key", ["nokit", "sim_env", "specfile_dict"])
def test_unknown_key(tmp_path, key):
    assert refused(edited(tmp_path, **{key: 1.0}), key).endswith("unknown key")


def test_unknown_key_of_two_lines(tmp_path):
    path = tmp_path / "block.yaml"
    path.write_text(LDO.read_text() + '"no\\nkit": 1.0\n')
    refused(path, "no kit")


@pytest.mark.parametrize("key", spec.REQUIRED)
def test_missing_key(tmp_path, key):
    assert refused(edited(tmp_path, **{key: None}), key).endswith("missing")


@pytest.mark.parametrize("table", ["l_dict", "th_dict"])
def test_device_tables(tmp_path, table):
    data = ldo_data()
    del data[table]["bleed"]
    refused(write(tmp_path, data), f"{table}.bleed")
    data = ldo_data()
    data[table]["nokit"] = data[table]["ser"]
    refused(write(tmp_path, data), f"{table}.nokit")


@pytest.mark.parametrize("text", ["", "\n", "# comment only\n"])
def test_empty_file(tmp_path, text):
    path = tmp_path / "empty.yaml"
    path.write_text(text)
    assert refused(path, "document").endswith("empty file")


@pytest.mark.parametrize("text", [
    "vdd: [1.2, 1.5\n",
    "vdd: 1.2\n  vout: 1.0\n",
    "vdd: {1.2\n",
    "\tvdd: 1.2\n",
])
def test_garbled_yaml(tmp_path, text):
    path = tmp_path / "garbled.yaml"
    path.write_text(text)
    assert "not YAML at line" in refused(path, "document")


def test_top_level_not_mapping(tmp_path):
    path = tmp_path / "list.yaml"
    path.write_text("- vdd\n- vout\n")
    refused(path, "document")


def test_key_given_twice(tmp_path):
    path = tmp_path / "twice.yaml"
    path.write_text(LDO.read_text() + "vdd: [1.2, 1.2]\n")
    assert "given twice" in refused(path, "vdd")


def test_missing_and_unreadable_file(tmp_path):
    refused(tmp_path / "nokit.yaml", "file")
    path = tmp_path / "latin.yaml"
    path.write_bytes(b"vdd: 1.2 \xb5\n")
    refused(path, "file")


# ---------------------------------------------------------------------------
# Wrong types
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("key, value", [
    ("vout",      "high"),
    ("vout",      True),
    ("vout",      [1.0]),
    ("vout",      float("nan")),
    ("pm",        float("inf")),
    ("vdd",       [1.2, 1.35, 1.5]),
    ("vdd",       []),
    ("iload",     {"min": 1.0e-5}),
    ("load_pole", "no"),
    ("load_pole", 0),
    ("ser_type",  "nokit"),
    ("ser_type",  "n"),
    ("l_dict",    1.0e-6),
    ("th_dict",   ["lvt"]),
    ("corners",   "tt"),
    ("corners",   []),
    ("temps",     [27.0, -40.0]),
    ("temps",     27.0),
])
def test_wrong_type(tmp_path, key, value):
    refused(edited(tmp_path, **{key: value}), key)


def test_wrong_type_in_device_tables(tmp_path):
    data = ldo_data()
    data["l_dict"]["ser"] = "long"
    refused(write(tmp_path, data), "l_dict.ser")
    data = ldo_data()
    data["l_dict"]["ser"] = []
    refused(write(tmp_path, data), "l_dict.ser")
    data = ldo_data()
    data["th_dict"]["ser"] = "nokit"
    refused(write(tmp_path, data), "th_dict.ser")


def test_exponent_without_point_is_text(tmp_path):
    path = tmp_path / "text.yaml"
    path.write_text(LDO.read_text().replace("iref:      1.0e-6", "iref:      1e-6"))
    assert "decimal point" in refused(path, "iref")


# ---------------------------------------------------------------------------
# Currents
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("key, value", [
    ("iload",    -1.0e-9),
    ("iload",    [-1.0e-9, 1.0e-3]),
    ("iload",    [0.0, 0.0]),
    ("iref",     -1.0e-9),
    ("iref",     0.0),
    ("iamp_max", -1.0e-9),
    ("iamp_max", 0.0),
])
def test_current_refused(tmp_path, key, value):
    message = refused(edited(tmp_path, **{key: value}), key)
    negative = min(value) < 0 if isinstance(value, list) else value < 0
    assert ("negative current" in message) == negative
    assert "current" in message


@pytest.mark.parametrize("key, value", [
    ("iload",    [0.0, 1.0e-3]),
    ("iload",    [0.0, 1.0e-12]),
    ("iref",     1.0e-12),
    ("iamp_max", 1.0e-12),
])
def test_current_accepted(tmp_path, key, value):
    assert spec.load(edited(tmp_path, **{key: value}))[key] is not None


# ---------------------------------------------------------------------------
# Pairs
# ---------------------------------------------------------------------------

def test_equal_pair_accepted(tmp_path):
    assert spec.load(edited(tmp_path, iload=[1.0e-3, 1.0e-3]))["iload"] == [1.0e-3, 1.0e-3]
    assert spec.load(edited(tmp_path, vdd=[1.5, 1.5]))["vdd"] == [1.5, 1.5]


@pytest.mark.parametrize("key, value", [
    ("iload", [1.0e-3, 0.999e-3]),
    ("vdd",   [1.5, 1.2]),
    ("vdd",   [1.2, 1.19]),
])
def test_min_above_max(tmp_path, key, value):
    assert "is above max" in refused(edited(tmp_path, **{key: value}), key)


# ---------------------------------------------------------------------------
# Bounds of other numbers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("key, value", [
    ("vdd",      [-0.01, 1.5]),
    ("vout",     0.0),
    ("vout",     1.2),
    ("cload",    -1.0e-15),
    ("cdecap",   -1.0e-15),
    ("rsource",  -1.0e-3),
    ("err",      0.0),
    ("psrr",     -0.1),
    ("psrr_fbw", -1.0),
    ("psrr_fbw", 0.0),
    ("pm",       -0.1),
    ("pm",       180.0),
    ("loadreg",  0.0),
    ("v_res",    0.0),
    ("ugf",      -1.0),
    ("dropout",  0.0),
])
def test_bound_refused(tmp_path, key, value):
    refused(edited(tmp_path, **{key: value}), key)


@pytest.mark.parametrize("key, value", [
    ("vout",     1.19),
    ("cload",    0.0),
    ("cdecap",   0.0),
    ("rsource",  0.0),
    ("err",      1.0e-6),
    ("psrr",     0.0),
    ("psrr_fbw", 1.0e-6),
    ("pm",       0.0),
    ("pm",       179.9),
    ("loadreg",  1.0e-6),
    ("v_res",    10.0e-3),
    ("ugf",      0.0),
    ("dropout",  1.0e-3),
])
def test_bound_accepted(tmp_path, key, value):
    assert spec.load(edited(tmp_path, **{key: value}))[key] == value


# ---------------------------------------------------------------------------
# Lengths
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("device, threshold, least", [
    ("ser",      "lvt",      0.35e-6),
    ("ser",      "standard", 0.15e-6),
    ("amp_load", "lvt",      0.35e-6),
    ("amp_in",   "standard", 0.15e-6),
    ("amp_in",   "lvt",      0.15e-6),
    ("bleed",    "standard", 0.15e-6),
])
def test_length_at_flavour_minimum(tmp_path, device, threshold, least):
    data = with_options(None)
    data["th_dict"][device] = threshold
    # the tail, the mirror and the bleed share one length list
    shared = ("amp_tail", *spec.SHARED_LENGTH)
    for key in shared if device in shared else (device,):
        data["l_dict"][key] = [least, 2.0e-6]
    assert spec.load(write(tmp_path, data))["l_dict"][device][0] == least
    data = with_options(None)
    data["th_dict"][device] = threshold
    data["l_dict"][device] = [2.0e-6, round(least - 0.01e-6, 12)]
    message = refused(write(tmp_path, data), f"l_dict.{device}")
    assert "below" in message and "minimum" in message


@pytest.mark.parametrize("lengths, message", [
    ([0.355e-6],          "off the 0.01 um grid"),
    ([1.0e-6, 1.0e-6],    "given twice"),
    ([1.0e-6, -1.0e-6],   "below"),
])
def test_length_refused(tmp_path, lengths, message):
    data = ldo_data()
    data["l_dict"]["ser"] = lengths
    assert message in refused(write(tmp_path, data), "l_dict.ser")


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

def test_corner_without_table(tmp_path):
    message = refused(edited(tmp_path, corners=["tt", "nokit"], temps=[27.0, 27.0]), "corners")
    assert "no table" in message
    assert spec.load(edited(tmp_path, corners=["tt", "fs"], temps=[27.0, 125.0]))["corners"] == ["tt", "fs"]


def test_corner_pair_twice(tmp_path):
    refused(edited(tmp_path, corners=["ss", "ss"], temps=[-40.0, -40.0]), "corners")
    loaded = spec.load(edited(tmp_path, corners=["ss", "ss"], temps=[-40.0, 125.0]))
    assert loaded["temps"] == [-40.0, 125.0]


def test_temperature_type(tmp_path):
    refused(edited(tmp_path, corners=["tt"], temps=["warm"]), "temps")


# ---------------------------------------------------------------------------
# Keys the design loop builds at one value
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("key, value, reason", [
    ("rsource",   1.0e-3,   "ideal source"),
    ("load_pole", True,     "only the load_pole false case"),
    ("v_res",     9.99e-3,  "own V* grid"),
    ("v_res",     10.01e-3, "own V* grid"),
])
def test_unbuilt_value_refused(tmp_path, key, value, reason):
    message = refused(edited(tmp_path, **{key: value}), key)
    assert "is refused, only" in message and reason in message


@pytest.mark.parametrize("key", list(spec.FIXED))
def test_built_value_accepted(tmp_path, key):
    value = spec.FIXED[key][0]
    assert spec.load(edited(tmp_path, **{key: value}))[key] == value


@pytest.mark.parametrize("device", spec.SHARED_LENGTH)
@pytest.mark.parametrize("lengths", [[2.0e-6], [2.0e-6, 4.0e-6, 8.0e-6], [2.0e-6, 3.0e-6]])
def test_shared_length_refused(tmp_path, device, lengths):
    data = ldo_data()
    data["l_dict"][device] = lengths
    message = refused(write(tmp_path, data), f"l_dict.{device}")
    assert "l_dict.amp_tail's 2, 4 um" in message and "one length" in message


@pytest.mark.parametrize("tail", [[2.0e-6], [2.0e-6, 4.0e-6, 8.0e-6]])
def test_shared_length_tail_either_side(tmp_path, tail):
    # amp_mir is checked before bleed, so a changed tail list names it
    data = ldo_data()
    data["l_dict"]["amp_tail"] = tail
    assert "differ from l_dict.amp_tail's" in refused(write(tmp_path, data), "l_dict.amp_mir")


@pytest.mark.parametrize("lengths", [[4.0e-6, 2.0e-6], [1.0e-6]])
def test_shared_length_accepted(tmp_path, lengths):
    data = ldo_data()
    for key in ("amp_tail", *spec.SHARED_LENGTH):
        data["l_dict"][key] = lengths
    loaded = spec.load(write(tmp_path, data))
    assert loaded["l_dict"]["amp_mir"] == loaded["l_dict"]["bleed"] == \
        loaded["l_dict"]["amp_tail"] == sorted(lengths)


@pytest.mark.parametrize("path", [LDO, *sorted((ROOT / "tests/cases").glob("*.yaml")),
                                  *sorted((ROOT / "tests/cases/study").glob("*.yaml"))],
                         ids=lambda path: path.name)
def test_project_specs_hold_built_values(path):
    loaded = spec.load(path)
    for key, (value, _, _) in spec.FIXED.items():
        assert loaded[key] == value, key


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def run_cli(tmp_path, path):
    """namsa spec in a subprocess from an empty folder."""
    folder = tmp_path / "run"
    folder.mkdir()
    environment = dict(os.environ, PYTHONPATH=str(ROOT), PYTHONDONTWRITEBYTECODE="1")
    result = subprocess.run([sys.executable, "-m", "namsa.cli", "spec", str(path)],
                            cwd=folder, env=environment, capture_output=True, text=True)
    return result, sorted(folder.iterdir())


def test_cli_prints_spec(tmp_path):
    result, written = run_cli(tmp_path, LDO)
    assert result.returncode == 0, result.stderr
    assert yaml.safe_load(result.stdout)["corners"] == ["tt", "ss", "sf", "ff"]
    assert written == []


def test_cli_unknown_key(tmp_path):
    path = edited(tmp_path, nokit=1.0)
    before = sorted(tmp_path.iterdir())
    result, written = run_cli(tmp_path, path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr == f"namsa: {path}: nokit: unknown key\n"
    assert written == []
    assert sorted(path for path in tmp_path.iterdir() if path.name != "run") == before


def test_cli_length_below_minimum(tmp_path):
    data = ldo_data()
    data["l_dict"]["ser"] = [0.34e-6]
    path = write(tmp_path, data)
    result, written = run_cli(tmp_path, path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith(f"namsa: {path}: l_dict.ser: 0.34 um is below pfet_01v8_lvt")
    assert result.stderr.count("\n") == 1
    assert written == []


@pytest.mark.parametrize("key, value", [
    ("rsource",   1.0),
    ("load_pole", True),
    ("v_res",     5.0e-3),
    ("psrr_fbw",  0.0),
])
def test_cli_refuses_unbuilt_value(tmp_path, capsys, key, value):
    path = edited(tmp_path, **{key: value})
    assert cli.main(["spec", str(path)]) == cli.BAD_ARGUMENT == 2
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith(f"namsa: {path}: {key}: ") and err.count("\n") == 1


@pytest.mark.parametrize("device", spec.SHARED_LENGTH)
def test_cli_refuses_unshared_length(tmp_path, capsys, device):
    data = ldo_data()
    data["l_dict"][device] = [2.0e-6]
    path = write(tmp_path, data)
    assert cli.main(["spec", str(path)]) == cli.BAD_ARGUMENT
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith(f"namsa: {path}: l_dict.{device}: ") and err.count("\n") == 1


@pytest.mark.parametrize("value", [1.0e-15, 100.0e-12, 100.0e-9])
def test_cload_accepted_as_the_largest_load(tmp_path, value):
    assert spec.load(edited(tmp_path, cload=value))["cload"] == value


@pytest.mark.parametrize("value", [["load_regulation", "vout_error"], []])
def test_out_of_reach_rows_accepted(tmp_path, value):
    assert spec.load(edited(tmp_path, out_of_reach=value))["out_of_reach"] == value


@pytest.mark.parametrize("value, words", [
    ("load_regulation",                        "expected a list"),
    (["psrr_1k"],                              "no binding row"),
    (["nokit_row"],                            "no binding row"),
    (["vout_error", "vout_error"],             "named twice"),
])
def test_out_of_reach_refused(tmp_path, value, words):
    assert words in refused(edited(tmp_path, out_of_reach=value), "out_of_reach")


# ---------------------------------------------------------------------------
# Thick-oxide threshold and threshold options
# ---------------------------------------------------------------------------

def with_options(options, **thresholds):
    """The LDO spec's data with th_options (None for none) and th_dict values replaced."""
    data = ldo_data()
    data["th_dict"].update(thresholds)
    data.pop("th_options", None)
    if options is not None:
        data["th_options"] = options
    return data


def test_flavour_of_thick_oxide_threshold():
    assert spec.flavour_name("n", "g5v0d10v5") == "nfet_g5v0d10v5"
    assert spec.flavour_name("p", "lvt") == "pfet_01v8_lvt"
    assert spec.flavour_name("n", "standard") == "nfet_01v8"
    with pytest.raises(ValueError, match="type 'p' and threshold 'g5v0d10v5'"):
        spec.flavour_name("p", "g5v0d10v5")
    with pytest.raises(ValueError, match="threshold 'nokit'"):
        spec.flavour_name("n", "nokit")
    with pytest.raises(ValueError, match=r"threshold \['lvt'\]"):
        spec.flavour_name("n", ["lvt"])


def test_thick_oxide_input_pair_accepted(tmp_path):
    loaded = spec.load(write(tmp_path, with_options(None, amp_in="g5v0d10v5")))
    assert loaded["th_dict"]["amp_in"] == "g5v0d10v5"
    assert spec.flavours(loaded)["amp_in"] == "nfet_g5v0d10v5"
    assert loaded["th_options"]["amp_in"] == ["g5v0d10v5"]


@pytest.mark.parametrize("device", ["ser", "amp_load"])
def test_thick_oxide_threshold_refused_for_p_device(tmp_path, device):
    message = refused(write(tmp_path, with_options(None, **{device: "g5v0d10v5"})),
                      f"th_dict.{device}")
    assert "has no p-type flavour" in message


def test_threshold_options_accepted_and_filled(tmp_path):
    options = {"amp_in": ["standard", "g5v0d10v5", "lvt"], "ser": ["lvt", "standard"]}
    loaded = spec.load(write(tmp_path, with_options(options)))
    assert loaded["th_options"] == {
        "ser": ["lvt", "standard"], "amp_in": ["standard", "g5v0d10v5", "lvt"],
        "amp_load": ["lvt"], "amp_tail": ["standard"], "amp_mir": ["standard"],
        "bleed": ["standard"]}
    assert loaded["th_dict"] == ldo_data()["th_dict"]
    assert "th_options" not in loaded["defaulted"]


def test_threshold_options_first_entry_either_order(tmp_path):
    # the same two thresholds pass or fail on which one th_dict names
    options = {"amp_in": ["g5v0d10v5", "standard"]}
    loaded = spec.load(write(tmp_path, with_options(options, amp_in="g5v0d10v5")))
    assert loaded["th_options"]["amp_in"] == ["g5v0d10v5", "standard"]
    message = refused(write(tmp_path, with_options(options, amp_in="standard")),
                      "th_options.amp_in")
    assert "first entry g5v0d10v5 differs from th_dict.amp_in, standard" in message
    options = {"amp_in": ["standard", "g5v0d10v5"]}
    assert spec.load(write(tmp_path, with_options(options)))["th_options"]["amp_in"] == \
        ["standard", "g5v0d10v5"]
    refused(write(tmp_path, with_options(options, amp_in="g5v0d10v5")), "th_options.amp_in")


@pytest.mark.parametrize("options, key, words", [
    (["standard"],                                "th_options",          "expected a mapping"),
    ("amp_in",                                    "th_options",          "expected a mapping"),
    ({"nokit": ["standard"]},                     "th_options.nokit",    "unknown device"),
    ({"amp_in": "standard"},                      "th_options.amp_in",   "expected a list"),
    ({"amp_in": []},                              "th_options.amp_in",   "an empty list"),
    ({"amp_in": ["standard", "nokit"]},           "th_options.amp_in",   "unknown threshold"),
    ({"amp_in": ["standard", ["lvt"]]},           "th_options.amp_in",   "unknown threshold"),
    ({"amp_in": ["standard", "lvt", "lvt"]},      "th_options.amp_in",   "named twice"),
    ({"amp_in": ["standard", "standard"]},        "th_options.amp_in",   "named twice"),
    ({"amp_in": ["lvt", "standard"]},             "th_options.amp_in",   "first entry"),
    ({"ser": ["lvt", "g5v0d10v5"]},               "th_options.ser",      "no p-type flavour"),
    ({"amp_load": ["lvt", "standard", "g5v0d10v5"]}, "th_options.amp_load", "no p-type flavour"),
])
def test_threshold_options_refused(tmp_path, options, key, words):
    assert words in refused(write(tmp_path, with_options(options)), key)


def test_threshold_options_none_refused(tmp_path):
    path = tmp_path / "block.yaml"
    data = with_options(None)
    path.write_text(yaml.safe_dump(data, sort_keys=False) + "th_options:\n")
    assert "expected a mapping" in refused(path, "th_options")


@pytest.mark.parametrize("lengths, accepted", [
    ([0.5e-6, 2.0e-6],  True),
    ([0.49e-6, 2.0e-6], False),
])
def test_lengths_held_to_every_option(tmp_path, lengths, accepted):
    # 0.49 um is legal for nfet_01v8 and one step below nfet_g5v0d10v5's 0.5 um
    data = with_options({"amp_in": ["standard", "g5v0d10v5"]})
    data["l_dict"]["amp_in"] = lengths
    if accepted:
        assert spec.load(write(tmp_path, data))["l_dict"]["amp_in"] == lengths
    else:
        message = refused(write(tmp_path, data), "l_dict.amp_in")
        assert "0.49 um is below nfet_g5v0d10v5's minimum of 0.5 um" in message
        data["th_options"] = {"amp_in": ["standard"]}
        assert spec.load(write(tmp_path, data))["l_dict"]["amp_in"] == lengths


def test_thick_oxide_length_below_minimum_in_th_dict(tmp_path):
    data = with_options(None, amp_in="g5v0d10v5")
    data["l_dict"]["amp_in"] = [0.49e-6]
    assert "below nfet_g5v0d10v5's minimum" in refused(write(tmp_path, data), "l_dict.amp_in")


def test_printed_options_load_to_same_values(tmp_path):
    loaded = spec.load(write(tmp_path, with_options({"amp_in": ["standard", "g5v0d10v5"]})))
    path = tmp_path / "printed.yaml"
    path.write_text(spec.text(loaded, "block.yaml"))
    assert spec.load(path) == {**loaded, "defaulted": []}
