* ---------------------------------------------------------------------------
* kf_replica.spice  calibration ramp and threshold reference
* ---------------------------------------------------------------------------

.subckt kf_replica vdd vss pb cal_en init ramp_rst ramp_short ramp_settle iramp ramp vhi

* ---------------------------------------------------------------------------
* Control logic
* ---------------------------------------------------------------------------
* The reset phases come from kf_cal. The ramp capacitor is shorted while
* ramp_short is high, and the ramp sits on the shared follower while
* ramp_settle is high.

* enable and reset inverters
xoffp   cal_off   cal_en    vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ long channel against idle leakage
xoffn   cal_off   cal_en    vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ long channel against idle leakage
xrunp   run       ramp_rst  vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ long channel against idle leakage
xrunn   run       ramp_rst  vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ long channel against idle leakage
xinitp  init_n    init      vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ long channel against idle leakage
xinitn  init_n    init      vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ long channel against idle leakage
xholdp  hold_n    ramp_settle vdd     vdd       sky130_fd_pr__pfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ long channel against idle leakage
xholdn  hold_n    ramp_settle vss     vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ long channel against idle leakage

* short switch drive
xshtp   short_n   ramp_short vdd      vdd       sky130_fd_pr__pfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ long channel against idle leakage
xshtn   short_n   ramp_short vss      vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ long channel against idle leakage

* follower gate select
* The high switch closes four gate delays after ramp_rst and ramp_settle
* have both fallen, once the hold switch is open, so the ramp never sees
* the high node. The low switch closes two gate delays after the reset edge.
xselap  sel_x     ramp_rst  vdd       vdd       sky130_fd_pr__pfet_01v8     w=2     l=0.5   as=0.58  ad=0.58  ps=4.58 pd=4.58  $ series pull-up of NOR
xselbp  sel_a     ramp_settle sel_x   vdd       sky130_fd_pr__pfet_01v8     w=2     l=0.5   as=0.58  ad=0.58  ps=4.58 pd=4.58  $ series pull-up of NOR
xselan  sel_a     ramp_rst  vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ long channel against idle leakage
xselbn  sel_a     ramp_settle vss     vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ long channel against idle leakage
xrstbp  rst_buf   sel_a     vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ long channel against idle leakage
xrstbn  rst_buf   sel_a     vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ long channel against idle leakage
xseldp  sel_d     rst_buf   vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ long channel against idle leakage
xseldn  sel_d     rst_buf   vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ long channel against idle leakage
xselhp  pick_high sel_d     vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ long channel against idle leakage
xselhn  pick_high sel_d     vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ long channel against idle leakage
xsell1p low_d     run       vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ long channel against idle leakage
xsell1n low_d     run       vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ long channel against idle leakage
xsell2p pick_low  low_d     vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ long channel against idle leakage
xsell2n pick_low  low_d     vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ long channel against idle leakage

* vhi hold, open from the reset edge until the follower sits on the high node
xconpa  con_x     ramp_rst  vdd       vdd       sky130_fd_pr__pfet_01v8     w=2     l=0.5   as=0.58  ad=0.58  ps=4.58 pd=4.58  $ series pull-up of NOR
xconpb  connect   pick_high con_x     vdd       sky130_fd_pr__pfet_01v8     w=2     l=0.5   as=0.58  ad=0.58  ps=4.58 pd=4.58  $ series pull-up of NOR
xconna  connect   ramp_rst  vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ long channel against idle leakage
xconnb  connect   pick_high vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ long channel against idle leakage
xconip  connect_n connect   vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ long channel against idle leakage
xconin  connect_n connect   vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ long channel against idle leakage

* ---------------------------------------------------------------------------
* Bias lines
* ---------------------------------------------------------------------------
* Each nfet line of the replica takes one core unit from pb, so the lines
* come up within a few microseconds of enable and settle with pb after a
* code step, well before the settle phase of the reset.

