# written by tests/cases/ota_ref/sweep.sh
[ota.pair]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 7.5
l = 1.5
fingers = 3
dummies = 0

[ota.load]
device = "sky130_fd_pr__pfet_01v8_lvt"
w = 9.0
l = 4.0
ratio = [1, 1]
fingers = 8
dummies = 1

[ota.tail]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 3.3
l = 0.5
ratio = [1, 4]
fingers = 3
dummies = 2
