* ---------------------------------------------------------------------------
* kf_replica.spice  calibration ramp and threshold reference
* ---------------------------------------------------------------------------

.subckt kf_replica vdd vss pb cal_en init ramp_rst ramp_short ramp_settle ramp vhi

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

* cascode gate of the follower sink
* Two long diodes in series put the sink's lower device 0.12 to 0.17 V into
* saturation, so its current moves by under 0.1 % between the low and the
* high level of the image node. A single diode left it at 0.06 V, and the
* follower's VGS then differed by 0.1 to 0.15 mV between reset and ramp.
xvcas   vcas      vcas      vcas_1    vss       sky130_fd_pr__nfet_01v8     w=1     l=20    as=0.29  ad=0.29  ps=2.58 pd=2.58  $ upper half of the diode stack
xvcas2  vcas_1    vcas      vss       vss       sky130_fd_pr__nfet_01v8     w=1     l=20    as=0.29  ad=0.29  ps=2.58 pd=2.58  $ lower half of the diode stack
xvcoff  vcas      cal_off   vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=2     as=0.122 ad=0.122 ps=1.42 pd=1.42  $ parks the line, long against leakage

* ---------------------------------------------------------------------------
* Ramp source
* ---------------------------------------------------------------------------
* The ramp current is k I_f from two core units on pb, at the drain level of
* the core's sources, split over 21 identical units of the same
* geometry, 17 of which feed the ramp, so k = 2 x 17/21 = 34/21. The
* other four take their share to the floor, at nearly the same drain level
* as the 17. The two units belong in the core's matched array of I_f
* sources (kf_integ, kf_split, kf_diff), so their mismatch is that of any
* core unit.
*
* k = ln 64 / (w0 (16 us - t_d)) x (1 + C_x/C) / (1 + s/2) / (1 + p)
*   w0 = 2 pi 25 kHz and t_d = 0.27 us (comp_delay bench) give 1.684.
*   C_x/C = 1.7 % at tt: the ramp node's load beyond the capacitor and the
*   matched load (switches), which slows the ramp.
*   s/2 = 0.56 %: the search keeps the largest code not yet crossed, so it
*   lands half a DAC step (1.1 %) low on average.
*   p, about 5 %: the extracted core's level copies lower its cutoff
*   at a given I_f, and the replica does not see them.
* A new t_d or comparator input changes k through the split count only.

* two core units
xrmpu1  ramp_mid  pb        vdd       vdd       sky130_fd_pr__pfet_01v8     w=16    l=4     as=4.64  ad=4.64  ps=32.6 pd=32.6  $ core unit
xrmpu2  ramp_mid  pb        vdd       vdd       sky130_fd_pr__pfet_01v8     w=16    l=4     as=4.64  ad=4.64  ps=32.6 pd=32.6  $ core unit

