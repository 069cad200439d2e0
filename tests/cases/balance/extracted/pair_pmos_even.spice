* pair_pmos_even: both halves alike, kit pfet with one shorted dummy on each drain
.subckt pair_pmos_even da db ga gb s b
X0 da ga s b sky130_fd_pr__pfet_01v8_lvt ad=0.1197 pd=1.41 as=0.0588 ps=0.7 w=0.42 l=0.35
X1 db gb s b sky130_fd_pr__pfet_01v8_lvt ad=0.1197 pd=1.41 as=0.0588 ps=0.7 w=0.42 l=0.35
X2 da da da b sky130_fd_pr__pfet_01v8_lvt ad=0.0588 pd=0.7 as=0.1197 ps=1.41 w=0.42 l=0.35
X3 db db db b sky130_fd_pr__pfet_01v8_lvt ad=0.0588 pd=0.7 as=0.1197 ps=1.41 w=0.42 l=0.35
Cw0 da b 0.3f
Cw1 db b 0.3f
.ends pair_pmos_even
