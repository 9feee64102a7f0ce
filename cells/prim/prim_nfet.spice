* prim_nfet    hand-written schematic of the nfet_01v8 primitive cell
.subckt prim_nfet d g s b
X1 d g s b sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 m=2
.ends
