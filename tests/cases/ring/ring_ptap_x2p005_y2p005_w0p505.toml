# written by tests/cases/ring/sweep.sh
[ring]
kind = "ptap"
inner_width = 2.005
inner_height = 2.005
width = 0.505
