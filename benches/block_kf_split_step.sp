kf_split follower: level s after input steps
* ---------------------------------------------------------------------------
* block_kf_split_step.sp  settling of the flipped follower of level s
* ---------------------------------------------------------------------------
* The input steps with 10 ns edges from 0 to +FS, to -FS, and to +2 FS, the
* stretch point, where the follower's load falls to its lowest. A loop
* without margin rings after each step. follower_settle_us is the longest
* time for s to come within 1 mV of the level it holds 15 us later.

.param unit = {0.9 * iptat}

xdut   vdd 0 pb nb xin ul ur  kf_split

* ---------------------------------------------------------------------------
* Supply and bias lines
* ---------------------------------------------------------------------------
vsup   vdd   0     dc {vdd}

* pb line, diode at I_f
xpb    pb    pb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=16 l=4   as=4.64 ad=4.64 ps=32.6 pd=32.6
ipb    pb    0     dc {unit}

* nb line, self-cascoded diode at I_f
inb    vdd   nb    dc {unit}
xnbc   nb    nb    nbm   0    sky130_fd_pr__nfet_01v8  w=6  l=1   as=1.74 ad=1.74 ps=12.6 pd=12.6
xnb    nbm   nb    0     0    sky130_fd_pr__nfet_01v8  w=4  l=16  as=1.16 ad=1.16 ps=8.6  pd=8.6

* ---------------------------------------------------------------------------
* Input source, 20 Mohm and 2 pF
* ---------------------------------------------------------------------------
iin    0     src   pwl(0 0 10u 0 10.01u {8*unit} 30u {8*unit} 30.01u {-8*unit} 50u {-8*unit} 50.01u {16*unit} 70u {16*unit})
rsrc   src   0     20meg
xcsrc  src   0     sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
vin    src   xin   0

* ---------------------------------------------------------------------------
* Outputs held at the input level of kf_integ
* ---------------------------------------------------------------------------
vul    ul    0     dc {vdd - 0.9}
vur    ur    0     dc {vdd - 0.9}

.control
set num_threads=1
tran 10n 70u
let worst = 0
foreach edge 10.01u 30.01u 50.01u
  let settled = $edge + 15u
  meas tran level find v(xdut.s) at=$&settled
  let band_lo = level - 1m
  let band_hi = level + 1m
  let window = (time ge $edge) * (time le $&settled)
  let outside = window * ((v(xdut.s) lt band_lo) + (v(xdut.s) gt band_hi))
  let last = vecmax(outside * time)
  let settle = last - $edge
  if settle gt worst
    let worst = settle
  end
end
let follower_settle_us = worst*1e6
print follower_settle_us
.endc
.end
