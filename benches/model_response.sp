kologfilter model response: whole filter at forced codes
* ---------------------------------------------------------------------------
* model_response.sp  cutoff of the whole filter at given codes
* ---------------------------------------------------------------------------
* benches/model_bench.py copies this deck into the run folder beside
* model_corner.spice (corner header, netlist under test, the top level and
* the parameter tcorner) and model_codes.spice, a control section that sets
* the lists of temperatures and codes that the loop below walks. Each point is an
* operating point after calibration (cal_en and init low) and .ac, as in
* the response bench.

.include model_corner.spice
.include model_codes.spice

* ---------------------------------------------------------------------------
* Supply, bias and controls
* ---------------------------------------------------------------------------
vsup    vdd      0      dc {vdd} ac 0
vtemp   tref     0      {tcorner}
vipt    iptat    iptm   0
ipt     iptm     0      dc {iptat}
ven     en       0      {vdd}
vinit   init     0      0
vcal    cal_en   0      0
vreg    reg_en   0      0
vrst    ramp_rst 0      {vdd}
vsht    ramp_sht 0      0
vset    ramp_set 0      0
vc5     c5       0      0
vc4     c4       0      0
vc3     c3       0      0
vc2     c2       0      0
vc1     c1       0      0
vc0     c0       0      0

* ---------------------------------------------------------------------------
* Filter, source impedance and loads
* ---------------------------------------------------------------------------
xdut    vdd  0  xin  outp  outn  iptat  en  init  c5 c4 c3 c2 c1 c0  cal_en  reg_en  ramp_rst
+       ramp_sht  ramp_set  cmp                                                 kologfilter
xcload  0    cmp  0  0  sky130_fd_pr__nfet_01v8  w=1  l=0.5  as=0.29 ad=0.29 ps=2.58 pd=2.58  $ about 5 fF, a digital buffer input

iin     0        src    dc 0 ac 1
rsrc    src      0      20meg
xcsrc   src      0      sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
vin     src      xin    0

vop     outp     lp     0
von     outn     ln     0
xlp     lp       lp     0  0  sky130_fd_pr__nfet_01v8  w=2 l=2  as=0.58 ad=0.58 ps=4.6 pd=4.6
xln     ln       ln     0  0  sky130_fd_pr__nfet_01v8  w=2 l=2  as=0.58 ad=0.58 ps=4.6 pd=4.6
xclp    lp       0      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcln    ln       0      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
set num_threads=1
let reference = @ipt[dc]
let tc_corner = @vtemp[dc]
let supply_v = @vsup[dc]
set reference = "$&reference"
set tcorner = "$&tc_corner"
set supply = "$&supply_v"

* ---------------------------------------------------------------------------
* Every code at every temperature
* ---------------------------------------------------------------------------
foreach tc $temps
  option temp=$tc
  let level = $reference*($tc + 273.15)/($tcorner + 273.15)
  alter ipt dc = $&level
  foreach code $codes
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
    ac dec 40 100 1meg
    let response = i(vop) - i(von)
    meas ac gain_1k find vdb(response) at=1k
    let relative = vdb(response) - gain_1k
    meas ac f3db when relative=-3.0103 fall=1
    echo "gain_t{$tc}_c{$code} = $&gain_1k"
    echo "f3db_t{$tc}_c{$code} = $&f3db"
  end
end
.endc

.end
