* prim_res_high    hand-written schematic of the res_high_po_0p35 primitive cell
.subckt prim_res_high r0 r1 b
X1 r0 r1 b sky130_fd_pr__res_high_po_0p35 W=0.35 L=27
.ends
