* block_h, calling a pair that is not in the file
.subckt block_h_tail in out s b
X0 in in s b sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
X1 out in s b sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
.ends block_h_tail

.subckt block_h inp inn out vdd vss nb
Xpair x out inp inn tail vss block_h_pair
Xtail nb tail vss vss block_h_tail
.ends block_h
