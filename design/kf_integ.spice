* ---------------------------------------------------------------------------
* kf_integ.spice  log-domain state integrators and input level nodes
* ---------------------------------------------------------------------------
* State x_j lives on node v_j as x_j = X0 exp((vdd - v_j)/(n UT)). Each node
* has two level copies: g_j = v_j - VSG(I_f) in the exponential geometry,
* read by the translinear devices, and a_j = v_j - VSG(I_f) of a wide short
* device, 0.24 V higher, which gates the vdd-referenced class-AB devices so
* that they run at the same current density as the translinear devices.
*
*   C v1L' = x1R - I_f x2L/x1L
*   C v2L' = b1 I_f + x2R - I_f (x1R + uL)/x2L
*
* Node uL has no capacitor. Its class-AB device carries exactly uL (KCL), so
* its level copies encode uL in the same law as the states.

.subckt kf_integ vdd vss pb nb ul ur a1l a1r init

* ---------------------------------------------------------------------------
* Integrating capacitors
* ---------------------------------------------------------------------------
xc1l  v1l  vdd  sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56      $ 10 pF
xc1r  v1r  vdd  sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56      $ 10 pF
xc2l  v2l  vdd  sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56      $ 10 pF
xc2r  v2r  vdd  sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56      $ 10 pF

* ---------------------------------------------------------------------------
* Node 1L
* ---------------------------------------------------------------------------
xs1l1  v1l  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=7.63 l=4  as=2.21 ad=2.21 ps=15.9 pd=15.9  $ I_f/2 for g copy
xs1l2  v1l  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=7.63 l=4  as=2.21 ad=2.21 ps=15.9 pd=15.9  $ I_f/2 for a copy
xg1l_a g1l  g1l  v1l  v1l  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ exponential unit at I_f/2, half of the b0 devices
xk1lu  g1l  nb   k1l  vss  sky130_fd_pr__nfet_01v8  w=3.3 l=1   as=0.96 ad=0.96 ps=7.18 pd=7.18  $ cascode half
xk1l   k1l  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=2.21 l=16 as=0.64 ad=0.64 ps=5.0  pd=5.0   $ I_f/2 sink
xa1l   a1l  a1l  v1l  v1l  sky130_fd_pr__pfet_01v8  w=40 l=0.5  as=11.6 ad=11.6 ps=80.6 pd=80.6   $ I_f/2, class-AB level copy
xj1lu  a1l  nb   j1l  vss  sky130_fd_pr__nfet_01v8  w=3.3 l=1   as=0.96 ad=0.96 ps=7.18 pd=7.18  $ cascode half
xj1l   j1l  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=2.21 l=16 as=0.64 ad=0.64 ps=5.0  pd=5.0   $ I_f/2 sink
xe1l_a vss  g2l  v1l  v1l  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ I_f x2L/x1L
xe1l_b vss  g2l  v1l  v1l  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second half, drawn as two fingers
xb1l_a v1l  a1r  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ class-AB term x1R
xb1l_b v1l  a1r  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second half, drawn as two fingers

* ---------------------------------------------------------------------------
* Node 1R
* ---------------------------------------------------------------------------
xs1r1  v1r  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=7.63 l=4  as=2.21 ad=2.21 ps=15.9 pd=15.9  $ I_f/2 for g copy
xs1r2  v1r  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=7.63 l=4  as=2.21 ad=2.21 ps=15.9 pd=15.9  $ I_f/2 for a copy
xg1r_a g1r  g1r  v1r  v1r  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ exponential unit at I_f/2, half of the b0 devices
xk1ru  g1r  nb   k1r  vss  sky130_fd_pr__nfet_01v8  w=3.3 l=1   as=0.96 ad=0.96 ps=7.18 pd=7.18  $ cascode half
xk1r   k1r  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=2.21 l=16 as=0.64 ad=0.64 ps=5.0  pd=5.0   $ I_f/2 sink
xa1r   a1r  a1r  v1r  v1r  sky130_fd_pr__pfet_01v8  w=40 l=0.5  as=11.6 ad=11.6 ps=80.6 pd=80.6   $ I_f/2, class-AB level copy
xj1ru  a1r  nb   j1r  vss  sky130_fd_pr__nfet_01v8  w=3.3 l=1   as=0.96 ad=0.96 ps=7.18 pd=7.18  $ cascode half
xj1r   j1r  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=2.21 l=16 as=0.64 ad=0.64 ps=5.0  pd=5.0   $ I_f/2 sink
xe1r_a vss  g2r  v1r  v1r  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ I_f x2R/x1R
xe1r_b vss  g2r  v1r  v1r  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second half, drawn as two fingers
xb1r_a v1r  a1l  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ class-AB term x1L
xb1r_b v1r  a1l  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second half, drawn as two fingers