* splitter, 17 units to the ramp and four to the floor
* The splitters share one n-well tied to their common source, so they carry
* no body effect. Only their matching sets the ratio, so they are small
* (16 um^2, 0.3 % sigma on 17/21), and the split settles within 0.03 LSB
* of a code step. Units of the core's geometry left 0.6 LSB at ss_cold.
xsplit1  source    vsplit    ramp_mid  ramp_mid  sky130_fd_pr__pfet_01v8     w=4     l=4     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ to the ramp
xsplit2  source    vsplit    ramp_mid  ramp_mid  sky130_fd_pr__pfet_01v8     w=4     l=4     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ to the ramp
xsplit3  source    vsplit    ramp_mid  ramp_mid  sky130_fd_pr__pfet_01v8     w=4     l=4     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ to the ramp
xsplit4  source    vsplit    ramp_mid  ramp_mid  sky130_fd_pr__pfet_01v8     w=4     l=4     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ to the ramp
xsplit5  source    vsplit    ramp_mid  ramp_mid  sky130_fd_pr__pfet_01v8     w=4     l=4     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ to the ramp
xsplit6  source    vsplit    ramp_mid  ramp_mid  sky130_fd_pr__pfet_01v8     w=4     l=4     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ to the ramp
xsplit7  source    vsplit    ramp_mid  ramp_mid  sky130_fd_pr__pfet_01v8     w=4     l=4     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ to the ramp
xsplit8  source    vsplit    ramp_mid  ramp_mid  sky130_fd_pr__pfet_01v8     w=4     l=4     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ to the ramp
xsplit9  source    vsplit    ramp_mid  ramp_mid  sky130_fd_pr__pfet_01v8     w=4     l=4     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ to the ramp
xsplit10 source    vsplit    ramp_mid  ramp_mid  sky130_fd_pr__pfet_01v8     w=4     l=4     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ to the ramp
xsplit11 source    vsplit    ramp_mid  ramp_mid  sky130_fd_pr__pfet_01v8     w=4     l=4     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ to the ramp
xsplit12 source    vsplit    ramp_mid  ramp_mid  sky130_fd_pr__pfet_01v8     w=4     l=4     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ to the ramp
xsplit13 source    vsplit    ramp_mid  ramp_mid  sky130_fd_pr__pfet_01v8     w=4     l=4     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ to the ramp
xsplit14 source    vsplit    ramp_mid  ramp_mid  sky130_fd_pr__pfet_01v8     w=4     l=4     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ to the ramp
xsplit15 source    vsplit    ramp_mid  ramp_mid  sky130_fd_pr__pfet_01v8     w=4     l=4     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ to the ramp
xsplit16 source    vsplit    ramp_mid  ramp_mid  sky130_fd_pr__pfet_01v8     w=4     l=4     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ to the ramp
xsplit17 source    vsplit    ramp_mid  ramp_mid  sky130_fd_pr__pfet_01v8     w=4     l=4     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ to the ramp
xsplit18 floor     vsplit    ramp_mid  ramp_mid  sky130_fd_pr__pfet_01v8     w=4     l=4     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ to the floor
xsplit19 floor     vsplit    ramp_mid  ramp_mid  sky130_fd_pr__pfet_01v8     w=4     l=4     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ to the floor
xsplit20 floor     vsplit    ramp_mid  ramp_mid  sky130_fd_pr__pfet_01v8     w=4     l=4     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ to the floor
xsplit21 floor     vsplit    ramp_mid  ramp_mid  sky130_fd_pr__pfet_01v8     w=4     l=4     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ to the floor

* splitter gate, a follower of pb, which holds ramp_mid 0.56 to 0.62 V
* below vdd, inside the core sources' drain range, and follows pb through a
* code step. At ss_cold its sink runs out of headroom and the gate sits near
* 0.06 V, which still leaves the two units saturated. The follower sits in
* deep n-well with body tied to source. The follower alone would pull the
* splitter gates down from vdd only slowly at the start, so the line is held
* at ground while init is high and the follower lifts it to its level within
* a few microseconds after.
xvsfol  vdd       pb        vsplit    vsplit    sky130_fd_pr__nfet_01v8     w=8     l=1     as=2.32  ad=2.32  ps=16.6 pd=16.6  $ 4 I_f, low impedance for the splitter gates
xvssnk  vsplit    nbias     vss       vss       sky130_fd_pr__nfet_01v8     w=4     l=4     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ 4 I_f from the nbias line, no cascode for headroom at ss_cold
xvsoff  vsplit    cal_en    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ splitter off after calibration
xvsinit vsplit    init      vss       vss       sky130_fd_pr__nfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ start helper, pulls the gate line down while init is high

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
xfollow boot      gate      image     image     sky130_fd_pr__nfet_01v8     w=32    l=1     as=9.28  ad=9.28  ps=64.6 pd=64.6  $ near weak inversion at about 30 I_f, small gate against the kick at each reset edge
xboot   vdd       gate      boot      boot      sky130_fd_pr__nfet_01v8_lvt w=16    l=0.5   as=4.64  ad=4.64  ps=32.6 pd=32.6  $ holds the follower VDS fixed, small overlap onto the low node

