* ---------------------------------------------------------------------------
* kf_integ4.spice  fourth-order Chebyshev state integrators
* ---------------------------------------------------------------------------
* Same encoding as kf_integ: x_j = X0 exp((vdd - v_j)/(n UT)), a g copy one
* VSG(I_f) below each node for the translinear devices and an a copy 0.24 V
* higher for the class-AB devices. With tau = C n UT / I_f,
*
*   tau x1L' = x2L - x1L x1R / I_f
*   tau x2L' = x3L - x2L x2R / I_f
*   tau x3L' = x4L - x3L x3R / I_f
*   tau x4L' = b0 x1R + b1 x2R + b2 x3R + a0 uL - b3 x4L - x4L x4R / I_f
*
* b0 = a0 = 0.82851, b1 = 2.02550, b2 = 2.62680, b3 = 1.80377 (0.1 dB).
* The level copies' lag adds phase to every integrator and peaks the high-Q
* pair, so the b, a0 and b3 devices are drawn 26 to 32 % above these ratios.
* Their widths come from python3 scripts/kfcheby.py widths, which solves
* them against the kit's narrow-channel shift.

.subckt kf_integ4 vdd vss pb nb ul ur a1l a1r init

* ---------------------------------------------------------------------------
* Integrating capacitors
* ---------------------------------------------------------------------------
xc1l  v1l  vdd  sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56      $ 10 pF
xc1r  v1r  vdd  sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56      $ 10 pF
xc2l  v2l  vdd  sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56      $ 10 pF
xc2r  v2r  vdd  sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56      $ 10 pF
xc3l  v3l  vdd  sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56      $ 10 pF
xc3r  v3r  vdd  sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56      $ 10 pF
xc4l  v4l  vdd  sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56      $ 10 pF
xc4r  v4r  vdd  sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56      $ 10 pF

* ---------------------------------------------------------------------------
* Node 1L
* ---------------------------------------------------------------------------
xs1l1  v1l  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16.18 l=4 as=4.69 ad=4.69 ps=33.0 pd=33.0  $ I_f for g copy, 1.1 % wide for its low drain voltage
xs1l2  v1l  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16.18 l=4 as=4.69 ad=4.69 ps=33.0 pd=33.0  $ I_f for a copy
xg1l_a g1l  g1l  v1l  v1l  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ exponential unit at I_f
xg1l_b g1l  g1l  v1l  v1l  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second finger
xk1lu  g1l  nb   k1l  vss  sky130_fd_pr__nfet_01v8  w=6  l=1    as=1.74 ad=1.74 ps=12.6 pd=12.6  $ cascode half, 24x the aspect
xk1l   k1l  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=16   as=1.16 ad=1.16 ps=8.6  pd=8.6   $ I_f sink, the nb unit
xa1l_a a1l  a1l  v1l  v1l  sky130_fd_pr__pfet_01v8  w=40 l=0.5  as=11.6 ad=11.6 ps=80.6 pd=80.6   $ class-AB level copy at I_f, also read by kf_diff
xa1l_b a1l  a1l  v1l  v1l  sky130_fd_pr__pfet_01v8  w=40 l=0.5  as=11.6 ad=11.6 ps=80.6 pd=80.6   $ second finger, the shift of one at I_f/2
xj1lu  a1l  nb   j1l  vss  sky130_fd_pr__nfet_01v8  w=6  l=1    as=1.74 ad=1.74 ps=12.6 pd=12.6  $ cascode half, 24x the aspect
xj1l   j1l  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=16   as=1.16 ad=1.16 ps=8.6  pd=8.6   $ I_f sink, the nb unit
xe1l_a vss  g2l  v1l  v1l  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ I_f x2L/x1L
xe1l_b vss  g2l  v1l  v1l  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second finger
xb1l_a v1l  a1r  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ class-AB term x1R
xb1l_b v1l  a1r  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second finger

