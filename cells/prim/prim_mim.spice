* prim_mim    hand-written schematic of the MIM unit primitive cell
.subckt prim_mim c0 c1 vss
X1 c0 c1 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1
.ends
