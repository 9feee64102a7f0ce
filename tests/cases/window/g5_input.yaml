# hand-written from designs/ldo/design.yaml with the sizes of tests/cases/window/g5_input.spice; not generated
# ---------------------------------------------------------------------------
# g5_input.yaml    design table of the thick-oxide input pair cell
# ---------------------------------------------------------------------------
# SI units, metres and farads, as designs/ldo/design.yaml.  The device table
# is that of the kept design with the hand cell's changes below.  The kept
# design's predicted rows, figures and operating points are left out, since
# no run predicted them for this cell.
#   amp_in    nfet_g5v0d10v5, 10 fingers of 6 um (w 3 um by wm 2) at L 2 um
#   ser       54 fingers
#   amp_tail  46 fingers
#   bleed     136 fingers, 13.6 uA
#   rz        L 8 um, 8922.9 ohm at tt 27 C from namsa.passive.ohms
#   cc        14 um by 14 um
# The hand cell's load bank is one 12 um by 12 um plate.  This format fixes
# the bank unit at 25 um by 25 um, so the kept design's one 25 um unit
# stays, and the netlist of this table differs from the hand cell there.
type_dict:
  ser: p
  amp_in: n
  amp_load: p
  amp_tail: n
  amp_mir: n
  bleed: n
th_dict:
  ser: lvt
  amp_in: g5v0d10v5
  amp_load: lvt
  amp_tail: standard
  amp_mir: standard
  bleed: standard
l_dict:
  ser: 1.0e-06
  amp_in: 2.0e-06
  amp_load: 4.0e-06
  amp_tail: 4.0e-06
  amp_mir: 4.0e-06
  bleed: 4.0e-06
w_dict:
  ser: 4.0e-06
  amp_in: 3.0e-06
  amp_load: 4.0e-06
  amp_tail: 1.0e-06
  amp_mir: 1.0e-06
  bleed: 1.0e-06
wm_dict:
  ser: 2
  amp_in: 2
  amp_load: 2
  amp_tail: 1
  amp_mir: 1
  bleed: 1
nf_dict:
  ser: 54
  amp_in: 10
  amp_load: 120
  amp_tail: 46
  amp_mir: 10
  bleed: 136
cap_dict:
  cdecap_amp: 4.026e-13
  cdecap_load: 1.269e-12
mim:
  unit_w: 2.5e-05
  unit_l: 2.5e-05
  bank_units: 1
  cc_w: 1.4e-05
  cc_l: 1.4e-05
rz:
  model: sky130_fd_pr__res_high_po_0p35
  w: 3.5e-07
  l: 8.0e-06
  ohms: 8922.9
bleed:
  form: mirror
  current: 1.36e-05
