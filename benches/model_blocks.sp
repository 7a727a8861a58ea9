kologfilter model blocks: DAC law, threshold, ramp and comparator
* ---------------------------------------------------------------------------
* model_blocks.sp  block parameters of the real-number model
* ---------------------------------------------------------------------------
* benches/model_bench.py copies this deck into the run folder and writes
* model_corner.spice beside it, which holds the corner header, the netlist
* under test and the parameters tcorner and tcode.

.include model_corner.spice

* ---------------------------------------------------------------------------
* Supplies, bias and controls
* ---------------------------------------------------------------------------
* The calibration phases are driven as kf_cal drives them: a 12 us start
* with init high, one reset of 4 us (short for 1 us, settle from the second
* microsecond until half a microsecond before release), then the ramp.
vsup    vdd      0      {vdd}
vload   vload    0      {vdd}
vtemp   tref     0      {tcorner}
vipt    iptat    iptm   0
ipt     iptm     0      dc {iptat}
ven     en       0      {vdd}
vcal    cal_en   0      {vdd}
vreg    reg_en   0      {vdd}
vinit   init     0      dc 0 pwl(0 {vdd} 12u {vdd} 12.01u 0)
vrst    ramp_rst 0      dc {vdd} pwl(0 {vdd} 24u {vdd} 24.01u 0)
vsht    ramp_sht 0      dc 0 pwl(0 0 20u 0 20.01u {vdd} 21u {vdd} 21.01u 0)
vset    ramp_set 0      dc {vdd} pwl(0 0 21u 0 21.01u {vdd} 23.5u {vdd} 23.51u 0)
vhalf   half     0      {vdd/2}

vc5     c5       0      {vdd*floor(tcode/32)}
vc4     c4       0      {vdd*(floor(tcode/16) - 2*floor(tcode/32))}
vc3     c3       0      {vdd*(floor(tcode/8) - 2*floor(tcode/16))}
vc2     c2       0      {vdd*(floor(tcode/4) - 2*floor(tcode/8))}
vc1     c1       0      {vdd*(floor(tcode/2) - 2*floor(tcode/4))}
vc0     c0       0      {vdd*(tcode - 2*floor(tcode/2))}

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------

xdac    vdd  0  en  init  cal_en  reg_en  iptat  c5 c4 c3 c2 c1 c0  pb  nb  icmp  kf_dac
xrep    vdd  0  pb  cal_en  init  ramp_rst  ramp_sht  ramp_set  ramp  vhi     kf_replica
xcmp    vdd  0  cal_en  ramp  vhi  icmp  cmp                                  kf_comp
xcload  0    cmp  0  0  sky130_fd_pr__nfet_01v8  w=1  l=0.5  as=0.29 ad=0.29 ps=2.58 pd=2.58  $ about 5 fF, a digital buffer input

* A core unit on pb into a fixed drain meters I_f. The remaining loads stand
* in for the core's gate area on pb (40 units) and nb (20 units), as in the
* dac_lines bench.
vmeter  meter    0      0.9
xmeter  meter    pb     vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6  $ core unit
xpbld   0        pb     vload  vload  sky130_fd_pr__pfet_01v8  w=640 l=4  as=185.6 ad=185.6 ps=1281  pd=1281  $ 40 core units of gate
xnbld   vload    nb     0      0      sky130_fd_pr__nfet_01v8  w=40  l=8  as=11.6  ad=11.6  ps=80.6  pd=80.6  $ 20 core sinks of gate

.options method=gear reltol=1e-4

.control
set num_threads=1
let reference = @ipt[dc]
let tc_corner = @vtemp[dc]
let supply_v = @vsup[dc]
set reference = "$&reference"
set tcorner = "$&tc_corner"
set supply = "$&supply_v"

* ---------------------------------------------------------------------------
* Ramp, residue and comparator delay at the test code
* ---------------------------------------------------------------------------
* At the corner's temperature, and at 27 C for the drift calibration. The
* capacitor's voltage (ramp over floor) is read 0.3 and 10.3 us after
* release, and extrapolated back to release, so switch charge counts. The
* pair, vhi and the floor are read 7 us into the ramp.
if $tcorner eq 27
  set replica_temps = ( 27 )
else
  set replica_temps = ( $tcorner 27 )
end
foreach tc $replica_temps
  option temp=$tc
  let level = $reference*($tc + 273.15)/($tcorner + 273.15)
  alter ipt dc = $&level
  tran 5n 48u 0 20n
  meas tran t_rel    when v(ramp_rst)=v(half) fall=1
  meas tran t_cross  when v(ramp)=v(vhi) rise=1 from=25u
  meas tran t_cmp    when v(cmp)=v(half) rise=1 from=25u
  let cap = v(ramp) - v(xrep.floor)
  meas tran ramp_a   find cap at=24.3u
  meas tran ramp_b   find cap at=34.3u
  meas tran low_m    find v(xrep.low) at=31u
  meas tran high_m   find v(xrep.high) at=31u
  meas tran vhi_m    find v(vhi) at=31u
  meas tran floor_m  find v(xrep.floor) at=31u
  meas tran unit_m   find i(vmeter) at=31u
  let slope    = (ramp_b - ramp_a)/10u
  let ramp_rel = ramp_a - slope*(24.3u - t_rel)
  let residue  = (high_m - low_m) - (vhi_m - floor_m - ramp_rel)
  let pair     = high_m - low_m
  let delay    = t_cmp - t_cross
  let crossing = t_cmp - t_rel
  echo "slope_t{$tc} = $&slope"
  echo "residue_t{$tc} = $&residue"
  echo "pair_ramp_t{$tc} = $&pair"
  echo "delay_t{$tc} = $&delay"
  echo "crossing_t{$tc} = $&crossing"
  echo "unit_ramp_t{$tc} = $&unit_m"
end

* ---------------------------------------------------------------------------
* DAC law and threshold at 0, 27 and 70 C
* ---------------------------------------------------------------------------
* iptat follows absolute temperature from its corner value. The replica
* sits in its settle phase, with the threshold pair biased at each code.
foreach tc 0 27 70
  option temp=$tc
  let level = $reference*($tc + 273.15)/($tcorner + 273.15)
  alter ipt dc = $&level
  echo "iptat_t{$tc} = $&level"
  foreach code 0 16 32 48 63
    let bit5 = $supply*floor($code/32)
    alter vc5 dc = $&bit5
    let bit4 = $supply*(floor($code/16) - 2*floor($code/32))
    alter vc4 dc = $&bit4
    let bit3 = $supply*(floor($code/8) - 2*floor($code/16))
    alter vc3 dc = $&bit3
    let bit2 = $supply*(floor($code/4) - 2*floor($code/8))
    alter vc2 dc = $&bit2
    let bit1 = $supply*(floor($code/2) - 2*floor($code/4))
    alter vc1 dc = $&bit1
    let bit0 = $supply*($code - 2*floor($code/2))
    alter vc0 dc = $&bit0
    op
    let unit = i(vmeter)
    let pair = v(xrep.high) - v(xrep.low)
    echo "unit_t{$tc}_c{$code} = $&unit"
    echo "pair_t{$tc}_c{$code} = $&pair"
  end
end
.endc

.end
