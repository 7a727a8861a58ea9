kologfilter core: splitter, integrators and differencer on bench bias
* ---------------------------------------------------------------------------
* core.sp  drawn core alone, response and quiescent current
* ---------------------------------------------------------------------------
* Bench sources stand in for kf_dac at the typical code (I_f = 89/96 iptat).
* Each block has its own supply, so the quiescent current of each is read
* from the operating point with no input.

.param ifu = {iptat*89/96}

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
vsplit  vdd_split  0  {vdd}
vinteg  vdd_integ  0  {vdd}
vdiff   vdd_diff   0  {vdd}
vbias   vdd_bias   0  {vdd}
vunit   unit_ref   0  {ifu}

* ---------------------------------------------------------------------------
* Bias lines, as kf_dac draws them
* ---------------------------------------------------------------------------
ipb     pb      0         {ifu}
xpb     pb      pb        vdd_bias  vdd_bias  sky130_fd_pr__pfet_01v8  w=16 l=4   as=4.64 ad=4.64 ps=32.6 pd=32.6
inb     vdd_bias nb       {ifu}
xnbc    nb      nb        nb_mid    0         sky130_fd_pr__nfet_01v8  w=6  l=1   as=1.74 ad=1.74 ps=12.6 pd=12.6
xnb     nb_mid  nb        0         0         sky130_fd_pr__nfet_01v8  w=4  l=16  as=1.16 ad=1.16 ps=8.58 pd=8.58

* ---------------------------------------------------------------------------
* Source, core and loads
* ---------------------------------------------------------------------------
iin     0       src       dc 0 ac 1
rsrc    src     0         20meg
xcsrc   src     0         sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
vin     src     xin       0

xsplit  vdd_split 0 pb nb xin ul ur              kf_split
xinteg  vdd_integ 0 pb nb ul ur a1l a1r 0        kf_integ
xdiff   vdd_diff  0 pb nb a1l a1r outp outn      kf_diff

vop     outp    lp        0
von     outn    ln        0
xlp     lp      lp        0  0  sky130_fd_pr__nfet_01v8  w=2 l=2  as=0.58 ad=0.58 ps=4.6 pd=4.6
xln     ln      ln        0  0  sky130_fd_pr__nfet_01v8  w=2 l=2  as=0.58 ad=0.58 ps=4.6 pd=4.6
xclp    lp      0         sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcln    ln      0         sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
set num_threads=1
op
let unit = v(unit_ref)
let split_units = -i(vsplit)/unit
let integ_units = -i(vinteg)/unit
let diff_units  = -i(vdiff)/unit
let core_units  = split_units + integ_units + diff_units
let out_offset_na = 1e9*(i(vop) - i(von))
print split_units integ_units diff_units core_units out_offset_na

ac dec 40 100 1meg
let response = i(vop) - i(von)
meas ac gain_1k_db find vdb(response) at=1k
let relative = vdb(response) - gain_1k_db
meas ac f3db when relative=-3.0103 fall=1
let f3db_khz = f3db/1000
meas ac peak_db max relative
print gain_1k_db f3db_khz peak_db
.endc
.end
