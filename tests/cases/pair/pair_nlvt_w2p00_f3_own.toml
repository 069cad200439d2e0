# written by tests/cases/pair/sweep.sh
[pair]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 2.00
l = 0.35
fingers = 3
dummies = 1
dummy_diffusion = "own"
