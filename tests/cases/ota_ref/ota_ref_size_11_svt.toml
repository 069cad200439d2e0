# written by tests/cases/ota_ref/sweep.sh
[ota.pair]
device = "sky130_fd_pr__nfet_01v8"
w = 1.0
l = 0.8
fingers = 3
dummies = 1

[ota.load]
device = "sky130_fd_pr__pfet_01v8"
w = 0.42
l = 0.18
ratio = [1, 1]
fingers = 4
dummies = 1

[ota.tail]
device = "sky130_fd_pr__nfet_01v8"
w = 0.42
l = 0.15
ratio = [2, 1]
fingers = 3
dummies = 2
