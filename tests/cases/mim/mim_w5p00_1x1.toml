# written by tests/cases/mim/sweep.sh
[mim]
w = 5
l = 5
rows = 1
columns = 1
dummy_ring = false
