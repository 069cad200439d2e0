# written by tests/cases/mos/sweep.sh
[mos]
device = "sky130_fd_pr__nfet_01v8"
w = 0.425
l = 0.155
fingers = 3
dummies = 1
