kologfilter4 response: calibration, then small-signal response
* ---------------------------------------------------------------------------
* response4.sp  band edge, ripple and passband gain after calibration
* ---------------------------------------------------------------------------
* The band edge and ripple come from scripts/kfcheby.py, which reads the
* gain table written here.
.include $ROOT/benches/fixture4.sp
iin    0  src  dc 0 ac 1

.control
set num_threads=1
.include $ROOT/benches/calibrate.ctl
setplot tran1
.include $ROOT/benches/releases.ctl

ac dec 100 100 1meg
let response = i(vop) - i(von)
let gain_db = vdb(response)
meas ac gain_1k_db find gain_db at=1k
let relative = gain_db - gain_1k_db
meas ac f3db when relative=-3.0103 fall=last
let f3db_khz = f3db/1000
print gain_1k_db f3db_khz
wrdata gain.txt gain_db
.endc
.end
