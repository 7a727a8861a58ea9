* ---------------------------------------------------------------------------
* fixture4.sp  fourth-order filter with its logic, sources and loads
* ---------------------------------------------------------------------------
* The deck that includes this file defines the input source iin from node
* src, and brings the kit's sky130_fd_sc_hd cells in by name.

.include $ROOT/design/kf_dac.spice
.include $ROOT/design/kf_split.spice
.include $ROOT/design/kf_integ4.spice
.include $ROOT/design/kf_diff.spice
.include $ROOT/design/kf_replica.spice
.include $ROOT/design/kf_comp.spice
.include $ROOT/design/kologfilter4.spice
.include $ROOT/benches/kf_cal_cosim.spice

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
xdut   vdd 0 xin outp outn iptat en init c5 c4 c3 c2 c1 c0 cal_en reg_en ramp_rst
+      ramp_short ramp_settle cmp                                            kologfilter4
xcal   vdd 0 clk en cmp init cal_en reg_en ramp_rst ramp_short ramp_settle done
+      c5 c4 c3 c2 c1 c0 fsel f5 f4 f3 f2 f1 f0 fcal finit                   kf_cal_cosim

* ---------------------------------------------------------------------------
* Supply, bias and control
* ---------------------------------------------------------------------------
vsup   vdd   0     dc {vdd} ac 0
vipt   iptat iptm  0
ipt    iptm  0     dc {iptat}
ven    enr   0     pwl(0 0 10n {vdd})
ren    enr   en    1k
vclk   clkr  0     pulse(0 {vdd} 0.5u 10n 10n 490n 1u 152)
rclk   clkr  clk   1k

* Code forcing for analyses after calibration, set by alter
vfsel  fsel  0     0
vf5    f5    0     0
vf4    f4    0     0
vf3    f3    0     0
vf2    f2    0     0
vf1    f1    0     0
vf0    f0    0     0
vfcal  fcal  0     0
vfinit finit 0     0

* ---------------------------------------------------------------------------
* Input source impedance
* ---------------------------------------------------------------------------
rsrc   src   0     20meg
xcsrc  src   0     sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
vin    src   xin   0

* ---------------------------------------------------------------------------
* Output loads
* ---------------------------------------------------------------------------
vop    outp  lp    0
von    outn  ln    0
xlp    lp    lp    0  0  sky130_fd_pr__nfet_01v8  w=2 l=2  as=0.58 ad=0.58 ps=4.6 pd=4.6
xln    ln    ln    0  0  sky130_fd_pr__nfet_01v8  w=2 l=2  as=0.58 ad=0.58 ps=4.6 pd=4.6
xclp   lp    0     sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcln   ln    0     sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
