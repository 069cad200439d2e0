# written by tests/cases/mos/sweep.sh
[mos]
device = "sky130_fd_pr__nfet_01v8"
w = 5.00
l = 1.0
fingers = 2
dummies = 1
