# hand-written for the window study's fourth attempt: the kept design of the
# loop-closure step (tests/cases/window/base.yaml) with an output-side load leg
# of 112 fingers against the diode side's 120, the ratio that dcop.py puts
# nearest the centre of the output error (0.933)
type_dict:
  ser: p
  amp_in: n
  amp_load: p
  amp_tail: n
  amp_mir: n
  bleed: n
th_dict:
  ser: lvt
  amp_in: standard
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
  amp_in: 1.0e-06
  amp_load: 4.0e-06
  amp_tail: 1.0e-06
  amp_mir: 1.0e-06
  bleed: 1.0e-06
wm_dict:
  ser: 2
  amp_in: 1
  amp_load: 2
  amp_tail: 1
  amp_mir: 1
  bleed: 1
nf_dict:
  ser: 320
  amp_in: 10
  amp_load: 120
  amp_tail: 38
  amp_mir: 10
  bleed: 144
output_leg:
  amp_load: 112
cap_dict:
  cdecap_amp: 8.152e-13
  cdecap_load: 1.269e-12
mim:
  unit_w: 2.4999999999999998e-05
  unit_l: 2.4999999999999998e-05
  bank_units: 1
  cc_w: 1.9999999999999998e-05
  cc_l: 1.9999999999999998e-05
rz:
  model: sky130_fd_pr__res_high_po_0p35
  w: 3.5e-07
  l: 2.918e-05
  ohms: 29995.7
bleed:
  form: mirror
  current: 1.44e-05
