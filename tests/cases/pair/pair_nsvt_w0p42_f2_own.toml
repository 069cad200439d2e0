# written by tests/cases/pair/sweep.sh
[pair]
device = "sky130_fd_pr__nfet_01v8"
w = 0.42
l = 1.0
fingers = 2
dummies = 1
dummy_diffusion = "own"
