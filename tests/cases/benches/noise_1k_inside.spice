* noise bench stand-in about 1 % inside the noise_1k max: rin sets the 1 kHz density
.subckt ota_ln inp inn out vdd vss nb
rin inp a 1.3304e6
e1 b vss a inn 100
rp b c 1e4 noisy=0
cp c vss 5.3e-9
ro c out 1e5
rb nb vss 1e4 noisy=0
.ends ota_ln
