* prim_pfet_lvt    hand-written schematic of the pfet_01v8_lvt primitive cell
.subckt prim_pfet_lvt d g s b
X1 d g s b sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 nf=1 m=4
.ends
