# ---------------------------------------------------------------------------
# test_passive.py    passive corner models and passive table checks
# ---------------------------------------------------------------------------
import json
import pathlib

import pytest

from namsa import cli, netlist, passive
from namsa.char import build

HIGH   = "sky130_fd_pr__res_high_po_0p35"
XHIGH  = "sky130_fd_pr__res_xhigh_po_0p35"
# one temperature at three passive corners: typ, high and low
TABLE_CONDITIONS = (("tt", 27.0), ("ss", 27.0), ("ff", 27.0))


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    """A small passive table built by ngspice: three corners at 27 C."""
    folder = tmp_path_factory.mktemp("passive")
    passive.build_table(TABLE_CONDITIONS, folder, jobs=2)
    return folder


def table_copy(folder, tmp_path, change):
    """A copy of the table in tmp_path with one change made to its JSON data."""
    data = json.loads(passive.table_path(folder).read_text())
    change(data)
    passive.table_path(tmp_path).write_text(json.dumps(data))
    return tmp_path


def includes(lines):
    return [line.split()[1] for line in lines if line.startswith(".include")]


# ---------------------------------------------------------------------------
# Model lines
# ---------------------------------------------------------------------------

def test_model_lines_at_tt_hold_no_replacement():
    lines = passive.model_lines("tt")
    text = "\n".join(lines)
    assert "res_nom" in text and "cap_nom" in text and "res_typical__cap_typical" in text
    for word in ("res_high", "res_low", "cap_high", "cap_low"):
        assert word not in text
    assert all(line.startswith(".") for line in lines)
    assert all(pathlib.Path(path).is_absolute() for path in includes(lines))


@pytest.mark.parametrize("corner, passive_corner", [("ss", "high"), ("sf", "high"),
                                                    ("ff", "low"), ("fs", "low")])
def test_model_lines_swap_in_the_passive_corner(corner, passive_corner):
    lines = passive.model_lines(corner)
    text = "\n".join(lines)
    assert f"parameters_res_{passive_corner}.spice" in text
    assert f"parameters_cap_{passive_corner}.spice" in text
    assert f"res_{passive_corner}__cap_{passive_corner}.spice" in text
    assert f"parameters_fet_{corner}.spice" in text
    for word in ("res_nom", "cap_nom", "res_typical"):
        assert word not in text
    assert all(pathlib.Path(path).is_file() for path in includes(lines))


def test_mismatch_lines_come_from_the_mm_section():
    lines = passive.model_lines("ss", mismatch=True)
    assert ".param MC_MM_SWITCH=1" in lines
    assert ".param MC_MM_SWITCH=0" in passive.model_lines("ss")
    assert "res_high" in "\n".join(lines)


def test_unknown_corner_refused():
    with pytest.raises(passive.PassiveError, match="unknown corner 'xx'"):
        passive.model_lines("xx")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

@pytest.mark.ngspice
def test_ohms_against_the_kit_model_card(folder):
    # sky130_fd_pr__res_high_po of the kit's models_resistors.spice, 0.35 um
    # wide, 10 um long, tt 27 C (parameters_res_nom: rsh 325, sw_polycd 0):
    #   weff = 0.35 - 0.001 - 0.0672 * (0.69 - 0.35)    = 0.326152 um
    #   body = 325 * (10 + 0.247) / 0.326152           = 10210.8 ohm at tnom 30 C
    #          x (1 + 0.514e-3 * -3 + 0.122e-5 * 9)     = 10195.2 ohm at 27 C
    #   head = 345.8312 / (0.326152 + 0.1558)           =   717.6 ohm
    #   sum                                             = 10912.7 ohm
    assert passive.ohms(HIGH, 10.0, "tt", 27.0, folder) == pytest.approx(10912.7, rel=0.02)


@pytest.mark.ngspice
@pytest.mark.parametrize("model", [HIGH, XHIGH])
def test_ohms_rise_with_length(folder, model):
    values = [passive.ohms(model, length, "tt", 27.0, folder) for length in (1.0, 5.0, 20.0, 80.0)]
    assert all(later > earlier for earlier, later in zip(values, values[1:]))


@pytest.mark.ngspice
@pytest.mark.parametrize("model", [HIGH, XHIGH])
def test_high_above_typical_above_low(folder, model):
    high, typical, low = (passive.ohms(model, 10.0, corner, 27.0, folder)
                          for corner in ("ss", "tt", "ff"))
    assert high > typical > low
    high, typical, low = (passive.mim_capacitance(25.0, 25.0, corner, 27.0, folder)
                          for corner in ("ss", "tt", "ff"))
    assert high > typical > low


@pytest.mark.ngspice
@pytest.mark.parametrize("model", [HIGH, XHIGH])
def test_length_for_inverts_ohms(folder, model):
    for length in (0.5, 3.37, 25.5, 100.0):
        target = passive.ohms(model, length, "tt", 27.0, folder)
        assert passive.length_for(model, target, folder=folder) == length
    # a target a third of a grid step above 3.37 um stays at 3.37 um
    per_um = passive.ohms(model, 4.37, "tt", 27.0, folder) - \
        passive.ohms(model, 3.37, "tt", 27.0, folder)
    target = passive.ohms(model, 3.37, "tt", 27.0, folder) + per_um * 0.01 / 3
    assert passive.length_for(model, target, folder=folder) == 3.37


