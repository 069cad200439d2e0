# written by tests/cases/mirror/sweep.sh
[mirror]
device = "sky130_fd_pr__nfet_01v8"
w = 5.00
l = 1.0
ratio = [1, 1]
fingers = 2
dummies = 1