* follower sink, 24 units of the nfollow line, about 33 I_f at tt (the
* one-micron diode of the line sits in a narrower model bin)
* The comparator's input pushes about 11 nA of displacement current into
* vhi while the ramp runs, so the follower carries a large current to keep
* the resulting VGS shift near 0.05 mV. The sink is short and narrow so
* that its line comes up fast.
xsink   image     vcas      sink_1    vss       sky130_fd_pr__nfet_01v8     w=24    l=1     as=6.96  ad=6.96  ps=48.6 pd=48.6  $ cascode
xsinkc  sink_1    nfollow   vss       vss       sky130_fd_pr__nfet_01v8     w=24    l=4     as=6.96  ad=6.96  ps=48.6 pd=48.6  $ 24 units of the nfollow line

* vhi switches, shared follower while the ramp runs, coarse copy in reset
xvhin   vhi       connect   image     vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ small, 0.5 um long against off leakage
xvhip   vhi       connect_n image     vdd       sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ small, 0.5 um long against off leakage
xvhcn   vhi       connect_n near_high vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ small, 0.5 um long against off leakage
xvhcp   vhi       connect   near_high vdd       sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ small, 0.5 um long against off leakage

* copy of vhi for the reset, a quarter of the follower and its sink
* It sits within 0.1 to 0.2 mV of the follower on the high node, so vhi
* hardly steps when it is handed back at release. A plain follower at a
* lower density left a 16 mV step there, which the comparator's input pair
* passes onto the ramp.
xhboot  vdd       high      hboot     hboot     sky130_fd_pr__nfet_01v8_lvt w=4     l=0.5   as=1.16  ad=1.16  ps=8.58 pd=8.58  $ quarter of the follower's boot
xhfol   hboot     high      near_high near_high sky130_fd_pr__nfet_01v8     w=8     l=1     as=2.32  ad=2.32  ps=16.6 pd=16.6  $ quarter of the follower
xhsink  near_high vcas      hsink_1   vss       sky130_fd_pr__nfet_01v8     w=6     l=1     as=1.74  ad=1.74  ps=12.6 pd=12.6  $ quarter of the follower sink's cascode
xhsinkc hsink_1   nfollow   vss       vss       sky130_fd_pr__nfet_01v8     w=6     l=4     as=1.74  ad=1.74  ps=12.6 pd=12.6  $ quarter of the follower sink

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
* The follower carries the shared follower's current (about 33 I_f), so the
* floor sits at the level of the low node's image whatever current the
* capacitor and the dump switch put into it, and the shunt sinks that
* current. It is the shared follower's size, so that the copy and the low
* node carry the same gate load in reset.
* The follower sits in deep n-well with body tied to source.
xflfol  flfold    low_copy  floor     floor     sky130_fd_pr__nfet_01v8     w=32    l=1     as=9.28  ad=9.28  ps=64.6 pd=64.6  $ same as the shared follower
xflsnk  floor     flfold    vss       vss       sky130_fd_pr__nfet_01v8     w=8     l=1     as=2.32  ad=2.32  ps=16.6 pd=16.6  $ shunt
xflsrc1 flfold    flbias    vdd       vdd       sky130_fd_pr__pfet_01v8     w=4     l=1     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ mirror unit, four carry the follower current
xflsrc2 flfold    flbias    vdd       vdd       sky130_fd_pr__pfet_01v8     w=4     l=1     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ mirror unit
xflsrc3 flfold    flbias    vdd       vdd       sky130_fd_pr__pfet_01v8     w=4     l=1     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ mirror unit
xflsrc4 flfold    flbias    vdd       vdd       sky130_fd_pr__pfet_01v8     w=4     l=1     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ mirror unit
xflcomp flfold    vss                           sky130_fd_pr__cap_mim_m3_1  w=10    l=10                                       $ 0.2 pF, damps the loop

