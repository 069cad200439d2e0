* pair_db_heavy: 10 fF from da and 10.3 fF from db to ground
.subckt pair_db_heavy da db ga gb s b
C0 da 0 10f
C1 db 0 10.3f
.ends pair_db_heavy
