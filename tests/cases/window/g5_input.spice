* hand-written from cells/ldo.spice, the kept cell, for the window study's second attempt
* ---------------------------------------------------------------------------
* g5_input.spice    LDO with a thick-oxide input pair and narrow pass
* ---------------------------------------------------------------------------
* Changes from the kept cell, every other device as it is there
*   XMin_d, XMin_o  nfet_g5v0d10v5 10 fingers of 6 um at L 2 um, was
*                   nfet_01v8 10 fingers of 1 um at L 2 um
*   XMser           54 fingers of 8 um at L 1 um, was 320
*   XMtail          46 fingers, 4.6 uA, was 38 fingers, 3.8 uA
*   XMbleed         136 fingers, 13.6 uA, was 144 fingers, 14.4 uA
*   XRz             L 8 um, 8.92 kOhm at tt 27 C, was L 29.18 um
*   XCc             14 um x 14 um, 0.400 pF, was 20 um x 20 um
*   XCbank1         12 um x 12 um, 0.295 pF, was 25 um x 25 um
* The higher threshold of the input pair lowers the tail and so the
* amplifier's floor, and the pass is the narrowest even count that holds
* dropout within 200 mV at sf -40 C.  The tail takes 0.8 uA from the bleed
* to raise the unity-gain frequency at ff 125 C, 1.2 V, 1 mA, where the
* narrow pass is in triode.
.subckt ldo vdd vss vref ibias fb vout
XMser vout gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 mult=54 m=54
XMin_d x fb tail vss sky130_fd_pr__nfet_g5v0d10v5 W=6 L=2 nf=1 mult=10 m=10
XMin_o gp vref tail vss sky130_fd_pr__nfet_g5v0d10v5 W=6 L=2 nf=1 mult=10 m=10
XMld_d x x vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 mult=120 m=120
XMld_o gp x vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 mult=120 m=120
XMtail tail ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 mult=46 m=46
XMmir ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 mult=10 m=10
XMbleed vout ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 mult=136 m=136
XRz gp cz vss sky130_fd_pr__res_high_po_0p35 W=0.35 L=8
XCc cz vout sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XCbank1 vout vss sky130_fd_pr__cap_mim_m3_1 W=12 L=12
.ends ldo
