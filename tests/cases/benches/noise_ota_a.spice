* the OTA-A deck of the lesson "Input-referred noise of an amplifier" (section OTA-A as drawn) as a subcircuit, with the bias diode and tail of its bench
.subckt ota_ln inp inn out vdd vss nb
XM1 x inp tail vss sky130_fd_pr__nfet_01v8 W=10 L=1
XM2 out inn tail vss sky130_fd_pr__nfet_01v8 W=10 L=1
XM3 x x vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1
XM4 out x vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1
XMB nb nb vss vss sky130_fd_pr__nfet_01v8 W=8 L=1
XM5 tail nb vss vss sky130_fd_pr__nfet_01v8 W=8 L=1
.ends ota_ln
