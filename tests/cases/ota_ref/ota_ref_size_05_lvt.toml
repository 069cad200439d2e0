# written by tests/cases/ota_ref/sweep.sh
[ota.pair]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 3.0
l = 3.0
fingers = 6
dummies = 0

[ota.load]
device = "sky130_fd_pr__pfet_01v8_lvt"
w = 0.65
l = 2.0
ratio = [1, 1]
fingers = 8
dummies = 1

[ota.tail]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 6.0
l = 4.0
ratio = [1, 4]
fingers = 4
dummies = 0
