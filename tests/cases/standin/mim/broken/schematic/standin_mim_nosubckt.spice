* standin_mim_nosubckt, nominal of a stand-in of the mim bench with its subcircuit lines left out
c0 top bot 1p
