# written by tests/cases/mim/sweep.sh
[mim]
w = 5
l = 5
rows = 2
columns = 2
dummy_ring = false
