# written by tests/cases/ota_ref/sweep.sh
[ota.pair]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 0.65
l = 0.8
fingers = 4
dummies = 0

[ota.load]
device = "sky130_fd_pr__pfet_01v8_lvt"
w = 10.0
l = 1.0
ratio = [1, 1]
fingers = 8
dummies = 0

[ota.tail]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 2.0
l = 0.35
ratio = [1, 1]
fingers = 1
dummies = 0
