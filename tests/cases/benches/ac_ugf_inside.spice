* ac stand-in: a gain of 200 with the unity-gain frequency at 15.15 MHz
.subckt ota_ln inp inn out vdd vss nb
g1 vss n1 inp inn 200e-6
r1 n1 vss 1e6
c1 n1 vss 2.101e-12
e1 out vss n1 vss 1
rnb nb vss 10e3
.ends
