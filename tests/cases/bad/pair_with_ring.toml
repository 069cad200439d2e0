[pair]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 0.42
l = 0.35
fingers = 2
dummies = 1

[ring]
kind = "ptap"
inner_width = 20.0
inner_height = 20.0
width = 0.5
