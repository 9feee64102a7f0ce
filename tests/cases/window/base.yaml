# the kept design of the loop-closure step (commit ecea468), copied from designs/ldo/design.yaml, which namsa size generated from specs/ldo.yaml
# ---------------------------------------------------------------------------
# design.yaml    sized LDO device table and its predicted figures
# ---------------------------------------------------------------------------
# SI units, metres and farads, as the hand-sized table before it.  rows hold
# each row's worst predicted figure, figures every condition's.
generator: namsa size specs/ldo.yaml
met: false
op_dict:
  XMser:
    vgs: 0.5745
    vds: 0.2034
    id: 0.001015
    gm: 0.01219
    margin: 0.0721
  XMld_d:
    vgs: 0.3372
    vds: 0.3372
    id: 1.831e-06
    gm: 3.669e-05
    margin: 0.2964
  XMld_o:
    vgs: 0.3372
    vds: 0.5745
    id: 1.887e-06
    gm: 3.77e-05
    margin: 0.5337
  XMin_d:
    vgs: 0.6631
    vds: 0.5293
    id: 1.831e-06
    gm: 3.666e-05
    margin: 0.4556
  XMin_o:
    vgs: 0.6665
    vds: 0.292
    id: 1.887e-06
    gm: 3.763e-05
    margin: 0.2167
  XMtail:
    vgs: 0.5867
    vds: 0.3335
    id: 3.718e-06
    gm: 7.449e-05
    margin: 0.2602
  XMmir:
    vgs: 0.5867
    vds: 0.5867
    id: 1.0e-06
    gm: 1.994e-05
    margin: 0.5134
  XMbleed:
    vgs: 0.5867
    vds: 0.9966
    id: 1.485e-05
    gm: 0.0002937
    margin: 0.9233
vstar: 0.1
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
rows:
  amp_range:
    value: 0.000197316
    limit: 0.0
    search_target: 0.0
    sense: min
    met: true
    within_limit: true
    unconfirmed: false
    binding: true
    condition: sf -40 C 1.2 V 1000 uA
  amp_current:
    value: 1.86339e-05
    limit: 2.0e-05
    search_target: 2.0e-05
    sense: max
    met: true
    within_limit: true
    unconfirmed: false
    binding: true
    condition: ff 125 C 1.5 V 10 uA
  vout_error:
    value: 0.0142526
    limit: 0.01
    search_target: 0.008
    sense: max
    met: false
    within_limit: false
    unconfirmed: false
    binding: true
    condition: ff 125 C 1.2 V 1000 uA
  load_regulation:
    value: 0.0189753
    limit: 0.005
    search_target: 0.005
    sense: max
    met: false
    within_limit: false
    unconfirmed: false
    binding: true
    condition: ff 125 C 1.5 V
  dropout:
    value: 0.196683
    limit: 0.2
    search_target: 0.2
    sense: max
    met: true
    within_limit: true
    unconfirmed: false
    binding: true
    condition: sf -40 C 1.5 V 1000 uA
  phase_margin:
    value: 63.3601
    limit: 55.0
    search_target: 61.0
    sense: min
    met: true
    within_limit: true
    unconfirmed: false
    binding: true
    condition: ff 125 C 1.5 V 10 uA
  loop_ugf:
    value: 1393560.0
    limit: 1000000.0
    search_target: 1320000.0
    sense: min
    met: true
    within_limit: true
    unconfirmed: false
    binding: true
    condition: ff 125 C 1.2 V 1000 uA
  psrr_1k:
    value: 14.2172
    limit: 40.0
    search_target: 40.0
    sense: min
    met: false
    within_limit: false
    unconfirmed: false
    binding: false
    condition: sf -40 C 1.2 V 1000 uA
  vout_error_mc:
    value: 0.00725033
    limit: 0.01
    search_target: 0.01
    sense: max
    met: true
    within_limit: true
    unconfirmed: false
    binding: true
    condition: 'tt 27 C 1.35 V 1000 uA: output error 3.13 mV plus 3 sigma of 1.373 mV'
