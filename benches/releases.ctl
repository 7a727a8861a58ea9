* ---------------------------------------------------------------------------
* releases.ctl  ramp start and slope at each release
* ---------------------------------------------------------------------------
* Included in a .control block while the calibration transient is the
* current plot. The start is extrapolated back from two points of the ramp,
* so switch charge at release counts. The threshold images are read 8 us
* into the ramp, away from comparator kickback.

let vhalf = v(vdd)[0]/2
let release_index = 1
repeat 6
  meas tran release when v(ramp_rst)=$&vhalf fall=$&release_index
  let before_release = release - 0.1u
  let after_early = release + 0.3u
  let after_late = release + 1.3u
  let mid_ramp = release + 8u
  meas tran low_level find v(xdut.xrep.low) at=$&before_release
  meas tran ramp_early find v(xdut.ramp) at=$&after_early
  meas tran ramp_late find v(xdut.ramp) at=$&after_late
  meas tran high_mid find v(xdut.xrep.high) at=$&mid_ramp
  meas tran vhi_mid find v(xdut.vhi) at=$&mid_ramp
  let ramp_start = ramp_early - (ramp_late - ramp_early)*0.3
  let residue = 1e6*((high_mid - low_level) - (vhi_mid - ramp_start))
  let slope = 1e3*(ramp_late - ramp_early)
  echo "ramp_residue_uv_$&release_index = $&residue"
  echo "ramp_slope_mv_per_us_$&release_index = $&slope"
  let release_index = release_index + 1
end
