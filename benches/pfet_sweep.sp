pfet_01v8 weak-inversion sweep, well tied to source
* ---------------------------------------------------------------------------
* pfet_sweep.sp  VSG, log slope and density of one exponential unit
* ---------------------------------------------------------------------------
* Run by scripts/characterise.py, which adds the corner's models, .temp
* and the parameter vdd in front of this text.
vs     s  0  {vdd}
vg     g  0  0
xunit  0  g  s  s  sky130_fd_pr__pfet_01v8  w=24 l=4  as=6.96 ad=6.96 ps=48.6 pd=48.6

.control
set num_threads=1
dc vg 0 1.6 0.002
wrdata sweep.txt i(vs)
.endc
.end
