# hand-written from specs/ldo.yaml for the window study's thick-oxide pair
# ---------------------------------------------------------------------------
# thick_pair.yaml    LDO spec whose loop may choose a thick-oxide pair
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
# the window (the output-side load's drain factor changes by about 20 %
# between 10 uA and 1 mA, which loop gain does not remove), with three
# design changes measured in ngspice on the first sized regulator: a 16 uA
# bleed (13.6 mV of load regulation), the same bleed gated by the pass gate
# (13.9 mV) and a 0.5 um pass (147 mV of error).  Without this record the
# ranking trades phase margin and unity-gain frequency for load regulation
# that stays out of reach (LDO sizing, section 2).
out_of_reach: [load_regulation, vout_error]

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
  amp_load:  [2.0e-6, 4.0e-6]
  amp_tail:  [2.0e-6, 4.0e-6]
  amp_mir:   [2.0e-6, 4.0e-6]
  bleed:     [2.0e-6, 4.0e-6]

# flavours of the hand-sized LDO
th_dict:
  ser:       lvt
  amp_in:    standard
  amp_load:  lvt
  amp_tail:  standard
  amp_mir:   standard
  bleed:     standard

# The loop chooses the input pair's flavour between the thin-oxide nfet_01v8
# and the kit's thick-oxide nfet_g5v0d10v5 (LDO window, section 4).
th_options:
  amp_in:    [standard, g5v0d10v5]
