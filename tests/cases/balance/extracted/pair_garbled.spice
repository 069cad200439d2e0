* pair_garbled: the capacitor on db has lost its nodes
.subckt pair_garbled da db ga gb s b
C0 da 0 10f
C1 10f
.ends pair_garbled
