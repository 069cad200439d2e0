* pair_truncated: the file ends inside the subcircuit
.subckt pair_truncated da db ga gb s b
C0 da 0 10f
C1 db 0 1
