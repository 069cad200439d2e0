# written by tests/cases/ota_ref/sweep.sh
[ota.pair]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 8.0
l = 2.0
fingers = 2
dummies = 1

[ota.load]
device = "sky130_fd_pr__pfet_01v8_lvt"
w = 0.65
l = 0.35
ratio = [1, 1]
fingers = 4
dummies = 2

[ota.tail]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 1.5
l = 0.5
ratio = [1, 1]
fingers = 3
dummies = 2
