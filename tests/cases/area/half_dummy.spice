* block_e, a device with its drain on its gate and its source apart
.subckt block_e a vss
X0 a__n1 a__n2 vss__t1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
X1 tail__t1 tail__t2 vss__t2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1
X2 tail__t3 vss__t3 vss__t4 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1.5
X3 vss__t5 vss__t6 vss__t7 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends block_e
