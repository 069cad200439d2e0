[pair]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 0.415
l = 0.35
fingers = 2
dummies = 1
