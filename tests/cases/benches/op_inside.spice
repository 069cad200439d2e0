* op stand-in: 19.61 uA down the chain, so 39.61 uA from vdd with the reference
.subckt ota_ln inp inn out vdd vss nb
r1 vdd x 15e3
r2 x out 15e3
r3 out tail 22.2e3
r4 tail vss 9e3
rnb nb vss 10e3
.ends
