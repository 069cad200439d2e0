* standin_mim_ports, nominal of a stand-in of the mim bench with a third port
.subckt standin_mim_ports top bot sub
c0 top bot 1p
.ends standin_mim_ports
