kologfilter pb_loop: pb amplifier loop gain, start-up and hand-over
* ---------------------------------------------------------------------------
* pb_loop.sp  kf_dac's pb regulation loop on a lumped core load
* ---------------------------------------------------------------------------
* Run by kfmeasure.py pb-loop, which writes corner.spice (the corner) and
* kf_dac_loop.spice, a copy of kf_dac whose amplifier output switches end
* on the extra pin pb_loop. The loop is closed here through vz, so the
* operating point is the real one, and it is broken for .ac by Middlebrook's
* voltage and current injection at vz.

.include corner.spice
.include kf_dac_loop.spice

* ---------------------------------------------------------------------------
* Device under test, code 32
* ---------------------------------------------------------------------------
xdac     vdd 0 en init cal_en reg_en iptat c5 c4 c3 c2 c1 c0 pb nb icmp pb_loop  kf_dac_loop

vsup     vdd      0        {vdd}
vmid     mid      0        {vdd/2}
iptat    iptat    0        {iptat}
ven      en       0        dc {vdd}  pwl(0 0 1u 0 1.01u {vdd})
vinit    init     0        dc 0      pwl(0 0 1u 0 1.01u {vdd} 13u {vdd} 13.01u 0)
vcal     cal_en   0        dc {vdd}  pwl(0 0 1u 0 1.01u {vdd} 57u {vdd} 57.01u 0)
vreg     reg_en   0        dc {vdd}  pwl(0 0 1u 0 1.01u {vdd} 60u {vdd} 60.01u 0)
vc5      c5       0        {vdd}
vc4      c4       0        0
vc3      c3       0        0
vc2      c2       0        0
vc1      c1       0        0
vc0      c0       0        0
vcmp     icmp     0        {vdd/2}

* loop probe, pb_loop on the amplifier's side
vz       pb       pb_loop  dc 0 ac 0
iz       0        pb       dc 0 ac 0

* ---------------------------------------------------------------------------
* Core load
* ---------------------------------------------------------------------------
* pb carries 2580 um^2 of pfet_01v8 gate (kf_split 79, kf_integ 609, kf_diff
* 544, kf_replica 1352) and nb 590 um^2 of nfet_01v8 gate.
* Each line also carries about 0.3 pF of wiring (0.22 pF extracted in the
* core, 80 fF to the top's pins). One device of equal gate area stands in for
* each line's consumers, and a pfet of the consumer geometry meters the unit.
xpb_load   mid       pb  vdd  vdd  sky130_fd_pr__pfet_01v8    w=645  l=4   as=187  ad=187  ps=1291  pd=1291
xpb_wire   pb        0   sky130_fd_pr__cap_mim_m3_1  w=12.5  l=12.5
xnb_load   mid       nb  0    0    sky130_fd_pr__nfet_01v8    w=37   l=16  as=10.7 ad=10.7 ps=74.6  pd=74.6
xnb_wire   nb        0   sky130_fd_pr__cap_mim_m3_1  w=12.5  l=12.5
vmeter     meter     mid 0
xmeter     meter     pb  vdd  vdd  sky130_fd_pr__pfet_01v8    w=16   l=4   as=4.64 ad=4.64 ps=32.6  pd=32.6

.options method=gear reltol=1e-5

.control
set num_threads=1

* search against operation, same code
op
let supply = v(vdd)
set supply = "$&supply"
let pb_search = v(pb)
let unit_search = i(vmeter)
set pb_search = "$&pb_search"
set unit_search = "$&unit_search"
alter vcal dc = 0
alter vreg dc = 0
op
let pb_shift_uv = (v(pb) - $pb_search)*1e6
let unit_shift_pct = (i(vmeter)/$unit_search - 1)*100
echo "pb_shift_uv = $&pb_shift_uv"
echo "unit_shift_pct = $&unit_shift_pct"
alter vcal dc = $supply
alter vreg dc = $supply

* loop gain at the ends of the code range
foreach code 0 63
  if $code eq 0
    alter vc5 dc = 0
  else
    alter vc5 dc = $supply
    alter vc4 dc = $supply
    alter vc3 dc = $supply
    alter vc2 dc = $supply
    alter vc1 dc = $supply
    alter vc0 dc = $supply
  end
  alter vz ac = 1
  alter iz ac = 0
  ac dec 20 1 1g
  let tv = -v(pb_loop)/v(pb)
  wrdata loop_voltage_{$code} real(tv) imag(tv)
  alter vz ac = 0
  alter iz ac = 1
  ac dec 20 1 1g
  let ti = i(vz)/(1 - i(vz))
  wrdata loop_current_{$code} real(ti) imag(ti)
end
alter vc5 dc = $supply
alter vc4 dc = 0
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
alter iz ac = 0

* start-up from en, hand-over from 57 us
save vmeter#branch
tran 20n 110u 0 100n
wrdata unit.txt vmeter#branch
.endc

.end
