[ring]
kind = "ptap"
inner_width = 5.0
inner_height = "3 um"
width = 0.5
