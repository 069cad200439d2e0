# written by tests/cases/mim/sweep.sh
[mim]
w = 4.23
l = 4.23
rows = 1
columns = 1
dummy_ring = false
