# written by tests/cases/mos/sweep.sh
[mos]
device = "sky130_fd_pr__nfet_01v8"
w = 28
l = 1.0
fingers = 64
dummies = 4
