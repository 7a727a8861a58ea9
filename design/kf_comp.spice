* ---------------------------------------------------------------------------
* kf_comp.spice  ramp comparator with preamplifier
* ---------------------------------------------------------------------------

.subckt kf_comp vdd vss cal_en inp inn icmp cmp

* ---------------------------------------------------------------------------
* Bias and power-down
* ---------------------------------------------------------------------------

* enable inverter
xoffp   cal_off cal_en  vdd   vdd   sky130_fd_pr__pfet_01v8     w=1    l=0.5 as=0.29  ad=0.29  ps=2.58 pd=2.58  $ long channel against idle leakage
xoffn   cal_off cal_en  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ long channel against idle leakage

* icmp diode, I_f
* The pin is opened when cal_en is low, so the bias line parks at vdd and
* the comparator draws nothing while the DAC sink runs dry.
xbiassw pcmp    cal_en  icmp  vss   sky130_fd_pr__nfet_01v8     w=1    l=0.5 as=0.29  ad=0.29  ps=2.58 pd=2.58  $ passes I_f with 0.1 V drop
xbiasof pcmp    cal_en  vdd   vdd   sky130_fd_pr__pfet_01v8     w=1    l=1   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ parks the line, long against leakage
xbias   pcmp    pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=4   as=0.58  ad=0.58  ps=4.58 pd=4.58  $ unit of I_f, small for fast settling

* preamplifier tail, 10 I_f
xtail1  tail    pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=4   as=0.58  ad=0.58  ps=4.58 pd=4.58  $ unit of I_f
xtail2  tail    pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=4   as=0.58  ad=0.58  ps=4.58 pd=4.58  $ unit of I_f
xtail3  tail    pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=4   as=0.58  ad=0.58  ps=4.58 pd=4.58  $ unit of I_f
xtail4  tail    pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=4   as=0.58  ad=0.58  ps=4.58 pd=4.58  $ unit of I_f
xtail5  tail    pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=4   as=0.58  ad=0.58  ps=4.58 pd=4.58  $ unit of I_f
xtail6  tail    pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=4   as=0.58  ad=0.58  ps=4.58 pd=4.58  $ unit of I_f
xtail7  tail    pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=4   as=0.58  ad=0.58  ps=4.58 pd=4.58  $ unit of I_f
xtail8  tail    pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=4   as=0.58  ad=0.58  ps=4.58 pd=4.58  $ unit of I_f
xtail9  tail    pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=4   as=0.58  ad=0.58  ps=4.58 pd=4.58  $ unit of I_f
xtail10 tail    pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=4   as=0.58  ad=0.58  ps=4.58 pd=4.58  $ unit of I_f

* second stage tail, 10 I_f
xtwo1   tail2   pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=4   as=0.58  ad=0.58  ps=4.58 pd=4.58  $ unit of I_f
xtwo2   tail2   pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=4   as=0.58  ad=0.58  ps=4.58 pd=4.58  $ unit of I_f
xtwo3   tail2   pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=4   as=0.58  ad=0.58  ps=4.58 pd=4.58  $ unit of I_f
xtwo4   tail2   pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=4   as=0.58  ad=0.58  ps=4.58 pd=4.58  $ unit of I_f
xtwo5   tail2   pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=4   as=0.58  ad=0.58  ps=4.58 pd=4.58  $ unit of I_f
xtwo6   tail2   pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=4   as=0.58  ad=0.58  ps=4.58 pd=4.58  $ unit of I_f
xtwo7   tail2   pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=4   as=0.58  ad=0.58  ps=4.58 pd=4.58  $ unit of I_f
xtwo8   tail2   pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=4   as=0.58  ad=0.58  ps=4.58 pd=4.58  $ unit of I_f
xtwo9   tail2   pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=4   as=0.58  ad=0.58  ps=4.58 pd=4.58  $ unit of I_f
xtwo10  tail2   pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=4   as=0.58  ad=0.58  ps=4.58 pd=4.58  $ unit of I_f

* ---------------------------------------------------------------------------
* Preamplifier
* ---------------------------------------------------------------------------

* The lvt pair keeps its tail in saturation up to 70 mV above the high
* node at 1.62 V. Both wells are tied to the tail.
xinp    pre_p   inp     tail  tail  sky130_fd_pr__pfet_01v8_lvt w=40   l=8   as=11.6  ad=11.6  ps=80.6 pd=80.6  $ 320 um^2 for 0.6 mV per device
xinn    pre_n   inn     tail  tail  sky130_fd_pr__pfet_01v8_lvt w=40   l=8   as=11.6  ad=11.6  ps=80.6 pd=80.6  $ 320 um^2 for 0.6 mV per device

* Cross-coupled devices cancel most of the diode conductance, which sets
* a gain near 3 with the loads still in weak inversion.
xdiop   pre_p   pre_p   vss   vss   sky130_fd_pr__nfet_01v8     w=4    l=4   as=1.16  ad=1.16  ps=8.58 pd=8.58  $ 16 um^2 diode load, small for speed
xdion   pre_n   pre_n   vss   vss   sky130_fd_pr__nfet_01v8     w=4    l=4   as=1.16  ad=1.16  ps=8.58 pd=8.58  $ 16 um^2 diode load, small for speed
xcrsp   pre_p   pre_n   vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=4   as=0.58  ad=0.58  ps=4.58 pd=4.58  $ half the diode, gain near 3 without latching
xcrsn   pre_n   pre_p   vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=4   as=0.58  ad=0.58  ps=4.58 pd=4.58  $ half the diode, gain near 3 without latching

* ---------------------------------------------------------------------------
* Second stage and output
* ---------------------------------------------------------------------------

xsecp   mirror  pre_p   tail2 tail2 sky130_fd_pr__pfet_01v8_lvt w=6    l=2   as=1.74  ad=1.74  ps=12.6 pd=12.6  $ 12 um^2, small for speed
xsecn   stage   pre_n   tail2 tail2 sky130_fd_pr__pfet_01v8_lvt w=6    l=2   as=1.74  ad=1.74  ps=12.6 pd=12.6  $ 12 um^2, small for speed
xmird   mirror  mirror  vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=2   as=0.58  ad=0.58  ps=4.58 pd=4.58  $ small output node
xmiro   stage   mirror  vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=2   as=0.58  ad=0.58  ps=4.58 pd=4.58  $ small output node

* The second stage tops out at its tail, so a third stage restores the
* full swing before the output inverters.
xthree  swing   stage   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=4   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ trips near 0.6 V, early in the swing
xthreel swing   pcmp    vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=4   as=0.58  ad=0.58  ps=4.58 pd=4.58  $ unit of I_f
xswof   swing   cal_off vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ holds cmp low when off
xbufp   swing_n swing   vdd   vdd   sky130_fd_pr__pfet_01v8     w=1    l=0.5 as=0.29  ad=0.29  ps=2.58 pd=2.58  $ long channel against idle leakage
xbufn   swing_n swing   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ long channel against idle leakage
xouttp  cmp     swing_n vdd   vdd   sky130_fd_pr__pfet_01v8     w=1    l=0.5 as=0.29  ad=0.29  ps=2.58 pd=2.58  $ drives a digital buffer input
xouttn  cmp     swing_n vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ drives a digital buffer input

.ends kf_comp
