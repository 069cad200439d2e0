* pair_inside_limit: 10 fF from da and 10.19 fF from db to ground
.subckt pair_inside_limit da db ga gb s b
C0 da 0 10f
C1 db 0 10.19f
.ends pair_inside_limit
