# written by tests/cases/mim/sweep.sh
[mim]
w = 10
l = 10
rows = 4
columns = 4
dummy_ring = true
