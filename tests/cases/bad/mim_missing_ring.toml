[mim]
w = 10
l = 10
rows = 1
columns = 1
