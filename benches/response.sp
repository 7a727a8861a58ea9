kologfilter response: calibration, then small-signal response
* ---------------------------------------------------------------------------
* response.sp  cutoff and passband gain after calibration
* ---------------------------------------------------------------------------
.include $ROOT/benches/fixture.spice
iin    0  src  dc 0 ac 1

.control
set num_threads=1
.include $ROOT/benches/calibrate.ctl
setplot tran1
.include $ROOT/benches/releases.ctl

ac dec 40 100 1meg
let response = i(vop) - i(von)
meas ac gain_1k_db find vdb(response) at=1k
let relative = vdb(response) - gain_1k_db
meas ac f3db when relative=-3.0103 fall=1
let f3db_khz = f3db/1000
print gain_1k_db f3db_khz
.endc
.end
