* standin_mim_2p, nominal of a stand-in of the mim bench
.subckt standin_mim_2p top bot
c0 top bot 1p
.ends standin_mim_2p
