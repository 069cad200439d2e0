[mos]
device = "sky130_fd_pr__pfet_01v8"
w = 0.42
l = 20.005
fingers = 2
dummies = 1
