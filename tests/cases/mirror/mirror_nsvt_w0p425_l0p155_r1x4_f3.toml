# written by tests/cases/mirror/sweep.sh
[mirror]
device = "sky130_fd_pr__nfet_01v8"
w = 0.425
l = 0.155
ratio = [1, 4]
fingers = 3
dummies = 1
