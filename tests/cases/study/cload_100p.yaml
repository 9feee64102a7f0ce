# study case: as four_corner with 100 pF of external load capacitance on vout, since a 1 mA design predicted at 80.6 deg read 48.6 deg in ngspice with 100 pF there (namsa architecture, section 2.1)
# ---------------------------------------------------------------------------
# cload_100p.yaml    LDO specification of the prediction study
# ---------------------------------------------------------------------------
# The relaxed rows of tests/cases/ldo_relaxed.yaml at all four locked
# corners, with the change that the first line names.

# ---------------------------------------------------------------------------
# Supply and load
# ---------------------------------------------------------------------------
vdd:       [1.2, 1.5]
vout:      1.0
iload:     [10.0e-6, 1.0e-3]
iref:      1.0e-6
iamp_max:  20.0e-6
# largest external load capacitance, beside the on-chip bank
cload:     100.0e-12
cdecap:    25.0e-12
rsource:   0.0

# ---------------------------------------------------------------------------
# Binding rows
# ---------------------------------------------------------------------------
# vout_error row, a fraction of vout (25 mV at 1.0 V)
err:       0.025
# phase_margin row, deg
pm:        50.0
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
# The four locked corners, at which the study simulates every case.
corners:   [tt, ss, sf, ff]
temps:     [27.0, -40.0, -40.0, 125.0]

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
l_dict:
  ser:       1.5e-6
  amp_in:    2.0e-6
  amp_load:  4.0e-6
  amp_tail:  4.0e-6
  amp_mir:   4.0e-6
  bleed:     4.0e-6

th_dict:
  ser:       lvt
  amp_in:    standard
  amp_load:  lvt
  amp_tail:  standard
  amp_mir:   standard
  bleed:     standard