* ---------------------------------------------------------------------------
* Node 1R
* ---------------------------------------------------------------------------
xs1r1  v1r  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16.18 l=4 as=4.69 ad=4.69 ps=33.0 pd=33.0  $ I_f for g copy, 1.1 % wide for its low drain voltage
xs1r2  v1r  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16.18 l=4 as=4.69 ad=4.69 ps=33.0 pd=33.0  $ I_f for a copy
xg1r_a g1r  g1r  v1r  v1r  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ exponential unit at I_f
xg1r_b g1r  g1r  v1r  v1r  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second finger
xk1ru  g1r  nb   k1r  vss  sky130_fd_pr__nfet_01v8  w=6  l=1    as=1.74 ad=1.74 ps=12.6 pd=12.6  $ cascode half, 24x the aspect
xk1r   k1r  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=16   as=1.16 ad=1.16 ps=8.6  pd=8.6   $ I_f sink, the nb unit
xa1r_a a1r  a1r  v1r  v1r  sky130_fd_pr__pfet_01v8  w=40 l=0.5  as=11.6 ad=11.6 ps=80.6 pd=80.6   $ class-AB level copy at I_f, also read by kf_diff
xa1r_b a1r  a1r  v1r  v1r  sky130_fd_pr__pfet_01v8  w=40 l=0.5  as=11.6 ad=11.6 ps=80.6 pd=80.6   $ second finger, the shift of one at I_f/2
xj1ru  a1r  nb   j1r  vss  sky130_fd_pr__nfet_01v8  w=6  l=1    as=1.74 ad=1.74 ps=12.6 pd=12.6  $ cascode half, 24x the aspect
xj1r   j1r  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=16   as=1.16 ad=1.16 ps=8.6  pd=8.6   $ I_f sink, the nb unit
xe1r_a vss  g2r  v1r  v1r  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ I_f x2R/x1R
xe1r_b vss  g2r  v1r  v1r  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second finger
xb1r_a v1r  a1l  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ class-AB term x1L
xb1r_b v1r  a1l  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second finger

* ---------------------------------------------------------------------------
* Node 2L
* ---------------------------------------------------------------------------
xs2l1  v2l  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16.18 l=4 as=4.69 ad=4.69 ps=33.0 pd=33.0  $ I_f for g copy, 1.1 % wide for its low drain voltage
xs2l2  v2l  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16.18 l=4 as=4.69 ad=4.69 ps=33.0 pd=33.0  $ I_f for a copy
xg2l_a g2l  g2l  v2l  v2l  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ exponential unit at I_f
xg2l_b g2l  g2l  v2l  v2l  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second finger
xk2lu  g2l  nb   k2l  vss  sky130_fd_pr__nfet_01v8  w=6  l=1    as=1.74 ad=1.74 ps=12.6 pd=12.6  $ cascode half, 24x the aspect
xk2l   k2l  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=16   as=1.16 ad=1.16 ps=8.6  pd=8.6   $ I_f sink, the nb unit
xa2l_a a2l  a2l  v2l  v2l  sky130_fd_pr__pfet_01v8  w=40 l=0.5  as=11.6 ad=11.6 ps=80.6 pd=80.6   $ class-AB level copy at I_f
xa2l_b a2l  a2l  v2l  v2l  sky130_fd_pr__pfet_01v8  w=40 l=0.5  as=11.6 ad=11.6 ps=80.6 pd=80.6   $ second finger, the shift of one at I_f/2
xj2lu  a2l  nb   j2l  vss  sky130_fd_pr__nfet_01v8  w=6  l=1    as=1.74 ad=1.74 ps=12.6 pd=12.6  $ cascode half, 24x the aspect
xj2l   j2l  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=16   as=1.16 ad=1.16 ps=8.6  pd=8.6   $ I_f sink, the nb unit
xe2l_a vss  g3l  v2l  v2l  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ I_f x3L/x2L
xe2l_b vss  g3l  v2l  v2l  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second finger
xb2l_a v2l  a2r  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ class-AB term x2R
xb2l_b v2l  a2r  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second finger