figures:
  tt_27C_1.2V:
    err_mv: 3.387
    loadreg_mv: 3.298
    iq_ua: 18.571
    amp_range_mv: 216.71
    pass_margin_mv: 72.09
    pm_deg_10ua: 65.86
    psrr_db_10ua: 64.24
    pm_deg_100ua: 89.54
    pm_deg_1000ua: 87.07
    ugf_mhz: 1.9767
    psrr_db_1000ua: 50.0
  tt_27C_1.5V:
    err_mv: 3.011
    loadreg_mv: 3.041
    iq_ua: 18.571
    amp_range_mv: 294.95
    pass_margin_mv: 377.18
    pm_deg_10ua: 64.33
    psrr_db_10ua: 69.0
    pm_deg_100ua: 92.68
    pm_deg_1000ua: 101.61
    ugf_mhz: 3.2952
    psrr_db_1000ua: 63.49
    dropout_mv: 54.2
  ss_-40C_1.2V:
    err_mv: 3.476
    loadreg_mv: 3.309
    iq_ua: 18.508
    amp_range_mv: 96.11
    pass_margin_mv: 100.11
    pm_deg_10ua: 69.67
    psrr_db_10ua: 62.83
    pm_deg_100ua: 96.56
    pm_deg_1000ua: 96.2
    ugf_mhz: 2.644
    psrr_db_1000ua: 40.12
  ss_-40C_1.5V:
    err_mv: 2.75
    loadreg_mv: 2.718
    iq_ua: 18.509
    amp_range_mv: 402.02
    pass_margin_mv: 403.81
    pm_deg_10ua: 68.53
    psrr_db_10ua: 68.35
    pm_deg_100ua: 99.96
    pm_deg_1000ua: 109.0
    ugf_mhz: 3.7161
    psrr_db_1000ua: 61.88
    dropout_mv: 109.25
  sf_-40C_1.2V:
    err_mv: 8.6
    loadreg_mv: 8.387
    iq_ua: 18.616
    amp_range_mv: 0.2
    pass_margin_mv: 109.69
    pm_deg_10ua: 69.91
    psrr_db_10ua: 60.12
    pm_deg_100ua: 97.6
    pm_deg_1000ua: 100.27
    ugf_mhz: 2.9763
    psrr_db_1000ua: 14.22
  sf_-40C_1.5V:
    err_mv: 2.722
    loadreg_mv: 2.67
    iq_ua: 18.617
    amp_range_mv: 303.73
    pass_margin_mv: 407.94
    pm_deg_10ua: 68.73
    psrr_db_10ua: 68.06
    pm_deg_100ua: 101.07
    pm_deg_1000ua: 110.74
    ugf_mhz: 3.8876
    psrr_db_1000ua: 58.86
    dropout_mv: 196.68
  ff_125C_1.2V:
    err_mv: 14.253
    loadreg_mv: 15.652
    iq_ua: 18.63
    amp_range_mv: 8.49
    pass_margin_mv: 45.86
    pm_deg_10ua: 65.93
    psrr_db_10ua: 36.01
    pm_deg_100ua: 84.11
    pm_deg_1000ua: 80.94
    ugf_mhz: 1.3936
    psrr_db_1000ua: 51.27
  ff_125C_1.5V:
    err_mv: 13.914
    loadreg_mv: 18.975
    iq_ua: 18.634
    amp_range_mv: 0.25
    pass_margin_mv: 352.69
    pm_deg_10ua: 63.36
    psrr_db_10ua: 39.24
    pm_deg_100ua: 86.33
    pm_deg_1000ua: 95.12
    ugf_mhz: 2.8235
    psrr_db_1000ua: 64.67
    dropout_mv: 38.56
offset_sigma: 0.001373
faults:
  bank_quarter:
    bank_units: 1
    phase_margin_deg: 63.36
  pass_half_width:
    nf_ser: 160
    dropout_mv: 245.06
  load_leg_3to2:
    vout_error_mv: 43.214
candidates: 27276
candidates_max: 200000
bound_reached: false
window:
  1um:
    drive: sf -40 C
    leakage: ff 125 C
  1.5um:
    drive: sf -40 C
    leakage: ff 125 C
