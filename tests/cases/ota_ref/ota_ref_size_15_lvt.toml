# written by tests/cases/ota_ref/sweep.sh
[ota.pair]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 6.0
l = 0.5
fingers = 1
dummies = 0

[ota.load]
device = "sky130_fd_pr__pfet_01v8_lvt"
w = 4.0
l = 3.0
ratio = [1, 1]
fingers = 4
dummies = 1

[ota.tail]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 6.0
l = 0.5
ratio = [1, 2]
fingers = 2
dummies = 0