* sources on the pb line, off with cal_en
xnbsrc  nbias_s   pb        vdd       vdd       sky130_fd_pr__pfet_01v8     w=16    l=4     as=4.64  ad=4.64  ps=32.6 pd=32.6  $ core unit, I_f
xnbsw   nbias     cal_off   nbias_s   vdd       sky130_fd_pr__pfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ enable
xnfsrc  nfol_s    pb        vdd       vdd       sky130_fd_pr__pfet_01v8     w=16    l=4     as=4.64  ad=4.64  ps=32.6 pd=32.6  $ core unit, I_f
xnfsw   nfollow   cal_off   nfol_s    vdd       sky130_fd_pr__pfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ enable
xvcsrc  vcas_s    pb        vdd       vdd       sky130_fd_pr__pfet_01v8     w=16    l=4     as=4.64  ad=4.64  ps=32.6 pd=32.6  $ core unit, I_f
xvcsw   vcas      cal_off   vcas_s    vdd       sky130_fd_pr__pfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ enable

* nfet line at I_f
xnbias  nbias     nbias     nbias_1   vss       sky130_fd_pr__nfet_01v8     w=2     l=0.5   as=0.58  ad=0.58  ps=4.58 pd=4.58  $ cascode half, 24x the aspect
xnbiasc nbias_1   nbias     vss       vss       sky130_fd_pr__nfet_01v8     w=1     l=4     as=0.29  ad=0.29  ps=2.58 pd=2.58  $ short enough for fast settling
xnboff  nbias     cal_off   vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=2     as=0.122 ad=0.122 ps=1.42 pd=1.42  $ parks the line, long against leakage

* follower sink line at I_f
xnfol   nfollow   nfollow   vss       vss       sky130_fd_pr__nfet_01v8     w=1     l=4     as=0.29  ad=0.29  ps=2.58 pd=2.58  $ small sink gates for a fast start
xnfoff  nfollow   cal_off   vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=2     as=0.122 ad=0.122 ps=1.42 pd=1.42  $ parks the line, long against leakage

* cascode gate of the follower sink, about 0.12 V above its VGS
xvcas   vcas      vcas      vss       vss       sky130_fd_pr__nfet_01v8     w=1.5   l=20    as=0.435 ad=0.435 ps=3.58 pd=3.58  $ 1/640 of the cascode aspect at I_f
xvcoff  vcas      cal_off   vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=2     as=0.122 ad=0.122 ps=1.42 pd=1.42  $ parks the line, long against leakage

* ---------------------------------------------------------------------------
* Ramp source
* ---------------------------------------------------------------------------

* iramp switch and power-down
xrefsw  ref       cal_en    iramp     vss       sky130_fd_pr__nfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ passes I_f with 0.1 V drop
xrefoff ref       cal_en    vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=1     as=0.29  ad=0.29  ps=2.58 pd=2.58  $ parks the line, long against leakage

* diode, eight self-cascoded units of I_f/8
xref1a  ref_1     ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5   l=6     as=0.145 ad=0.145 ps=1.58 pd=1.58  $ 3 um^2, a light line that follows a code step
xref1b  ref       ref       ref_1     vdd       sky130_fd_pr__pfet_01v8     w=2     l=1     as=0.58  ad=0.58  ps=4.58 pd=4.58  $ cascode half, 24x the aspect
xref2a  ref_2     ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5   l=6     as=0.145 ad=0.145 ps=1.58 pd=1.58  $ 3 um^2, a light line that follows a code step
xref2b  ref       ref       ref_2     vdd       sky130_fd_pr__pfet_01v8     w=2     l=1     as=0.58  ad=0.58  ps=4.58 pd=4.58  $ cascode half, 24x the aspect
xref3a  ref_3     ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5   l=6     as=0.145 ad=0.145 ps=1.58 pd=1.58  $ 3 um^2, a light line that follows a code step
xref3b  ref       ref       ref_3     vdd       sky130_fd_pr__pfet_01v8     w=2     l=1     as=0.58  ad=0.58  ps=4.58 pd=4.58  $ cascode half, 24x the aspect
xref4a  ref_4     ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5   l=6     as=0.145 ad=0.145 ps=1.58 pd=1.58  $ 3 um^2, a light line that follows a code step
xref4b  ref       ref       ref_4     vdd       sky130_fd_pr__pfet_01v8     w=2     l=1     as=0.58  ad=0.58  ps=4.58 pd=4.58  $ cascode half, 24x the aspect
xref5a  ref_5     ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5   l=6     as=0.145 ad=0.145 ps=1.58 pd=1.58  $ 3 um^2, a light line that follows a code step
xref5b  ref       ref       ref_5     vdd       sky130_fd_pr__pfet_01v8     w=2     l=1     as=0.58  ad=0.58  ps=4.58 pd=4.58  $ cascode half, 24x the aspect
xref6a  ref_6     ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5   l=6     as=0.145 ad=0.145 ps=1.58 pd=1.58  $ 3 um^2, a light line that follows a code step
xref6b  ref       ref       ref_6     vdd       sky130_fd_pr__pfet_01v8     w=2     l=1     as=0.58  ad=0.58  ps=4.58 pd=4.58  $ cascode half, 24x the aspect
xref7a  ref_7     ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5   l=6     as=0.145 ad=0.145 ps=1.58 pd=1.58  $ 3 um^2, a light line that follows a code step
xref7b  ref       ref       ref_7     vdd       sky130_fd_pr__pfet_01v8     w=2     l=1     as=0.58  ad=0.58  ps=4.58 pd=4.58  $ cascode half, 24x the aspect
xref8a  ref_8     ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5   l=6     as=0.145 ad=0.145 ps=1.58 pd=1.58  $ 3 um^2, a light line that follows a code step
xref8b  ref       ref       ref_8     vdd       sky130_fd_pr__pfet_01v8     w=2     l=1     as=0.58  ad=0.58  ps=4.58 pd=4.58  $ cascode half, 24x the aspect

