# written by tests/cases/pair/sweep.sh
[pair]
device = "sky130_fd_pr__nfet_01v8"
w = 0.425
l = 0.155
fingers = 3
dummies = 1
dummy_diffusion = "own"
