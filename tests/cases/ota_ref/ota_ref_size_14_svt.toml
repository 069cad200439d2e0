# written by tests/cases/ota_ref/sweep.sh
[ota.pair]
device = "sky130_fd_pr__nfet_01v8"
w = 1.0
l = 0.15
fingers = 6
dummies = 0

[ota.load]
device = "sky130_fd_pr__pfet_01v8"
w = 0.5
l = 0.15
ratio = [1, 1]
fingers = 8
dummies = 1

[ota.tail]
device = "sky130_fd_pr__nfet_01v8"
w = 6.0
l = 3.0
ratio = [1, 4]
fingers = 1
dummies = 0
