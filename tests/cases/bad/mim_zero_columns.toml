[mim]
w = 10
l = 10
rows = 1
columns = 0
dummy_ring = false
