* ---------------------------------------------------------------------------
* kf_replica.spice  calibration ramp and threshold reference
* ---------------------------------------------------------------------------

.subckt kf_replica vdd vss cal_en ramp_rst iramp ramp vhi

* ---------------------------------------------------------------------------
* Control logic
* ---------------------------------------------------------------------------

* enable and reset inverters
xoffp   cal_off   cal_en    vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ long channel against idle leakage
xoffn   cal_off   cal_en    vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ long channel against idle leakage
xrunp   run       ramp_rst  vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ long channel against idle leakage
xrunn   run       ramp_rst  vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ long channel against idle leakage

* boost pulse delay
* The falling edge is starved to 2 I_f into a MIM load, so the boost pulse
* lasts about 0.6 us and the charge it removes does not depend on I_f.
xslowp  slow      ramp_rst  vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=0.15  as=0.29  ad=0.29  ps=2.58 pd=2.58  $ fast recovery at release
xslown  slow      ramp_rst  slow_x    vss       sky130_fd_pr__nfet_01v8     w=1     l=0.15  as=0.29  ad=0.29  ps=2.58 pd=2.58  $ switch of the starved edge
xslowi  slow_x    nbias     vss       vss       sky130_fd_pr__nfet_01v8     w=2     l=4     as=0.58  ad=0.58  ps=4.58 pd=4.58  $ 2 I_f from the nbias line
xslowc  slow      vss                           sky130_fd_pr__cap_mim_m3_1  w=10    l=10                                       $ 0.21 pF sets the pulse length
xsharpp sharp     slow      vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ long channel against idle leakage
xsharpn sharp     slow      vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ long channel against idle leakage
xlatenp late_n    sharp     vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ long channel against idle leakage
xlatenn late_n    sharp     vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ long channel against idle leakage

* fine phase delay, about 1.5 us
xfslowp fslow     ramp_rst  vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=0.15  as=0.29  ad=0.29  ps=2.58 pd=2.58  $ fast recovery at release
xfslown fslow     ramp_rst  fslow_x   vss       sky130_fd_pr__nfet_01v8     w=1     l=0.15  as=0.29  ad=0.29  ps=2.58 pd=2.58  $ switch of the starved edge
xfslowi fslow_x   nbias     vss       vss       sky130_fd_pr__nfet_01v8     w=2     l=4     as=0.58  ad=0.58  ps=4.58 pd=4.58  $ 2 I_f from the nbias line
xfslowc fslow     vss                           sky130_fd_pr__cap_mim_m3_1  w=14    l=14                                       $ 0.40 pF sets the coarse phase length
xfinep  fine      fslow     vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ long channel against idle leakage
xfinen  fine      fslow     vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ long channel against idle leakage
xfinenp fine_n    fine      vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ long channel against idle leakage
xfinenn fine_n    fine      vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ long channel against idle leakage

* hold switch drive, ramp_rst and fine
xhfpa   hold_n    ramp_rst  vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ long channel against idle leakage
xhfpb   hold_n    fine      vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ long channel against idle leakage
xhfna   hold_n    ramp_rst  hold_x    vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ long channel against idle leakage
xhfnb   hold_x    fine      vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ long channel against idle leakage
xholdp  hold      hold_n    vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ long channel against idle leakage
xholdn  hold      hold_n    vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ long channel against idle leakage

* coarse switch drive, ramp_rst and fine_n
xcspa   coarse_n  ramp_rst  vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ long channel against idle leakage
xcspb   coarse_n  fine_n    vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ long channel against idle leakage
xcsna   coarse_n  ramp_rst  coarse_x  vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ long channel against idle leakage
xcsnb   coarse_x  fine_n    vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ long channel against idle leakage
xcoarp  coarse_on coarse_n  vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ long channel against idle leakage
xcoarn  coarse_on coarse_n  vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ long channel against idle leakage

