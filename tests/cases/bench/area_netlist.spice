* ---------------------------------------------------------------------------
* area_netlist.spice    netlist of known gate area, 94.3 um2
* ---------------------------------------------------------------------------
.subckt ldo vdd vss vref ibias fb vout

* schematic style, 8 x 1.5 x 4 = 48 um2
XMser    vout gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1.5 nf=1 mult=4 m=4

* mult alone repeats nothing, 1 x 2 = 2 um2
XMin     x fb tail vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 mult=3

* extracted style, lower case and no m, 2 x 0.15 = 0.3 um2
X0       x x vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15

* continuation lines, 1 x 4 x 10 = 40 um2
XMtail   tail ibias vss vss sky130_fd_pr__nfet_01v8
+        W=1 L=4
+        nf=1 m=10

* suffixed lengths in metres, 8u x 0.5u = 4 um2
XMbleed  vout ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=8u l=0.5u

* instances that are no transistor
XCc      gp vout sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRfb     vout fb vss sky130_fd_pr__res_high_po_0p35 L=10
Xbuffer  gp vout vdd vss buffer
.ends ldo
