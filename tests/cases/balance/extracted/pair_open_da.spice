* pair_open_da: nothing loads da
.subckt pair_open_da da db ga gb s b
C1 db 0 10f
.ends pair_open_da
