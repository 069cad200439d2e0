* block_ngspice_error: a device calls a model that the kit does not have
.subckt block_ngspice_error inp inn out vdd vss nb
X0 x inp tail vss no_such_model w=1 l=1
Cw0 x inp 0.84f
Cw1 inn out 2.75f
.ends block_ngspice_error
