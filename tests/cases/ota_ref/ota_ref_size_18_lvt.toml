# written by tests/cases/ota_ref/sweep.sh
[ota.pair]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 0.42
l = 0.5
fingers = 2
dummies = 2

[ota.load]
device = "sky130_fd_pr__pfet_01v8_lvt"
w = 9.0
l = 0.8
ratio = [1, 1]
fingers = 6
dummies = 1

[ota.tail]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 3.3
l = 1.5
ratio = [1, 4]
fingers = 4
dummies = 0
