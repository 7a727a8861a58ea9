kologfilter powerup with en just after a clock edge, DC input of I_Q
* ---------------------------------------------------------------------------
* powerup_late.sp  calibration and settling, en just after a clock edge
* ---------------------------------------------------------------------------
* en rises 20 ns after a clock edge, so the reset synchroniser waits almost
* a whole period, and the DC input idc is set by the corner.
.include $ROOT/benches/fixture.spice
iin    0  src  dc {idc}
.csparam vddc = {vdd}

.control
set num_threads=1
alter @vclk[pulse] = [ 0 $&vddc 0.98u 10n 10n 490n 1u 152 ]
tran 0.5u 180u
let output = i(vop) - i(von)
meas tran done_us when v(done)=0.9 rise=1
echo "$&done_us" > done.txt
let done_us = done_us*1e6
print done_us
let last = length(time) - 1
let half = v(vdd)[last]/2
let code = 32*(v(c5)[last] gt half) + 16*(v(c4)[last] gt half) + 8*(v(c3)[last] gt half)
let code = code + 4*(v(c2)[last] gt half) + 2*(v(c1)[last] gt half) + (v(c0)[last] gt half)
print code
wrdata settle.txt output
.endc
.end
