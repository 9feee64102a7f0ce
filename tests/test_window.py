# ---------------------------------------------------------------------------
# test_window.py    checks of the LDO window probe
# ---------------------------------------------------------------------------

import pathlib
import shutil

import pytest

from namsa import window

ROOT = pathlib.Path(__file__).resolve().parents[1]


def good_log(value="1.000000e+00", skip=None, extra=()):
    lines = ["Circuit: * window probe", "Doing analysis at TEMP = 27.000000",
             "No. of Data Rows : 1", "WINDOW-BEGIN"]
    for vector in window.probed_vectors():
        if vector != skip:
            lines.append(f"{vector} = {value}")
    lines += list(extra)
    lines += ["WINDOW-END", "Note: Simulation executed from .control section"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Log parser
# ---------------------------------------------------------------------------

def test_good_log_parses():
    values = window.parse_log(good_log("-2.5e-06"), window.probed_vectors())
    assert set(values) == set(window.probed_vectors())
    assert all(value == -2.5e-06 for value in values.values())


def test_error_line_fails():
    text = good_log().replace("No. of Data Rows : 1",
                              "Error: no such vector @m.xldo.xmser[vds]")
    with pytest.raises(window.ProbeError, match="ngspice reported"):
        window.parse_log(text, window.probed_vectors())


def test_missing_vector_fails():
    with pytest.raises(window.ProbeError, match="missing vector"):
        window.parse_log(good_log(skip=window.BLEED_VECTOR), window.probed_vectors())


@pytest.mark.parametrize("garbled", ["1.0e-0x", "1.2.3", "nan", "", "--1.0"])
def test_garbled_number_fails(garbled):
    text = good_log().replace("v(vout) = 1.000000e+00", f"v(vout) = {garbled}")
    with pytest.raises(window.ProbeError):
        window.parse_log(text, window.probed_vectors())


def test_unparsed_line_fails():
    with pytest.raises(window.ProbeError, match="cannot parse"):
        window.parse_log(good_log(extra=["stray text"]), window.probed_vectors())


def test_missing_block_fails():
    with pytest.raises(window.ProbeError, match="missing"):
        window.parse_log("Circuit: * window probe\n", window.probed_vectors())


# ---------------------------------------------------------------------------
# Worst value
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("pick, expected", [(max, "b"), (min, "a")])
def test_worst_ignores_order(pick, expected):
    rows = [{"condition": "a", "iq_ua": 12.0}, {"condition": "b", "iq_ua": 19.5}]
    assert window.worst(rows, "iq_ua", pick)["condition"] == expected
    assert window.worst(rows[::-1], "iq_ua", pick)["condition"] == expected


def test_worst_tie_ignores_order():
    rows = [{"condition": "a", "iq_ua": 5.0}, {"condition": "b", "iq_ua": 5.0}]
    for pick in (max, min):
        assert (window.worst(rows, "iq_ua", pick)["condition"]
                == window.worst(rows[::-1], "iq_ua", pick)["condition"])


def test_iq_excludes_load():
    condition = ("tt_1mA", "tt", 27, 1.35, 1.0e-3, True)
    values = window.parse_log(good_log("1.0e-06"), window.probed_vectors())
    values["i(vdd)"] = -1.0195e-3
    assert window.figures(values, condition)["iq_ua"] == pytest.approx(19.5)


# ---------------------------------------------------------------------------
# One ngspice run, about ten seconds
# ---------------------------------------------------------------------------

def test_one_condition_runs(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    condition = next(c for c in window.CONDITIONS if c[0] == "tt_1mA")
    row = window.run_condition(condition, ROOT / "cells/ldo.spice", tmp_path)
    assert (tmp_path / "tt_1mA" / ".spiceinit").read_text() == "set num_threads=1\n"
    assert abs(row["error_mv"]) < 10
    assert row["iq_ua"] == pytest.approx(row["itail_ua"] + row["ibleed_ua"], rel=0.01)
    # hand check of the margins' sense: a margin is |vds| less a vdsat of a
    # few kT/q, so it lies below |vds| by 40 to 250 mV where |vds| is known
    # from node voltages (pass: vdd - vout, tail: v(tail))
    for margin, vds_mv in ((row["margin_ser_mv"], (row["vdd_v"] - row["vout_v"]) * 1e3),
                           (row["margin_tail_mv"], row["vtail_v"] * 1e3)):
        assert 40 < vds_mv - margin < 250
    # the diode-connected load is always saturated
    assert row["margin_ld_d_mv"] > 0


# ---------------------------------------------------------------------------
# Models read from the cell
# ---------------------------------------------------------------------------

def test_vectors_follow_cell_models(tmp_path):
    text = (ROOT / "cells/ldo.spice").read_text()
    cell = tmp_path / "ldo.spice"
    cell.write_text(text.replace("tail vss sky130_fd_pr__nfet_01v8 ",
                                 "tail vss sky130_fd_pr__nfet_01v8_lvt "))
    models = window.cell_models(cell)
    vectors = window.probed_vectors(True, models)
    assert "@m.xldo.xmin_o.msky130_fd_pr__nfet_01v8_lvt[vdsat]" in vectors
    assert "@m.xldo.xmin_o.msky130_fd_pr__nfet_01v8[vdsat]" not in vectors
    assert window.current_vector("xmbleed", models) == window.BLEED_VECTOR
    assert window.probed_vectors(True, window.cell_models(ROOT / "cells/ldo.spice")) \
        == window.probed_vectors()


def test_cell_without_probed_instance_fails(tmp_path):
    text = (ROOT / "cells/ldo.spice").read_text()
    cell = tmp_path / "ldo.spice"
    cell.write_text("\n".join(line for line in text.splitlines()
                              if not line.startswith("XMld_o")))
    with pytest.raises(window.ProbeError, match="xmld_o"):
        window.probed_vectors(True, window.cell_models(cell))
