# written by tests/cases/mirror/sweep.sh
[mirror]
device = "sky130_fd_pr__nfet_01v8"
w = 10.0
l = 4.0
ratio = [4, 8]
fingers = 8
dummies = 4
