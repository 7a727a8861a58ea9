* ---------------------------------------------------------------------------
* kf_comp.spice  ramp comparator with preamplifier
* ---------------------------------------------------------------------------

.subckt kf_comp vdd vss cal_en inp inn icmp cmp

* ---------------------------------------------------------------------------
* Bias and power-down
* ---------------------------------------------------------------------------

* enable inverter
xoffp   cal_off cal_en  vdd   vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.5  as=0.29   ad=0.29   ps=2.58  pd=2.58  $ long channel against idle leakage
xoffn   cal_off cal_en  vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42  pd=1.42  $ long channel against idle leakage

* icmp diode, I_f
* The pin is opened when cal_en is low, so the bias line parks at vdd and
* the comparator draws nothing while the DAC sink runs dry.
xbiassw pcmp    cal_en  icmp  vss   sky130_fd_pr__nfet_01v8      w=1     l=0.5  as=0.29   ad=0.29   ps=2.58  pd=2.58  $ passes I_f with 0.1 V drop
xbiasof pcmp    cal_en  vdd   vdd   sky130_fd_pr__pfet_01v8      w=1     l=1    as=0.29   ad=0.29   ps=2.58  pd=2.58  $ parks the line, long against leakage
xbias   pcmp    pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8      w=2     l=4    as=0.58   ad=0.58   ps=4.58  pd=4.58  $ unit of I_f, small for fast settling

* nfet bias line, I_f
* nbias is pulled to vss when cal_en is low, because the sink gates would
* otherwise hold it up for tens of microseconds after the pcmp line parks.
xnbsrc  nbias   pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8      w=2     l=4    as=0.58   ad=0.58   ps=4.58  pd=4.58  $ unit of I_f
xnbias  nbias   nbias   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=6    as=1.16   ad=1.16   ps=8.58  pd=8.58  $ sink unit, wide for a low saturation voltage
xnbof   nbias   cal_off vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42  pd=1.42  $ parks the line, long against leakage

* preamplifier tail, 18 I_f
xtail1  tail    pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8      w=2     l=4    as=0.58   ad=0.58   ps=4.58  pd=4.58  $ unit of I_f
xtail2  tail    pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8      w=2     l=4    as=0.58   ad=0.58   ps=4.58  pd=4.58  $ unit of I_f
xtail3  tail    pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8      w=2     l=4    as=0.58   ad=0.58   ps=4.58  pd=4.58  $ unit of I_f
xtail4  tail    pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8      w=2     l=4    as=0.58   ad=0.58   ps=4.58  pd=4.58  $ unit of I_f
xtail5  tail    pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8      w=2     l=4    as=0.58   ad=0.58   ps=4.58  pd=4.58  $ unit of I_f
xtail6  tail    pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8      w=2     l=4    as=0.58   ad=0.58   ps=4.58  pd=4.58  $ unit of I_f
xtail7  tail    pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8      w=2     l=4    as=0.58   ad=0.58   ps=4.58  pd=4.58  $ unit of I_f
xtail8  tail    pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8      w=2     l=4    as=0.58   ad=0.58   ps=4.58  pd=4.58  $ unit of I_f
xtail9  tail    pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8      w=2     l=4    as=0.58   ad=0.58   ps=4.58  pd=4.58  $ unit of I_f
xtail10 tail    pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8      w=2     l=4    as=0.58   ad=0.58   ps=4.58  pd=4.58  $ unit of I_f
xtail11 tail    pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8      w=2     l=4    as=0.58   ad=0.58   ps=4.58  pd=4.58  $ unit of I_f
xtail12 tail    pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8      w=2     l=4    as=0.58   ad=0.58   ps=4.58  pd=4.58  $ unit of I_f
xtail13 tail    pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8      w=2     l=4    as=0.58   ad=0.58   ps=4.58  pd=4.58  $ unit of I_f
xtail14 tail    pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8      w=2     l=4    as=0.58   ad=0.58   ps=4.58  pd=4.58  $ unit of I_f
xtail15 tail    pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8      w=2     l=4    as=0.58   ad=0.58   ps=4.58  pd=4.58  $ unit of I_f
xtail16 tail    pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8      w=2     l=4    as=0.58   ad=0.58   ps=4.58  pd=4.58  $ unit of I_f
xtail17 tail    pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8      w=2     l=4    as=0.58   ad=0.58   ps=4.58  pd=4.58  $ unit of I_f
xtail18 tail    pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8      w=2     l=4    as=0.58   ad=0.58   ps=4.58  pd=4.58  $ unit of I_f

