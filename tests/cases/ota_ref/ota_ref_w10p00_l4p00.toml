# written by tests/cases/ota_ref/sweep.sh
[ota.pair]
device = "sky130_fd_pr__nfet_01v8"
w = 10.0
l = 4.0
fingers = 8
dummies = 4

[ota.load]
device = "sky130_fd_pr__pfet_01v8"
w = 10.0
l = 4.0
ratio = [1, 1]
fingers = 7
dummies = 4

[ota.tail]
device = "sky130_fd_pr__nfet_01v8"
w = 10.0
l = 4.0
ratio = [1, 1]
fingers = 8
dummies = 4
