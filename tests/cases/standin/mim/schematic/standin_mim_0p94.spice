* standin_mim_0p94, nominal of a stand-in of the mim bench
.subckt standin_mim_0p94 top bot
c0 top bot 1p
.ends standin_mim_0p94
