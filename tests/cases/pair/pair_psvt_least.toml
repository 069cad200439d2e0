# written by tests/cases/pair/sweep.sh
[pair]
device = "sky130_fd_pr__pfet_01v8"
w = 0.42
l = 0.15
fingers = 1
dummies = 0
