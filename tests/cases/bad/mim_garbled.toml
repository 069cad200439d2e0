[mim]
w = 10
l = 10
rows = "two"
columns = 1
dummy_ring = false
