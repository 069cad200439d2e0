* block_d, one device with a multiplier
.subckt block_d d g s b
X0 d g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1
X1 d g s b sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=2
.ends block_d