* ---------------------------------------------------------------------------
* Node 2R
* ---------------------------------------------------------------------------
xs2r1  v2r  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16.18 l=4 as=4.69 ad=4.69 ps=33.0 pd=33.0  $ I_f for g copy, 1.1 % wide for its low drain voltage
xs2r2  v2r  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16.18 l=4 as=4.69 ad=4.69 ps=33.0 pd=33.0  $ I_f for a copy
xg2r_a g2r  g2r  v2r  v2r  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ exponential unit at I_f
xg2r_b g2r  g2r  v2r  v2r  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second finger
xk2ru  g2r  nb   k2r  vss  sky130_fd_pr__nfet_01v8  w=6  l=1    as=1.74 ad=1.74 ps=12.6 pd=12.6  $ cascode half, 24x the aspect
xk2r   k2r  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=16   as=1.16 ad=1.16 ps=8.6  pd=8.6   $ I_f sink, the nb unit
xa2r_a a2r  a2r  v2r  v2r  sky130_fd_pr__pfet_01v8  w=40 l=0.5  as=11.6 ad=11.6 ps=80.6 pd=80.6   $ class-AB level copy at I_f
xa2r_b a2r  a2r  v2r  v2r  sky130_fd_pr__pfet_01v8  w=40 l=0.5  as=11.6 ad=11.6 ps=80.6 pd=80.6   $ second finger, the shift of one at I_f/2
xj2ru  a2r  nb   j2r  vss  sky130_fd_pr__nfet_01v8  w=6  l=1    as=1.74 ad=1.74 ps=12.6 pd=12.6  $ cascode half, 24x the aspect
xj2r   j2r  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=16   as=1.16 ad=1.16 ps=8.6  pd=8.6   $ I_f sink, the nb unit
xe2r_a vss  g3r  v2r  v2r  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ I_f x3R/x2R
xe2r_b vss  g3r  v2r  v2r  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second finger
xb2r_a v2r  a2l  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ class-AB term x2L
xb2r_b v2r  a2l  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second finger

* ---------------------------------------------------------------------------
* Node 3L
* ---------------------------------------------------------------------------
xs3l1  v3l  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16.18 l=4 as=4.69 ad=4.69 ps=33.0 pd=33.0  $ I_f for g copy, 1.1 % wide for its low drain voltage
xs3l2  v3l  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16.18 l=4 as=4.69 ad=4.69 ps=33.0 pd=33.0  $ I_f for a copy
xg3l_a g3l  g3l  v3l  v3l  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ exponential unit at I_f
xg3l_b g3l  g3l  v3l  v3l  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second finger
xk3lu  g3l  nb   k3l  vss  sky130_fd_pr__nfet_01v8  w=6  l=1    as=1.74 ad=1.74 ps=12.6 pd=12.6  $ cascode half, 24x the aspect
xk3l   k3l  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=16   as=1.16 ad=1.16 ps=8.6  pd=8.6   $ I_f sink, the nb unit
xa3l_a a3l  a3l  v3l  v3l  sky130_fd_pr__pfet_01v8  w=40 l=0.5  as=11.6 ad=11.6 ps=80.6 pd=80.6   $ class-AB level copy at I_f
xa3l_b a3l  a3l  v3l  v3l  sky130_fd_pr__pfet_01v8  w=40 l=0.5  as=11.6 ad=11.6 ps=80.6 pd=80.6   $ second finger, the shift of one at I_f/2
xj3lu  a3l  nb   j3l  vss  sky130_fd_pr__nfet_01v8  w=6  l=1    as=1.74 ad=1.74 ps=12.6 pd=12.6  $ cascode half, 24x the aspect
xj3l   j3l  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=16   as=1.16 ad=1.16 ps=8.6  pd=8.6   $ I_f sink, the nb unit
xe3l_a vss  g4l  v3l  v3l  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ I_f x4L/x3L
xe3l_b vss  g4l  v3l  v3l  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second finger
xb3l_a v3l  a3r  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ class-AB term x3R
xb3l_b v3l  a3r  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second finger

* ---------------------------------------------------------------------------
* Node 3R
* ---------------------------------------------------------------------------
xs3r1  v3r  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16.18 l=4 as=4.69 ad=4.69 ps=33.0 pd=33.0  $ I_f for g copy, 1.1 % wide for its low drain voltage
xs3r2  v3r  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16.18 l=4 as=4.69 ad=4.69 ps=33.0 pd=33.0  $ I_f for a copy
xg3r_a g3r  g3r  v3r  v3r  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ exponential unit at I_f
xg3r_b g3r  g3r  v3r  v3r  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second finger
xk3ru  g3r  nb   k3r  vss  sky130_fd_pr__nfet_01v8  w=6  l=1    as=1.74 ad=1.74 ps=12.6 pd=12.6  $ cascode half, 24x the aspect
xk3r   k3r  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=16   as=1.16 ad=1.16 ps=8.6  pd=8.6   $ I_f sink, the nb unit
xa3r_a a3r  a3r  v3r  v3r  sky130_fd_pr__pfet_01v8  w=40 l=0.5  as=11.6 ad=11.6 ps=80.6 pd=80.6   $ class-AB level copy at I_f
xa3r_b a3r  a3r  v3r  v3r  sky130_fd_pr__pfet_01v8  w=40 l=0.5  as=11.6 ad=11.6 ps=80.6 pd=80.6   $ second finger, the shift of one at I_f/2
xj3ru  a3r  nb   j3r  vss  sky130_fd_pr__nfet_01v8  w=6  l=1    as=1.74 ad=1.74 ps=12.6 pd=12.6  $ cascode half, 24x the aspect
xj3r   j3r  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=16   as=1.16 ad=1.16 ps=8.6  pd=8.6   $ I_f sink, the nb unit
xe3r_a vss  g4r  v3r  v3r  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ I_f x4R/x3R
xe3r_b vss  g4r  v3r  v3r  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second finger
xb3r_a v3r  a3l  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ class-AB term x3L
xb3r_b v3r  a3l  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second finger

