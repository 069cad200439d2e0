* op stand-in: 20.41 uA down the chain, so 40.41 uA from vdd with the reference
.subckt ota_ln inp inn out vdd vss nb
r1 vdd x 15e3
r2 x out 15e3
r3 out tail 20.8e3
r4 tail vss 8e3
rnb nb vss 10e3
.ends
