* comp_delay  ramp comparator delay, reset residue and supply current
* ---------------------------------------------------------------------------
* comp_delay.sp  replica ramp into the comparator at the real slope
* ---------------------------------------------------------------------------

.include ../design/kf_replica.spice
.include ../design/kf_comp.spice

* ---------------------------------------------------------------------------
* Supplies and bias sinks
* ---------------------------------------------------------------------------

vrep    vdd_rep  0  {vdd}
vcmp    vdd_cmp  0  {vdd}
vbench  vdd_tb   0  {vdd}
vhalf   half     0  {vdd/2}

* The I_f sinks are nfet mirrors fed from a separate bench supply, so they
* run dry like the DAC outputs once the blocks open their pins. pb is a diode
* of the DAC's geometry at I_f.
iref    vdd_tb   sink_ref  90n
xsref   sink_ref sink_ref  0  0  sky130_fd_pr__nfet_01v8  w=2  l=8    as=0.58 ad=0.58 ps=4.58 pd=4.58  $ the nb device of the DAC
xscmp   icmp     sink_ref  0  0  sky130_fd_pr__nfet_01v8  w=2  l=8    as=0.58 ad=0.58 ps=4.58 pd=4.58  $ I_f into icmp
ipb     pb       0         90n
xpb     pb       pb        vdd_tb   vdd_tb   sky130_fd_pr__pfet_01v8  w=16  l=4   as=4.64 ad=4.64 ps=32.6 pd=32.6  $ the pb diode of the DAC

* ---------------------------------------------------------------------------
* Controls
* ---------------------------------------------------------------------------

* cal_en falls at 100 us for the idle current
vcal    cal_en   0  pwl(0 {vdd} 100u {vdd} 100.01u 0)

* 10 us start window, then 22 us ramps and 4 us resets
* The ramp phase is held longer than the 16 us window of the logic, because
* the crossing at 90 nA falls after 16 us at tt and ff_hot. Each reset
* shorts the ramp capacitor for its first microsecond and holds the ramp on
* the follower until half a microsecond before release.
vrst    ramp_rst 0  pulse({vdd} 0 10u 10n 10n 22u 26u)
vsht    ramp_sht 0  pulse(0 {vdd} 6u 10n 10n 1u 26u)
vset    ramp_set 0  pulse(0 {vdd} 7u 10n 10n 2.5u 26u)

* ---------------------------------------------------------------------------
* Blocks and load
* ---------------------------------------------------------------------------

xrep    vdd_rep  0  pb  cal_en  0  ramp_rst  ramp_sht  ramp_set  ramp  vhi  kf_replica
xcmp    vdd_cmp  0  cal_en  ramp  vhi  icmp  cmp  kf_comp
xload   0  cmp  0  0  sky130_fd_pr__nfet_01v8  w=1  l=0.5  as=0.29 ad=0.29 ps=2.58 pd=2.58  $ about 5 fF, a digital buffer input

.control
set num_threads=1
save ramp vhi cmp ramp_rst half xrep.low xrep.high xrep.floor i(vrep) i(vcmp)
tran 2n 120u 0 10n

* third ramp, released at 62 us
meas tran t_rel    when v(ramp_rst)=v(half) fall=3
meas tran t_cross  when v(ramp)=v(vhi) rise=1 from=63u to=84u
meas tran t_cmp    when v(cmp)=v(half) rise=1 from=63u to=84u

* The ramp capacitor's voltage (ramp over floor) is extrapolated back to
* release from two points on the ramp, so that switch charge at release is
* counted. The pair, vhi and the floor are read 7 us into the ramp, away
* from comparator kickback.
let cap = v(ramp) - v(xrep.floor)
meas tran ramp_a   find cap at=62.3u
meas tran ramp_b   find cap at=63.3u
meas tran low_m    find v(xrep.low) at=69u
meas tran vhi_m    find v(vhi) at=69u
meas tran high_m   find v(xrep.high) at=69u
meas tran floor_m  find v(xrep.floor) at=69u

meas tran i_cmp    avg i(vcmp) from=36u to=88u
meas tran i_off    avg i(vrep) from=110u to=120u
meas tran i_offc   avg i(vcmp) from=110u to=120u

let ramp_rel         = ramp_a - (ramp_b - ramp_a)*(62.3e-6 - t_rel)/1e-6
let t_ramp_us        = (t_cmp - t_rel)*1e6
let t_d_ns           = (t_cmp - t_cross)*1e9
let reset_residue_uv = ((high_m - low_m) - (vhi_m - floor_m - ramp_rel))*1e6
let icomp_ua         = -i_cmp*1e6
let ioff_na          = -(i_off + i_offc)*1e9
print t_ramp_us
print t_d_ns
print reset_residue_uv
print icomp_ua
print ioff_na
.endc

.end
