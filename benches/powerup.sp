kologfilter powerup: enable at t = 0, DC input until 180 us, then none
* ---------------------------------------------------------------------------
* powerup.sp  calibration, settling and supply current from enable
* ---------------------------------------------------------------------------
* The DC input is 2 I_Q at I_f = 0.9 iptat, near the typical code, so it is
* known before the search has run. It is removed at 180 us, and the
* quiescent supply current is taken with no input and the clock stopped.
.include $ROOT/benches/fixture.spice
iin    0  src  pwl(0 {3.6*iptat} 180u {3.6*iptat} 180.01u 0)

.control
set num_threads=1
tran 0.5u 250u
let output = i(vop) - i(von)
meas tran done_us when v(done)=0.9 rise=1
echo "$&done_us" > done.txt
let done_us = done_us*1e6
meas tran idd_dc avg i(vsup) from=155u to=180u
meas tran idd avg i(vsup) from=220u to=250u
let idd_dc_ua = -idd_dc*1e6
let idd_ua = -idd*1e6
print done_us idd_ua idd_dc_ua
wrdata settle.txt output
wrdata calibration.txt v(xdut.ramp) v(xdut.xrep.floor) v(cmp) v(done)
.include $ROOT/benches/releases.ctl
.endc
.end