* floor driver bias
* The bias is a quarter-size copy of the shared follower's sink on the same
* nfollow and vcas lines, at the same density, so the two followers carry
* the same current and the floor sits where the shared follower puts the
* ramp in the settle phase. The capacitor then takes almost no charge when
* the hold switch closes, and the low node is not dragged by the step.
xflref  flbias    vcas      flref_1   vss       sky130_fd_pr__nfet_01v8     w=6     l=1     as=1.74  ad=1.74  ps=12.6 pd=12.6  $ cascode, a quarter of the follower sink's
xflrefc flref_1   nfollow   vss       vss       sky130_fd_pr__nfet_01v8     w=6     l=4     as=1.74  ad=1.74  ps=12.6 pd=12.6  $ a quarter of the follower sink, 3 um and narrower land in another bin
xfldio  flbias    flbias    vdd       vdd       sky130_fd_pr__pfet_01v8     w=4     l=1     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ mirror input, one unit
xflpark flbias    cal_en    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ off after calibration

* short across the ramp capacitor, so a reset moves no charge through it
xshortn ramp      ramp_short floor    vss       sky130_fd_pr__nfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ transmission gate, nfet half
xshortp ramp      short_n   floor     vdd       sky130_fd_pr__pfet_01v8_lvt w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ transmission gate, pfet half

* ---------------------------------------------------------------------------
* Ramp node
* ---------------------------------------------------------------------------

xrampc  ramp      floor                         sky130_fd_pr__cap_mim_m3_1  w=67.76 l=67.76                                    $ 9.23 pF: the core's 10 pF less the 0.78 pF of the comparator's input
cwire   ramp      floor                         0.22p                                                                            $ the core node's extracted wiring and well load, in kind, so that it holds over the MIM corners

* The core state nodes carry about 0.45 pF of exponential-device gate
* capacitance besides 10 pF, so an equal pfet_01v8 gate load is placed here
* (0.33 to 0.35 pF at tt over the ramp span; to be matched again to the
* extracted state node). Everything else on the ramp node is C_x, 0.1 to
* 0.6 pF over the corners and the ramp span:
*   comparator input, a 320 um^2 lvt pfet whose tail follows the ramp
*   hold switch (nfet 1 um, lvt pfet 1 um), short switch (the same)
*   steering switch drain (lvt pfet 0.42 um) and both release dummies
*   overshoot clamp (lvt pfet 1 um, source and well on the ramp)
*   the capacitor's top-plate wiring.
xload1  vdd       ramp      vdd       vdd       sky130_fd_pr__pfet_01v8     w=6     l=4     as=1.74  ad=1.74  ps=12.6 pd=12.6  $ half of the matched load
xload2  vdd       ramp      vdd       vdd       sky130_fd_pr__pfet_01v8     w=6     l=4     as=1.74  ad=1.74  ps=12.6 pd=12.6  $ half of the matched load

* hold switch to the follower
xholdsn ramp      ramp_settle image   vss       sky130_fd_pr__nfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ 10 kohm against 10 pF in the settle phase
xholdsp ramp      hold_n    image     vdd       sky130_fd_pr__pfet_01v8_lvt w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ 10 kohm against 10 pF in the settle phase

* release charge compensation
* The dummies are driven by run, which rises as the ramp switches let go,
* and cancel most of the charge they put on the ramp at release.
xdummyn ramp      run       ramp      vss       sky130_fd_pr__nfet_01v8     w=0.5   l=0.5   as=0.145 ad=0.145 ps=1.58 pd=1.58  $ half the hold nfet, which leaves half its channel on the ramp
xdummyp ramp      run       ramp      vdd       sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ cancels the steering pfet

* overshoot clamp
xclamp  vss       vhi       ramp      ramp      sky130_fd_pr__pfet_01v8_lvt w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ off below vhi, limits the overshoot

.ends kf_replica
