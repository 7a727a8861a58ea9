* ---------------------------------------------------------------------------
* releases.ctl  ramp start and slope at each release
* ---------------------------------------------------------------------------
* Included in a .control block while the calibration transient is the
* current plot. The ramp capacitor's voltage (ramp over floor) is
* extrapolated back to the release edge from two points of the ramp, so
* switch charge at release counts. The pair, vhi and the floor are read 7 us
* into the ramp, before the earliest crossing and away from comparator
* kickback, so a low node still settling after a code step counts unless the
* floor carries it.

let vhalf = v(vdd)[0]/2
let cap = v(xdut.ramp) - v(xdut.xrep.floor)
let release_index = 1
repeat 6
  meas tran release when v(ramp_rst)=$&vhalf fall=$&release_index
  let after_early = release + 0.3u
  let after_late = release + 1.3u
  let mid_ramp = release + 7u
  meas tran cap_early find cap at=$&after_early
  meas tran cap_late find cap at=$&after_late
  meas tran low_mid find v(xdut.xrep.low) at=$&mid_ramp
  meas tran high_mid find v(xdut.xrep.high) at=$&mid_ramp
  meas tran vhi_mid find v(xdut.vhi) at=$&mid_ramp
  meas tran floor_mid find v(xdut.xrep.floor) at=$&mid_ramp
  let cap_start = cap_early - (cap_late - cap_early)*0.3
  let residue = 1e6*((high_mid - low_mid) - (vhi_mid - floor_mid - cap_start))
  let slope = 1e3*(cap_late - cap_early)
  echo "ramp_residue_uv_$&release_index = $&residue"
  echo "ramp_slope_mv_per_us_$&release_index = $&slope"
  let release_index = release_index + 1
end
