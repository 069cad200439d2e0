# stand-in of the mirror bench, its subcircuit in standins.spice
[mirror]
device = "sky130_fd_pr__pfet_01v8_lvt"
w = 2.00
l = 0.35
ratio = [1, 4]
fingers = 2
dummies = 1
