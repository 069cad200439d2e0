* block_b in the form of wairn build
.subckt block_b_load in out s b
X0 in in s b sky130_fd_pr__pfet_01v8_lvt w=5 l=1.5
X1 out in s b sky130_fd_pr__pfet_01v8_lvt w=5 l=1.5
X2 s s s b sky130_fd_pr__pfet_01v8_lvt w=5 l=1.5
.ends block_b_load

.subckt block_b_pair da db ga gb s b
X0 da ga s b sky130_fd_pr__nfet_01v8_lvt w=8 l=3
X1 db gb s b sky130_fd_pr__nfet_01v8_lvt w=8 l=3
X2 da ga s b sky130_fd_pr__nfet_01v8_lvt
+ w=8 l=3
X3 db gb s b sky130_fd_pr__nfet_01v8_lvt w=8 l=3
.ends block_b_pair

.subckt block_b_tail in out s b
X0 in in s b sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
X1 out in s b sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
.ends block_b_tail

.subckt block_b inp inn out vdd vss nb
Xload x out vdd vdd block_b_load
Xpair x out inp inn tail vss block_b_pair
Xtail nb tail vss vss block_b_tail
.ends block_b
