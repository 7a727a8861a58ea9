kologfilter4 powerup: enable at t = 0, DC input until 180 us, then none
* ---------------------------------------------------------------------------
* powerup4.sp  calibration and supply current from enable
* ---------------------------------------------------------------------------
* The DC input is 2 I_Q at I_f = 0.9 iptat, near the typical code. It is
* removed at 180 us, and the quiescent supply current is taken with no
* input and the clock stopped.
.include $ROOT/benches/fixture4.sp
iin    0  src  pwl(0 {3.6*iptat} 180u {3.6*iptat} 180.01u 0)

.control
set num_threads=1
tran 0.5u 250u
let vhalf = v(vdd)[0]/2
meas tran done_us when v(done)=$&vhalf rise=1
let done_us = done_us*1e6
meas tran idd_dc avg i(vsup) from=155u to=180u
meas tran idd avg i(vsup) from=220u to=250u
let idd_dc_ua = -idd_dc*1e6
let idd_ua = -idd*1e6
let last = length(time) - 1
let half = v(vdd)[last]/2
let code = 32*(v(c5)[last] gt half) + 16*(v(c4)[last] gt half) + 8*(v(c3)[last] gt half)
let code = code + 4*(v(c2)[last] gt half) + 2*(v(c1)[last] gt half) + (v(c0)[last] gt half)
print done_us idd_ua idd_dc_ua code
.endc
.end
