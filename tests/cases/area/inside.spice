* block_c, extracted, with a gate area close to 500 um2
.subckt block_c a b vss
X0 a__n0 b__n0 vss__t0 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4
X1 a__n1 b__n1 vss__t1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4
X2 a__n2 b__n2 vss__t2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4
X3 a__n3 b__n3 vss__t3 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4
X4 a__n4 b__n4 vss__t4 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4
X5 a__n5 b__n5 vss__t5 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4
X6 a__n6 b__n6 vss__t6 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4
X7 a__n7 b__n7 vss__t7 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4
X8 a__n8 b__n8 vss__t8 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4
X9 a__n9 b__n9 vss__t9 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4
X10 a__n10 b__n10 vss__t10 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4
X11 a__n11 b__n11 vss__t11 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4
X12 a b vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=3.9998
X13 vss__t20 vss__t21 vss__t22 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4
.ends block_c
