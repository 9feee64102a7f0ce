# study case: a 60 deg phase margin row, which calls for a larger cc
# ---------------------------------------------------------------------------
# pm_60.yaml    LDO specification of the prediction study
# ---------------------------------------------------------------------------
# The relaxed rows of tests/cases/ldo_relaxed.yaml, under which a design is
# found within seconds, with the change that the first line names.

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
# vout_error row, a fraction of vout (25 mV at 1.0 V)
err:       0.025
# phase_margin row, deg
pm:        60.0
# loop_ugf row, Hz
ugf:       2.0e+5
# load_regulation row, V between the load ends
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
# The relaxed case's three corners.  sf -40 C is left out there, because with
# it the window found no bleed within the budget at any V* of the search
# grid for its lengths.  The study simulates every case at sf all the same.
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
