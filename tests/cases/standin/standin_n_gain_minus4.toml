# stand-in of the mirror bench, its subcircuit in standins.spice
[mirror]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 0.42
l = 0.35
ratio = [1, 4]
fingers = 3
dummies = 1
