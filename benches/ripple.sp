kologfilter ripple: calibration, then supply rejection at 100 kHz
* ---------------------------------------------------------------------------
* ripple.sp  50 mV supply ripple referred to the input, below full scale
* ---------------------------------------------------------------------------
.include $ROOT/benches/fixture.spice
iin    0  src  dc 0 ac 0

.control
set num_threads=1
.include $ROOT/benches/calibrate.ctl

alter vsup ac = 0.05
ac lin 1 100k 100k
let ripple_out = mag(i(vop) - i(von))
set ripple = "$&ripple_out"
alter vsup ac = 0
alter iin ac = 1
ac lin 1 100k 100k
let gain_100k = mag(i(vop) - i(von))
let ripple_in_na = 1e9*$ripple/gain_100k
let psrr_db = 20*log10(const.fs*gain_100k/$ripple)
print ripple_in_na psrr_db
.endc
.end