* follower gate select
* The high switch closes four gate delays after release, once the hold
* switch has opened, so the ramp never sees the high node. The low switch
* closes three gate delays after the reset edge, once vhi has been let go.
xrstbp  rst_buf   run       vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ long channel against idle leakage
xrstbn  rst_buf   run       vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ long channel against idle leakage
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
* Ramp reference line
* ---------------------------------------------------------------------------

* iramp switch and power-down
xrefsw  ref       cal_en    iramp     vss       sky130_fd_pr__nfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ passes I_f with 0.1 V drop
xrefoff ref       cal_en    vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=1     as=0.29  ad=0.29  ps=2.58 pd=2.58  $ parks the line, long against leakage

* diode, three self-cascoded units of I_f/3
xref1a  ref_1     ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=12    as=0.29  ad=0.29  ps=2.58 pd=2.58  $ 12 um^2, strong inversion for matching
xref1b  ref       ref       ref_1     vdd       sky130_fd_pr__pfet_01v8     w=4     l=2     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ cascode half, 24x the aspect
xref2a  ref_2     ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=12    as=0.29  ad=0.29  ps=2.58 pd=2.58  $ 12 um^2, strong inversion for matching
xref2b  ref       ref       ref_2     vdd       sky130_fd_pr__pfet_01v8     w=4     l=2     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ cascode half, 24x the aspect
xref3a  ref_3     ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=12    as=0.29  ad=0.29  ps=2.58 pd=2.58  $ 12 um^2, strong inversion for matching
xref3b  ref       ref       ref_3     vdd       sky130_fd_pr__pfet_01v8     w=4     l=2     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ cascode half, 24x the aspect

* ramp source, five units for k = 5/3
xrmp1a  rmp_1     ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=12    as=0.29  ad=0.29  ps=2.58 pd=2.58  $ unit of the ramp mirror
xrmp1b  source    ref       rmp_1     vdd       sky130_fd_pr__pfet_01v8     w=4     l=2     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ cascode half
xrmp2a  rmp_2     ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=12    as=0.29  ad=0.29  ps=2.58 pd=2.58  $ unit of the ramp mirror
xrmp2b  source    ref       rmp_2     vdd       sky130_fd_pr__pfet_01v8     w=4     l=2     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ cascode half
xrmp3a  rmp_3     ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=12    as=0.29  ad=0.29  ps=2.58 pd=2.58  $ unit of the ramp mirror
xrmp3b  source    ref       rmp_3     vdd       sky130_fd_pr__pfet_01v8     w=4     l=2     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ cascode half
xrmp4a  rmp_4     ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=12    as=0.29  ad=0.29  ps=2.58 pd=2.58  $ unit of the ramp mirror
xrmp4b  source    ref       rmp_4     vdd       sky130_fd_pr__pfet_01v8     w=4     l=2     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ cascode half
xrmp5a  rmp_5     ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=12    as=0.29  ad=0.29  ps=2.58 pd=2.58  $ unit of the ramp mirror
xrmp5b  source    ref       rmp_5     vdd       sky130_fd_pr__pfet_01v8     w=4     l=2     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ cascode half

* ramp steering
* Both switches stay saturated, so the source node sits at the same VSG in
* reset and ramp and dumps no charge onto the ramp at release.
xtoramp ramp      ramp_rst  source    vdd       sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ small, 0.5 um long against off leakage
xtodump vss       run       source    vdd       sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ matches the ramp switch

* auxiliary branch, three units for I_f
xaux1a  aux_1     ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=12    as=0.29  ad=0.29  ps=2.58 pd=2.58  $ unit of the ramp mirror
xaux1b  nbias     ref       aux_1     vdd       sky130_fd_pr__pfet_01v8     w=4     l=2     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ cascode half
xaux2a  aux_2     ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=12    as=0.29  ad=0.29  ps=2.58 pd=2.58  $ unit of the ramp mirror
xaux2b  nbias     ref       aux_2     vdd       sky130_fd_pr__pfet_01v8     w=4     l=2     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ cascode half
xaux3a  aux_3     ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=12    as=0.29  ad=0.29  ps=2.58 pd=2.58  $ unit of the ramp mirror
xaux3b  nbias     ref       aux_3     vdd       sky130_fd_pr__pfet_01v8     w=4     l=2     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ cascode half

