* block_no_out: the subcircuit lacks the port out
.subckt block_no_out inp inn vdd vss nb
Cw0 x inp 0.84f
Cw1 inn out__label0xt1 2.75f
Cw2 x vss 3f
.ends block_no_out
