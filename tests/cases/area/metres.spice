* block_g, sizes in metres
.subckt block_g d g s b
X0 d g s b sky130_fd_pr__nfet_01v8_lvt w=1e-05 l=4e-06
.ends block_g
