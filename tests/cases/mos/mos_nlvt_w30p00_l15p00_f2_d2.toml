# written by tests/cases/mos/sweep.sh
[mos]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 30
l = 15
fingers = 2
dummies = 2
