# written by tests/cases/pair/sweep.sh
[pair]
device = "sky130_fd_pr__nfet_01v8"
w = 2.00
l = 1.0
fingers = 6
dummies = 1
dummy_diffusion = "own"
