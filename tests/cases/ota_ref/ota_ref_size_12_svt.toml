# written by tests/cases/ota_ref/sweep.sh
[ota.pair]
device = "sky130_fd_pr__nfet_01v8"
w = 4.0
l = 2.0
fingers = 6
dummies = 1

[ota.load]
device = "sky130_fd_pr__pfet_01v8"
w = 0.5
l = 0.5
ratio = [1, 1]
fingers = 8
dummies = 0

[ota.tail]
device = "sky130_fd_pr__nfet_01v8"
w = 1.5
l = 0.5
ratio = [1, 2]
fingers = 4
dummies = 2
