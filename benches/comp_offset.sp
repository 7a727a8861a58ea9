* comp_offset  ramp comparator input offset and hysteresis
* ---------------------------------------------------------------------------
* comp_offset.sp  comparator alone, slow triangle on inp around inn
* ---------------------------------------------------------------------------

.include $ROOT/design/kf_comp.spice

.param vhi   = 0.55
.param span  = 25m
.param iswp  = 5n
.param cramp = 9.96p
.param tsw   = {2*span*cramp/iswp}

* ---------------------------------------------------------------------------
* Supplies and bias sink
* ---------------------------------------------------------------------------

vcmp    vdd_cmp  0  {vdd}
vbench  vdd_tb   0  {vdd}
vhalf   half     0  {vdd/2}

* I_f reaches icmp through an nfet copy, as from the DAC
iref    vdd_tb   sink_ref  90n
xsref   sink_ref sink_ref  0  0  sky130_fd_pr__nfet_01v8  w=2  l=8  as=0.58 ad=0.58 ps=4.58 pd=4.58  $ the nb device of the DAC
xscmp   icmp     sink_ref  0  0  sky130_fd_pr__nfet_01v8  w=2  l=8  as=0.58 ad=0.58 ps=4.58 pd=4.58  $ I_f into icmp

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------

vcal    cal_en   0  {vdd}
vinn    inn      0  {vhi}

* The ramp node is a 10 pF MIM capacitor charged and then discharged by a
* bench current, so kickback lands on inp as it does on the replica's ramp.
* 5 nA on 10 pF gives 0.5 mV/us. The comparator's lag still adds about
* 0.4 mV to the difference of the two trips, and it cancels in their mean.
xrampc  inp      0  sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56  $ 10 pF, the ramp node
iswp    0        inp  pwl(0 0 10u 0 10.01u {iswp} {10u+tsw} {iswp} {10.02u+tsw} {-iswp} {10u+2*tsw} {-iswp} {10.01u+2*tsw} 0)
.ic v(inp)={vhi-span}

xcmp    vdd_cmp  0  cal_en  inp  inn  icmp  cmp  kf_comp

.control
set num_threads=1
save inp inn cmp half
tran 10n 215u 0 20n

meas tran v_up    find v(inp) when v(cmp)=v(half) rise=1 from=10u
meas tran v_down  find v(inp) when v(cmp)=v(half) fall=1 from=10u
meas tran v_ref   find v(inn) at=100u

let offset_mv     = ((v_up + v_down)/2 - v_ref)*1e3
let hysteresis_mv = (v_up - v_down)*1e3
print offset_mv
print hysteresis_mv
.endc

.end
