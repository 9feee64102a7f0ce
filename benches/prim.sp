* prim.sp    primitive cells against the kit devices they claim
* ---------------------------------------------------------------------------
* Each primitive cell runs beside a kit device of the size its schematic
* names, at the same bias.  The ratios of cell to kit current (MOS, at
* |Vgs| = |Vds| = vdd), of cell to kit capacitance (MIM, 1 MHz) and of
* cell to kit resistance (poly resistors, 0.1 V across) are printed;
* signoff supplies models, cells and {vdd}.

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
Vdd vdd 0 {vdd}

* ---------------------------------------------------------------------------
* nfet_01v8, 2 fingers of 1 um by 0.15 um
* ---------------------------------------------------------------------------
Vsn1 vdd dn1 0
Xn1 dn1 vdd 0 0 prim_nfet
Vkn1 vdd kn1 0
Xkn1 kn1 vdd 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 m=2

* ---------------------------------------------------------------------------
* nfet_01v8_lvt, 3 fingers of 2 um by 0.5 um
* ---------------------------------------------------------------------------
Vsn2 vdd dn2 0
Xn2 dn2 vdd 0 0 prim_nfet_lvt
Vkn2 vdd kn2 0
Xkn2 kn2 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 m=3

* ---------------------------------------------------------------------------
* pfet_01v8, 4 fingers of 1.5 um by 0.15 um
* ---------------------------------------------------------------------------
Vsp1 dp1 0 0
Xp1 dp1 0 vdd vdd prim_pfet
Vkp1 kp1 0 0
Xkp1 kp1 0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 m=4

* ---------------------------------------------------------------------------
* pfet_01v8_lvt, 4 fingers of 5 um by 0.35 um
* ---------------------------------------------------------------------------
Vsp2 dp2 0 0
Xp2 dp2 0 vdd vdd prim_pfet_lvt
Vkp2 kp2 0 0
Xkp2 kp2 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1 m=4

* ---------------------------------------------------------------------------
* nfet_g5v0d10v5, 2 fingers of 1 um by 0.5 um
* ---------------------------------------------------------------------------
Vsn3 vdd dn3 0
Xn3 dn3 vdd 0 0 prim_nfet_g5
Vkn3 vdd kn3 0
Xkn3 kn3 vdd 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 m=2

* ---------------------------------------------------------------------------
* MIM unit, 25 um by 25 um, driven from an ac source
* ---------------------------------------------------------------------------
Vc1 c1 0 dc 0 ac 1
Xc1 c1 0 0 prim_mim
Vkc1 kc1 0 dc 0 ac 1
Xkc1 kc1 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1

* ---------------------------------------------------------------------------
* P+ poly resistors, 0.1 V across each, r1 and the substrate at ground:
* res_high_po_0p35 0.35 um by 27 um, res_xhigh_po_0p35 0.35 um by 5.6 um
* ---------------------------------------------------------------------------
Vr vr 0 0.1
Vsr1 vr r1 0
Xr1 r1 0 0 prim_res_high
Vkr1 vr kr1 0
Xkr1 kr1 0 0 sky130_fd_pr__res_high_po_0p35 W=0.35 L=27
Vsr2 vr r2 0
Xr2 r2 0 0 prim_res_xhigh
Vkr2 vr kr2 0
Xkr2 kr2 0 0 sky130_fd_pr__res_xhigh_po_0p35 W=0.35 L=5.6

.control
set num_threads=1
op
let nfet_ratio = i(Vsn1) / i(Vkn1)
let nfet_lvt_ratio = i(Vsn2) / i(Vkn2)
let pfet_ratio = i(Vsp1) / i(Vkp1)
let pfet_lvt_ratio = i(Vsp2) / i(Vkp2)
let nfet_g5_ratio = i(Vsn3) / i(Vkn3)
print nfet_ratio nfet_lvt_ratio pfet_ratio pfet_lvt_ratio nfet_g5_ratio
let res_high_ratio = i(Vkr1) / i(Vsr1)
let res_xhigh_ratio = i(Vkr2) / i(Vsr2)
print res_high_ratio res_xhigh_ratio
ac lin 1 1e6 1e6
let mim_ratio = imag(i(Vc1)) / imag(i(Vkc1))
print mim_ratio
.endc
.end
