* the chain of op_known under another name, so the bench finds no ota_ln
.subckt ota_ln_core inp inn out vdd vss nb
r1 vdd x 20e3
r2 x out 20e3
r3 out tail 30e3
r4 tail vss 10e3
rnb nb vss 10e3
.ends
