# Test cases

## 1. char_nfet_01v8_tt_27.npz

A small characterisation table of nfet_01v8 at tt and 27 C, for unit tests
of the lookup that must run without the full table set. It has the layout of
a full table (the plan, section 6.2, and namsa/char/grid.py) on coarser axes,
and its header records those axes. It was made from the repository root with
the command below, which needs PDK_ROOT and ngspice.

    python3 -m namsa.char.build fixture tests/cases/char_nfet_01v8_tt_27.npz

The table below gives its axes next to those of a full table.

| axis | fixture | full table |
|------|---------|------------|
| L    | 0.5 and 1 um | the flavour's minimum to 8 um, 7 lengths |
| VGS  | 0 to 1.8 V in 50 mV, 37 points | 0 to 0.3 V in 5 mV, then to 1.8 V in 20 mV, 136 points |
| VDS  | 0 to 0.3 V in 100 mV, then to 1.8 V in 150 mV, 14 points | 0 to 0.3 V in 10 mV, then to 1.8 V in 60 mV, 56 points |
| VBS  | 0, -0.3 and -0.6 V | 0, -0.3 and -0.6 V |

Each of the fifteen quantities is an array of shape (2, 3, 14, 37), and the
file is about 263 kB. The header holds the model hash of the kit it was built
from. A test that must still pass after a kit update loads it with
`load_table(path, check_hash=False)`, and the command above renews it.

## 2. ldo_hand/design.yaml and ldo_hand/ldo.spice

The hand-sized LDO of plan step 1 (LDO hand design, section 2), as
designs/ldo/design.yaml held it before `namsa size` replaced it. The issue of
plan step 3 holds the predictors to ngspice on this design, so
tests/test_dcop.py, tests/test_lti.py, tests/test_probe.py and
tests/test_mismatch.py read it from here. design.yaml is hand-written, and
ldo.spice was written from it by

    python3 -m namsa.netlist tests/cases/ldo_hand/design.yaml tests/cases/ldo_hand/ldo.spice

## 3. ldo_mismatch_tt.csv

A 40-sample Monte Carlo run of ldo_hand/ldo.spice at tt_mm 27 C, 1.35 V,
1 mA with fb joined to vout, seeds 1 to 40. Its header names the command
that made it, the cell and the cell's sha256. The rows are those of the
first run of the same netlist under cells/ldo.spice, since the draws depend
on the netlist's devices and the seed only.

## 4. ldo_relaxed.yaml

A hand-written LDO specification with looser error, load regulation, phase
margin and unity-gain frequency rows and one length per device, so that some
candidates of the design loop meet every row. tests/test_size.py uses it for
the brute-force check of least current on a small grid; no candidate meets
every row of specs/ldo.yaml.