* ramp source, 13 units for k = 13/8, set with the extracted core so that
* its level copies' poles are designed in
xrmp1a  rmp_1     ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5   l=6     as=0.145 ad=0.145 ps=1.58 pd=1.58  $ unit of the ramp mirror
xrmp1b  source    ref       rmp_1     vdd       sky130_fd_pr__pfet_01v8     w=2     l=1     as=0.58  ad=0.58  ps=4.58 pd=4.58  $ cascode half
xrmp2a  rmp_2     ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5   l=6     as=0.145 ad=0.145 ps=1.58 pd=1.58  $ unit of the ramp mirror
xrmp2b  source    ref       rmp_2     vdd       sky130_fd_pr__pfet_01v8     w=2     l=1     as=0.58  ad=0.58  ps=4.58 pd=4.58  $ cascode half
xrmp3a  rmp_3     ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5   l=6     as=0.145 ad=0.145 ps=1.58 pd=1.58  $ unit of the ramp mirror
xrmp3b  source    ref       rmp_3     vdd       sky130_fd_pr__pfet_01v8     w=2     l=1     as=0.58  ad=0.58  ps=4.58 pd=4.58  $ cascode half
xrmp4a  rmp_4     ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5   l=6     as=0.145 ad=0.145 ps=1.58 pd=1.58  $ unit of the ramp mirror
xrmp4b  source    ref       rmp_4     vdd       sky130_fd_pr__pfet_01v8     w=2     l=1     as=0.58  ad=0.58  ps=4.58 pd=4.58  $ cascode half
xrmp5a  rmp_5     ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5   l=6     as=0.145 ad=0.145 ps=1.58 pd=1.58  $ unit of the ramp mirror
xrmp5b  source    ref       rmp_5     vdd       sky130_fd_pr__pfet_01v8     w=2     l=1     as=0.58  ad=0.58  ps=4.58 pd=4.58  $ cascode half
xrmp6a  rmp_6     ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5   l=6     as=0.145 ad=0.145 ps=1.58 pd=1.58  $ unit of the ramp mirror
xrmp6b  source    ref       rmp_6     vdd       sky130_fd_pr__pfet_01v8     w=2     l=1     as=0.58  ad=0.58  ps=4.58 pd=4.58  $ cascode half
xrmp7a  rmp_7     ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5   l=6     as=0.145 ad=0.145 ps=1.58 pd=1.58  $ unit of the ramp mirror
xrmp7b  source    ref       rmp_7     vdd       sky130_fd_pr__pfet_01v8     w=2     l=1     as=0.58  ad=0.58  ps=4.58 pd=4.58  $ cascode half
xrmp8a  rmp_8     ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5   l=6     as=0.145 ad=0.145 ps=1.58 pd=1.58  $ unit of the ramp mirror
xrmp8b  source    ref       rmp_8     vdd       sky130_fd_pr__pfet_01v8     w=2     l=1     as=0.58  ad=0.58  ps=4.58 pd=4.58  $ cascode half
xrmp9a  rmp_9     ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5   l=6     as=0.145 ad=0.145 ps=1.58 pd=1.58  $ unit of the ramp mirror
xrmp9b  source    ref       rmp_9     vdd       sky130_fd_pr__pfet_01v8     w=2     l=1     as=0.58  ad=0.58  ps=4.58 pd=4.58  $ cascode half
xrmp10a rmp_10    ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5   l=6     as=0.145 ad=0.145 ps=1.58 pd=1.58  $ unit of the ramp mirror
xrmp10b source    ref       rmp_10    vdd       sky130_fd_pr__pfet_01v8     w=2     l=1     as=0.58  ad=0.58  ps=4.58 pd=4.58  $ cascode half
xrmp11a rmp_11    ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5   l=6     as=0.145 ad=0.145 ps=1.58 pd=1.58  $ unit of the ramp mirror
xrmp11b source    ref       rmp_11    vdd       sky130_fd_pr__pfet_01v8     w=2     l=1     as=0.58  ad=0.58  ps=4.58 pd=4.58  $ cascode half
xrmp12a rmp_12    ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5   l=6     as=0.145 ad=0.145 ps=1.58 pd=1.58  $ unit of the ramp mirror
xrmp12b source    ref       rmp_12    vdd       sky130_fd_pr__pfet_01v8     w=2     l=1     as=0.58  ad=0.58  ps=4.58 pd=4.58  $ cascode half
xrmp13a rmp_13    ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5   l=6     as=0.145 ad=0.145 ps=1.58 pd=1.58  $ unit of the ramp mirror
xrmp13b source    ref       rmp_13    vdd       sky130_fd_pr__pfet_01v8     w=2     l=1     as=0.58  ad=0.58  ps=4.58 pd=4.58  $ cascode half

