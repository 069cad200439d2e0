* controlled-source stand-ins of ratioed mirrors for benches/test_mirror.sh
* The input is a resistor of 200k through a 0 V meter, and the output a current-controlled
* source reading that meter, so each stand-in is a mirror of exactly its gain.

.subckt standin_n_gain4 in out s b
vsense in sense 0
rin sense s 200k
fout out s vsense 4
.ends

.subckt standin_n_gain4p1 in out s b
vsense in sense 0
rin sense s 200k
fout out s vsense 4.1
.ends

.subckt standin_n_gain4p078 in out s b
vsense in sense 0
rin sense s 200k
fout out s vsense 4.078
.ends

.subckt standin_n_gain3p9 in out s b
vsense in sense 0
rin sense s 200k
fout out s vsense 3.9
.ends

.subckt standin_n_gain_minus4 in out s b
vsense in sense 0
rin sense s 200k
fout out s vsense -4
.ends

.subckt standin_n_gain8 in out s b
vsense in sense 0
rin sense s 200k
fout out s vsense 8
.ends

.subckt standin_n_r2x8_gain4 in out s b
vsense in sense 0
rin sense s 200k
fout out s vsense 4
.ends

.subckt standin_p_gain4 in out s b
vsense s sense 0
rin sense in 200k
fout s out vsense 4
.ends

.subckt standin_n_open in out s b
vsense in sense 0
fout out s vsense 4
.ends
