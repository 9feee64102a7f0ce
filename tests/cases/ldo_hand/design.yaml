# hand-written sizing of step 1, see the LDO hand design page, section 2
# ---------------------------------------------------------------------------
# design.yaml    hand-sized LDO device table
# ---------------------------------------------------------------------------
# SI units, metres and farads. nf is the finger count of each device, and a
# pair key (amp_in, amp_load) gives the size of each of its two devices.

type_dict:
  ser:       p
  amp_in:    n
  amp_load:  p
  amp_tail:  n
  amp_mir:   n
  bleed:     n

th_dict:
  ser:       lvt
  amp_in:    standard
  amp_load:  lvt
  amp_tail:  standard
  amp_mir:   standard
  bleed:     standard

l_dict:
  ser:       1.5e-6
  amp_in:    4.0e-6
  amp_load:  2.0e-6
  amp_tail:  2.0e-6
  amp_mir:   2.0e-6
  bleed:     2.0e-6

w_dict:
  ser:       4.0e-6
  amp_in:    1.0e-6
  amp_load:  4.0e-6
  amp_tail:  1.0e-6
  amp_mir:   1.0e-6
  bleed:     1.0e-6

wm_dict:
  ser:       2
  amp_in:    1
  amp_load:  2
  amp_tail:  1
  amp_mir:   1
  bleed:     1

nf_dict:
  ser:       416
  amp_in:    2
  amp_load:  4
  amp_tail:  2
  amp_mir:   2
  bleed:     36

cap_dict:
  cdecap_amp:   1.823e-12
  cdecap_load:  10.15e-12

mim:
  unit_w:       25.0e-6
  unit_l:       25.0e-6
  bank_units:   8
  cc_w:         30.0e-6
  cc_l:         30.0e-6

bleed:
  form:  mirror
