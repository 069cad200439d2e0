# written by tests/cases/mirror/sweep.sh
[mirror]
device = "sky130_fd_pr__pfet_01v8"
w = 0.42
l = 0.15
ratio = [1, 1]
fingers = 1
dummies = 0
