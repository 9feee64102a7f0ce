# ---------------------------------------------------------------------------
# test_prim_bench.py    the primitive bench on known schematics
# ---------------------------------------------------------------------------
"""benches/prim.sp run on the hand-written primitive schematics.

Each schematic holds the kit device the bench compares it with, so every
ratio is 1 by construction.  A schematic with twice the fingers must
read 2, one with half of them 0.5, the MIM ratio must follow the
capacitor's area and the resistor ratios the resistor's length, so a
swapped ratio or a factor lost in the bench shows.
"""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NAMES = ("nfet_ratio", "nfet_lvt_ratio", "pfet_ratio", "pfet_lvt_ratio", "mim_ratio",
         "res_high_ratio", "res_xhigh_ratio", "nfet_g5_ratio")
CELLS = ("prim_nfet", "prim_nfet_lvt", "prim_pfet", "prim_pfet_lvt", "prim_mim",
         "prim_res_high", "prim_res_xhigh", "prim_nfet_g5")


def run_bench(tmp_path, cells, vdd=1.8):
    """Run the bench with the given cell subcircuits at tt; return its figures."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    deck = (ROOT / "benches/prim.sp").read_text().replace("{vdd}", str(vdd))
    body = deck.rsplit(".end", 1)[0]
    text = f"* prim bench test\n.lib {library} tt\n.temp 27\n" + "".join(cells) + body + ".end\n"
    path = tmp_path / "prim_test.sp"
    path.write_text(text)
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                         cwd=tmp_path, timeout=300)
    out = run.stdout + run.stderr
    if run.returncode != 0 or re.search(r"^\s*error", out, re.I | re.M):
        raise AssertionError(f"ngspice failed:\n{out[-2000:]}")
    figures = {}
    for name in NAMES:
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", out, re.M)
        if not match:
            raise AssertionError(f"{name} not printed")
        figures[name] = float(match.group(1))
    return figures


def schematics():
    return [(ROOT / "cells/prim" / f"{name}.spice").read_text() for name in CELLS]


@pytest.mark.ngspice
def test_ratios_are_one_on_the_schematics(tmp_path):
    figures = run_bench(tmp_path, schematics())
    for name, value in figures.items():
        assert value == pytest.approx(1.0, rel=1e-6), name


@pytest.mark.ngspice
def test_ratios_follow_a_changed_device(tmp_path):
    cells = schematics()
    # nfet with twice the fingers, MIM a quarter of the area, g5 nfet with half
    cells[0] = cells[0].replace("m=2", "m=4")
    cells[4] = cells[4].replace("W=25 L=25", "W=12.5 L=12.5")
    cells[7] = cells[7].replace("m=2", "m=1")
    # res_high_po at half its length, res_xhigh_po at twice
    cells[5] = cells[5].replace("L=27", "L=13.5")
    cells[6] = cells[6].replace("L=5.6", "L=11.2")
    figures = run_bench(tmp_path, cells)
    assert figures["nfet_ratio"] == pytest.approx(2.0, rel=0.02)
    assert figures["mim_ratio"] == pytest.approx(0.25, rel=0.05)
    assert figures["pfet_ratio"] == pytest.approx(1.0, rel=1e-6)
    assert figures["nfet_g5_ratio"] == pytest.approx(0.5, rel=0.02)
    # body and heads: 995 ohm/um and 963 ohm of high_po, 7376 ohm/um less
    # 213 ohm of xhigh_po at tt 27 C, so the heads keep the ratios off 0.5 and 2
    assert figures["res_high_ratio"] == pytest.approx(0.5173, rel=0.005)
    assert figures["res_xhigh_ratio"] == pytest.approx(2.0052, rel=0.005)
