# written by tests/cases/mos/sweep.sh
[mos]
device = "sky130_fd_pr__nfet_03v3_nvt"
w = 20
l = 0.5
fingers = 4
dummies = 1
