* block_f, a garbled width
.subckt block_f d g s b
X0 d g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
X1 d g s b sky130_fd_pr__nfet_01v8_lvt w=2,5 l=1
.ends block_f
