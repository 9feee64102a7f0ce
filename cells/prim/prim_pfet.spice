* prim_pfet    hand-written schematic of the pfet_01v8 primitive cell
.subckt prim_pfet d g s b
X1 d g s b sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 m=4
.ends
