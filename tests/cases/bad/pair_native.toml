[pair]
device = "sky130_fd_pr__nfet_03v3_nvt"
w = 0.42
l = 0.5
fingers = 2
dummies = 1
