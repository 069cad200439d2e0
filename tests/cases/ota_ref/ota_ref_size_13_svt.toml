# written by tests/cases/ota_ref/sweep.sh
[ota.pair]
device = "sky130_fd_pr__nfet_01v8"
w = 10.0
l = 0.5
fingers = 5
dummies = 2

[ota.load]
device = "sky130_fd_pr__pfet_01v8"
w = 3.3
l = 3.0
ratio = [1, 1]
fingers = 8
dummies = 1

[ota.tail]
device = "sky130_fd_pr__nfet_01v8"
w = 0.65
l = 1.5
ratio = [4, 3]
fingers = 3
dummies = 1
