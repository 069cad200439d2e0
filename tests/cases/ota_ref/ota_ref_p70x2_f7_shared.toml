# written by tests/cases/ota_ref/sweep.sh
[ota.pair]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 10.0
l = 2.0
fingers = 7
dummies = 1

[ota.load]
device = "sky130_fd_pr__pfet_01v8_lvt"
w = 10.0
l = 2.0
ratio = [1, 1]
fingers = 1
dummies = 1

[ota.tail]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 7.0
l = 0.5
ratio = [1, 1]
fingers = 1
dummies = 1
