* ac stand-in: ac_known with c1 2% larger, so its pole and unity-gain frequency sit 2% lower
.subckt ota_ln inp inn out vdd vss nb
g1 vss n1 inp inn 200e-6
r1 n1 vss 1e6
c1 n1 vss 1.632e-12
e1 out vss n1 vss 1
rnb nb vss 10e3
.ends
