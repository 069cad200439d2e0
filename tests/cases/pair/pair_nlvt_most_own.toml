# written by tests/cases/pair/sweep.sh
[pair]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 10.0
l = 4.0
fingers = 8
dummies = 4
dummy_diffusion = "own"
