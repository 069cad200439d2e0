[pair]
device = "sky130_fd_pr__pfet_01v8_lvt"
w = 10.005
l = 0.35
fingers = 2
dummies = 1
