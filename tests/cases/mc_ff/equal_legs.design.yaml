# namsa size of tests/cases/mc_ff/long_loads.yaml with amp_in and amp_load swept over 2, 4 and 8 um, before the Monte Carlo row was recorded out of reach and before each candidate took a centring leg, copied from build/
# ---------------------------------------------------------------------------
# design.yaml    sized LDO device table and its predicted figures
# ---------------------------------------------------------------------------
# SI units, metres and farads, as the hand-sized table before it.  rows hold
# each row's worst predicted figure, figures every condition's.
generator: namsa size /tmp/x/specs/long.yaml
met: false
op_dict:
  XMser:
    vgs: 0.5711
    vds: 0.2024
    id: 0.001015
    gm: 0.01234
    margin: 0.0733
  XMld_d:
    vgs: 0.3481
    vds: 0.3481
    id: 1.915e-06
    gm: 3.841e-05
    margin: 0.3081
  XMld_o:
    vgs: 0.3481
    vds: 0.5711
    id: 1.943e-06
    gm: 3.891e-05
    margin: 0.5311
  XMin_d:
    vgs: 0.6577
    vds: 0.5121
    id: 1.915e-06
    gm: 3.91e-05
    margin: 0.441
  XMin_o:
    vgs: 0.6601
    vds: 0.289
    id: 1.943e-06
    gm: 3.966e-05
    margin: 0.2171
  XMtail:
    vgs: 0.584
    vds: 0.3399
    id: 3.857e-06
    gm: 7.815e-05
    margin: 0.2708
  XMmir:
    vgs: 0.584
    vds: 0.584
    id: 1.0e-06
    gm: 2.011e-05
    margin: 0.515
  XMbleed:
    vgs: 0.584
    vds: 0.9976
    id: 1.546e-05
    gm: 0.0003073
    margin: 0.9285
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
  amp_load: 8.0e-06
  amp_tail: 2.0e-06
  amp_mir: 2.0e-06
  bleed: 2.0e-06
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
  ser: 334
  amp_in: 12
  amp_load: 254
  amp_tail: 24
  amp_mir: 6
  bleed: 88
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
  l: 4.426e-05
  ohms: 44999.5
bleed:
  form: mirror
  current: 1.467e-05
rows:
  amp_range:
    value: 0.000220735
    limit: 0.0
    search_target: 0.0
    sense: min
    met: true
    within_limit: true
    unconfirmed: false
    binding: true
    condition: sf -40 C 1.2 V 1000 uA
  amp_current:
    value: 1.94811e-05
    limit: 2.0e-05
    search_target: 2.0e-05
    sense: max
    met: true
    within_limit: true
    unconfirmed: false
    binding: true
    condition: ff 125 C 1.5 V 10 uA
  vout_error:
    value: 0.00765821
    limit: 0.01
    search_target: 0.008
    sense: max
    met: true
    within_limit: true
    unconfirmed: false
    binding: true
    condition: ff 125 C 1.2 V 1000 uA
  load_regulation:
    value: 0.0126036
    limit: 0.005
    search_target: 0.005
    sense: max
    met: false
    within_limit: false
    unconfirmed: false
    binding: true
    condition: ff 125 C 1.5 V
  dropout:
    value: 0.196358
    limit: 0.2
    search_target: 0.2
    sense: max
    met: true
    within_limit: true
    unconfirmed: false
    binding: true
    condition: sf -40 C 1.5 V 1000 uA
  phase_margin:
    value: 65.8581
    limit: 55.0
    search_target: 61.0
    sense: min
    met: true
    within_limit: true
    unconfirmed: false
    binding: true
    condition: ff 125 C 1.5 V 10 uA
  loop_ugf:
    value: 1321340.0
    limit: 1000000.0
    search_target: 1320000.0
    sense: min
    met: true
    within_limit: true
    unconfirmed: false
    binding: true
    condition: ff 125 C 1.2 V 1000 uA
  psrr_1k:
    value: 13.9748
    limit: 40.0
    search_target: 40.0
    sense: min
    met: false
    within_limit: false
    unconfirmed: false
    binding: false
    condition: sf -40 C 1.2 V 1000 uA
  vout_error_mc:
    value: 0.0113742
    limit: 0.01
    search_target: 0.01
    sense: max
    met: false
    within_limit: false
    unconfirmed: false
    binding: true
    condition: 'ff 125 C 1.2 V 1000 uA: output error 7.66 mV plus 3 sigma of 1.239 mV'
