[mim]
w = 30
l = 30.005
rows = 1
columns = 1
dummy_ring = false