* ---------------------------------------------------------------------------
* Node 2L
* ---------------------------------------------------------------------------
xs2l1  v2l  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16 l=4    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ I_f for g copy
xs2l2  v2l  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=7.63 l=4  as=2.21 ad=2.21 ps=15.9 pd=15.9  $ I_f/2 for a copy, width set for narrow-channel shift
xd2l   v2l  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=22.63 l=4 as=6.56 ad=6.56 ps=46 pd=46      $ damping b1 I_f, b1 = sqrt(2)
xg2l_a g2l  g2l  v2l  v2l  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ exponential unit
xg2l_b g2l  g2l  v2l  v2l  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second half, drawn as two fingers
xk2lu  g2l  nb   k2l  vss  sky130_fd_pr__nfet_01v8  w=6  l=1    as=1.74 ad=1.74 ps=12.6 pd=12.6  $ cascode half, 24x the aspect
xk2l   k2l  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=16   as=1.16 ad=1.16 ps=8.6  pd=8.6   $ I_f sink, 64 um^2 against flicker
xa2l   a2l  a2l  v2l  v2l  sky130_fd_pr__pfet_01v8  w=40 l=0.5  as=11.6 ad=11.6 ps=80.6 pd=80.6   $ I_f/2, class-AB level copy
xj2lu  a2l  nb   j2l  vss  sky130_fd_pr__nfet_01v8  w=3.3 l=1   as=0.96 ad=0.96 ps=7.18 pd=7.18  $ cascode half, 24x the aspect
xj2l   j2l  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=2.21 l=16 as=0.64 ad=0.64 ps=5.0  pd=5.0   $ I_f/2 sink, width set for narrow-channel shift
xf2l_a vss  g1r  v2l  v2l  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ b0 term I_f x1R/x2L
xf2l_b vss  g1r  v2l  v2l  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second half, drawn as two fingers
xu2l_a vss  gul  v2l  v2l  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ a0 term I_f uL/x2L
xu2l_b vss  gul  v2l  v2l  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second half, drawn as two fingers
xb2l_a v2l  a2r  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ class-AB term x2R
xb2l_b v2l  a2r  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second half, drawn as two fingers

* ---------------------------------------------------------------------------
* Node 2R
* ---------------------------------------------------------------------------
xs2r1  v2r  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16 l=4    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ I_f for g copy
xs2r2  v2r  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=7.63 l=4  as=2.21 ad=2.21 ps=15.9 pd=15.9  $ I_f/2 for a copy, width set for narrow-channel shift
xd2r   v2r  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=22.63 l=4 as=6.56 ad=6.56 ps=46 pd=46      $ damping b1 I_f
xg2r_a g2r  g2r  v2r  v2r  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ exponential unit
xg2r_b g2r  g2r  v2r  v2r  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second half, drawn as two fingers
xk2ru  g2r  nb   k2r  vss  sky130_fd_pr__nfet_01v8  w=6  l=1    as=1.74 ad=1.74 ps=12.6 pd=12.6  $ cascode half, 24x the aspect
xk2r   k2r  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=16   as=1.16 ad=1.16 ps=8.6  pd=8.6   $ I_f sink, 64 um^2 against flicker
xa2r   a2r  a2r  v2r  v2r  sky130_fd_pr__pfet_01v8  w=40 l=0.5  as=11.6 ad=11.6 ps=80.6 pd=80.6   $ I_f/2, class-AB level copy
xj2ru  a2r  nb   j2r  vss  sky130_fd_pr__nfet_01v8  w=3.3 l=1   as=0.96 ad=0.96 ps=7.18 pd=7.18  $ cascode half, 24x the aspect
xj2r   j2r  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=2.21 l=16 as=0.64 ad=0.64 ps=5.0  pd=5.0   $ I_f/2 sink, width set for narrow-channel shift
xf2r_a vss  g1l  v2r  v2r  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ b0 term I_f x1L/x2R
xf2r_b vss  g1l  v2r  v2r  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second half, drawn as two fingers
xu2r_a vss  gur  v2r  v2r  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ a0 term I_f uR/x2R
xu2r_b vss  gur  v2r  v2r  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second half, drawn as two fingers
xb2r_a v2r  a2l  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ class-AB term x2L
xb2r_b v2r  a2l  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second half, drawn as two fingers

