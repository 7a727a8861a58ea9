* dac_lines bench
* ---------------------------------------------------------------------------
* dac_lines.sp  bias DAC lines, ratio, DNL and start-up
* ---------------------------------------------------------------------------

.include $ROOT/design/kf_dac.spice

* ---------------------------------------------------------------------------
* Supplies and inputs
* ---------------------------------------------------------------------------
* The DAC has its own supply so that its current can be read apart from the
* consumers. en and reg_en rise at 10 us with a 10 us init pulse and 10 ns
* edges.
vdac     vdd      0     {vdd}
vload    vload    0     {vdd}
iptat    iptat    0     {iptat}
ven      en       0     dc {vdd} pulse(0 {vdd} 10u 10n 10n 1 2)
vinit    init     0     dc 0     pulse(0 {vdd} 10u 10n 10n 10u 2)
vreg     reg_en   0     dc {vdd} pulse(0 {vdd} 10u 10n 10n 1 2)
vc5      c5       step  0
vstep    step     0     pwl(0 0 70u 0 70.01u {vdd} 100u {vdd} 100.01u 0)
vc4      c4       0     {vdd}
vc3      c3       0     {vdd}
vc2      c2       0     0
vc1      c1       0     {vdd}
vc0      c0       0     {vdd}
vcmp     icmp     0     0.9

xdac vdd 0 en init reg_en reg_en iptat c5 c4 c3 c2 c1 c0 pb nb icmp kf_dac

* ---------------------------------------------------------------------------
* Consumers
* ---------------------------------------------------------------------------
* One device of each line is measured into 0.9 V, and the pb meter stands for
* the ramp's source units in the code sweep and the code step. The rest stand
* in for the core's gate load (40 on pb, 20 on nb) and drain into their own
* supply.
vpb_meter  pb_meter  0  0.9
vnb_meter  nb_meter  0  0.9
xpb_meter  pb_meter  pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xnb_meter  nb_meter  nb  0      0      sky130_fd_pr__nfet_01v8  w=2   l=8  as=0.58  ad=0.58  ps=4.58  pd=4.58

* pb load
xpb_load01  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load02  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load03  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load04  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load05  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load06  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load07  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load08  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load09  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load10  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load11  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load12  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load13  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load14  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load15  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load16  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load17  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load18  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load19  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load20  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load21  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load22  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load23  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load24  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load25  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load26  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load27  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load28  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load29  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load30  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load31  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load32  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load33  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load34  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load35  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load36  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load37  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load38  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6
xpb_load39  0      pb  vload  vload  sky130_fd_pr__pfet_01v8  w=16  l=4  as=4.64  ad=4.64  ps=32.6  pd=32.6

* nb load
xnb_load01  vload  nb  0      0      sky130_fd_pr__nfet_01v8  w=2   l=8  as=0.58  ad=0.58  ps=4.58  pd=4.58
xnb_load02  vload  nb  0      0      sky130_fd_pr__nfet_01v8  w=2   l=8  as=0.58  ad=0.58  ps=4.58  pd=4.58
xnb_load03  vload  nb  0      0      sky130_fd_pr__nfet_01v8  w=2   l=8  as=0.58  ad=0.58  ps=4.58  pd=4.58
xnb_load04  vload  nb  0      0      sky130_fd_pr__nfet_01v8  w=2   l=8  as=0.58  ad=0.58  ps=4.58  pd=4.58
xnb_load05  vload  nb  0      0      sky130_fd_pr__nfet_01v8  w=2   l=8  as=0.58  ad=0.58  ps=4.58  pd=4.58
xnb_load06  vload  nb  0      0      sky130_fd_pr__nfet_01v8  w=2   l=8  as=0.58  ad=0.58  ps=4.58  pd=4.58
xnb_load07  vload  nb  0      0      sky130_fd_pr__nfet_01v8  w=2   l=8  as=0.58  ad=0.58  ps=4.58  pd=4.58
xnb_load08  vload  nb  0      0      sky130_fd_pr__nfet_01v8  w=2   l=8  as=0.58  ad=0.58  ps=4.58  pd=4.58
xnb_load09  vload  nb  0      0      sky130_fd_pr__nfet_01v8  w=2   l=8  as=0.58  ad=0.58  ps=4.58  pd=4.58
xnb_load10  vload  nb  0      0      sky130_fd_pr__nfet_01v8  w=2   l=8  as=0.58  ad=0.58  ps=4.58  pd=4.58
xnb_load11  vload  nb  0      0      sky130_fd_pr__nfet_01v8  w=2   l=8  as=0.58  ad=0.58  ps=4.58  pd=4.58
xnb_load12  vload  nb  0      0      sky130_fd_pr__nfet_01v8  w=2   l=8  as=0.58  ad=0.58  ps=4.58  pd=4.58
xnb_load13  vload  nb  0      0      sky130_fd_pr__nfet_01v8  w=2   l=8  as=0.58  ad=0.58  ps=4.58  pd=4.58
xnb_load14  vload  nb  0      0      sky130_fd_pr__nfet_01v8  w=2   l=8  as=0.58  ad=0.58  ps=4.58  pd=4.58
xnb_load15  vload  nb  0      0      sky130_fd_pr__nfet_01v8  w=2   l=8  as=0.58  ad=0.58  ps=4.58  pd=4.58
xnb_load16  vload  nb  0      0      sky130_fd_pr__nfet_01v8  w=2   l=8  as=0.58  ad=0.58  ps=4.58  pd=4.58
xnb_load17  vload  nb  0      0      sky130_fd_pr__nfet_01v8  w=2   l=8  as=0.58  ad=0.58  ps=4.58  pd=4.58
xnb_load18  vload  nb  0      0      sky130_fd_pr__nfet_01v8  w=2   l=8  as=0.58  ad=0.58  ps=4.58  pd=4.58
xnb_load19  vload  nb  0      0      sky130_fd_pr__nfet_01v8  w=2   l=8  as=0.58  ad=0.58  ps=4.58  pd=4.58