* pair branch, one unit for I_f/3
xauxpa  auxp_1    ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=12    as=0.29  ad=0.29  ps=2.58 pd=2.58  $ unit of the ramp mirror
xauxpb  npair     ref       auxp_1    vdd       sky130_fd_pr__pfet_01v8     w=4     l=2     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ cascode half

* cascode bias branch, one unit for I_f/3
xauxca  auxc_1    ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=12    as=0.29  ad=0.29  ps=2.58 pd=2.58  $ unit of the ramp mirror
xauxcb  vcas      ref       auxc_1    vdd       sky130_fd_pr__pfet_01v8     w=4     l=2     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ cascode half

* follower branch, one unit for I_f/3
xauxfa  auxf_1    ref       vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=12    as=0.29  ad=0.29  ps=2.58 pd=2.58  $ unit of the ramp mirror
xauxfb  nfollow   ref       auxf_1    vdd       sky130_fd_pr__pfet_01v8     w=4     l=2     as=1.16  ad=1.16  ps=8.58 pd=8.58  $ cascode half

* ---------------------------------------------------------------------------
* Bias lines
* ---------------------------------------------------------------------------

* nfet line at I_f
xnbias  nbias     nbias     nbias_1   vss       sky130_fd_pr__nfet_01v8     w=2     l=0.5   as=0.58  ad=0.58  ps=4.58 pd=4.58  $ cascode half, 24x the aspect
xnbiasc nbias_1   nbias     vss       vss       sky130_fd_pr__nfet_01v8     w=1     l=4     as=0.29  ad=0.29  ps=2.58 pd=2.58  $ short enough for fast settling
xnboff  nbias     cal_off   vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=2     as=0.122 ad=0.122 ps=1.42 pd=1.42  $ parks the line, long against leakage

* The shared follower sink has its own line, away from the boost and the
* coarse follower, so its current is the same in both phases.
xnfol   nfollow   nfollow   vss       vss       sky130_fd_pr__nfet_01v8     w=1     l=4     as=0.29  ad=0.29  ps=2.58 pd=2.58  $ I_f/3 line for the follower sink
xnfoff  nfollow   cal_off   vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=2     as=0.122 ad=0.122 ps=1.42 pd=1.42  $ parks the line, long against leakage

* cascode gate of the follower sink, about 0.12 V above its VGS
xvcas   vcas      vcas      vss       vss       sky130_fd_pr__nfet_01v8     w=0.5   l=20    as=0.145 ad=0.145 ps=1.58 pd=1.58  $ 1/2300 of the cascode aspect
xvcoff  vcas      cal_off   vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=2     as=0.122 ad=0.122 ps=1.42 pd=1.42  $ parks the line, long against leakage

* The threshold pair has its own nfet line, so that boost and follower
* transients on nbias never move the low node.
xnpair  npair     npair     npair_1   vss       sky130_fd_pr__nfet_01v8     w=2     l=0.5   as=0.58  ad=0.58  ps=4.58 pd=4.58  $ cascode half, 24x the aspect
xnpairc npair_1   npair     vss       vss       sky130_fd_pr__nfet_01v8     w=1     l=4     as=0.29  ad=0.29  ps=2.58 pd=2.58  $ I_f/3 line for the pair
xnpoff  npair     cal_off   vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=2     as=0.122 ad=0.122 ps=1.42 pd=1.42  $ parks the line, long against leakage

