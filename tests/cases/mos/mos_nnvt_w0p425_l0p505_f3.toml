# written by tests/cases/mos/sweep.sh
[mos]
device = "sky130_fd_pr__nfet_03v3_nvt"
w = 0.425
l = 0.505
fingers = 3
dummies = 1
