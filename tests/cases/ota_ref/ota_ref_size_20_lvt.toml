# written by tests/cases/ota_ref/sweep.sh
[ota.pair]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 1.0
l = 0.35
fingers = 2
dummies = 2

[ota.load]
device = "sky130_fd_pr__pfet_01v8_lvt"
w = 2.0
l = 0.35
ratio = [1, 1]
fingers = 3
dummies = 2

[ota.tail]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 3.3
l = 0.35
ratio = [1, 4]
fingers = 3
dummies = 2
