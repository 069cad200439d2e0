# written by tests/cases/ring/sweep.sh
[ring]
kind = "ptap"
inner_width = 200.0
inner_height = 200.0
width = 5.0
