* ac stand-in: gm into 1 Mohm and c1 at n1, buffered to out, a gain of 200 and a pole near 99.5 kHz
.subckt ota_ln inp inn out vdd vss nb
g1 vss n1 inp inn 200e-6
r1 n1 vss 1e6
c1 n1 vss 1.6e-12
e1 out vss n1 vss 1
rnb nb vss 10e3
.ends
