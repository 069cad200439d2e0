* standin_mim_1p051, nominal of a stand-in of the mim bench
.subckt standin_mim_1p051 top bot
c0 top bot 1p
.ends standin_mim_1p051
