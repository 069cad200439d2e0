* ac stand-in: a gain of 104.7 (40.40 dB) with the unity-gain frequency near 22 MHz
.subckt ota_ln inp inn out vdd vss nb
g1 vss n1 inp inn 104.7e-6
r1 n1 vss 1e6
c1 n1 vss 0.75e-12
e1 out vss n1 vss 1
rnb nb vss 10e3
.ends
