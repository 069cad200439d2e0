* block_no_coupling: nothing couples inn to out, only inp to out
.subckt block_no_coupling inp inn out vdd vss nb
Cw0 x inp 0.84f
Cw1 inp out 2.75f
Cw2 x vss 3f
.ends block_no_coupling
