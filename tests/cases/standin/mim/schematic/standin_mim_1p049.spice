* standin_mim_1p049, nominal of a stand-in of the mim bench
.subckt standin_mim_1p049 top bot
c0 top bot 1p
.ends standin_mim_1p049
