* op stand-in: 15 uA down a resistor chain from vdd past x, out and tail, and the reference into rnb
.subckt ota_ln inp inn out vdd vss nb
r1 vdd x 20e3
r2 x out 20e3
r3 out tail 30e3
r4 tail vss 10e3
rnb nb vss 10e3
.ends
