# written by tests/cases/ring/sweep.sh
[ring]
kind = "ptap"
inner_width = 5.0
inner_height = 3.0
width = 1.0
