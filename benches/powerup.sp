kologfilter powerup: enable at t = 0 with a DC input of 2 I_Q
* ---------------------------------------------------------------------------
* powerup.sp  calibration, settling and supply current from enable
* ---------------------------------------------------------------------------
* The DC input is 2 I_Q at I_f = 0.9 iptat, near the typical code, so it is
* known before the search has run.
.include $ROOT/benches/fixture.spice
iin    0  src  dc {3.6*iptat}

.control
set num_threads=1
tran 0.5u 250u
let output = i(vop) - i(von)
meas tran done_us when v(done)=0.9 rise=1
echo "$&done_us" > done.txt
let done_us = done_us*1e6
meas tran idd avg i(vsup) from=200u to=250u
let idd_ua = -idd*1e6
print done_us idd_ua
wrdata settle.txt output
.include $ROOT/benches/releases.ctl
.endc
.end
