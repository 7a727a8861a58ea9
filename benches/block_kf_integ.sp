kf_integ block: integrators alone, current gain at 1 kHz
* ---------------------------------------------------------------------------
* block_kf_integ.sp  filter core gain with bench inputs and readers
* ---------------------------------------------------------------------------
* Current sinks on ul and ur stand in for kf_split's outputs (I_Q = 2 I_f
* each at rest). Readers of the class-AB geometry (W = 24 um, L = 4 um),
* gated by a1l and a1r with 0.24 V across them as in the core, return x1L
* and x1R. gain_1k_db is (x1L - x1R) over (uL - uR), 0 dB at DC.

.param unit = {0.9 * iptat}

xdut   vdd 0 pb nb ul ur a1l a1r 0  kf_integ

* ---------------------------------------------------------------------------
* Supply and bias lines
* ---------------------------------------------------------------------------
vsup   vdd   0     dc {vdd}

* pb line, diode at I_f
xpb    pb    pb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=16 l=4    as=4.64 ad=4.64 ps=32.6 pd=32.6
ipb    pb    0     dc {unit}

* nb line, self-cascoded diode at I_f
inb    vdd   nb    dc {unit}
xnbc   nb    nb    nbm   0    sky130_fd_pr__nfet_01v8  w=6  l=1    as=1.74 ad=1.74 ps=12.6 pd=12.6
xnb    nbm   nb    0     0    sky130_fd_pr__nfet_01v8  w=4  l=16   as=1.16 ad=1.16 ps=8.6  pd=8.6

* ---------------------------------------------------------------------------
* Inputs uL and uR
* ---------------------------------------------------------------------------
iul    ul    0     dc {2 * unit} ac 0.5
iur    ur    0     dc {2 * unit} ac 0.5 180

* ---------------------------------------------------------------------------
* State readers
* ---------------------------------------------------------------------------
xrl    rl    a1l   vdd   vdd  sky130_fd_pr__pfet_01v8  w=24 l=4    as=6.96 ad=6.96 ps=48.6 pd=48.6
xrr    rr    a1r   vdd   vdd  sky130_fd_pr__pfet_01v8  w=24 l=4    as=6.96 ad=6.96 ps=48.6 pd=48.6
vrl    rl    0     dc {vdd - 0.24}
vrr    rr    0     dc {vdd - 0.24}

.control
set num_threads=1
ac dec 10 100 100k
let state = i(vrl) - i(vrr)
meas ac gain_1k_db find vdb(state) at=1k
print gain_1k_db
.endc
.end
