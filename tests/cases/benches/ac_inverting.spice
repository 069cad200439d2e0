* ac stand-in: ac_known with its inputs swapped, so it inverts from inp
.subckt ota_ln inp inn out vdd vss nb
g1 vss n1 inn inp 200e-6
r1 n1 vss 1e6
c1 n1 vss 1.6e-12
e1 out vss n1 vss 1
rnb nb vss 10e3
.ends
