* pair_da_heavy: 10.3 fF from da and 10 fF from db to ground
.subckt pair_da_heavy da db ga gb s b
C0 da 0 10.3f
C1 db 0 10f
.ends pair_da_heavy
