[ring]
kind = "nwell"
inner_width = 1.995
inner_height = 3.0
width = 0.5
