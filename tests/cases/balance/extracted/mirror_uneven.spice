* mirror_uneven: a 0.42 um dummy on in and a 2 um dummy on out
.subckt mirror_uneven in out s b
X0 in in s b sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.35
X1 out in s b sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.35
X2 in in in b sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.1197 ps=1.41 w=0.42
+ l=0.35
X3 out out out b sky130_fd_pr__nfet_01v8_lvt ad=0.28 pd=2.28 as=0.57 ps=4.57 w=2 l=0.35
Cw0 in b 0.5f
Cw1 out b 0.4f
Cw2 in out 0.1f
.ends mirror_uneven