* ---------------------------------------------------------------------------
* Input level nodes
* ---------------------------------------------------------------------------
* Their copies run at I_f/2. The a copy's sink sets the level of uL against
* vdd, and so the input gain (0.7 dB for 11 % of its current).
xsul1  ul   pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=7.63 l=4  as=2.21 ad=2.21 ps=15.9 pd=15.9  $ I_f/2 for g copy
xsul2  ul   pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=7    l=4  as=2.03 ad=2.03 ps=14.6 pd=14.6  $ a little under the sink, so xbul never carries less than uL
xgul_a gul  gul  ul   ul   sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ exponential unit at I_f/2, half of the a0 devices
xkulu  gul  nb   kul  vss  sky130_fd_pr__nfet_01v8  w=3.3 l=1   as=0.96 ad=0.96 ps=7.18 pd=7.18  $ cascode half
xkul   kul  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=2.21 l=16 as=0.64 ad=0.64 ps=5.0  pd=5.0   $ I_f/2 sink, width set for narrow-channel shift
xaul   aul  aul  ul   ul   sky130_fd_pr__pfet_01v8  w=40 l=0.5  as=11.6 ad=11.6 ps=80.6 pd=80.6   $ I_f/2, class-AB level copy
xjulu  aul  nb   jul  vss  sky130_fd_pr__nfet_01v8  w=3.3 l=1   as=0.96 ad=0.96 ps=7.18 pd=7.18  $ cascode half
xjul   jul  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=2.12 l=16 as=0.61 ad=0.61 ps=4.82 pd=4.82  $ I_f/2 sink, sets the input gain
xbul_a ul   aul  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ carries uL, sunk by kf_split
xbul_b ul   aul  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second half, drawn as two fingers

xsur1  ur   pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=7.63 l=4  as=2.21 ad=2.21 ps=15.9 pd=15.9  $ I_f/2 for g copy
xsur2  ur   pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=7    l=4  as=2.03 ad=2.03 ps=14.6 pd=14.6  $ a little under the sink, so xbur never carries less than uR
xgur_a gur  gur  ur   ur   sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ exponential unit at I_f/2, half of the a0 devices
xkuru  gur  nb   kur  vss  sky130_fd_pr__nfet_01v8  w=3.3 l=1   as=0.96 ad=0.96 ps=7.18 pd=7.18  $ cascode half
xkur   kur  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=2.21 l=16 as=0.64 ad=0.64 ps=5.0  pd=5.0   $ I_f/2 sink, width set for narrow-channel shift
xaur   aur  aur  ur   ur   sky130_fd_pr__pfet_01v8  w=40 l=0.5  as=11.6 ad=11.6 ps=80.6 pd=80.6   $ I_f/2, class-AB level copy
xjuru  aur  nb   jur  vss  sky130_fd_pr__nfet_01v8  w=3.3 l=1   as=0.96 ad=0.96 ps=7.18 pd=7.18  $ cascode half
xjur   jur  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=2.12 l=16 as=0.61 ad=0.61 ps=4.82 pd=4.82  $ I_f/2 sink, sets the input gain
xbur_a ur   aur  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ carries uR, sunk by kf_split
xbur_b ur   aur  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second half, drawn as two fingers

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* The capacitors power up at random levels, and a state far from its
* equilibrium takes tens of microseconds to slew back at I_f. The halves are
* shorted while init is high, so the differential state starts at zero.
xinitp init_n init vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  as=0.122 ad=0.122 ps=1.42 pd=1.42  $ logic
xinitn init_n init vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  as=0.122 ad=0.122 ps=1.42 pd=1.42  $ logic
xeq1   v1l  init_n v1r  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.5  as=0.29  ad=0.29  ps=2.58 pd=2.58  $ off by 0.2 V of VGS in operation
xeq2   v2l  init_n v2r  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.5  as=0.29  ad=0.29  ps=2.58 pd=2.58  $ off by 0.2 V of VGS in operation

.ends kf_integ