* ---------------------------------------------------------------------------
* Node 4L
* ---------------------------------------------------------------------------
* The feedback terms come from the other half's states, which gives them
* their minus sign in the differential equation.
xs4l1  v4l  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16.18 l=4 as=4.69 ad=4.69 ps=33.0 pd=33.0  $ I_f for g copy, 1.1 % wide for its low drain voltage
xs4l2  v4l  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16.18 l=4 as=4.69 ad=4.69 ps=33.0 pd=33.0  $ I_f for a copy
xd4l_a v4l  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=19.06 l=4 as=5.53 ad=5.53 ps=38.7 pd=38.7  $ damping b3 I_f with its lag factor
xd4l_b v4l  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=19.06 l=4 as=5.53 ad=5.53 ps=38.7 pd=38.7  $ second finger
xg4l_a g4l  g4l  v4l  v4l  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ exponential unit at I_f
xg4l_b g4l  g4l  v4l  v4l  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second finger
xk4lu  g4l  nb   k4l  vss  sky130_fd_pr__nfet_01v8  w=6  l=1    as=1.74 ad=1.74 ps=12.6 pd=12.6  $ cascode half, 24x the aspect
xk4l   k4l  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=16   as=1.16 ad=1.16 ps=8.6  pd=8.6   $ I_f sink, the nb unit
xa4l_a a4l  a4l  v4l  v4l  sky130_fd_pr__pfet_01v8  w=40 l=0.5  as=11.6 ad=11.6 ps=80.6 pd=80.6   $ class-AB level copy at I_f
xa4l_b a4l  a4l  v4l  v4l  sky130_fd_pr__pfet_01v8  w=40 l=0.5  as=11.6 ad=11.6 ps=80.6 pd=80.6   $ second finger, the shift of one at I_f/2
xj4lu  a4l  nb   j4l  vss  sky130_fd_pr__nfet_01v8  w=6  l=1    as=1.74 ad=1.74 ps=12.6 pd=12.6  $ cascode half, 24x the aspect
xj4l   j4l  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=16   as=1.16 ad=1.16 ps=8.6  pd=8.6   $ I_f sink, the nb unit
xf4l_a vss  g1r  v4l  v4l  sky130_fd_pr__pfet_01v8  w=12.57 l=4 as=3.65 ad=3.65 ps=25.7 pd=25.7  $ b0 term b0 I_f x1R/x4L
xf4l_b vss  g1r  v4l  v4l  sky130_fd_pr__pfet_01v8  w=12.57 l=4 as=3.65 ad=3.65 ps=25.7 pd=25.7  $ second finger
xh4l_a vss  g2r  v4l  v4l  sky130_fd_pr__pfet_01v8  w=15.89 l=4 as=4.61 ad=4.61 ps=32.4 pd=32.4  $ b1 term b1 I_f x2R/x4L, four fingers
xh4l_b vss  g2r  v4l  v4l  sky130_fd_pr__pfet_01v8  w=15.89 l=4 as=4.61 ad=4.61 ps=32.4 pd=32.4  $ second finger
xh4l_c vss  g2r  v4l  v4l  sky130_fd_pr__pfet_01v8  w=15.89 l=4 as=4.61 ad=4.61 ps=32.4 pd=32.4  $ third finger
xh4l_d vss  g2r  v4l  v4l  sky130_fd_pr__pfet_01v8  w=15.89 l=4 as=4.61 ad=4.61 ps=32.4 pd=32.4  $ fourth finger
xm4l_a vss  g3r  v4l  v4l  sky130_fd_pr__pfet_01v8  w=16.99 l=4 as=4.93 ad=4.93 ps=34.6 pd=34.6  $ b2 term b2 I_f x3R/x4L, five fingers
xm4l_b vss  g3r  v4l  v4l  sky130_fd_pr__pfet_01v8  w=16.99 l=4 as=4.93 ad=4.93 ps=34.6 pd=34.6  $ second finger
xm4l_c vss  g3r  v4l  v4l  sky130_fd_pr__pfet_01v8  w=16.99 l=4 as=4.93 ad=4.93 ps=34.6 pd=34.6  $ third finger
xm4l_d vss  g3r  v4l  v4l  sky130_fd_pr__pfet_01v8  w=16.99 l=4 as=4.93 ad=4.93 ps=34.6 pd=34.6  $ fourth finger
xm4l_e vss  g3r  v4l  v4l  sky130_fd_pr__pfet_01v8  w=16.99 l=4 as=4.93 ad=4.93 ps=34.6 pd=34.6  $ fifth finger
xu4l_a vss  gul  v4l  v4l  sky130_fd_pr__pfet_01v8  w=12.57 l=4 as=3.65 ad=3.65 ps=25.7 pd=25.7  $ a0 term a0 I_f uL/x4L, equal to b0 for 0 dB at DC
xu4l_b vss  gul  v4l  v4l  sky130_fd_pr__pfet_01v8  w=12.57 l=4 as=3.65 ad=3.65 ps=25.7 pd=25.7  $ second finger
xb4l_a v4l  a4r  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ class-AB term x4R
xb4l_b v4l  a4r  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second finger

