* offset stand-in: a gain of 1e4 after a series source set so that the loop leaves -1 mV between the inputs at vdd/2 = 0.6 V
.subckt ota_ln inp inn out vdd vss nb
vos inp p -1.0601e-3
e1 out vss p inn 1e4
rnb nb vss 10e3
.ends
