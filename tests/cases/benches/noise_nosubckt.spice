* noise bench failing input: the known answer under another name, so no ota_ln subcircuit
.subckt ota_other inp inn out vdd vss nb
rin inp a 10
e1 b vss a inn 100
rp b c 1e4 noisy=0
cp c vss 5.3e-9
ro c out 1e5
rb nb vss 1e4 noisy=0
.ends ota_other
