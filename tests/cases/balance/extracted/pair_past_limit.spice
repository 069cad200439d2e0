* pair_past_limit: 10 fF from da and 10.21 fF from db to ground
.subckt pair_past_limit da db ga gb s b
C0 da 0 10f
C1 db 0 10.21f
.ends pair_past_limit
