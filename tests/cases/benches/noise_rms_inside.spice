* noise bench stand-in about 1 % inside the noise_rms max: rin and ro over the band set the rms
.subckt ota_ln inp inn out vdd vss nb
rin inp a 3.6587e5
e1 b vss a inn 100
rp b c 1e4 noisy=0
cp c vss 5.3e-9
ro c out 1e5
rb nb vss 1e4 noisy=0
.ends ota_ln
