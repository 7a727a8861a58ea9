* ---------------------------------------------------------------------------
* kf_split.spice  translinear class-AB input current splitter
* ---------------------------------------------------------------------------
* The input node sits on an NMOS diode to ground (a = uL) and a PMOS diode
* from a ground-referenced level s (b = uR), so iin = uL - uR holds by KCL and
* uL uR stays near I_Q^2. Level s comes from an NMOS follower of a replica
* stack, so supply ripple does not reach the input node and its 2 pF. Every
* mirror is cascoded on both sides, because the lvt devices' drain-induced
* shift alone put 8 % on the gain.

.subckt kf_split vdd vss pb nb iin ul ur

* ---------------------------------------------------------------------------
* Input node
* ---------------------------------------------------------------------------
xa    ma   iin  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=16 l=8    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ a = uL, 128 um^2 for 1 % match
xac   iin  cn   ma   vss  sky130_fd_pr__nfet_01v8_lvt  w=16 l=1    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ cascode
xb    mb   iin  s    s    sky130_fd_pr__pfet_01v8_lvt  w=16 l=8    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ b = uR
xbc   iin  cp   mb   s    sky130_fd_pr__pfet_01v8_lvt  w=16 l=1    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ cascode

* ---------------------------------------------------------------------------
* Output copies
* ---------------------------------------------------------------------------
xma   mu   iin  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=16 l=8    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ uL copy
xmac  ul   cn   mu   vss  sky130_fd_pr__nfet_01v8_lvt  w=16 l=1    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ cascode
xmb   mv   iin  s    s    sky130_fd_pr__pfet_01v8_lvt  w=16 l=8    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ uR copy
xmbc  d    cp   mv   s    sky130_fd_pr__pfet_01v8_lvt  w=16 l=1    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ cascode
xmd   md   d    vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=16 l=8    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ uR diode
xmdc  d    cn   md   vss  sky130_fd_pr__nfet_01v8_lvt  w=16 l=1    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ cascode
xmr   mr   d    vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=16 l=8    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ uR sink
xmrc  ur   cn   mr   vss  sky130_fd_pr__nfet_01v8_lvt  w=16 l=1    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ cascode

* ---------------------------------------------------------------------------
* Level s
* ---------------------------------------------------------------------------
xf1   vdd  gs   s    vss  sky130_fd_pr__nfet_01v8_lvt  w=20 l=1    as=5.8  ad=5.8  ps=40.6 pd=40.6  $ follower, I_Q
xf2   vdd  gs   s    vss  sky130_fd_pr__nfet_01v8_lvt  w=20 l=1    as=5.8  ad=5.8  ps=40.6 pd=40.6  $ follower, I_Q

xq1   gs   pb   vdd  vdd  sky130_fd_pr__pfet_01v8      w=16 l=4    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ I_Q = 2 I_f
xq2   gs   pb   vdd  vdd  sky130_fd_pr__pfet_01v8      w=16 l=4    as=4.64 ad=4.64 ps=32.6 pd=32.6
xrf   gs   gs   sr   vss  sky130_fd_pr__nfet_01v8_lvt  w=20 l=1    as=5.8  ad=5.8  ps=40.6 pd=40.6  $ follower replica, same density
xrb   xr   xr   sr   sr   sky130_fd_pr__pfet_01v8_lvt  w=16 l=8    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ b replica
xra   xr   xr   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=16 l=8    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ a replica

* ---------------------------------------------------------------------------
* Cascode gates
* ---------------------------------------------------------------------------
xcn1  cn   pb   vdd  vdd  sky130_fd_pr__pfet_01v8      w=16 l=4    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ I_f
xcn2  cn   cn   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=1  l=20   as=0.29 ad=0.29 ps=2.6  pd=2.6   $ weak device puts 0.15 V on the mirror drains
xcp1u cp   nb   cpm  vss  sky130_fd_pr__nfet_01v8      w=6  l=1    as=1.74 ad=1.74 ps=12.6 pd=12.6  $ cascode half, 24x the aspect
xcp1  cpm  nb   vss  vss  sky130_fd_pr__nfet_01v8      w=4  l=16   as=1.16 ad=1.16 ps=8.6  pd=8.6   $ I_f
xcp2  cp   cp   s    s    sky130_fd_pr__pfet_01v8_lvt  w=1  l=20   as=0.29 ad=0.29 ps=2.6  pd=2.6   $ weak device puts 0.15 V on the mirror drains

.ends kf_split
