# written by tests/cases/ota_ref/sweep.sh
[ota.pair]
device = "sky130_fd_pr__nfet_01v8"
w = 5.0
l = 1.0
fingers = 1
dummies = 1

[ota.load]
device = "sky130_fd_pr__pfet_01v8"
w = 4.0
l = 1.0
ratio = [1, 1]
fingers = 4
dummies = 1

[ota.tail]
device = "sky130_fd_pr__nfet_01v8"
w = 4.0
l = 1.0
ratio = [1, 1]
fingers = 2
dummies = 1
