# hand-written: specs/ldo.yaml with the amplifier loads and the tail's group
# (tail, mirror, bleed) swept to 8 um, a design change measured against the
# project's row vout_error_mc_ff (LDO sizing, section 4)
# ---------------------------------------------------------------------------
# ldo.yaml    LDO regulator spec for the design loop
# ---------------------------------------------------------------------------
# Keys of the generator report (Table 2.1 and Appendix C) and namsa's
# optional rows (namsa architecture, section 6.1).  Write each plain SI number
# with a decimal point and a signed exponent, as 1.0e-3 or 1.0e+6, because
# YAML 1.1 reads 1e-3 and 1.0e6 as text.

# ---------------------------------------------------------------------------
# Supply and load
# ---------------------------------------------------------------------------
# corner supplies, phase_margin and dc rows at vdd 1.2 and 1.5 V
vdd:       [1.2, 1.5]
# cell port vout, the 1.0 V reference
vout:      1.0
# load ends of the vout_error and load_regulation rows
iload:     [10.0e-6, 1.0e-3]
# ibias port, from outside the cell
iref:      1.0e-6
# amp_current row, tail plus bleed
iamp_max:  20.0e-6
# Largest external load capacitance, beside the on-chip bank.  Set zero
# because neither the rows nor the plan give a figure (Design review findings
# and coverage, case S3), and the loop bench of the specification runs with
# no external capacitor.
cload:     0.0
# MIM budget for cc plus the load bank (namsa architecture, section 3.2).
# Set to hold 5 pF of cc with a 20 pF bank.  Section 2 of the plan reports
# the 10 uA margin falling as the bank grows from 10 to 20 pF, so a larger
# bank is left out.  The hand design's 1.823 pF and 10.15 pF fit inside.
cdecap:    25.0e-12
# benches drive vdd from an ideal source
rsource:   0.0

# ---------------------------------------------------------------------------
# Binding rows
# ---------------------------------------------------------------------------
# vout_error row, 10 mV over vout of 1.0 V as the report's fraction
err:       0.01
# phase_margin row, deg
pm:        55.0
# loop_ugf row, 1 MHz at 1 mA
ugf:       1.0e+6
# load_regulation row, V from 10 uA to 1 mA
loadreg:   5.0e-3
# dropout row, V at 1 mA
dropout:   0.2

# ---------------------------------------------------------------------------
# Stretch rows
# ---------------------------------------------------------------------------
# psrr_1k row, dB
psrr:      40.0
# psrr_1k row, rejection held up to 1 kHz
psrr_fbw:  1.0e+3

# Binding rows recorded out of reach, which the design loop's ranking takes
# after the others; they are still predicted, judged and reported.  The plan's
# section 2.1 records load regulation and output error at ff 125 C as set by
# the window, with three design changes measured in ngspice on the first
# sized regulator.  The window step measured five more on the loop-closure
# design (LDO window, section 3).  Load regulation was met by none; its best
# figure, 8.05 mV, needs a thick-oxide input pair whose loop the predictors
# do not hold.  The output error is met in ngspice with the output leg
# (9.50 mV after extraction), but its prediction of 9.56 mV stays above the
# search's 8 mV target, so it stays listed here.  The Monte Carlo row, which
# the design loop predicts at every corner, misses at ff 125 C, where the
# same window spreads the error over the load range by 15 to 18 mV before any
# mismatch; signoff/pending gives its best figure and the design changes
# measured against it.  Without this record the ranking trades phase margin
# and unity-gain frequency for these rows (LDO sizing, section 2).
out_of_reach: [load_regulation, vout_error, vout_error_mc]

# ---------------------------------------------------------------------------
# Search settings
# ---------------------------------------------------------------------------
# dominant pole left to the search (namsa architecture, section 2)
load_pole: false
# bias sweep step, V, the report's example value
v_res:     10.0e-3
# PMOS pass device
ser_type:  p

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
# locked corners of the specification, one temperature per corner
corners:   [tt, ss, sf, ff]
temps:     [27.0, -40.0, -40.0, 125.0]

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# Lengths in m that the engine sweeps.  Every length named here joins the
# characterisation tables, so keep each list short.
l_dict:
  ser:       [1.0e-6, 1.5e-6]
  amp_in:    [2.0e-6, 4.0e-6]
  amp_load:  [4.0e-6, 8.0e-6]
  amp_tail:  [2.0e-6, 4.0e-6, 8.0e-6]
  amp_mir:   [2.0e-6, 4.0e-6, 8.0e-6]
  bleed:     [2.0e-6, 4.0e-6, 8.0e-6]

# flavours of the hand-sized LDO
th_dict:
  ser:       lvt
  amp_in:    standard
  amp_load:  lvt
  amp_tail:  standard
  amp_mir:   standard
  bleed:     standard

# No th_options: the loop could choose the kit's thick-oxide nfet_g5v0d10v5
# for the input pair (th_options: {amp_in: [standard, g5v0d10v5]}), which
# cuts load regulation at ff 125 C from 18 to 5 to 7 mV in ngspice, but
# lti.py reads such a design's phase margin 7 to 9 deg high and missed a
# 36 deg margin at sf -40 C, 1.5 V, 100 uA, so the search could not hold its
# loop rows (LDO window, section 4).
