* prim_res_xhigh    hand-written schematic of the res_xhigh_po_0p35 primitive cell
.subckt prim_res_xhigh r0 r1 b
X1 r0 r1 b sky130_fd_pr__res_xhigh_po_0p35 W=0.35 L=5.6
.ends
