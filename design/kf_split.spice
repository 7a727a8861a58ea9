* ---------------------------------------------------------------------------
* kf_split.spice  translinear class-AB input current splitter
* ---------------------------------------------------------------------------
* The input node sits on an NMOS diode to ground (a = uL) and a PMOS diode
* from a ground-referenced level s (b = uR), so iin = uL - uR holds by KCL and
* uL uR stays near I_Q^2. Level s comes from a flipped follower of a replica
* stack, so supply ripple does not reach the input node and its 2 pF. The
* follower's own current is fixed and a pfet feeds the load, because a plain
* follower let s sag with 2 uR and cost 5 dB of THD at ff_hot. Every
* mirror is cascoded on both sides, because the lvt devices' drain-induced
* shift alone put 8 % on the gain.

.subckt kf_split vdd vss pb nb iin ul ur

* ---------------------------------------------------------------------------
* Input node
* ---------------------------------------------------------------------------
xa    ma   iin  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=16 l=8    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ a = uL, 128 um^2 for 1 % match
xac   iin  cn   ma   vss  sky130_fd_pr__nfet_01v8_lvt  w=16 l=1    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ cascode

* Before cn is up the cascode is off and the source would lift the input
* node by volts. This weak device carries the input into xa until then, and
* sits 0.3 V short of its threshold in operation.
xst   iin  iin  ma   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=4  as=0.122 ad=0.122 ps=1.42 pd=1.42 $ start-up path around the cascode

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
xfb   x    pb   vdd  vdd  sky130_fd_pr__pfet_01v8      w=8  l=4    as=2.32 ad=2.32 ps=16.6 pd=16.6  $ I_f/2, so the loop holds down to a load of I_f/2
xf1   x    gs   s    vss  sky130_fd_pr__nfet_01v8_lvt  w=25 l=1    as=7.25 ad=7.25 ps=50.6 pd=50.6 $ follower at the replica's density
xf2   s    x    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=30 l=0.5  as=8.7  ad=8.7  ps=60.6 pd=60.6 $ feeds the load, so the follower's current stays fixed

* The replica stack stands 1.5 V high. The follower and its replica run at
* a fifth of their first density, so that gs sits lower and xq1 stays in
* saturation at 1.62 V and 0 C; out of saturation it passes the supply
* ripple to gs and s.
xq1   gs   pb   vdd  vdd  sky130_fd_pr__pfet_01v8      w=7.63 l=4  as=2.21 ad=2.21 ps=15.9 pd=15.9  $ I_f/2, the replica at the density of its quarter-width devices
xrf   gs   gs   sr   vss  sky130_fd_pr__nfet_01v8_lvt  w=25 l=1    as=7.25 ad=7.25 ps=50.6 pd=50.6 $ follower replica, same size and current
xrb   xr   xr   sr   sr   sky130_fd_pr__pfet_01v8_lvt  w=4  l=8    as=1.16 ad=1.16 ps=8.58 pd=8.58  $ b replica, quarter width at I_f/2
xra   xr   xr   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=4  l=8    as=1.16 ad=1.16 ps=8.58 pd=8.58  $ a replica, quarter width at I_f/2

* ---------------------------------------------------------------------------
* Cascode gates
* ---------------------------------------------------------------------------
xcn1  cn   pb   vdd  vdd  sky130_fd_pr__pfet_01v8      w=4  l=4    as=1.16 ad=1.16 ps=8.58 pd=8.58  $ about I_f/4, a cascode gate needs no precision
xcn2  cn   cn   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ narrowest, puts 0.17 V on the mirror drains
xcp1u cp   nb   cpm  vss  sky130_fd_pr__nfet_01v8      w=3  l=1    as=0.87 ad=0.87 ps=6.58 pd=6.58  $ cascode half, 24x the aspect
xcp1  cpm  nb   vss  vss  sky130_fd_pr__nfet_01v8      w=2  l=16   as=0.58 ad=0.58 ps=4.58 pd=4.58  $ I_f/2
xcp2  cp   cp   s    s    sky130_fd_pr__pfet_01v8_lvt  w=0.5 l=20  as=0.15 ad=0.15 ps=1.6  pd=1.6   $ weak device puts 0.15 V on the mirror drains

.ends kf_split
