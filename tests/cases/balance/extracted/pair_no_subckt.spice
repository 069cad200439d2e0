* pair_no_subckt: the subcircuit has another cell's name
.subckt pair_da_heavy da db ga gb s b
C0 da 0 10.3f
C1 db 0 10f
.ends pair_da_heavy
