* pair_no_drain: the subcircuit lacks the port db
.subckt pair_no_drain da ga gb s b
C0 da 0 10f
.ends pair_no_drain
