kologfilter distortion: calibration, then a 1 kHz tone
* ---------------------------------------------------------------------------
* distortion.sp  THD of a 1 kHz tone of {peak} times I_Q peak
* ---------------------------------------------------------------------------
.param peak=4
.include $ROOT/benches/fixture.spice
iin    0  src  dc 0 sin(0 1n 1k)
vpeak  peakn 0 {peak}
rpeak  peakn 0 1meg

.control
set num_threads=1
.include $ROOT/benches/calibrate.ctl

let amplitude = v(peakn)*const.fs/4
alter @iin[sin] = [ 0 $&amplitude 1k 0 0 0 ]
echo "tone_na = $&amplitude"
tran 1u 3m 1m
wrdata tone.txt i(vop)-i(von)
.endc
.end
