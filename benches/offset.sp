ota_ln input offset bench
vdd vdd 0 {vdd}
ib vdd nb 20u
vip inp 0 {vdd/2}
xdut inp inn out vdd 0 nb ota_ln
cl out 0 1p
rf out inn 1T
cf inn 0 1
.control
set num_threads=1
op
* the loop holds inn at out, so the input offset is what stays between the inputs
let vos_mv = (v(inp) - v(inn)) * 1e3
print vos_mv
.endc
.end
