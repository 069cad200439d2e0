[mim]
w = 10
l = 10
rows = 1
columns = 1
dummy_ring = false
[ring]
kind = "ptap"
inner_width = 2
inner_height = 2
width = 0.5
