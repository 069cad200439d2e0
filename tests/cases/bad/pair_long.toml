[pair]
device = "sky130_fd_pr__pfet_01v8_lvt"
w = 0.42
l = 4.005
fingers = 2
dummies = 1