* ---------------------------------------------------------------------------
* Node 4R
* ---------------------------------------------------------------------------
xs4r1  v4r  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16.18 l=4 as=4.69 ad=4.69 ps=33.0 pd=33.0  $ I_f for g copy, 1.1 % wide for its low drain voltage
xs4r2  v4r  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16.18 l=4 as=4.69 ad=4.69 ps=33.0 pd=33.0  $ I_f for a copy
xd4r_a v4r  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=19.06 l=4 as=5.53 ad=5.53 ps=38.7 pd=38.7  $ damping b3 I_f with its lag factor
xd4r_b v4r  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=19.06 l=4 as=5.53 ad=5.53 ps=38.7 pd=38.7  $ second finger
xg4r_a g4r  g4r  v4r  v4r  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ exponential unit at I_f
xg4r_b g4r  g4r  v4r  v4r  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second finger
xk4ru  g4r  nb   k4r  vss  sky130_fd_pr__nfet_01v8  w=6  l=1    as=1.74 ad=1.74 ps=12.6 pd=12.6  $ cascode half, 24x the aspect
xk4r   k4r  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=16   as=1.16 ad=1.16 ps=8.6  pd=8.6   $ I_f sink, the nb unit
xa4r_a a4r  a4r  v4r  v4r  sky130_fd_pr__pfet_01v8  w=40 l=0.5  as=11.6 ad=11.6 ps=80.6 pd=80.6   $ class-AB level copy at I_f
xa4r_b a4r  a4r  v4r  v4r  sky130_fd_pr__pfet_01v8  w=40 l=0.5  as=11.6 ad=11.6 ps=80.6 pd=80.6   $ second finger, the shift of one at I_f/2
xj4ru  a4r  nb   j4r  vss  sky130_fd_pr__nfet_01v8  w=6  l=1    as=1.74 ad=1.74 ps=12.6 pd=12.6  $ cascode half, 24x the aspect
xj4r   j4r  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=16   as=1.16 ad=1.16 ps=8.6  pd=8.6   $ I_f sink, the nb unit
xf4r_a vss  g1l  v4r  v4r  sky130_fd_pr__pfet_01v8  w=12.57 l=4 as=3.65 ad=3.65 ps=25.7 pd=25.7  $ b0 term b0 I_f x1L/x4R
xf4r_b vss  g1l  v4r  v4r  sky130_fd_pr__pfet_01v8  w=12.57 l=4 as=3.65 ad=3.65 ps=25.7 pd=25.7  $ second finger
xh4r_a vss  g2l  v4r  v4r  sky130_fd_pr__pfet_01v8  w=15.89 l=4 as=4.61 ad=4.61 ps=32.4 pd=32.4  $ b1 term b1 I_f x2L/x4R, four fingers
xh4r_b vss  g2l  v4r  v4r  sky130_fd_pr__pfet_01v8  w=15.89 l=4 as=4.61 ad=4.61 ps=32.4 pd=32.4  $ second finger
xh4r_c vss  g2l  v4r  v4r  sky130_fd_pr__pfet_01v8  w=15.89 l=4 as=4.61 ad=4.61 ps=32.4 pd=32.4  $ third finger
xh4r_d vss  g2l  v4r  v4r  sky130_fd_pr__pfet_01v8  w=15.89 l=4 as=4.61 ad=4.61 ps=32.4 pd=32.4  $ fourth finger
xm4r_a vss  g3l  v4r  v4r  sky130_fd_pr__pfet_01v8  w=16.99 l=4 as=4.93 ad=4.93 ps=34.6 pd=34.6  $ b2 term b2 I_f x3L/x4R, five fingers
xm4r_b vss  g3l  v4r  v4r  sky130_fd_pr__pfet_01v8  w=16.99 l=4 as=4.93 ad=4.93 ps=34.6 pd=34.6  $ second finger
xm4r_c vss  g3l  v4r  v4r  sky130_fd_pr__pfet_01v8  w=16.99 l=4 as=4.93 ad=4.93 ps=34.6 pd=34.6  $ third finger
xm4r_d vss  g3l  v4r  v4r  sky130_fd_pr__pfet_01v8  w=16.99 l=4 as=4.93 ad=4.93 ps=34.6 pd=34.6  $ fourth finger
xm4r_e vss  g3l  v4r  v4r  sky130_fd_pr__pfet_01v8  w=16.99 l=4 as=4.93 ad=4.93 ps=34.6 pd=34.6  $ fifth finger
xu4r_a vss  gur  v4r  v4r  sky130_fd_pr__pfet_01v8  w=12.57 l=4 as=3.65 ad=3.65 ps=25.7 pd=25.7  $ a0 term a0 I_f uR/x4R, equal to b0 for 0 dB at DC
xu4r_b vss  gur  v4r  v4r  sky130_fd_pr__pfet_01v8  w=12.57 l=4 as=3.65 ad=3.65 ps=25.7 pd=25.7  $ second finger
xb4r_a v4r  a4l  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ class-AB term x4L
xb4r_b v4r  a4l  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second finger

