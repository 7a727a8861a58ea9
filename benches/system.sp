kologfilter system: calibration, then 5 kHz and 25 kHz tones
* ---------------------------------------------------------------------------
* system.sp  whole-circuit gain at 25 kHz over the passband
* ---------------------------------------------------------------------------
.include $ROOT/benches/fixture.spice
iin    0  src  dc 0 sin(0 1n 5k)
itone  0  src  dc 0 sin(0 1n 25k)

.control
set num_threads=1
.include $ROOT/benches/calibrate.ctl

let amplitude = const.fs/4
alter @iin[sin] = [ 0 $&amplitude 5k 0 0 0 ]
alter @itone[sin] = [ 0 $&amplitude 25k 0 0 0 ]
tran 0.5u 1.4m 0.2m
wrdata tones.txt i(vin) i(vop)-i(von)
.endc
.end
