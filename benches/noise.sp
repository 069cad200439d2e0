ota_ln input noise bench
vdd vdd 0 {vdd}
ib vdd nb 20u
vip inp 0 dc {vdd/2} ac 1
xdut inp inn out vdd 0 nb ota_ln
cl out 0 1p
rf out inn 1T
cf inn 0 1
.control
set num_threads=1
noise v(out) vip lin 1 1k 1k
let vin_1k_nv = inoise_spectrum * 1e9
print vin_1k_nv
noise v(out) vip lin 1 1meg 1meg
let vin_1m_nv = inoise_spectrum * 1e9
print vin_1m_nv
* inoise_total divides each step's output noise by the gain at the step's upper end, so where the
* gain falls as 1/f it reads about 1 % high at 100 points a decade and 0.1 % at 1000
noise v(out) vip dec 1000 10 100k
let vin_rms_uv = inoise_total * 1e6
print vin_rms_uv
.endc
.end
