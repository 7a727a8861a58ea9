* ---------------------------------------------------------------------------
* kologfilter4.spice  fourth-order Chebyshev log-domain low-pass, top level
* ---------------------------------------------------------------------------
* Estimated wire loads (MIM stand-ins of 30 to 120 fF from routing
* estimates) sit on the nets between blocks and on the pins, since no block
* of this top is simulated from a layout.

.subckt kologfilter4 vdd vss iin outp outn iptat en init c5 c4 c3 c2 c1 c0 cal_en reg_en
+ ramp_rst ramp_short ramp_settle cmp

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
xdac   vdd vss en init cal_en reg_en iptat c5 c4 c3 c2 c1 c0 pb nb icmp  kf_dac

* ---------------------------------------------------------------------------
* Filter core
* ---------------------------------------------------------------------------
xsplit vdd vss pb nb iin ul ur                                   kf_split
xinteg vdd vss pb nb ul ur a1l a1r init                          kf_integ4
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
xwpb   pb    vss  sky130_fd_pr__cap_mim_m3_1  w=7.5 l=7.5     $ 120 fF, bias line across eight state nodes
xwnb   nb    vss  sky130_fd_pr__cap_mim_m3_1  w=7.5 l=7.5     $ 120 fF
xwin   iin   vss  sky130_fd_pr__cap_mim_m3_1  w=4   l=4       $ 40 fF
xwul   ul    vss  sky130_fd_pr__cap_mim_m3_1  w=5   l=5       $ 60 fF, input level node to node 4
xwur   ur    vss  sky130_fd_pr__cap_mim_m3_1  w=5   l=5       $ 60 fF
xwal   a1l   vss  sky130_fd_pr__cap_mim_m3_1  w=7   l=7       $ 105 fF, as extracted on kf_integ's a1 nodes
xwar   a1r   vss  sky130_fd_pr__cap_mim_m3_1  w=7   l=7       $ 105 fF
xwop   outp  vss  sky130_fd_pr__cap_mim_m3_1  w=4   l=4       $ 40 fF
xwon   outn  vss  sky130_fd_pr__cap_mim_m3_1  w=4   l=4       $ 40 fF
xwcm   icmp  vss  sky130_fd_pr__cap_mim_m3_1  w=3.5 l=3.5     $ 30 fF

.ends kologfilter4
