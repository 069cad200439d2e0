[ring]
kind = "ntap"
inner_width = 5.0
inner_height = 3.0
width = 0.5
