[pair]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 0.42
l = 0.345
fingers = 2
dummies = 1
