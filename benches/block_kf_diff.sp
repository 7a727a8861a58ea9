kf_diff block: differencer alone, current gain at 1 kHz
* ---------------------------------------------------------------------------
* block_kf_diff.sp  differencer gain with bench level copies
* ---------------------------------------------------------------------------
* Each input is a state node as kf_integ makes it: a source of I_f feeds the
* node, its a copy (five fingers of W = 16 um, L = 0.5 um) puts a1l one VSG
* below it, and a class-AB monitor (two halves of W = 12 um, L = 4 um) gated
* by a1l returns the node's
* current from vdd. The sink x1L on the node is then exactly the monitor's
* current, at the 0.24 V of drain voltage that kf_integ's class-AB devices
* see. gain_1k_db is (outp - outn) over (x1L - x1R).

.param unit = {0.9 * iptat}

xdut   vdd 0 pb nb a1l a1r outp outn  kf_diff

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
* State nodes 1L and 1R
* ---------------------------------------------------------------------------
isl    vdd   v1l   dc {unit}
xal1   a1l   a1l   v1l   v1l  sky130_fd_pr__pfet_01v8  w=16 l=0.5  as=4.64 ad=4.64 ps=32.6 pd=32.6
xal2   a1l   a1l   v1l   v1l  sky130_fd_pr__pfet_01v8  w=16 l=0.5  as=4.64 ad=4.64 ps=32.6 pd=32.6
xal3   a1l   a1l   v1l   v1l  sky130_fd_pr__pfet_01v8  w=16 l=0.5  as=4.64 ad=4.64 ps=32.6 pd=32.6
xal4   a1l   a1l   v1l   v1l  sky130_fd_pr__pfet_01v8  w=16 l=0.5  as=4.64 ad=4.64 ps=32.6 pd=32.6
xal5   a1l   a1l   v1l   v1l  sky130_fd_pr__pfet_01v8  w=16 l=0.5  as=4.64 ad=4.64 ps=32.6 pd=32.6
ijl    a1l   0     dc {unit}
xmla   v1l   a1l   vdd   vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6
xmlb   v1l   a1l   vdd   vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6
ixl    v1l   0     dc {unit} ac 0.5

isr    vdd   v1r   dc {unit}
xar1   a1r   a1r   v1r   v1r  sky130_fd_pr__pfet_01v8  w=16 l=0.5  as=4.64 ad=4.64 ps=32.6 pd=32.6
xar2   a1r   a1r   v1r   v1r  sky130_fd_pr__pfet_01v8  w=16 l=0.5  as=4.64 ad=4.64 ps=32.6 pd=32.6
xar3   a1r   a1r   v1r   v1r  sky130_fd_pr__pfet_01v8  w=16 l=0.5  as=4.64 ad=4.64 ps=32.6 pd=32.6
xar4   a1r   a1r   v1r   v1r  sky130_fd_pr__pfet_01v8  w=16 l=0.5  as=4.64 ad=4.64 ps=32.6 pd=32.6
xar5   a1r   a1r   v1r   v1r  sky130_fd_pr__pfet_01v8  w=16 l=0.5  as=4.64 ad=4.64 ps=32.6 pd=32.6
ijr    a1r   0     dc {unit}
xmra   v1r   a1r   vdd   vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6
xmrb   v1r   a1r   vdd   vdd  sky130_fd_pr__pfet_01v8  w=12 l=4    as=3.48 ad=3.48 ps=24.6 pd=24.6
ixr    v1r   0     dc {unit} ac 0.5 180

* ---------------------------------------------------------------------------
* Output loads, diode and 1 pF each
* ---------------------------------------------------------------------------
vop    outp  lp    0
von    outn  ln    0
xlp    lp    lp    0     0    sky130_fd_pr__nfet_01v8  w=2  l=2    as=0.58 ad=0.58 ps=4.6 pd=4.6
xln    ln    ln    0     0    sky130_fd_pr__nfet_01v8  w=2  l=2    as=0.58 ad=0.58 ps=4.6 pd=4.6
xclp   lp    0     sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcln   ln    0     sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
set num_threads=1
ac dec 10 100 10k
let diff = i(vop) - i(von)
meas ac gain_1k_db find vdb(diff) at=1k
print gain_1k_db
.endc
.end
