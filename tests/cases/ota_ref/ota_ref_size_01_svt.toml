# written by tests/cases/ota_ref/sweep.sh
[ota.pair]
device = "sky130_fd_pr__nfet_01v8"
w = 1.0
l = 0.15
fingers = 3
dummies = 1

[ota.load]
device = "sky130_fd_pr__pfet_01v8"
w = 8.0
l = 4.0
ratio = [1, 1]
fingers = 5
dummies = 1

[ota.tail]
device = "sky130_fd_pr__nfet_01v8"
w = 0.65
l = 4.0
ratio = [2, 1]
fingers = 2
dummies = 2
