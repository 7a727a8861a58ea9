kf_split block: splitter alone, current gain at 1 kHz
* ---------------------------------------------------------------------------
* block_kf_split.sp  splitter gain with bench bias lines
* ---------------------------------------------------------------------------
* gain_1k_db is (uL - uR) over the current that enters pin iin, with uL and
* uR the currents that pins ul and ur sink from sources held at the level
* of kf_integ's input nodes.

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
iin    0     src   dc 0 ac 1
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
ac dec 10 100 10k
let split = (i(vur) - i(vul)) / i(vin)
meas ac gain_1k_db find vdb(split) at=1k
print gain_1k_db
.endc
.end
