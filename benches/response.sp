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
let offset_na = 1e9*(op1.vop#branch - op1.von#branch)
print offset_na
wrdata response_ac.txt vdb(response)

* ---------------------------------------------------------------------------
* Supply current at a DC input of full scale
* ---------------------------------------------------------------------------
alter iin dc = $&const.fs
op
let idd_fs_ua = -1e6*i(vsup)
print idd_fs_ua
alter iin dc = 0

* ---------------------------------------------------------------------------
* Before calibration, at the code that the DAC holds from reset
* ---------------------------------------------------------------------------
alter vf5 dc = $&const.vddv
alter vf4 dc = 0
alter vf3 dc = 0
alter vf2 dc = 0
alter vf1 dc = 0
alter vf0 dc = 0
ac dec 40 100 1meg
let response = i(vop) - i(von)
meas ac gain_1k_reset_db find vdb(response) at=1k
let relative = vdb(response) - gain_1k_reset_db
meas ac f3db_reset when relative=-3.0103 fall=1
let f3db_reset_khz = f3db_reset/1000
print f3db_reset_khz
.endc
.end
