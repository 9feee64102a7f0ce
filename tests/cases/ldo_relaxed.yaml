# relaxed LDO spec for tests/test_size.py, which needs candidates that meet every row
# ---------------------------------------------------------------------------
# ldo_relaxed.yaml    relaxed LDO spec for the search tests
# ---------------------------------------------------------------------------
# specs/ldo.yaml is met by no candidate, so a least-current check on it has
# nothing to compare.  This spec loosens err, loadreg, pm and ugf, keeps the
# other rows and the 20 uA budget, and names one length per device so that
# a brute force over the candidates stays short.  Every length here is one
# of specs/ldo.yaml, so the tables hold it already.

# ---------------------------------------------------------------------------
# Supply and load
# ---------------------------------------------------------------------------
vdd:       [1.2, 1.5]
vout:      1.0
iload:     [10.0e-6, 1.0e-3]
iref:      1.0e-6
iamp_max:  20.0e-6
cload:     0.0
cdecap:    25.0e-12
rsource:   0.0

# ---------------------------------------------------------------------------
# Binding rows
# ---------------------------------------------------------------------------
# 25 mV over vout of 1.0 V, against 10 mV in specs/ldo.yaml
err:       0.025
# deg, against 55 deg
pm:        50.0
# Hz, against 1 MHz
ugf:       2.0e+5
# V from 10 uA to 1 mA, against 5 mV
loadreg:   20.0e-3
dropout:   0.2

# ---------------------------------------------------------------------------
# Stretch rows
# ---------------------------------------------------------------------------
psrr:      40.0
psrr_fbw:  1.0e+3

# ---------------------------------------------------------------------------
# Search settings
# ---------------------------------------------------------------------------
load_pole: false
v_res:     10.0e-3
ser_type:  p

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
# Three of the four locked corners.  sf -40 C is left out, because with it
# the window found no bleed within the budget at any V* of the search grid
# for these lengths, with the tail on the mirror.
corners:   [tt, ss, ff]
temps:     [27.0, -40.0, 125.0]

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
l_dict:
  ser:       1.0e-6
  amp_in:    4.0e-6
  amp_load:  2.0e-6
  amp_tail:  2.0e-6
  amp_mir:   2.0e-6
  bleed:     2.0e-6

th_dict:
  ser:       lvt
  amp_in:    standard
  amp_load:  lvt
  amp_tail:  standard
  amp_mir:   standard
  bleed:     standard
