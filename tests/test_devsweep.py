# ---------------------------------------------------------------------------
# test_devsweep.py    checks of the single-device dc sweep
# ---------------------------------------------------------------------------

import math
import os
import pathlib
import re
import shutil
import subprocess

import pytest

from namsa import devsweep, runner

BOLTZMANN  = 1.380649e-23
CHARGE     = 1.602176634e-19


def small_sweep(corner="ss", temperature=-40.0, vds=0.2, lengths=(1.0, 2.0)):
    return devsweep.Sweep("pfet_01v8_lvt", lengths, 10.0, corner, temperature, vds,
                          vgs_stop=0.02, vgs_step=0.005)


def good_table(sweep, value="-1.0000000e-06", skip=None, bad_row=None):
    names = ["v-sweep"] + devsweep.current_vectors(sweep)
    if skip:
        names.remove(skip)
    lines = [" ".join(names)]
    for index in range(sweep.points):
        fields = [f"{index * sweep.vgs_step:.7e}"] + [value] * (len(names) - 1)
        if index == bad_row:
            fields[-1] = "garbage"
        lines.append(" ".join(fields))
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Output parser
# ---------------------------------------------------------------------------

def test_good_table_parses():
    sweep = small_sweep()
    vgs, currents = devsweep.parse_table(good_table(sweep), sweep)
    assert vgs == pytest.approx([0.0, 0.005, 0.01, 0.015, 0.02])
    assert set(currents) == {1.0, 2.0}
    assert all(value == 1.0e-6 for value in currents[2.0])


@pytest.mark.parametrize("garbled", ["1.0e-0x", "1.2.3", "nan", "inf", "--1.0", "*****"])
def test_garbled_number_fails(garbled):
    sweep = small_sweep()
    with pytest.raises(devsweep.SweepError, match="cannot read"):
        devsweep.parse_table(good_table(sweep, value=garbled), sweep)


def test_garbled_row_fails():
    sweep = small_sweep()
    with pytest.raises(devsweep.SweepError, match="line 4"):
        devsweep.parse_table(good_table(sweep, bad_row=2), sweep)


def test_missing_vector_fails():
    sweep = small_sweep()
    with pytest.raises(devsweep.SweepError, match="header"):
        devsweep.parse_table(good_table(sweep, skip="i(vd2)"), sweep)


def test_missing_rows_fail():
    sweep = small_sweep()
    text = "\n".join(good_table(sweep).splitlines()[:-1])
    with pytest.raises(devsweep.SweepError, match="rows"):
        devsweep.parse_table(text, sweep)


def test_empty_table_fails():
    with pytest.raises(devsweep.SweepError, match="empty"):
        devsweep.parse_table("", small_sweep())


def test_error_line_fails():
    log = "Circuit: * devsweep\nError: no such vector i(vd3)\nDEVSWEEP-END\n"
    with pytest.raises(devsweep.SweepError, match="ngspice reported"):
        devsweep.check_log(log)


def test_unfinished_log_fails():
    with pytest.raises(devsweep.SweepError, match="end mark"):
        devsweep.check_log("Circuit: * devsweep\nNo. of Data Rows : 241\n")


# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------

def test_interpolation_is_log_linear():
    value = devsweep.current_at([0.0, 0.1], [1.0e-9, 1.0e-7], 0.05)
    assert value == pytest.approx(1.0e-8)


@pytest.mark.parametrize("vsg", [-0.001, 1.2001, 2.0])
def test_vsg_outside_sweep_refused(vsg):
    vgs = [index * 0.005 for index in range(241)]
    with pytest.raises(devsweep.SweepError, match="outside"):
        devsweep.current_at(vgs, [1.0e-6] * 241, vsg)


def test_zero_current_refused():
    with pytest.raises(devsweep.SweepError, match="not positive"):
        devsweep.current_at([0.0, 0.1], [0.0, 1.0e-7], 0.05)


def test_cli_refuses_vsg_outside_sweep(capsys):
    status = devsweep.main(["pass", "--lengths", "1", "--cold-vsg", "1.3"])
    assert status == 1
    assert "outside" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Limiting corner
# ---------------------------------------------------------------------------

def fake_results(drives):
    """Results with current density drives[corner] A/um at every bias."""
    results = []
    for corner, temperature in devsweep.COLD + devsweep.HOT:
        sweep = devsweep.Sweep("pfet_01v8_lvt", (1.0,), 10.0, corner, temperature, 0.2)
        vgs = [index * sweep.vgs_step for index in range(sweep.points)]
        results.append(devsweep.Result(sweep, vgs, {1.0: [drives[corner] * 10.0] * len(vgs)}))
    return results


