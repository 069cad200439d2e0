# written by tests/cases/ring/sweep.sh
[ring]
kind = "ptap"
inner_width = 20.0
inner_height = 10.0
width = 0.5
