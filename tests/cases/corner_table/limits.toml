kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_1v20"
process = "tt"
vdd = 1.20
temp = 27

[[corner]]
name = "ss_1v14"
process = "ss"
vdd = 1.14
temp = 27

[[spec]]
name = "noise_1m"
figure = "noise.vin_1m_nv"
max = 25
unit = "nV/rtHz"
about = "input-referred noise density at 1 MHz"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 40
unit = "dB"
about = "DC gain into 1 pF, read at 10 Hz"

[[spec]]
name = "gate_area"
figure = "area.gate_um2"
max = 500
unit = "um2"
stretch = true
about = "sum of W * L over the transistors"
