# written by tests/cases/ring/sweep.sh
[mos]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 20.0
l = 0.35
fingers = 4
dummies = 1

[ring]
kind = "ptap"
inner_width = 8.0
inner_height = 25.0
width = 0.5
