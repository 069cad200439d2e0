* op stand-in without a tail net, which the bench must fail to probe
.subckt ota_ln inp inn out vdd vss nb
r1 vdd x 20e3
r2 x out 20e3
r3 out vss 40e3
rnb nb vss 10e3
.ends
