[mim]
w = 30
l = 1.995
rows = 1
columns = 1
dummy_ring = false
