# written by tests/cases/mim/sweep.sh
[mim]
w = 4.135
l = 4.135
rows = 16
columns = 16
dummy_ring = true
