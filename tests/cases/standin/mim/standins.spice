* stand-ins of mim arrays for benches/test_mim.sh, each read against a nominal of 1 pF
* The negative one copies top onto its own 1 pF with a buffer and draws that current
* backwards through top by a transconductance across a 1 ohm sense resistor.

.subckt standin_mim_1p top bot
c0 top bot 1p
.ends

.subckt standin_mim_1p06 top bot
c0 top bot 1.06p
.ends

.subckt standin_mim_0p94 top bot
c0 top bot 0.94p
.ends

.subckt standin_mim_1p049 top bot
c0 top bot 1.049p
.ends

.subckt standin_mim_1p051 top bot
c0 top bot 1.051p
.ends

.subckt standin_mim_2p top bot
c0 top bot 2p
.ends

.subckt standin_mim_minus1p top bot
ecopy copy bot top bot 1
c0 copy sense 1p
rsense sense bot 1
gback top bot sense bot -1
.ends

* 1 pF behind the resistor whose corner is 1 MHz, so it reads 0.5 pF there and
* near 1 pF at any much lower frequency
.subckt standin_mim_rc top bot
r0 top mid 159154.9431
c0 mid bot 1p
.ends
