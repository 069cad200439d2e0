# written by tests/cases/ring/sweep.sh
[mos]
device = "sky130_fd_pr__nfet_03v3_nvt"
w = 2.0
l = 0.5
fingers = 4
dummies = 1

[ring]
kind = "ptap"
inner_width = 6.35
inner_height = 4.73
width = 0.5
