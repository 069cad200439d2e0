* mirror_no_dummy: the cell file places dummies, the netlist holds none
.subckt mirror_no_dummy in out s b
X0 in in s b sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.35
X1 out in s b sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.35
Cw0 in b 0.5f
Cw1 out b 0.4f
.ends mirror_no_dummy
