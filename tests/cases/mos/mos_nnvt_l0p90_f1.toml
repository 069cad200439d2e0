# written by tests/cases/mos/sweep.sh
[mos]
device = "sky130_fd_pr__nfet_03v3_nvt"
w = 0.42
l = 0.9
fingers = 1
dummies = 1
