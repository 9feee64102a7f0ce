* prim_nfet_lvt    hand-written schematic of the nfet_01v8_lvt primitive cell
.subckt prim_nfet_lvt d g s b
X1 d g s b sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 m=3
.ends
