# stand-in of the mim bench, broken on purpose, its nominal in schematic/ has the ports top bot sub
[mim]
w = 10
l = 10
rows = 1
columns = 1
dummy_ring = false
