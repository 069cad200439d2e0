# written by tests/cases/mos/sweep.sh
[mos]
device = "sky130_fd_pr__nfet_03v3_nvt"
w = 2.00
l = 0.5
fingers = 8
dummies = 1
