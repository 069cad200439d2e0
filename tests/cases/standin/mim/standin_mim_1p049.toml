# stand-in of the mim bench, its cell in standins.spice and its nominal in schematic/
[mim]
w = 10
l = 10
rows = 1
columns = 1
dummy_ring = false
