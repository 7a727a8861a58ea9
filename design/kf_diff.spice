* ---------------------------------------------------------------------------
* kf_diff.spice  cascoded current-mirror output differencer
* ---------------------------------------------------------------------------
* outp = I_O + (x1L - x1R)/2 and outn = I_O - (x1L - x1R)/2 with I_O = 4.33 I_f.
* Half-size class-AB devices read x1/2 from the level copies a1l and a1r.

.subckt kf_diff vdd vss pb nb a1l a1r outp outn

* ---------------------------------------------------------------------------
* Cascode bias
* ---------------------------------------------------------------------------
xcb   pc   pc   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5 l=20  as=0.15 ad=0.15 ps=1.6  pd=1.6   $ long device sets 0.3 V across the sources
xcnu  pc   nb   pcm  vss  sky130_fd_pr__nfet_01v8  w=3  l=1    as=0.87 ad=0.87 ps=6.58 pd=6.58  $ cascode half, 24x the aspect
xcn   pcm  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=2  l=16   as=0.58 ad=0.58 ps=4.58 pd=4.58  $ I_f/2, a cascode gate needs no precision

* ---------------------------------------------------------------------------
* Positive leg
* ---------------------------------------------------------------------------
xop1  sp   pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16 l=4    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ I_O, 4.33 units
xop2  sp   pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16 l=4    as=4.64 ad=4.64 ps=32.6 pd=32.6
xop3  sp   pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16 l=4    as=4.64 ad=4.64 ps=32.6 pd=32.6
xop4  sp   pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16 l=4    as=4.64 ad=4.64 ps=32.6 pd=32.6
xop5  sp   pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=4  l=4    as=1.16 ad=1.16 ps=8.58 pd=8.58  $ third of a unit, narrow-channel shift
xxp   sp   a1l  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.82 l=4   as=3.43 ad=3.43 ps=24.5 pd=24.5  $ x1L/2
xkp   outp pc   sp   vdd  sky130_fd_pr__pfet_01v8  w=40 l=1    as=11.6 ad=11.6 ps=80.6 pd=80.6  $ cascode
xnp   outp dn   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=8    as=1.16 ad=1.16 ps=8.6  pd=8.6   $ sinks x1R/2

* ---------------------------------------------------------------------------
* Negative leg
* ---------------------------------------------------------------------------
xon1  sn   pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16 l=4    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ I_O, 4.33 units
xon2  sn   pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16 l=4    as=4.64 ad=4.64 ps=32.6 pd=32.6
xon3  sn   pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16 l=4    as=4.64 ad=4.64 ps=32.6 pd=32.6
xon4  sn   pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16 l=4    as=4.64 ad=4.64 ps=32.6 pd=32.6
xon5  sn   pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=4  l=4    as=1.16 ad=1.16 ps=8.58 pd=8.58  $ third of a unit, narrow-channel shift
xxn   sn   a1r  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.82 l=4   as=3.43 ad=3.43 ps=24.5 pd=24.5  $ x1R/2
xkn   outn pc   sn   vdd  sky130_fd_pr__pfet_01v8  w=40 l=1    as=11.6 ad=11.6 ps=80.6 pd=80.6  $ cascode
xnn   outn dp   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=8    as=1.16 ad=1.16 ps=8.6  pd=8.6   $ sinks x1L/2

* ---------------------------------------------------------------------------
* Cross mirrors
* ---------------------------------------------------------------------------
xyp   tp   a1l  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.82 l=4   as=3.43 ad=3.43 ps=24.5 pd=24.5  $ x1L/2
xtp   dp   pc   tp   vdd  sky130_fd_pr__pfet_01v8  w=40 l=1    as=11.6 ad=11.6 ps=80.6 pd=80.6  $ cascode, same drain level as xxp
xdp   dp   dp   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=8    as=1.16 ad=1.16 ps=8.6  pd=8.6
xyn   tn   a1r  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11.82 l=4   as=3.43 ad=3.43 ps=24.5 pd=24.5  $ x1R/2
xtn   dn   pc   tn   vdd  sky130_fd_pr__pfet_01v8  w=40 l=1    as=11.6 ad=11.6 ps=80.6 pd=80.6  $ cascode, same drain level as xxn
xdn   dn   dn   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=8    as=1.16 ad=1.16 ps=8.6  pd=8.6

.ends kf_diff
