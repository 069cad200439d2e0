* block_out_coupled: block_known's couplings swapped, 0.84 fF from inp to x and 2.75 fF from inn to out
.subckt block_out_coupled inp inn out vdd vss nb
Cw0 x inp 0.84f
Cw1 inn out 2.75f
Cw2 x vss 3f
Cw3 vdd out 1f
.ends block_out_coupled
