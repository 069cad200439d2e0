[mim]
w = 1.995
l = 30
rows = 1
columns = 1
dummy_ring = false
