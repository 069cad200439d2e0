# written by tests/cases/mos/sweep.sh
[mos]
device = "sky130_fd_pr__nfet_03v3_nvt"
w = 100
l = 0.9
fingers = 64
dummies = 4
