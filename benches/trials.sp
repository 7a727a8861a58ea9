kologfilter trials: crossing time of each trial ramp of the search
* ---------------------------------------------------------------------------
* trials.sp  crossing times of the search's trial ramps
* ---------------------------------------------------------------------------
* Each row of trials.txt holds a trial's code, its release, the comparator's
* rise and the sampling edge 16 cycles later, in seconds. The rise is 0 when
* the comparator stays low until 0.4 us after the sampling edge.
.include $ROOT/benches/fixture.spice
iin    0  src  dc 0 ac 1

.control
set num_threads=1
.include $ROOT/benches/calibrate.ctl
setplot tran1

* ---------------------------------------------------------------------------
* Trial ramps
* ---------------------------------------------------------------------------
let vhalf = v(vdd)[0]/2
let trial = 1
repeat 6
  meas tran release when v(ramp_rst)=$&vhalf fall=$&trial
  let probe = release + 1u
  let sample_from = release + 15.5u
  let window_end = release + 16.4u
  meas tran sample when v(clk)=$&vhalf rise=1 from=$&sample_from
  meas tran bit5 find v(c5) at=$&probe
  meas tran bit4 find v(c4) at=$&probe
  meas tran bit3 find v(c3) at=$&probe
  meas tran bit2 find v(c2) at=$&probe
  meas tran bit1 find v(c1) at=$&probe
  meas tran bit0 find v(c0) at=$&probe
  let trial_code = 32*(bit5 gt vhalf) + 16*(bit4 gt vhalf) + 8*(bit3 gt vhalf)
  let trial_code = trial_code + 4*(bit2 gt vhalf) + 2*(bit1 gt vhalf) + (bit0 gt vhalf)
  let rise = 0
  meas tran rise when v(cmp)=$&vhalf rise=1 from=$&release to=$&window_end
  if trial eq 1
    echo "$&trial_code $&release $&rise $&sample" > trials.txt
  else
    echo "$&trial_code $&release $&rise $&sample" >> trials.txt
  end
  let trial = trial + 1
end

* ---------------------------------------------------------------------------
* Cutoff at the code found
* ---------------------------------------------------------------------------
ac dec 40 100 1meg
let response = i(vop) - i(von)
meas ac gain_1k_db find vdb(response) at=1k
let relative = vdb(response) - gain_1k_db
meas ac f3db when relative=-3.0103 fall=1
let f3db_khz = f3db/1000
print f3db_khz
echo "$&const.code $&f3db" > final.txt
.endc
.end