* ramp steering
* In reset the ramp current goes to the floor, as it does through the
* capacitor while the ramp runs, and the source node sits at nearly the
* same level in both phases.
xtoramp ramp      ramp_rst  source    vdd       sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ small, 0.5 um long against off leakage
xtodump floor     run       source    vdd       sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ matches the ramp switch

* ---------------------------------------------------------------------------
* Threshold pair, 64:1 density
* ---------------------------------------------------------------------------
* The pair's sources are units of the core on the pb line, so the pair runs
* at the core's density and follows every code step as fast as pb does.

* sources, one unit for the low node and eight for the high node
* While init is high, three more units charge the low node and its copy,
* which would otherwise take about 10 us at ss_cold.
xlows   low_s     pb        vdd       vdd       sky130_fd_pr__pfet_01v8     w=16    l=4     as=4.64  ad=4.64  ps=32.6 pd=32.6  $ core unit, I_f
xlowsw  low       cal_off   low_s     vdd       sky130_fd_pr__pfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ enable
xlowh1  low_h     pb        vdd       vdd       sky130_fd_pr__pfet_01v8     w=16    l=4     as=4.64  ad=4.64  ps=32.6 pd=32.6  $ start helper, core unit
xlowh2  low_h     pb        vdd       vdd       sky130_fd_pr__pfet_01v8     w=16    l=4     as=4.64  ad=4.64  ps=32.6 pd=32.6  $ start helper, core unit
xlowh3  low_h     pb        vdd       vdd       sky130_fd_pr__pfet_01v8     w=16    l=4     as=4.64  ad=4.64  ps=32.6 pd=32.6  $ start helper, core unit
xlowhs  low       init_n    low_h     vdd       sky130_fd_pr__pfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ start switch
xhighs1 high_s    pb        vdd       vdd       sky130_fd_pr__pfet_01v8     w=16    l=4     as=4.64  ad=4.64  ps=32.6 pd=32.6  $ core unit
xhighs2 high_s    pb        vdd       vdd       sky130_fd_pr__pfet_01v8     w=16    l=4     as=4.64  ad=4.64  ps=32.6 pd=32.6  $ core unit
xhighs3 high_s    pb        vdd       vdd       sky130_fd_pr__pfet_01v8     w=16    l=4     as=4.64  ad=4.64  ps=32.6 pd=32.6  $ core unit
xhighs4 high_s    pb        vdd       vdd       sky130_fd_pr__pfet_01v8     w=16    l=4     as=4.64  ad=4.64  ps=32.6 pd=32.6  $ core unit
xhighs5 high_s    pb        vdd       vdd       sky130_fd_pr__pfet_01v8     w=16    l=4     as=4.64  ad=4.64  ps=32.6 pd=32.6  $ core unit
xhighs6 high_s    pb        vdd       vdd       sky130_fd_pr__pfet_01v8     w=16    l=4     as=4.64  ad=4.64  ps=32.6 pd=32.6  $ core unit
xhighs7 high_s    pb        vdd       vdd       sky130_fd_pr__pfet_01v8     w=16    l=4     as=4.64  ad=4.64  ps=32.6 pd=32.6  $ core unit
xhighs8 high_s    pb        vdd       vdd       sky130_fd_pr__pfet_01v8     w=16    l=4     as=4.64  ad=4.64  ps=32.6 pd=32.6  $ core unit
xhighsw high      cal_off   high_s    vdd       sky130_fd_pr__pfet_01v8     w=4     l=0.5   as=1.16  ad=1.16  ps=8.58 pd=8.58  $ enable, 4 mV drop at 8 I_f

