* block_short_capacitor: a capacitor has lost one node
.subckt block_short_capacitor inp inn out vdd vss nb
Cw0 x inp 0.84f
Cw1 inn out 2.75f
Cw2 x 3f
.ends block_short_capacitor
