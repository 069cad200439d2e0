# written by tests/cases/mos/sweep.sh
[mos]
device = "sky130_fd_pr__pfet_01v8"
w = 100
l = 1.0
fingers = 1
dummies = 1
