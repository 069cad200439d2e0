# written by tests/cases/ring/sweep.sh
[ring]
kind = "nwell"
inner_width = 2.0
inner_height = 2.0
width = 1.0
