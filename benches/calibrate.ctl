* ---------------------------------------------------------------------------
* calibrate.ctl  power-up search, then force the found code
* ---------------------------------------------------------------------------
* Included inside each bench's .control block. Leaves const.code, const.fs
* (full scale, 4 I_Q = 8 I_f at the found code) and const.vddv behind.

tran 0.5u 150u
let last = length(time) - 1
let vddv = v(vdd)[last]
let half = vddv/2
let bit5 = v(c5)[last] gt half
let bit4 = v(c4)[last] gt half
let bit3 = v(c3)[last] gt half
let bit2 = v(c2)[last] gt half
let bit1 = v(c1)[last] gt half
let bit0 = v(c0)[last] gt half
let isdone = v(done)[last] gt half
let ipt = i(vipt)[last]
let vth_cal = @m.xdut.xdac.xref00.msky130_fd_pr__pfet_01v8[delvto]
set bit5 = "$&bit5"
set bit4 = "$&bit4"
set bit3 = "$&bit3"
set bit2 = "$&bit2"
set bit1 = "$&bit1"
set bit0 = "$&bit0"
set isdone = "$&isdone"
set vddv = "$&vddv"
set ipt = "$&ipt"
set vthcal = "$&vth_cal"
setplot const
let code = 32*$bit5 + 16*$bit4 + 8*$bit3 + 4*$bit2 + 2*$bit1 + $bit0
let vddv = $vddv
let fs = 8*(63 + code)*$ipt/96
let vth_cal = $vthcal
echo "code = $&code"
if $isdone eq 0
  echo "Error: calibration did not finish within 150 us"
end

* ---------------------------------------------------------------------------
* Force the found code, hold en high
* ---------------------------------------------------------------------------
let level = 0
let level = $bit5*vddv
alter vf5 dc = $&level
let level = $bit4*vddv
alter vf4 dc = $&level
let level = $bit3*vddv
alter vf3 dc = $&level
let level = $bit2*vddv
alter vf2 dc = $&level
let level = $bit1*vddv
alter vf1 dc = $&level
let level = $bit0*vddv
alter vf0 dc = $&level
alter vfsel dc = $&vddv
alter vfcal dc = 0
alter vfinit dc = 0
alter @ven[pwl] = [ 0 $&vddv 10n $&vddv ]

* ---------------------------------------------------------------------------
* Check the operating point of the analysis
* ---------------------------------------------------------------------------
op
let opcode = 32*(v(c5) gt const.vddv/2) + 16*(v(c4) gt const.vddv/2) + 8*(v(c3) gt const.vddv/2)
let opcode = opcode + 4*(v(c2) gt const.vddv/2) + 2*(v(c1) gt const.vddv/2) + (v(c0) gt const.vddv/2)
let vth_op = @m.xdut.xdac.xref00.msky130_fd_pr__pfet_01v8[delvto]
echo "code_at_analysis = $&opcode"
if opcode ne const.code
  echo "Error: the forced code did not reach the DAC"
end
let shift_uv = 1e6*abs(vth_op - const.vth_cal)
echo "delvto_shift_uv = $&shift_uv"
if shift_uv gt 1
  echo "Error: the mismatch sample changed between calibration and analysis"
end
