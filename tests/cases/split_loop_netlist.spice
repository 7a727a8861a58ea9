* split_loop_netlist.spice  extracted-style kf_split for the loop cut tests
* Written for the tests: devices named as Magic names them, one feed pfet
* from vdd to s gated by x, and a second lvt pfet gated by x elsewhere.
.subckt kf_split vdd vss pb nb iin ul ur
X0 vdd x s vdd sky130_fd_pr__pfet_01v8_lvt ad=8.7 pd=60.58 as=8.7 ps=60.58 w=30 l=0.5
X1 s cp cp s sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=20
X2 s gs x vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X3 x pb vdd vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X4 mb x s s sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=8
.ends
