* prim_nfet_g5    hand-written schematic of the nfet_g5v0d10v5 primitive cell
.subckt prim_nfet_g5 d g s b
X1 d g s b sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 m=2
.ends
