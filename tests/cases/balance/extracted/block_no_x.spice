* block_no_x: net x has subnodes but no node named x
.subckt block_no_x inp inn out vdd vss nb
Rw0 x__a_1_2t0 x__a_1_2n1 20
Cw0 x__a_1_2t0 inp 0.84f
Cw1 inn out 2.75f
Cw2 x__a_1_2n1 vss 3f
.ends block_no_x
