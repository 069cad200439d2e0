# written by tests/cases/ota_ref/sweep.sh
[ota.pair]
device = "sky130_fd_pr__nfet_01v8"
w = 8.0
l = 1.0
fingers = 3
dummies = 1

[ota.load]
device = "sky130_fd_pr__pfet_01v8"
w = 4.0
l = 1.0
ratio = [1, 1]
fingers = 1
dummies = 2

[ota.tail]
device = "sky130_fd_pr__nfet_01v8"
w = 7.5
l = 0.25
ratio = [1, 1]
fingers = 2
dummies = 1
