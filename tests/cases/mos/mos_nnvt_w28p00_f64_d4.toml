# written by tests/cases/mos/sweep.sh
[mos]
device = "sky130_fd_pr__nfet_03v3_nvt"
w = 28
l = 0.5
fingers = 64
dummies = 4
