[pair]
device = "sky130_fd_pr__nokit"
w = 0.42
l = 0.35
fingers = 2
dummies = 1
