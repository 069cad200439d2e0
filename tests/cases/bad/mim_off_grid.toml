[mim]
w = 10.002
l = 10
rows = 1
columns = 1
dummy_ring = false
