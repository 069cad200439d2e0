[mim]
w = 4.225
l = 4.225
rows = 1
columns = 1
dummy_ring = false
