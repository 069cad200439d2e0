# written by tests/cases/mim/sweep.sh
[mim]
w = 7.475
l = 7.475
rows = 1
columns = 1
dummy_ring = true
