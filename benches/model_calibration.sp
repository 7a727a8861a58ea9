kologfilter model calibration: search on the calibration blocks with the logic
* ---------------------------------------------------------------------------
* model_calibration.sp  transistor-level search through kf_cal in d_cosim
* ---------------------------------------------------------------------------
* benches/model_bench.py copies this deck into the run folder beside
* model_corner.spice (corner header and netlist under test) and
* model_logic.spice (kf_cal_cosim and the kit's logic cells it uses).
* kf_dac, kf_replica and kf_comp search as in the whole filter. The core
* takes no part in the search, so its gate area on pb and nb is stood in
* for by loads, as in the dac_lines bench.

.include model_corner.spice
.include model_logic.spice

* ---------------------------------------------------------------------------
* Supply, bias and clock
* ---------------------------------------------------------------------------
vsup    vdd      0      {vdd}
vload   vload    0      {vdd}
vipt    iptat    iptm   0
ipt     iptm     0      dc {iptat}
ven     enr      0      pwl(0 0 10n {vdd})
ren     enr      en     1k
vclk    clkr     0      pulse(0 {vdd} 0.5u 10n 10n 490n 1u 152)
rclk    clkr     clk    1k
vfsel   fsel     0      0

* ---------------------------------------------------------------------------
* Blocks and logic
* ---------------------------------------------------------------------------

xdac    vdd  0  en  init  cal_en  reg_en  iptat  c5 c4 c3 c2 c1 c0  pb  nb  icmp      kf_dac
xrep    vdd  0  pb  cal_en  init  ramp_rst  ramp_short  ramp_settle  ramp  vhi     kf_replica
xcmp    vdd  0  cal_en  ramp  vhi  icmp  cmp                                        kf_comp
xcal    vdd  0  clk  en  cmp  init  cal_en  reg_en  ramp_rst  ramp_short  ramp_settle  done
+       c5 c4 c3 c2 c1 c0  fsel  0 0 0 0 0 0  0  0                                  kf_cal_cosim

xwpb    pb       0      sky130_fd_pr__cap_mim_m3_1  w=6   l=6    $ 80 fF, the top level's wire on pb
xwnb    nb       0      sky130_fd_pr__cap_mim_m3_1  w=6   l=6    $ 80 fF, the top level's wire on nb
xwcm    icmp     0      sky130_fd_pr__cap_mim_m3_1  w=3.5 l=3.5  $ 30 fF, the top level's wire on icmp
xpbld   0        pb     vload  vload  sky130_fd_pr__pfet_01v8  w=640 l=4  as=185.6 ad=185.6 ps=1281  pd=1281  $ 40 core units of gate
xnbld   vload    nb     0      0      sky130_fd_pr__nfet_01v8  w=40  l=8  as=11.6  ad=11.6  ps=80.6  pd=80.6  $ 20 core sinks of gate

.control
set num_threads=1
tran 0.5u 150u
let last = length(time) - 1
let half = v(vdd)[last]/2
let bit5 = v(c5)[last] gt half
let bit4 = v(c4)[last] gt half
let bit3 = v(c3)[last] gt half
let bit2 = v(c2)[last] gt half
let bit1 = v(c1)[last] gt half
let bit0 = v(c0)[last] gt half
let code = 32*bit5 + 16*bit4 + 8*bit3 + 4*bit2 + 2*bit1 + bit0
let finished = v(done)[last] gt half
echo "transistor_code = $&code"
echo "transistor_done = $&finished"
.endc

.end
