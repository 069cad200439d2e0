[mim]
w = 7.47
l = 7.47
rows = 1
columns = 1
dummy_ring = true
