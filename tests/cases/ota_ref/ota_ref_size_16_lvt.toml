# written by tests/cases/ota_ref/sweep.sh
[ota.pair]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 8.0
l = 3.0
fingers = 3
dummies = 2

[ota.load]
device = "sky130_fd_pr__pfet_01v8_lvt"
w = 7.0
l = 0.8
ratio = [1, 1]
fingers = 4
dummies = 2

[ota.tail]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 4.0
l = 0.35
ratio = [2, 1]
fingers = 1
dummies = 2