* ---------------------------------------------------------------------------
* Input level nodes
* ---------------------------------------------------------------------------
* As in kf_integ. The a copy's sink sets the level of uL against vdd, and so
* the input gain.
xsul1  ul   pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=7.63 l=4  as=2.21 ad=2.21 ps=15.9 pd=15.9  $ I_f/2 for g copy
xsul2  ul   pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=7    l=4  as=2.03 ad=2.03 ps=14.6 pd=14.6  $ a little under the sink, so xbul never carries less than uL
xgul_a gul  gul  ul   ul   sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ exponential unit at I_f/2
xkulu  gul  nb   kul  vss  sky130_fd_pr__nfet_01v8  w=3.3 l=1   as=0.96 ad=0.96 ps=7.18 pd=7.18  $ cascode half
xkul   kul  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=2.21 l=16 as=0.64 ad=0.64 ps=5.0  pd=5.0   $ I_f/2 sink
xaul   aul  aul  ul   ul   sky130_fd_pr__pfet_01v8  w=40 l=0.5  as=11.6 ad=11.6 ps=80.6 pd=80.6   $ I_f/2, class-AB level copy
xjulu  aul  nb   jul  vss  sky130_fd_pr__nfet_01v8  w=3.3 l=1   as=0.96 ad=0.96 ps=7.18 pd=7.18  $ cascode half
xjul   jul  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=2.12 l=16 as=0.61 ad=0.61 ps=4.82 pd=4.82  $ I_f/2 sink, sets the input gain
xbul_a ul   aul  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ carries uL, sunk by kf_split
xbul_b ul   aul  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second finger

