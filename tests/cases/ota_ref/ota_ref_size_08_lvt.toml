# written by tests/cases/ota_ref/sweep.sh
[ota.pair]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 2.5
l = 4.0
fingers = 4
dummies = 0

[ota.load]
device = "sky130_fd_pr__pfet_01v8_lvt"
w = 3.3
l = 3.0
ratio = [1, 1]
fingers = 3
dummies = 2

[ota.tail]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 3.0
l = 0.5
ratio = [2, 1]
fingers = 1
dummies = 2
