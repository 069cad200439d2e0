* block_unwired: the subnode x__a_1_2n1 carries a capacitor but no wire resistor joins it to x
.subckt block_unwired inp inn out vdd vss nb
Rw0 x x__a_1_2t0 10.5
Cw0 x__a_1_2t0 inp 0.84f
Cw1 inn out 2.75f
Cw2 x__a_1_2n1 vss 3f
.ends block_unwired