xsur1  ur   pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=7.63 l=4  as=2.21 ad=2.21 ps=15.9 pd=15.9  $ I_f/2 for g copy
xsur2  ur   pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=7    l=4  as=2.03 ad=2.03 ps=14.6 pd=14.6  $ a little under the sink, so xbur never carries less than uR
xgur_a gur  gur  ur   ur   sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ exponential unit at I_f/2
xkuru  gur  nb   kur  vss  sky130_fd_pr__nfet_01v8  w=3.3 l=1   as=0.96 ad=0.96 ps=7.18 pd=7.18  $ cascode half
xkur   kur  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=2.21 l=16 as=0.64 ad=0.64 ps=5.0  pd=5.0   $ I_f/2 sink
xaur   aur  aur  ur   ur   sky130_fd_pr__pfet_01v8  w=40 l=0.5  as=11.6 ad=11.6 ps=80.6 pd=80.6   $ I_f/2, class-AB level copy
xjuru  aur  nb   jur  vss  sky130_fd_pr__nfet_01v8  w=3.3 l=1   as=0.96 ad=0.96 ps=7.18 pd=7.18  $ cascode half
xjur   jur  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=2.12 l=16 as=0.61 ad=0.61 ps=4.82 pd=4.82  $ I_f/2 sink, sets the input gain
xbur_a ur   aur  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ carries uR, sunk by kf_split
xbur_b ur   aur  vdd  vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6  $ second finger

* ---------------------------------------------------------------------------
* Estimated wiring
* ---------------------------------------------------------------------------
* MIM stand-ins for the wiring and well capacitance that the extraction of
* kf_integ found on its nodes (state nodes 186 to 248 fF, a nodes about
* 105 fF), until this block is drawn. The replica's ramp capacitor assumes
* the same 0.22 pF on a state node.
xw1l   v1l  vss  sky130_fd_pr__cap_mim_m3_1  w=10 l=10      $ 0.21 pF
xw1r   v1r  vss  sky130_fd_pr__cap_mim_m3_1  w=10 l=10      $ 0.21 pF
xw2l   v2l  vss  sky130_fd_pr__cap_mim_m3_1  w=10 l=10      $ 0.21 pF
xw2r   v2r  vss  sky130_fd_pr__cap_mim_m3_1  w=10 l=10      $ 0.21 pF
xw3l   v3l  vss  sky130_fd_pr__cap_mim_m3_1  w=10 l=10      $ 0.21 pF
xw3r   v3r  vss  sky130_fd_pr__cap_mim_m3_1  w=10 l=10      $ 0.21 pF
xw4l   v4l  vss  sky130_fd_pr__cap_mim_m3_1  w=10 l=10      $ 0.21 pF
xw4r   v4r  vss  sky130_fd_pr__cap_mim_m3_1  w=10 l=10      $ 0.21 pF
xwa2l  a2l  vss  sky130_fd_pr__cap_mim_m3_1  w=7  l=7       $ 0.11 pF
xwa2r  a2r  vss  sky130_fd_pr__cap_mim_m3_1  w=7  l=7       $ 0.11 pF
xwa3l  a3l  vss  sky130_fd_pr__cap_mim_m3_1  w=7  l=7       $ 0.11 pF
xwa3r  a3r  vss  sky130_fd_pr__cap_mim_m3_1  w=7  l=7       $ 0.11 pF
xwa4l  a4l  vss  sky130_fd_pr__cap_mim_m3_1  w=7  l=7       $ 0.11 pF
xwa4r  a4r  vss  sky130_fd_pr__cap_mim_m3_1  w=7  l=7       $ 0.11 pF

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* The halves are shorted while init is high, so the differential states
* start at zero rather than at the capacitors' random power-up levels.
xinitp init_n init vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  as=0.122 ad=0.122 ps=1.42 pd=1.42  $ logic
xinitn init_n init vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  as=0.122 ad=0.122 ps=1.42 pd=1.42  $ logic
xeq1   v1l  init_n v1r  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.5  as=0.29  ad=0.29  ps=2.58 pd=2.58  $ off by 0.2 V of VGS in operation
xeq2   v2l  init_n v2r  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.5  as=0.29  ad=0.29  ps=2.58 pd=2.58  $ off by 0.2 V of VGS in operation
xeq3   v3l  init_n v3r  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.5  as=0.29  ad=0.29  ps=2.58 pd=2.58  $ off by 0.2 V of VGS in operation
xeq4   v4l  init_n v4r  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.5  as=0.29  ad=0.29  ps=2.58 pd=2.58  $ off by 0.2 V of VGS in operation

.ends kf_integ4
