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