* ---------------------------------------------------------------------------
* Analyses
* ---------------------------------------------------------------------------
.options method=gear reltol=1e-4

.control
set num_threads=1

* lines at code 27
op
let ipb_na   = i(vpb_meter)*1e9
let inb_na   = -i(vnb_meter)*1e9
let icmp_na  = -i(vcmp)*1e9
echo "ipb_na = $&ipb_na"
echo "inb_na = $&inb_na"
echo "icmp_na = $&icmp_na"

* code sweep
* Every op opens a new plot, so the sweep keeps its results in the constants
* plot and carries the supply and iptat values as shell variables.
let supply = v(vdd)
let reference = @iptat[dc]
set supply = "$&supply"
set reference = "$&reference"
setplot const
let unit = vector(64)
let code = 0
while code < 64
  let level0 = $supply*(code - 2*floor(code/2))
  let level1 = $supply*(floor(code/2) - 2*floor(code/4))
  let level2 = $supply*(floor(code/4) - 2*floor(code/8))
  let level3 = $supply*(floor(code/8) - 2*floor(code/16))
  let level4 = $supply*(floor(code/16) - 2*floor(code/32))
  let level5 = $supply*floor(code/32)
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2
  alter vc3 dc = $&level3
  alter vc4 dc = $&level4
  alter vc5 dc = $&level5
  op
  let const.unit[const.code] = i(vpb_meter)
  setplot const
  let code = code + 1
end
setplot const
let ratio_max = unit[63]/unit[27]
let ratio_min = unit[0]/unit[27]
let lsb = (unit[63] - unit[0])/63
let dnl_max_lsb = 0
let step = 1
while step < 64
  let dnl = abs((unit[step] - unit[step - 1])/lsb - 1)
  if dnl > dnl_max_lsb
    let dnl_max_lsb = dnl
  end
  let step = step + 1
end
echo "ratio_max = $&ratio_max"
echo "ratio_min = $&ratio_min"
echo "dnl_max_lsb = $&dnl_max_lsb"

* start-up and code steps
* Code 27, with c5 stepped up at 70 us and back down at 100 us.
alter vc0 dc = $supply
alter vc1 dc = $supply
alter vc2 dc = 0
alter vc3 dc = $supply
alter vc4 dc = $supply
alter vc5 dc = 0
save vpb_meter#branch vnb_meter#branch vcmp#branch vdac#branch
tran 20n 130u 0 200n
meas tran pb_end    find vpb_meter#branch at=69.9u
meas tran nb_end    find vnb_meter#branch at=69.9u
meas tran cmp_end   find vcmp#branch      at=69.9u
meas tran unit_high find vpb_meter#branch at=99.9u
meas tran unit_low  find vpb_meter#branch at=129.9u
meas tran idd_avg   avg  vdac#branch      from=60u to=69.9u
let pb_error   = abs(vpb_meter#branch/pb_end - 1)
let nb_error   = abs(vnb_meter#branch/nb_end - 1)
let cmp_error  = abs(vcmp#branch/cmp_end - 1)
let rise_error = abs(vpb_meter#branch/unit_high - 1)
let fall_error = abs(vpb_meter#branch/unit_low - 1)
meas tran pb_last   when pb_error=0.005   cross=last from=10u  to=69.9u
meas tran nb_last   when nb_error=0.005   cross=last from=10u  to=69.9u
meas tran cmp_last  when cmp_error=0.005  cross=last from=10u  to=69.9u
meas tran rise_last when rise_error=0.001 cross=last from=70u  to=99.9u
meas tran fall_last when fall_error=0.001 cross=last from=100u to=129.9u

* worst line
let last = pb_last
if nb_last > last
  let last = nb_last
end
if cmp_last > last
  let last = cmp_last
end
let settle_us = (last - 10u)*1e6
let step_settle_us = (rise_last - 70u)*1e6
if fall_last - 100u > rise_last - 70u
  let step_settle_us = (fall_last - 100u)*1e6
end
let idd_dac_ua = (-idd_avg - $reference)*1e6
echo "settle_us = $&settle_us"
echo "step_settle_us = $&step_settle_us"
echo "idd_dac_ua = $&idd_dac_ua"
.endc

.end
