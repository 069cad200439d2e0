[mim]
w = 10
l = 10
rows = 17
columns = 1
dummy_ring = false