figures:
  tt_27C_1.2V:
    err_mv: 2.393
    loadreg_mv: 2.449
    iq_ua: 19.328
    amp_range_mv: 217.06
    pass_margin_mv: 73.25
    pm_deg_10ua: 72.1
    psrr_db_10ua: 67.16
    pm_deg_100ua: 100.42
    pm_deg_1000ua: 98.61
    ugf_mhz: 2.071
    psrr_db_1000ua: 50.98
  tt_27C_1.5V:
    err_mv: 2.056
    loadreg_mv: 2.19
    iq_ua: 19.329
    amp_range_mv: 294.87
    pass_margin_mv: 378.4
    pm_deg_10ua: 69.04
    psrr_db_10ua: 71.47
    pm_deg_100ua: 102.43
    pm_deg_1000ua: 117.85
    ugf_mhz: 4.3147
    psrr_db_1000ua: 64.36
    dropout_mv: 52.94
  ss_-40C_1.2V:
    err_mv: 2.693
    loadreg_mv: 2.701
    iq_ua: 19.189
    amp_range_mv: 96.18
    pass_margin_mv: 101.09
    pm_deg_10ua: 74.25
    psrr_db_10ua: 66.2
    pm_deg_100ua: 106.83
    pm_deg_1000ua: 110.4
    ugf_mhz: 3.0846
    psrr_db_1000ua: 40.62
  ss_-40C_1.5V:
    err_mv: 1.912
    loadreg_mv: 2.009
    iq_ua: 19.19
    amp_range_mv: 402.08
    pass_margin_mv: 404.76
    pm_deg_10ua: 70.42
    psrr_db_10ua: 70.71
    pm_deg_100ua: 91.28
    pm_deg_1000ua: 128.12
    ugf_mhz: 6.6213
    psrr_db_1000ua: 62.73
    dropout_mv: 108.99
  sf_-40C_1.2V:
    err_mv: 7.593
    loadreg_mv: 7.578
    iq_ua: 19.385
    amp_range_mv: 0.22
    pass_margin_mv: 110.43
    pm_deg_10ua: 73.44
    psrr_db_10ua: 64.59
    pm_deg_100ua: 105.29
    pm_deg_1000ua: 114.79
    ugf_mhz: 3.7517
    psrr_db_1000ua: 13.97
  sf_-40C_1.5V:
    err_mv: 1.991
    loadreg_mv: 2.074
    iq_ua: 19.387
    amp_range_mv: 303.26
    pass_margin_mv: 408.73
    pm_deg_10ua: 69.17
    psrr_db_10ua: 70.52
    pm_deg_100ua: 86.36
    pm_deg_1000ua: 127.48
    ugf_mhz: 8.1036
    psrr_db_1000ua: 59.51
    dropout_mv: 196.36
  ff_125C_1.2V:
    err_mv: 7.658
    loadreg_mv: 10.085
    iq_ua: 19.475
    amp_range_mv: 8.97
    pass_margin_mv: 41.63
    pm_deg_10ua: 70.25
    psrr_db_10ua: 38.26
    pm_deg_100ua: 92.94
    pm_deg_1000ua: 90.93
    ugf_mhz: 1.3213
    psrr_db_1000ua: 52.58
  ff_125C_1.5V:
    err_mv: 7.327
    loadreg_mv: 12.604
    iq_ua: 19.481
    amp_range_mv: 0.71
    pass_margin_mv: 348.68
    pm_deg_10ua: 65.86
    psrr_db_10ua: 40.98
    pm_deg_100ua: 95.25
    pm_deg_1000ua: 107.8
    ugf_mhz: 3.3044
    psrr_db_1000ua: 65.31
    dropout_mv: 36.63
offset_sigma: 0.001239
faults:
  bank_quarter:
    bank_units: 1
    phase_margin_deg: 65.86
  pass_half_width:
    nf_ser: 166
    dropout_mv: 244.7
  load_leg_3to2:
    vout_error_mv: 34.406
candidates: 26028
candidates_max: 200000
bound_reached: false
window:
  1um:
    drive: sf -40 C
    leakage: ff 125 C
  1.5um:
    drive: sf -40 C
    leakage: ff 125 C
