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

.subckt kf_integ vdd vss pb nb ul ur a1l a1r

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
xs1l1  v1l  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16 l=4    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ I_f for g copy
xs1l2  v1l  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16 l=4    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ I_f for a copy
xg1l   g1l  g1l  v1l  v1l  sky130_fd_pr__pfet_01v8  w=24 l=4    as=6.96 ad=6.96 ps=48.6 pd=48.6  $ exponential unit, 15 nA/sq
xk1lu  g1l  nb   k1l  vss  sky130_fd_pr__nfet_01v8  w=6  l=1    as=1.74 ad=1.74 ps=12.6 pd=12.6  $ cascode half, 24x the aspect
xk1l   k1l  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=16   as=1.16 ad=1.16 ps=8.6  pd=8.6   $ I_f sink, 64 um^2 against flicker
xa1l   a1l  a1l  v1l  v1l  sky130_fd_pr__pfet_01v8  w=80 l=0.5  as=23.2 ad=23.2 ps=160.6 pd=160.6 $ 0.24 V above g copy at I_f
xj1lu  a1l  nb   j1l  vss  sky130_fd_pr__nfet_01v8  w=6  l=1    as=1.74 ad=1.74 ps=12.6 pd=12.6  $ cascode half, 24x the aspect
xj1l   j1l  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=16   as=1.16 ad=1.16 ps=8.6  pd=8.6   $ I_f sink, 64 um^2 against flicker
xe1l   vss  g2l  v1l  v1l  sky130_fd_pr__pfet_01v8  w=24 l=4    as=6.96 ad=6.96 ps=48.6 pd=48.6  $ I_f x2L/x1L
xb1l   v1l  a1r  vdd  vdd  sky130_fd_pr__pfet_01v8  w=24 l=4    as=6.96 ad=6.96 ps=48.6 pd=48.6  $ class-AB term x1R

* ---------------------------------------------------------------------------
* Node 1R
* ---------------------------------------------------------------------------
xs1r1  v1r  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16 l=4    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ I_f for g copy
xs1r2  v1r  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16 l=4    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ I_f for a copy
xg1r   g1r  g1r  v1r  v1r  sky130_fd_pr__pfet_01v8  w=24 l=4    as=6.96 ad=6.96 ps=48.6 pd=48.6  $ exponential unit
xk1ru  g1r  nb   k1r  vss  sky130_fd_pr__nfet_01v8  w=6  l=1    as=1.74 ad=1.74 ps=12.6 pd=12.6  $ cascode half, 24x the aspect
xk1r   k1r  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=16   as=1.16 ad=1.16 ps=8.6  pd=8.6   $ I_f sink, 64 um^2 against flicker
xa1r   a1r  a1r  v1r  v1r  sky130_fd_pr__pfet_01v8  w=80 l=0.5  as=23.2 ad=23.2 ps=160.6 pd=160.6 $ class-AB level copy
xj1ru  a1r  nb   j1r  vss  sky130_fd_pr__nfet_01v8  w=6  l=1    as=1.74 ad=1.74 ps=12.6 pd=12.6  $ cascode half, 24x the aspect
xj1r   j1r  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=16   as=1.16 ad=1.16 ps=8.6  pd=8.6   $ I_f sink, 64 um^2 against flicker
xe1r   vss  g2r  v1r  v1r  sky130_fd_pr__pfet_01v8  w=24 l=4    as=6.96 ad=6.96 ps=48.6 pd=48.6  $ I_f x2R/x1R
xb1r   v1r  a1l  vdd  vdd  sky130_fd_pr__pfet_01v8  w=24 l=4    as=6.96 ad=6.96 ps=48.6 pd=48.6  $ class-AB term x1L

* ---------------------------------------------------------------------------
* Node 2L
* ---------------------------------------------------------------------------
xs2l1  v2l  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16 l=4    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ I_f for g copy
xs2l2  v2l  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16 l=4    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ I_f for a copy
xd2l   v2l  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=22.63 l=4 as=6.56 ad=6.56 ps=46 pd=46      $ damping b1 I_f, b1 = sqrt(2)
xg2l   g2l  g2l  v2l  v2l  sky130_fd_pr__pfet_01v8  w=24 l=4    as=6.96 ad=6.96 ps=48.6 pd=48.6  $ exponential unit
xk2lu  g2l  nb   k2l  vss  sky130_fd_pr__nfet_01v8  w=6  l=1    as=1.74 ad=1.74 ps=12.6 pd=12.6  $ cascode half, 24x the aspect
xk2l   k2l  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=16   as=1.16 ad=1.16 ps=8.6  pd=8.6   $ I_f sink, 64 um^2 against flicker
xa2l   a2l  a2l  v2l  v2l  sky130_fd_pr__pfet_01v8  w=80 l=0.5  as=23.2 ad=23.2 ps=160.6 pd=160.6 $ class-AB level copy
xj2lu  a2l  nb   j2l  vss  sky130_fd_pr__nfet_01v8  w=6  l=1    as=1.74 ad=1.74 ps=12.6 pd=12.6  $ cascode half, 24x the aspect
xj2l   j2l  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=16   as=1.16 ad=1.16 ps=8.6  pd=8.6   $ I_f sink, 64 um^2 against flicker
xf2l   vss  g1r  v2l  v2l  sky130_fd_pr__pfet_01v8  w=24 l=4    as=6.96 ad=6.96 ps=48.6 pd=48.6  $ b0 term I_f x1R/x2L
xu2l   vss  gul  v2l  v2l  sky130_fd_pr__pfet_01v8  w=24 l=4    as=6.96 ad=6.96 ps=48.6 pd=48.6  $ a0 term I_f uL/x2L
xb2l   v2l  a2r  vdd  vdd  sky130_fd_pr__pfet_01v8  w=24 l=4    as=6.96 ad=6.96 ps=48.6 pd=48.6  $ class-AB term x2R

