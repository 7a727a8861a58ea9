kologfilter noise: calibration, then output noise to 25 kHz
* ---------------------------------------------------------------------------
* noise.sp  dynamic range from .noise, 1 Hz to 25 kHz
* ---------------------------------------------------------------------------
* The differential output current is read as a voltage by a measurement
* source outside the IP. The figure is an estimate from .noise, because
* ngspice's devices are silent in transient.
.include $ROOT/benches/fixture.spice
iin    0  src  dc 0 ac 1
hout   nout 0  poly(2) vop von 0 1 -1

.control
set num_threads=1
.include $ROOT/benches/calibrate.ctl

noise v(nout) iin dec 20 1 25k 1
setplot noise2
print all > totals.txt
let noise_pa = 1e12*onoise_total
let dr_db = 20*log10(const.fs/sqrt(2)/onoise_total)
print noise_pa dr_db
.endc
.end
