kologfilter code_step: ramp current at release after a 16 LSB code step
* ---------------------------------------------------------------------------
* code_step.sp  ramp current settling after a code step
* ---------------------------------------------------------------------------
* The phases and the code follow the calibration logic's timing (edges at
* n + 0.5 us, first release at 23.5 us, 16-cycle ramps and 4-cycle resets,
* code updated on the falling edge 3.5 us before a release). The code steps
* from 32 to 48, back to 32 and on to 16, and the ramp current at each
* release is compared with its value one ramp later at the same code.

.include $ROOT/design/kf_dac.spice
.include $ROOT/design/kf_split.spice
.include $ROOT/design/kf_integ.spice
.include $ROOT/design/kf_diff.spice
.include $ROOT/design/kf_replica.spice
.include $ROOT/design/kf_comp.spice
.include $ROOT/design/kologfilter.spice

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
xdut   vdd 0 xin outp outn iptat en init c5 c4 c3 c2 c1 c0 cal_en cal_en ramp_rst
+      ramp_short ramp_settle cmp                                            kologfilter

* ---------------------------------------------------------------------------
* Supply, bias and control
* ---------------------------------------------------------------------------
vsup   vdd   0     dc {vdd}
ipt    iptat 0     dc {iptat}
ven    en    0     pwl(0 0 10n {vdd})
vcal   cal_en 0    pwl(0 0 10n {vdd})
vinit  init  0     pwl(0 0 10n {vdd} 11.5u {vdd} 11.51u 0)
vrst   ramp_rst    0  pulse(0 {vdd} 19.5u 10n 10n 4u 20u)
vsht   ramp_short  0  pulse(0 {vdd} 19.5u 10n 10n 1u 20u)
vset   ramp_settle 0  pulse(0 {vdd} 20.5u 10n 10n 2.5u 20u)

* code 32, 48 from 40 us, 32 from 80 us, 16 from 120 us
vc5    c5    0     pwl(0 0 10n {vdd} 120u {vdd} 120.01u 0)
vc4    c4    0     pwl(0 0 40u 0 40.01u {vdd} 80u {vdd} 80.01u 0 120u 0 120.01u {vdd})
vc3    c3    0     0
vc2    c2    0     0
vc1    c1    0     0
vc0    c0    0     0

* ---------------------------------------------------------------------------
* Input and output loads
* ---------------------------------------------------------------------------
rsrc   xin   0     20meg
xcsrc  xin   0     sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xlp    outp  outp  0  0  sky130_fd_pr__nfet_01v8  w=2 l=2  as=0.58 ad=0.58 ps=4.6 pd=4.6
xln    outn  outn  0  0  sky130_fd_pr__nfet_01v8  w=2 l=2  as=0.58 ad=0.58 ps=4.6 pd=4.6

* The ramp current is read to 0.01 LSB (15 pA), below the default tolerances.
.options reltol=1e-5 abstol=1e-15

.control
set num_threads=1
save @m.xdut.xrep.xtoramp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xrep.xtodump.msky130_fd_pr__pfet_01v8_lvt[id]
tran 50n 165u 0 50n

* ramp source current, into the ramp or the dump
let source = -(@m.xdut.xrep.xtoramp.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xrep.xtodump.msky130_fd_pr__pfet_01v8_lvt[id])

* releases after each step and one ramp later
meas tran i48_step  find source at=43.45u
meas tran i48_final find source at=63.45u
meas tran i32_step  find source at=83.45u
meas tran i32_final find source at=103.45u
meas tran i16_step  find source at=123.45u
meas tran i16_final find source at=143.45u

let lsb = (i48_final - i32_final)/16
let step_error_lsb_up = (i48_step - i48_final)/lsb
let error_back = (i32_step - i32_final)/lsb
let error_down = (i16_step - i16_final)/lsb
let step_error_lsb_down = error_down
if abs(error_back) > abs(error_down)
  let step_error_lsb_down = error_back
end
let lsb_na = abs(lsb)*1e9
echo "lsb_na = $&lsb_na"
echo "step_error_lsb_back = $&error_back"
echo "step_error_lsb_up = $&step_error_lsb_up"
echo "step_error_lsb_down = $&step_error_lsb_down"
.endc
.end