@pytest.mark.parametrize("ss, sf, limit", [(1.0e-6, 0.5e-6, "sf"), (0.5e-6, 1.0e-6, "ss")])
def test_limiting_corner_ignores_order(ss, sf, limit):
    drives = {"ss": ss, "sf": sf, "ff": 2.0e-8, "fs": 5.0e-8}
    for results in (fake_results(drives), fake_results(drives)[::-1]):
        row = devsweep.pass_rows(results, 0.85, 0.12, 1.0e-3)[0]
        assert row["limit"] == limit
        assert row["width_um"] == pytest.approx(1.0e-3 / min(ss, sf))
        assert row["fs_ratio_pct"] == pytest.approx(100 * 5.0e-8 / min(ss, sf))


def test_least_tie_ignores_order():
    assert devsweep.least({"ss": 1.0, "sf": 1.0}) == devsweep.least({"sf": 1.0, "ss": 1.0})
    assert devsweep.least({"ss": 2.0, "sf": 1.0}) == devsweep.least({"sf": 1.0, "ss": 2.0})


# ---------------------------------------------------------------------------
# Two ngspice runs each, about ten seconds
# ---------------------------------------------------------------------------

def direct_op_current(folder, corner, temperature, vdd, vsg, vsd, width_um, length_um):
    """Drain current of one pfet_01v8_lvt from a plain op, a second simulation."""
    library = (pathlib.Path(os.environ["PDK_ROOT"])
               / "sky130A/libs.tech/combined/sky130.lib.spice")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "op.sp").write_text(f"""* direct op
.lib {library} {corner}
.temp {temperature}
Vdd  vdd 0 {vdd}
Vgp  gp  0 {vdd - vsg}
Vout out 0 {vdd - vsd}
X1 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W={width_um} L={length_um} nf=1
.control
set num_threads=1
op
print i(vout)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not devsweep.ERROR_LINE.search(log), log
    match = re.search(rf"^i\(vout\)\s+=\s+({devsweep.NUMBER})\s*$", log, re.MULTILINE)
    assert match, log
    # current flows out of the drain into Vout's positive node
    return float(match.group(1))


@pytest.mark.ngspice
def test_swept_current_matches_direct_op(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    sweep = devsweep.Sweep("pfet_01v8_lvt", (1.0,), 10.0, "sf", -40.0, 0.2)
    result = devsweep.run_sweep(sweep, tmp_path)
    # off the 5 mV grid on purpose, so the interpolation is in the check
    swept = result.density(1.0, 0.8525) * 10.0
    direct = direct_op_current(tmp_path / "op", "sf", -40, 1.2, 0.8525, 0.2, 10, 1)
    assert swept > 0
    assert swept == pytest.approx(direct, rel=0.01)


@pytest.mark.ngspice
def test_weak_inversion_slope_not_steeper_than_thermal_limit(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    sweep = devsweep.Sweep("nfet_01v8", (1.0,), 10.0, "tt", 27.0, 0.5)
    result = devsweep.run_sweep(sweep, tmp_path)
    thermal = BOLTZMANN * (27.0 + 273.15) / CHARGE
    limit_mv_per_decade = 1e3 * math.log(10) * thermal
    assert limit_mv_per_decade == pytest.approx(59.56, abs=0.01)
    currents = result.currents[1.0]
    # deep weak inversion, below 1 nA per um of width
    steps = [index for index in range(len(currents) - 1)
             if 0 < currents[index] and currents[index + 1] < 1.0e-9 * sweep.width_um]
    assert len(steps) >= 20, "sweep reached too few weak-inversion points"
    for index in steps:
        rise = currents[index + 1] / currents[index]
        assert rise <= 10 ** (sweep.vgs_step / (math.log(10) * thermal)), (
            f"|Vgs| = {result.vgs[index]:.3f} V rises {rise:.4f} in one step")


# ---------------------------------------------------------------------------
# Generated deck
# ---------------------------------------------------------------------------

def test_written_deck_names_its_generator(tmp_path, monkeypatch):
    def ngspice(command, **options):
        return subprocess.CompletedProcess(command, 1, "", "")

    monkeypatch.setattr(runner.subprocess, "run", ngspice)
    sweep = small_sweep()
    with pytest.raises(devsweep.SweepError, match="exit status 1"):
        devsweep.run_sweep(sweep, tmp_path)
    lines = (tmp_path / sweep.name / "sweep.sp").read_text().splitlines()
    assert lines[0].startswith("* devsweep")
    assert lines[1] == "* generated by namsa/devsweep.py; do not edit"
