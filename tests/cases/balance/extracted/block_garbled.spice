* block_garbled: the coupling from inn to out has a garbled value
.subckt block_garbled inp inn out vdd vss nb
Cw0 x inp 0.84f
Cw1 inn out 2.7.5f
Cw2 x vss 3f
.ends block_garbled
