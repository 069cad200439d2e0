* noise bench known answer: noisy rin, ideal gain 100, a quiet 3 kHz RC pole, then a noisy ro
.subckt ota_ln inp inn out vdd vss nb
rin inp a 10
e1 b vss a inn 100
rp b c 1e4 noisy=0
cp c vss 5.3e-9
ro c out 1e5
rb nb vss 1e4 noisy=0
.ends ota_ln
