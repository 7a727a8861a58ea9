* ---------------------------------------------------------------------------
* kf_cal_cosim.spice  calibration logic through d_cosim and kit cells
* ---------------------------------------------------------------------------
* The deck that includes this file also brings in the sky130_fd_sc_hd cells
* (buf_1, buf_2, mux2_1) and defines the parameter vdd. The library is built
* by make logic-build.

.subckt kf_cal_cosim vdd vss clk en cmp init cal_en reg_en ramp_rst ramp_short ramp_settle done
+ c5 c4 c3 c2 c1 c0 fsel f5 f4 f3 f2 f1 f0 fcal finit

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------

* buf_1, a single gate load on each bench source
xin_clk   clk   vss vss vdd vdd clk_b   sky130_fd_sc_hd__buf_1
xin_en    en    vss vss vdd vdd en_b    sky130_fd_sc_hd__buf_1
xin_cmp   cmp   vss vss vdd vdd cmp_b   sky130_fd_sc_hd__buf_1

* One threshold at mid supply, so the bridge never reports an unknown level.
aadc [cmp_b en_b clk_b] [cmp_d en_d clk_d] kf_cal_adc
.model kf_cal_adc adc_bridge
+ in_low     = {vdd/2}
+ in_high    = {vdd/2}
+ rise_delay = 1n
+ fall_delay = 1n

* ---------------------------------------------------------------------------
* Logic
* ---------------------------------------------------------------------------

* Vectors run from the top bit down: din = {cmp, en, clk} and
* dout = {reg_en, ramp_short, ramp_settle, done, ramp_rst, cal_en, init, code}.
alogic [cmp_d en_d clk_d]
+ [reg_d short_d settle_d done_d ramp_rst_d cal_en_d init_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ kf_cal_logic
.model kf_cal_logic d_cosim
+ simulation = "$ROOT/build/kf_cal_cosim.so"
+ delay      = 1n

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------

* back to analog levels
adac [reg_d short_d settle_d done_d ramp_rst_d cal_en_d init_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [reg_a short_a settle_a done_a ramp_rst_a cal_en_a init_a c5_a c4_a c3_a c2_a c1_a c0_a]
+ kf_cal_dac
.model kf_cal_dac dac_bridge
+ out_low    = 0
+ out_high   = {vdd}
+ out_undef  = {vdd/2}
+ t_rise     = 1n
+ t_fall     = 1n

* buf_2 for the wire and gate load of the block pins
xout_reg   reg_a                vss vss vdd vdd reg_en      sky130_fd_sc_hd__buf_2
xout_rst   ramp_rst_a           vss vss vdd vdd ramp_rst    sky130_fd_sc_hd__buf_2
xout_sht   short_a              vss vss vdd vdd ramp_short  sky130_fd_sc_hd__buf_2
xout_set   settle_a             vss vss vdd vdd ramp_settle sky130_fd_sc_hd__buf_2
xout_done  done_a               vss vss vdd vdd done        sky130_fd_sc_hd__buf_2

* d_cosim holds its outputs at zero in .op, .ac and .noise, so those analyses
* take code, cal_en and init from f5..f0, fcal and finit through mux2_1 with
* fsel high.
xmux_c5    c5_a     f5    fsel vss vss vdd vdd c5       sky130_fd_sc_hd__mux2_1
xmux_c4    c4_a     f4    fsel vss vss vdd vdd c4       sky130_fd_sc_hd__mux2_1
xmux_c3    c3_a     f3    fsel vss vss vdd vdd c3       sky130_fd_sc_hd__mux2_1
xmux_c2    c2_a     f2    fsel vss vss vdd vdd c2       sky130_fd_sc_hd__mux2_1
xmux_c1    c1_a     f1    fsel vss vss vdd vdd c1       sky130_fd_sc_hd__mux2_1
xmux_c0    c0_a     f0    fsel vss vss vdd vdd c0       sky130_fd_sc_hd__mux2_1
xmux_cal   cal_en_a fcal  fsel vss vss vdd vdd cal_en   sky130_fd_sc_hd__mux2_1
xmux_init  init_a   finit fsel vss vss vdd vdd init     sky130_fd_sc_hd__mux2_1

.ends kf_cal_cosim
