* standin_mim_1p06, nominal of a stand-in of the mim bench
.subckt standin_mim_1p06 top bot
c0 top bot 1p
.ends standin_mim_1p06
