# stand-in of the mirror bench, its subcircuit in standins.spice
[mirror]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 2.00
l = 0.35
ratio = [2, 8]
fingers = 1
dummies = 1
