kologfilter split_loop: loop gain of the splitter's flipped follower
* ---------------------------------------------------------------------------
* split_loop.sp  kf_split's follower loop at three input levels
* ---------------------------------------------------------------------------
* Run by kfmeasure.py split-loop, which writes corner.spice (the corner) and
* kf_split_loop.spice, a copy of kf_split with its node x on a pin and its
* feed pfet's gate on the extra pin x_loop. The loop is closed here through
* vz, so the operating point is the real one, and it is broken for .ac by
* Middlebrook's voltage and current injection at vz.

.include corner.spice
.include kf_split_loop.spice

.param unit = {0.9 * iptat}

xdut   vdd 0 pb nb xin ul ur x x_loop  kf_split_loop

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
* Input source, 20 Mohm and 2 pF, DC level set below
* ---------------------------------------------------------------------------
iin    0     src   dc 0
rsrc   src   0     20meg
xcsrc  src   0     sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
vin    src   xin   0

* ---------------------------------------------------------------------------
* Outputs held at the input level of kf_integ
* ---------------------------------------------------------------------------
vul    ul    0     dc {vdd - 0.9}
vur    ur    0     dc {vdd - 0.9}

* loop probe, x on the driver's side
vz     x_loop  x       dc 0 ac 0
iz     0       x_loop  dc 0 ac 0

.control
set num_threads=1

* loop gain at -FS, zero and +FS of DC input (8 I_f peak)
let fs_plus = 8*@ipb[dc]
let fs_minus = -fs_plus
set fs_plus = "$&fs_plus"
set fs_minus = "$&fs_minus"

alter iin dc = $fs_minus
alter vz ac = 1
alter iz ac = 0
ac dec 20 10 1g
let tv = -v(x)/v(x_loop)
wrdata loop_voltage_minus real(tv) imag(tv)
alter vz ac = 0
alter iz ac = 1
ac dec 20 10 1g
let ti = i(vz)/(1 - i(vz))
wrdata loop_current_minus real(ti) imag(ti)
alter iz ac = 0

alter iin dc = 0
alter vz ac = 1
alter iz ac = 0
ac dec 20 10 1g
let tv = -v(x)/v(x_loop)
wrdata loop_voltage_zero real(tv) imag(tv)
alter vz ac = 0
alter iz ac = 1
ac dec 20 10 1g
let ti = i(vz)/(1 - i(vz))
wrdata loop_current_zero real(ti) imag(ti)
alter iz ac = 0

alter iin dc = $fs_plus
alter vz ac = 1
alter iz ac = 0
ac dec 20 10 1g
let tv = -v(x)/v(x_loop)
wrdata loop_voltage_plus real(tv) imag(tv)
alter vz ac = 0
alter iz ac = 1
ac dec 20 10 1g
let ti = i(vz)/(1 - i(vz))
wrdata loop_current_plus real(ti) imag(ti)
alter iz ac = 0
.endc

.end