* low device, eight core fingers at 1.9 nA per square
xlow1   vss       vss       low       low       sky130_fd_pr__pfet_01v8     w=24    l=4     as=6.96  ad=6.96  ps=48.6 pd=48.6  $ core finger
xlow2   vss       vss       low       low       sky130_fd_pr__pfet_01v8     w=24    l=4     as=6.96  ad=6.96  ps=48.6 pd=48.6  $ core finger
xlow3   vss       vss       low       low       sky130_fd_pr__pfet_01v8     w=24    l=4     as=6.96  ad=6.96  ps=48.6 pd=48.6  $ core finger
xlow4   vss       vss       low       low       sky130_fd_pr__pfet_01v8     w=24    l=4     as=6.96  ad=6.96  ps=48.6 pd=48.6  $ core finger
xlow5   vss       vss       low       low       sky130_fd_pr__pfet_01v8     w=24    l=4     as=6.96  ad=6.96  ps=48.6 pd=48.6  $ core finger
xlow6   vss       vss       low       low       sky130_fd_pr__pfet_01v8     w=24    l=4     as=6.96  ad=6.96  ps=48.6 pd=48.6  $ core finger
xlow7   vss       vss       low       low       sky130_fd_pr__pfet_01v8     w=24    l=4     as=6.96  ad=6.96  ps=48.6 pd=48.6  $ core finger
xlow8   vss       vss       low       low       sky130_fd_pr__pfet_01v8     w=24    l=4     as=6.96  ad=6.96  ps=48.6 pd=48.6  $ core finger

* high device, one core finger at 120 nA per square
xhigh   vss       vss       high      high      sky130_fd_pr__pfet_01v8     w=24    l=4     as=6.96  ad=6.96  ps=48.6 pd=48.6  $ core finger

* ---------------------------------------------------------------------------
* Shared follower
* ---------------------------------------------------------------------------

* The follower carries the low node onto the ramp during reset and the high
* node onto vhi while the ramp runs, so its VGS cancels in the ramp span.
* During reset vhi is held near the high node by a coarse follower, so the
* comparator input sees no step at release and kicks no charge onto the ramp.
* Both nfets sit in their own p-well in deep n-well with body tied to source.
xpickl  gate      pick_low  low       vdd       sky130_fd_pr__pfet_01v8_lvt w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ switch, off-leakage below 1 pA
xpickh  gate      pick_high high      vdd       sky130_fd_pr__pfet_01v8_lvt w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ switch, off-leakage below 1 pA
xfollow boot      gate      image     image     sky130_fd_pr__nfet_01v8     w=64    l=2     as=18.6  ad=18.6  ps=129  pd=129   $ weak inversion at 24 I_f for gm
xboot   vdd       gate      boot      boot      sky130_fd_pr__nfet_01v8_lvt w=64    l=1     as=18.6  ad=18.6  ps=129  pd=129   $ holds the follower VDS fixed

