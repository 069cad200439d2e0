ota_ln open-loop gain bench
vdd vdd 0 {vdd}
ib vdd nb 20u
vip inp 0 dc {vdd/2} ac 1
xdut inp inn out vdd 0 nb ota_ln
cl out 0 1p
rf out inn 1T
cf inn 0 1
.control
set num_threads=1
ac dec 100 1 1g
meas ac gain_real find vr(out) at=10
meas ac gain_imag find vi(out) at=10
meas ac ugf_hz when vdb(out)=0
* a stage that inverts from inp reads as a negative gain
let gain_db = gain_real / abs(gain_real) * db(sqrt(gain_real^2 + gain_imag^2))
let ugf_mhz = ugf_hz / 1e6
print gain_db
print ugf_mhz
.endc
.end
