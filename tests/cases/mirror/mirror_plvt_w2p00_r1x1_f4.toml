# written by tests/cases/mirror/sweep.sh
[mirror]
device = "sky130_fd_pr__pfet_01v8_lvt"
w = 2.00
l = 0.35
ratio = [1, 1]
fingers = 4
dummies = 1
