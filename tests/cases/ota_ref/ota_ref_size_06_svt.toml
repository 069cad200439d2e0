# written by tests/cases/ota_ref/sweep.sh
[ota.pair]
device = "sky130_fd_pr__nfet_01v8"
w = 1.0
l = 0.8
fingers = 3
dummies = 2

[ota.load]
device = "sky130_fd_pr__pfet_01v8"
w = 3.0
l = 3.0
ratio = [1, 1]
fingers = 4
dummies = 1

[ota.tail]
device = "sky130_fd_pr__nfet_01v8"
w = 2.0
l = 3.0
ratio = [1, 4]
fingers = 2
dummies = 1