@pytest.mark.ngspice
def test_length_for_refuses_a_target_out_of_reach(folder):
    with pytest.raises(passive.PassiveError, match="not 100 ohm"):
        passive.length_for(HIGH, 100.0, folder=folder)


@pytest.mark.ngspice
@pytest.mark.parametrize("width, length", [(10.0, 10.0), (25.0, 25.0), (40.0, 40.0)])
def test_mim_capacitance_against_the_typical_figure(folder, width, length):
    assert passive.mim_capacitance(width, length, folder=folder) == \
        pytest.approx(netlist.mim_capacitance(width, length), rel=0.03)


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

def test_missing_table_names_the_command(tmp_path):
    with pytest.raises(passive.PassiveError, match="namsa tables --passive"):
        passive.ohms(HIGH, 10.0, "tt", 27.0, tmp_path)


@pytest.mark.ngspice
def test_missing_model_named(folder):
    with pytest.raises(passive.PassiveError,
                       match="res_high_po_0p69'.*namsa tables --passive"):
        passive.ohms("sky130_fd_pr__res_high_po_0p69", 10.0, "tt", 27.0, folder)


@pytest.mark.ngspice
@pytest.mark.parametrize("corner, temp_c, key", [("tt", 125.0, "tt:125"), ("sf", 27.0, "sf:27")])
def test_missing_condition_names_the_command(folder, corner, temp_c, key):
    with pytest.raises(passive.PassiveError, match=f"no condition {key}; "
                                                   f"`namsa tables --passive --condition {key}"):
        passive.ohms(HIGH, 10.0, corner, temp_c, folder)


@pytest.mark.ngspice
def test_unknown_corner_of_a_figure_refused(folder):
    with pytest.raises(passive.PassiveError, match="unknown corner 'xx'"):
        passive.mim_capacitance(10.0, 10.0, "xx", 27.0, folder)


@pytest.mark.ngspice
def test_length_outside_the_measured_span_refused(folder):
    with pytest.raises(passive.PassiveError, match="outside the 0.5 to 100 um"):
        passive.ohms(HIGH, 0.2, "tt", 27.0, folder)


def scale_ohm(data):
    data["figures"]["tt:27"]["resistors"][HIGH]["ohms"][2] *= 2.0


def drop_model(data):
    del data["figures"]["tt:27"]["resistors"][XHIGH]


def drop_field(data):
    del data["header"]["kit"]


@pytest.mark.ngspice
@pytest.mark.parametrize("change, message", [(scale_ohm, "straight line"),
                                             (drop_model, "no whole figures of"),
                                             (drop_field, "header lacks kit")])
def test_garbled_table_raises(folder, tmp_path, change, message):
    copy = table_copy(folder, tmp_path, change)
    with pytest.raises(passive.PassiveError, match=f"garbled.*{message}"):
        passive.ohms(HIGH, 10.0, "tt", 27.0, copy)


def test_table_that_is_not_json_raises(tmp_path):
    passive.table_path(tmp_path).write_text('{"header": {"generator": ')
    with pytest.raises(passive.PassiveError, match="garbled: not JSON"):
        passive.mim_capacitance(10.0, 10.0, folder=tmp_path)


@pytest.mark.ngspice
def test_table_of_another_ngspice_is_stale(folder, tmp_path):
    copy = table_copy(folder, tmp_path,
                      lambda data: data["header"].update(ngspice="ngspice-44"))
    with pytest.raises(passive.StalePassiveError, match="built by ngspice-44"):
        passive.ohms(HIGH, 10.0, "tt", 27.0, copy)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_passive_alone_takes_no_flavours(tmp_path, capsys):
    assert cli.main(["tables", "--passive", "--flavours", "nfet_01v8",
                     "--folder", str(tmp_path)]) == cli.BAD_ARGUMENT
    assert "takes no --flavours" in capsys.readouterr().err


def test_tables_command_builds_the_passive_table_too(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(build, "build_tables", lambda *args, **kwargs: calls.append("mos"))
    monkeypatch.setattr(passive, "build_table",
                        lambda conditions, folder, force: calls.append((conditions, folder)))
    assert cli.main(["tables", "--corners", "tt", "--folder", str(tmp_path)]) == 0
    assert calls == ["mos", ([("tt", 27.0)], str(tmp_path))]
    calls.clear()
    assert cli.main(["tables", "--passive", "--condition", "ss:27",
                     "--folder", str(tmp_path)]) == 0
    assert calls == [([("ss", 27.0)], str(tmp_path))]


@pytest.mark.ngspice
def test_current_table_is_kept(folder, capsys):
    passive.build_table(TABLE_CONDITIONS[:1], folder)
    assert "all current" in capsys.readouterr().err