* follower sink, 24 I_f
* The comparator's input pushes its displacement current into vhi while the
* ramp runs, so the follower carries 24 I_f to keep the resulting VGS shift
* near 0.1 mV. The sink is short and narrow so that its line comes up fast.
xsink   image     vcas      sink_1    vss       sky130_fd_pr__nfet_01v8     w=24    l=1     as=6.96  ad=6.96  ps=48.6 pd=48.6  $ cascode
xsinkc  sink_1    nfollow   vss       vss       sky130_fd_pr__nfet_01v8     w=24    l=4     as=6.96  ad=6.96  ps=48.6 pd=48.6  $ 24 I_f from the nfollow line

* vhi switches, shared follower while the ramp runs, coarse copy in reset
xvhin   vhi       connect   image     vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ small, 0.5 um long against off leakage
xvhip   vhi       connect_n image     vdd       sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ small, 0.5 um long against off leakage
xvhcn   vhi       connect_n near_high vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ small, 0.5 um long against off leakage
xvhcp   vhi       connect   near_high vdd       sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ small, 0.5 um long against off leakage

* coarse copy of vhi, 4 I_f at the follower density
xhfol   vdd       high      near_high near_high sky130_fd_pr__nfet_01v8     w=11    l=2     as=3.19  ad=3.19  ps=22.6 pd=22.6  $ a third of the follower at 4 I_f
xhsink  near_high nbias     hsink_1   vss       sky130_fd_pr__nfet_01v8     w=8     l=0.5   as=2.32  ad=2.32  ps=16.6 pd=16.6  $ cascode half
xhsinkc hsink_1   nbias     vss       vss       sky130_fd_pr__nfet_01v8     w=4     l=4     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ 4 I_f from the nbias line

* ---------------------------------------------------------------------------
* Ramp floor
* ---------------------------------------------------------------------------
* The ramp capacitor's lower plate follows a copy of the low node. The low
* node needs about 0.9 us to follow a code step (1.9 nA per square), so it is
* still moving at release, and the ramp moves with it and the crossing sees
* the settled span. The copy, not the low node, takes the kicks of the floor
* driver.

* copy of the low node, one core unit into eight core fingers
xcopys  copy_s    pb        vdd       vdd       sky130_fd_pr__pfet_01v8     w=16    l=4     as=4.64  ad=4.64  ps=32.6 pd=32.6  $ core unit, I_f
xcopysw low_copy  cal_off   copy_s    vdd       sky130_fd_pr__pfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ enable
xcopyh1 copy_h    pb        vdd       vdd       sky130_fd_pr__pfet_01v8     w=16    l=4     as=4.64  ad=4.64  ps=32.6 pd=32.6  $ start helper, core unit
xcopyh2 copy_h    pb        vdd       vdd       sky130_fd_pr__pfet_01v8     w=16    l=4     as=4.64  ad=4.64  ps=32.6 pd=32.6  $ start helper, core unit
xcopyh3 copy_h    pb        vdd       vdd       sky130_fd_pr__pfet_01v8     w=16    l=4     as=4.64  ad=4.64  ps=32.6 pd=32.6  $ start helper, core unit
xcopyhs low_copy  init_n    copy_h    vdd       sky130_fd_pr__pfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ start switch

xcopy1  vss       vss       low_copy  low_copy      sky130_fd_pr__pfet_01v8     w=24    l=4     as=6.96  ad=6.96  ps=48.6 pd=48.6  $ core finger
xcopy2  vss       vss       low_copy  low_copy      sky130_fd_pr__pfet_01v8     w=24    l=4     as=6.96  ad=6.96  ps=48.6 pd=48.6  $ core finger
xcopy3  vss       vss       low_copy  low_copy      sky130_fd_pr__pfet_01v8     w=24    l=4     as=6.96  ad=6.96  ps=48.6 pd=48.6  $ core finger
xcopy4  vss       vss       low_copy  low_copy      sky130_fd_pr__pfet_01v8     w=24    l=4     as=6.96  ad=6.96  ps=48.6 pd=48.6  $ core finger
xcopy5  vss       vss       low_copy  low_copy      sky130_fd_pr__pfet_01v8     w=24    l=4     as=6.96  ad=6.96  ps=48.6 pd=48.6  $ core finger
xcopy6  vss       vss       low_copy  low_copy      sky130_fd_pr__pfet_01v8     w=24    l=4     as=6.96  ad=6.96  ps=48.6 pd=48.6  $ core finger
xcopy7  vss       vss       low_copy  low_copy      sky130_fd_pr__pfet_01v8     w=24    l=4     as=6.96  ad=6.96  ps=48.6 pd=48.6  $ core finger
xcopy8  vss       vss       low_copy  low_copy      sky130_fd_pr__pfet_01v8     w=24    l=4     as=6.96  ad=6.96  ps=48.6 pd=48.6  $ core finger

