[mim]
w = 10
l = 10
rows = 0
columns = 1
dummy_ring = false
