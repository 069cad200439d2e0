# written by tests/cases/mim/sweep.sh
[mim]
w = 10
l = 10
rows = 1
columns = 1
dummy_ring = false