* pfet line for the threshold pair, 4 I_f
xfeed   pbias     npair     feed_1    vss       sky130_fd_pr__nfet_01v8     w=24    l=0.5   as=6.96  ad=6.96  ps=48.6 pd=48.6  $ cascode half
xfeedc  feed_1    npair     vss       vss       sky130_fd_pr__nfet_01v8     w=12    l=4     as=3.48  ad=3.48  ps=24.6 pd=24.6  $ 4 I_f into the pfet diode
xpb1    pbias     pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=2     l=16    as=0.58  ad=0.58  ps=4.58 pd=4.58  $ 32 um^2 unit of I_f
xpb2    pbias     pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=2     l=16    as=0.58  ad=0.58  ps=4.58 pd=4.58  $ 32 um^2 unit of I_f
xpb3    pbias     pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=2     l=16    as=0.58  ad=0.58  ps=4.58 pd=4.58  $ 32 um^2 unit of I_f
xpb4    pbias     pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=2     l=16    as=0.58  ad=0.58  ps=4.58 pd=4.58  $ 32 um^2 unit of I_f
xpboff  pbias     cal_en    vdd       vdd       sky130_fd_pr__pfet_01v8     w=1     l=1     as=0.29  ad=0.29  ps=2.58 pd=2.58  $ parks the line, long against leakage

* ---------------------------------------------------------------------------
* Threshold pair, 64:1 density
* ---------------------------------------------------------------------------

xlows   low       pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=2     l=16    as=0.58  ad=0.58  ps=4.58 pd=4.58  $ I_f into the low device
xhighs1 high      pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=2     l=16    as=0.58  ad=0.58  ps=4.58 pd=4.58  $ 8 I_f into the high device
xhighs2 high      pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=2     l=16    as=0.58  ad=0.58  ps=4.58 pd=4.58  $ 8 I_f into the high device
xhighs3 high      pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=2     l=16    as=0.58  ad=0.58  ps=4.58 pd=4.58  $ 8 I_f into the high device
xhighs4 high      pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=2     l=16    as=0.58  ad=0.58  ps=4.58 pd=4.58  $ 8 I_f into the high device
xhighs5 high      pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=2     l=16    as=0.58  ad=0.58  ps=4.58 pd=4.58  $ 8 I_f into the high device
xhighs6 high      pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=2     l=16    as=0.58  ad=0.58  ps=4.58 pd=4.58  $ 8 I_f into the high device
xhighs7 high      pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=2     l=16    as=0.58  ad=0.58  ps=4.58 pd=4.58  $ 8 I_f into the high device
xhighs8 high      pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=2     l=16    as=0.58  ad=0.58  ps=4.58 pd=4.58  $ 8 I_f into the high device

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
xfollow boot      gate      image     image     sky130_fd_pr__nfet_01v8     w=32    l=2     as=9.28  ad=9.28  ps=64.6 pd=64.6  $ weak inversion at 12 I_f for gm
xboot   vdd       gate      boot      boot      sky130_fd_pr__nfet_01v8_lvt w=64    l=1     as=18.6  ad=18.6  ps=129  pd=129   $ holds the follower VDS fixed

* follower sink, 12 I_f
xsink   image     vcas      sink_1    vss       sky130_fd_pr__nfet_01v8     w=48    l=1     as=13.9  ad=13.9  ps=96.6 pd=96.6  $ cascode, weak inversion
xsinkc  sink_1    nfollow   vss       vss       sky130_fd_pr__nfet_01v8     w=36    l=4     as=10.4  ad=10.4  ps=72.6 pd=72.6  $ 12 I_f from the nfollow line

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
* Coarse follower
* ---------------------------------------------------------------------------

