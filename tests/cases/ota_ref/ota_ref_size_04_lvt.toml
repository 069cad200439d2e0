# written by tests/cases/ota_ref/sweep.sh
[ota.pair]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 1.5
l = 4.0
fingers = 6
dummies = 1

[ota.load]
device = "sky130_fd_pr__pfet_01v8_lvt"
w = 3.0
l = 0.8
ratio = [1, 1]
fingers = 4
dummies = 0

[ota.tail]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 4.0
l = 1.0
ratio = [2, 1]
fingers = 4
dummies = 0
