# written by tests/cases/mim/sweep.sh
[mim]
w = 30
l = 30
rows = 1
columns = 1
dummy_ring = false