* floor driver, a flipped voltage follower
* The follower carries a fixed 24 I_f, so the floor sits at the level of the
* low node's image whatever current the capacitor and the dump switch put
* into it, and the shunt sinks that current. It is the shared follower's
* size, so that the copy and the low node carry the same gate load in reset.
* The follower sits in deep n-well with body tied to source.
xflfol  flfold    low_copy  floor     floor     sky130_fd_pr__nfet_01v8     w=64    l=2     as=18.6  ad=18.6  ps=129  pd=129   $ same as the shared follower
xflsnk  floor     flfold    vss       vss       sky130_fd_pr__nfet_01v8     w=8     l=1     as=2.32  ad=2.32  ps=16.6 pd=16.6  $ shunt
xflsrc  flfold    flbias    vdd       vdd       sky130_fd_pr__pfet_01v8     w=16    l=1     as=4.64  ad=4.64  ps=32.6 pd=32.6  $ 24 I_f, eight times the mirror input
xflcomp flfold    vss                           sky130_fd_pr__cap_mim_m3_1  w=10    l=10                                       $ 0.2 pF, damps the loop

* floor driver bias
xflref  flbias    nbias     flref_on  vss       sky130_fd_pr__nfet_01v8     w=3     l=4     as=0.87  ad=0.87  ps=6.58 pd=6.58  $ 3 I_f from the nbias line
xflrfsw flref_on  cal_en    vss       vss       sky130_fd_pr__nfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ enable
xfldio  flbias    flbias    vdd       vdd       sky130_fd_pr__pfet_01v8     w=2     l=1     as=0.58  ad=0.58  ps=4.58 pd=4.58  $ mirror input
xflpark flbias    cal_en    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ off after calibration

* short across the ramp capacitor, so a reset moves no charge through it
xshortn ramp      ramp_short floor    vss       sky130_fd_pr__nfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ transmission gate, nfet half
xshortp ramp      short_n   floor     vdd       sky130_fd_pr__pfet_01v8_lvt w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ transmission gate, pfet half

* ---------------------------------------------------------------------------
* Ramp node
* ---------------------------------------------------------------------------

xrampc  ramp      floor                         sky130_fd_pr__cap_mim_m3_1  w=68.56 l=68.56                                    $ 9.44 pF: the core's 10 pF and 0.22 pF of its extracted wiring, less the 0.78 pF that the comparator's input adds

* The core state nodes carry about 0.45 pF of exponential-device gate
* capacitance besides 10 pF, so an equal pfet_01v8 gate load is placed here.
xload1  vdd       ramp      vdd       vdd       sky130_fd_pr__pfet_01v8     w=6     l=4     as=1.74  ad=1.74  ps=12.6 pd=12.6  $ half of the matched load
xload2  vdd       ramp      vdd       vdd       sky130_fd_pr__pfet_01v8     w=6     l=4     as=1.74  ad=1.74  ps=12.6 pd=12.6  $ half of the matched load

* hold switch to the follower
xholdsn ramp      ramp_settle image   vss       sky130_fd_pr__nfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ 10 kohm against 10 pF in the settle phase
xholdsp ramp      hold_n    image     vdd       sky130_fd_pr__pfet_01v8_lvt w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ 10 kohm against 10 pF in the settle phase

* release charge compensation
* The dummies are driven by run, which rises as the ramp switches let go,
* and cancel most of the charge they put on the ramp at release.
xdummyn ramp      run       ramp      vss       sky130_fd_pr__nfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ cancels the hold nfet
xdummyp ramp      run       ramp      vdd       sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ cancels the steering pfet

* overshoot clamp
xclamp  vss       vhi       ramp      ramp      sky130_fd_pr__pfet_01v8_lvt w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ off below vhi, limits the overshoot

.ends kf_replica