* second stage tail, 10 I_f
xtwo1   tail2   nbias   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=6    as=1.16   ad=1.16   ps=8.58  pd=8.58  $ sink unit
xtwo2   tail2   nbias   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=6    as=1.16   ad=1.16   ps=8.58  pd=8.58  $ sink unit
xtwo3   tail2   nbias   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=6    as=1.16   ad=1.16   ps=8.58  pd=8.58  $ sink unit
xtwo4   tail2   nbias   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=6    as=1.16   ad=1.16   ps=8.58  pd=8.58  $ sink unit
xtwo5   tail2   nbias   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=6    as=1.16   ad=1.16   ps=8.58  pd=8.58  $ sink unit
xtwo6   tail2   nbias   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=6    as=1.16   ad=1.16   ps=8.58  pd=8.58  $ sink unit
xtwo7   tail2   nbias   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=6    as=1.16   ad=1.16   ps=8.58  pd=8.58  $ sink unit
xtwo8   tail2   nbias   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=6    as=1.16   ad=1.16   ps=8.58  pd=8.58  $ sink unit
xtwo9   tail2   nbias   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=6    as=1.16   ad=1.16   ps=8.58  pd=8.58  $ sink unit
xtwo10  tail2   nbias   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=6    as=1.16   ad=1.16   ps=8.58  pd=8.58  $ sink unit

* ---------------------------------------------------------------------------
* Preamplifier
* ---------------------------------------------------------------------------

* The wells of the lvt pair are tied to vdd. The body effect lifts the tail,
* which keeps the pair saturated at the foot of the ramp (0.27 V at ff_hot)
* with loads in moderate inversion.
xinp    pre_p   inp     tail  vdd   sky130_fd_pr__pfet_01v8_lvt  w=80    l=8    as=23.2   ad=23.2   ps=160.58 pd=160.58 $ 640 um^2 for 0.43 mV per device
xinn    pre_n   inn     tail  vdd   sky130_fd_pr__pfet_01v8_lvt  w=80    l=8    as=23.2   ad=23.2   ps=160.58 pd=160.58 $ 640 um^2 for 0.43 mV per device

* Long loads hold gm below the pair's, and the cross-coupled halves raise
* the gain so that the second stage's share stays small.
xdiop   pre_p   pre_p   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=20   as=1.16   ad=1.16   ps=8.58  pd=8.58  $ 80 um^2 diode load, moderate inversion
xdion   pre_n   pre_n   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=20   as=1.16   ad=1.16   ps=8.58  pd=8.58  $ 80 um^2 diode load, moderate inversion
xcrsp   pre_p   pre_n   vss   vss   sky130_fd_pr__nfet_01v8      w=1.4   l=20   as=0.406  ad=0.406  ps=3.38  pd=3.38  $ 0.35 of the diode, gain without latching
xcrsn   pre_n   pre_p   vss   vss   sky130_fd_pr__nfet_01v8      w=1.4   l=20   as=0.406  ad=0.406  ps=3.38  pd=3.38  $ 0.35 of the diode, gain without latching

* ---------------------------------------------------------------------------
* Second stage and output
* ---------------------------------------------------------------------------

* An nfet pair matches three times better than an lvt pfet of the same area.
xsecp   mirror  pre_p   tail2 vss   sky130_fd_pr__nfet_01v8      w=12    l=2    as=3.48   ad=3.48   ps=24.58 pd=24.58 $ 24 um^2, weak inversion for gm
xsecn   stage   pre_n   tail2 vss   sky130_fd_pr__nfet_01v8      w=12    l=2    as=3.48   ad=3.48   ps=24.58 pd=24.58 $ 24 um^2, weak inversion for gm
xmird   mirror  mirror  vdd   vdd   sky130_fd_pr__pfet_01v8      w=1.2   l=11   as=0.348  ad=0.348  ps=2.98  pd=2.98  $ 13 um^2, strong inversion for low gm
xmiro   stage   mirror  vdd   vdd   sky130_fd_pr__pfet_01v8      w=1.2   l=11   as=0.348  ad=0.348  ps=2.98  pd=2.98  $ 13 um^2, strong inversion for low gm
xstof   stage   cal_en  vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=1    as=0.122  ad=0.122  ps=1.42  pd=1.42  $ holds stage high when off

* The third stage trips near 0.8 V below vdd, well above the mirror level,
* so the comparator switches about 1 mV before balance. The lead is fixed
* and is counted in t_d. The stage restores the full swing before the
* output inverters.
xthree  swing   stage   vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=0.6  as=0.122  ad=0.122  ps=1.42  pd=1.42  $ short for a small load on stage
xthreel swing   nbias   vss   vss   sky130_fd_pr__nfet_01v8      w=4     l=6    as=1.16   ad=1.16   ps=8.58  pd=8.58  $ sink unit
xswof   swing   cal_off vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42  pd=1.42  $ holds cmp low when off
xbufp   swing_n swing   vdd   vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.5  as=0.29   ad=0.29   ps=2.58  pd=2.58  $ long channel against idle leakage
xbufn   swing_n swing   vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42  pd=1.42  $ long channel against idle leakage
xouttp  cmp     swing_n vdd   vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.5  as=0.29   ad=0.29   ps=2.58  pd=2.58  $ drives a digital buffer input
xouttn  cmp     swing_n vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  as=0.122  ad=0.122  ps=1.42  pd=1.42  $ drives a digital buffer input

.ends kf_comp
