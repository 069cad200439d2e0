* block_a, extracted by Magic
.subckt block_a inp inn out vdd vss nb
X0 tail__a_10_20t1 tail tail__a_10_20t2 vss__label2xt0 sky130_fd_pr__nfet_01v8_lvt ad=1.2 pd=8.6 as=0 ps=0 w=4 l=2.5
X1 x__a_30_40t0 inp__label3xt1 tail__a_10_20t3 vss__label2xt1 sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.3 as=0.6 ps=4.3 w=4 l=2.5
X2 tail__a_10_20t4 inp__label3xt2 x__a_30_40t1 vss__label2xt2 sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.3 as=0.6 ps=4.3 w=4 l=2.5
X3 out__label0xt0 inn__label4xt0 tail__a_10_20t5 vss__label2xt3 sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.3 as=0.6 ps=4.3 w=4 l=2.5
X4 tail__a_10_20t6 inn__label4xt1 out__label0xt1 vss__label2xt4 sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.3 as=0.6 ps=4.3 w=4 l=2.5
X5 tail__a_10_20t7 tail__a_10_20t8 tail__a_10_20t7 vss__label2xt5 sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.3 as=0 ps=0 w=4 l=2.5
X6 x__a_30_40t2 x__a_30_40t3 vdd__label1xt0 vdd__label1xt1 sky130_fd_pr__pfet_01v8_lvt ad=1.8 pd=13 as=0.9 ps=6.5 w=6.5 l=1.5
X7 out__label0xt2 x__a_30_40t4 vdd__label1xt2 vdd sky130_fd_pr__pfet_01v8_lvt ad=1.8 pd=13 as=0.9 ps=6.5 w=6.5 l=1.5
X8 vdd__label1xt3 vdd__label1xt4 vdd__label1xt5 vdd__label1xt6 sky130_fd_pr__pfet_01v8_lvt ad=1.8 pd=13 as=0 ps=0 w=6.5 l=1.5
X9 nb__label5xt0 nb__label5xt1 vss__label2xt6 vss sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=6 as=0.4 ps=3 w=3 l=0.75
X10 tail__a_10_20t9 nb__label5xt2 vss__label2xt7 vss sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=6 as=0.4 ps=3 w=3 l=0.75
X11 vss__label2xt8 vss__label2xt9 vss__label2xt10 vss sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=6 as=0 ps=0 w=3 l=0.75
Rw0 tail tail__a_10_20t1 4.91867e+06
Rw1 tail__a_10_20t3 tail__a_10_20t4 12.5
C0 out vss 4.21f
C1 x__a_30_40t0 vdd 0.83f
.ends block_a