* ---------------------------------------------------------------------------
* Node 2R
* ---------------------------------------------------------------------------
xs2r1  v2r  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16 l=4    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ I_f for g copy
xs2r2  v2r  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16 l=4    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ I_f for a copy
xd2r   v2r  pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=22.63 l=4 as=6.56 ad=6.56 ps=46 pd=46      $ damping b1 I_f
xg2r   g2r  g2r  v2r  v2r  sky130_fd_pr__pfet_01v8  w=24 l=4    as=6.96 ad=6.96 ps=48.6 pd=48.6  $ exponential unit
xk2ru  g2r  nb   k2r  vss  sky130_fd_pr__nfet_01v8  w=6  l=1    as=1.74 ad=1.74 ps=12.6 pd=12.6  $ cascode half, 24x the aspect
xk2r   k2r  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=16   as=1.16 ad=1.16 ps=8.6  pd=8.6   $ I_f sink, 64 um^2 against flicker
xa2r   a2r  a2r  v2r  v2r  sky130_fd_pr__pfet_01v8  w=80 l=0.5  as=23.2 ad=23.2 ps=160.6 pd=160.6 $ class-AB level copy
xj2ru  a2r  nb   j2r  vss  sky130_fd_pr__nfet_01v8  w=6  l=1    as=1.74 ad=1.74 ps=12.6 pd=12.6  $ cascode half, 24x the aspect
xj2r   j2r  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=16   as=1.16 ad=1.16 ps=8.6  pd=8.6   $ I_f sink, 64 um^2 against flicker
xf2r   vss  g1l  v2r  v2r  sky130_fd_pr__pfet_01v8  w=24 l=4    as=6.96 ad=6.96 ps=48.6 pd=48.6  $ b0 term I_f x1L/x2R
xu2r   vss  gur  v2r  v2r  sky130_fd_pr__pfet_01v8  w=24 l=4    as=6.96 ad=6.96 ps=48.6 pd=48.6  $ a0 term I_f uR/x2R
xb2r   v2r  a2l  vdd  vdd  sky130_fd_pr__pfet_01v8  w=24 l=4    as=6.96 ad=6.96 ps=48.6 pd=48.6  $ class-AB term x2L

* ---------------------------------------------------------------------------
* Input level nodes
* ---------------------------------------------------------------------------
xsul1  ul   pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16 l=4    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ I_f for g copy
xsul2  ul   pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16 l=4    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ I_f for a copy
xgul   gul  gul  ul   ul   sky130_fd_pr__pfet_01v8  w=24 l=4    as=6.96 ad=6.96 ps=48.6 pd=48.6  $ exponential unit
xkulu  gul  nb   kul  vss  sky130_fd_pr__nfet_01v8  w=6  l=1    as=1.74 ad=1.74 ps=12.6 pd=12.6  $ cascode half, 24x the aspect
xkul   kul  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=16   as=1.16 ad=1.16 ps=8.6  pd=8.6   $ I_f sink, 64 um^2 against flicker
xaul   aul  aul  ul   ul   sky130_fd_pr__pfet_01v8  w=80 l=0.5  as=23.2 ad=23.2 ps=160.6 pd=160.6 $ class-AB level copy
xjulu  aul  nb   jul  vss  sky130_fd_pr__nfet_01v8  w=6  l=1    as=1.74 ad=1.74 ps=12.6 pd=12.6  $ cascode half, 24x the aspect
xjul   jul  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=16   as=1.16 ad=1.16 ps=8.6  pd=8.6   $ I_f sink, 64 um^2 against flicker
xbul   ul   aul  vdd  vdd  sky130_fd_pr__pfet_01v8  w=24 l=4    as=6.96 ad=6.96 ps=48.6 pd=48.6  $ carries uL, sunk by kf_split

xsur1  ur   pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16 l=4    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ I_f for g copy
xsur2  ur   pb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16 l=4    as=4.64 ad=4.64 ps=32.6 pd=32.6  $ I_f for a copy
xgur   gur  gur  ur   ur   sky130_fd_pr__pfet_01v8  w=24 l=4    as=6.96 ad=6.96 ps=48.6 pd=48.6  $ exponential unit
xkuru  gur  nb   kur  vss  sky130_fd_pr__nfet_01v8  w=6  l=1    as=1.74 ad=1.74 ps=12.6 pd=12.6  $ cascode half, 24x the aspect
xkur   kur  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=16   as=1.16 ad=1.16 ps=8.6  pd=8.6   $ I_f sink, 64 um^2 against flicker
xaur   aur  aur  ur   ur   sky130_fd_pr__pfet_01v8  w=80 l=0.5  as=23.2 ad=23.2 ps=160.6 pd=160.6 $ class-AB level copy
xjuru  aur  nb   jur  vss  sky130_fd_pr__nfet_01v8  w=6  l=1    as=1.74 ad=1.74 ps=12.6 pd=12.6  $ cascode half, 24x the aspect
xjur   jur  nb   vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=16   as=1.16 ad=1.16 ps=8.6  pd=8.6   $ I_f sink, 64 um^2 against flicker
xbur   ur   aur  vdd  vdd  sky130_fd_pr__pfet_01v8  w=24 l=4    as=6.96 ad=6.96 ps=48.6 pd=48.6  $ carries uR, sunk by kf_split

.ends kf_integ
