* ---------------------------------------------------------------------------
* kologfilter.spice  class-AB log-domain Butterworth low-pass, top level
* ---------------------------------------------------------------------------
* Estimated wire loads (MIM stand-ins of 30 to 80 fF from routing estimates)
* sit on the nets that reach blocks not drawn yet or the pins. The nets
* inside the drawn core carry their extracted wiring instead.

.subckt kologfilter vdd vss iin outp outn iptat en init c5 c4 c3 c2 c1 c0 cal_en reg_en
+ ramp_rst ramp_short ramp_settle cmp

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
xdac   vdd vss en init cal_en reg_en iptat c5 c4 c3 c2 c1 c0 pb nb icmp  kf_dac

* ---------------------------------------------------------------------------
* Filter core
* ---------------------------------------------------------------------------
xsplit vdd vss pb nb iin ul ur                                   kf_split
xinteg vdd vss pb nb ul ur a1l a1r init                          kf_integ
xdiff  vdd vss pb nb a1l a1r outp outn                           kf_diff

* ---------------------------------------------------------------------------
* Calibration replica
* ---------------------------------------------------------------------------
xrep   vdd vss pb cal_en init ramp_rst ramp_short ramp_settle ramp vhi
+      kf_replica
xcomp  vdd vss cal_en ramp vhi icmp cmp                          kf_comp

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
xwpb   pb    vss  sky130_fd_pr__cap_mim_m3_1  w=6   l=6       $ 80 fF, bias line across the core
xwnb   nb    vss  sky130_fd_pr__cap_mim_m3_1  w=6   l=6       $ 80 fF
xwop   outp  vss  sky130_fd_pr__cap_mim_m3_1  w=4   l=4       $ 40 fF
xwon   outn  vss  sky130_fd_pr__cap_mim_m3_1  w=4   l=4       $ 40 fF
xwcm   icmp  vss  sky130_fd_pr__cap_mim_m3_1  w=3.5 l=3.5     $ 30 fF

.ends kologfilter