* The coarse follower takes the ramp through the boost and its recovery from
* a copy of the low node, so the gate charge it moves never reaches the low
* node itself. Its sink and size match the shared follower, and its nfets
* also sit in deep n-well with body tied to source.
xlow2sa low2_1    pbias     vdd       vdd       sky130_fd_pr__pfet_01v8     w=2     l=16    as=0.58  ad=0.58  ps=4.58 pd=4.58  $ two pair units in series for I_f/2
xlow2sb low2      pbias     low2_1    vdd       sky130_fd_pr__pfet_01v8     w=2     l=16    as=0.58  ad=0.58  ps=4.58 pd=4.58  $ two pair units in series for I_f/2
xlow21  vss       vss       low2      low2      sky130_fd_pr__pfet_01v8     w=24    l=4     as=6.96  ad=6.96  ps=48.6 pd=48.6  $ core finger
xlow22  vss       vss       low2      low2      sky130_fd_pr__pfet_01v8     w=24    l=4     as=6.96  ad=6.96  ps=48.6 pd=48.6  $ core finger
xlow23  vss       vss       low2      low2      sky130_fd_pr__pfet_01v8     w=24    l=4     as=6.96  ad=6.96  ps=48.6 pd=48.6  $ core finger
xlow24  vss       vss       low2      low2      sky130_fd_pr__pfet_01v8     w=24    l=4     as=6.96  ad=6.96  ps=48.6 pd=48.6  $ core finger
xcfol   cboot     low2      coarse    coarse    sky130_fd_pr__nfet_01v8     w=32    l=2     as=9.28  ad=9.28  ps=64.6 pd=64.6  $ same as the shared follower
xcboot  vdd       low2      cboot     cboot     sky130_fd_pr__nfet_01v8_lvt w=64    l=1     as=18.6  ad=18.6  ps=129  pd=129   $ same as the shared bootstrap
xcsink  coarse    nbias     csink_1   vss       sky130_fd_pr__nfet_01v8     w=24    l=0.5   as=6.96  ad=6.96  ps=48.6 pd=48.6  $ cascode half
xcsinkc csink_1   nbias     vss       vss       sky130_fd_pr__nfet_01v8     w=12    l=4     as=3.48  ad=3.48  ps=24.6 pd=24.6  $ 12 I_f from the nbias line
xcswn   ramp      coarse_on coarse    vss       sky130_fd_pr__nfet_01v8     w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ transmission gate, nfet half
xcswp   ramp      coarse_n  coarse    vdd       sky130_fd_pr__pfet_01v8_lvt w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ transmission gate, pfet half

* ---------------------------------------------------------------------------
* Ramp node
* ---------------------------------------------------------------------------

xrampc  ramp      vss                           sky130_fd_pr__cap_mim_m3_1  w=69.96 l=69.96                                    $ 9.83 pF, 1.7 % under the core capacitor for the core's own parasitics

* The core state nodes carry about 0.45 pF of exponential-device gate
* capacitance besides 10 pF, so an equal pfet_01v8 gate load is placed here.
xload1  vdd       ramp      vdd       vdd       sky130_fd_pr__pfet_01v8     w=6     l=4     as=1.74  ad=1.74  ps=12.6 pd=12.6  $ half of the matched load
xload2  vdd       ramp      vdd       vdd       sky130_fd_pr__pfet_01v8     w=6     l=4     as=1.74  ad=1.74  ps=12.6 pd=12.6  $ half of the matched load

* hold switch to the follower
xholdsn ramp      hold      image     vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ small, 0.5 um long against off leakage
xholdsp ramp      hold_n    image     vdd       sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ small, 0.5 um long against off leakage

* boost discharge after the reset edge
xboost1 ramp      ramp_rst  boost_x   vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ switch, small for low charge injection
xboost2 boost_x   late_n    boost_y   vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ switch, 50 kohm at 9 uA
xboost3 boost_y   nbias     vss       vss       sky130_fd_pr__nfet_01v8     w=25    l=1     as=7.25  ad=7.25  ps=50.6 pd=50.6  $ about 100 I_f from the nbias line

* release charge compensation
* The dummies are driven by run, which rises as the ramp switches let go,
* and cancel most of the charge they put on the ramp at release.
xdummyn ramp      run       ramp      vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ cancels the boost and hold nfets
xdummyp ramp      run       ramp      vdd       sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.5   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ cancels the steering pfet

* overshoot clamp
xclamp  vss       vhi       ramp      ramp      sky130_fd_pr__pfet_01v8_lvt w=1     l=0.5   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ off below vhi, limits the overshoot

.ends kf_replica
