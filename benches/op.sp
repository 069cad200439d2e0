ota_ln operating point bench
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
let idd_ua = -i(vdd) * 1e6
let tail_v = v(xdut.tail)
let x_v = v(xdut.x)
let out_v = v(out)
print idd_ua
print tail_v
print x_v
print out_v
.endc
.end
