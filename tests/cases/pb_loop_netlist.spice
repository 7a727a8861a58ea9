* ---------------------------------------------------------------------------
* pb_loop_netlist.spice  small kf_dac for the loop cut tests
* ---------------------------------------------------------------------------
.subckt kf_dac vdd vss reg_en
+ pb nb
xpb          pb_drain  pb       vdd  vdd  sky130_fd_pr__pfet_01v8  w=16  l=4    $ diode
xamp_out_n   amp_out   reg_en   pb   vss  sky130_fd_pr__nfet_01v8  w=2   l=0.5  $ switch
xamp_out_p   amp_out   reg_off  pb   vdd  sky130_fd_pr__pfet_01v8  w=2   l=0.5  $ switch
xnb_feed     nb        pb       vdd  vdd  sky130_fd_pr__pfet_01v8  w=16  l=4    $ feed
.ends kf_dac
