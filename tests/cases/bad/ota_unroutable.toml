# a pair of one 0.5 um finger under a tail of 28 fingers leaves no room for the tail's wire
[ota.pair]
device = "sky130_fd_pr__nfet_01v8"
w = 0.5
l = 0.25
fingers = 1
dummies = 0

[ota.load]
device = "sky130_fd_pr__pfet_01v8"
w = 8.0
l = 2.0
ratio = [1, 1]
fingers = 1
dummies = 0

[ota.tail]
device = "sky130_fd_pr__nfet_01v8"
w = 0.65
l = 2.0
ratio = [4, 3]
fingers = 4
dummies = 2
