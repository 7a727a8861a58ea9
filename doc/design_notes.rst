========================
kologfilter design notes
========================

1. Exponential device
=====================

The exponential unit of the core is a pfet_01v8 of W = 24 um and L = 4 um,
in its own n-well tied to its source. ``make characterise`` sweeps it at the
three locked corners (schematic, kit models). The table below gives the run's
output at the currents the core uses.

.. list-table::
   :header-rows: 1

   * - Corner
     - I (nA)
     - nA per square
     - VSG (V)
     - n = I/(gm UT)
   * - tt, 1.8 V, 27 C
     - 30 / 90 / 270 / 800
     - 5 / 15 / 45 / 133
     - 0.864 / 0.926 / 0.990 / 1.054
     - 2.15 / 2.23 / 2.22 / 2.33
   * - ss, 1.62 V, 0 C
     - 30 / 90 / 270 / 800
     - 5 / 15 / 45 / 133
     - 0.936 / 0.994 / 1.052 / 1.110
     - 2.27 / 2.28 / 2.24 / 2.35
   * - ff, 1.98 V, 70 C
     - 30 / 90 / 270 / 800
     - 5 / 15 / 45 / 133
     - 0.764 / 0.828 / 0.898 / 0.968
     - 1.92 / 2.08 / 2.15 / 2.27

The kit's pfet has no flat weak-inversion region at these currents. The log
slope is flat to a few percent only between about 8 and 80 nA per square,
with n near 2.2, and falls towards 1.5 at a fraction of a nanoampere per
square. The core therefore works at about 15 nA per square at quiescence,
and n = 2.2 sets the unit current:

    I_f = w0 C n UT = 2 pi 25 kHz x 10 pF x 2.2 x 25.9 mV = 90 nA at 27 C.

I_Q = 2 I_f = 180 nA, and full scale is 4 I_Q = 8 I_f = 720 nA peak. The DAC
gives I_f = (63 + code) iptat / 96. The whole circuit calibrated to codes 52,
26 and 5 at ss_cold, tt and ff_hot (response runs on the schematic), which
leaves 11 and 5 codes of trim range at the two ends.

2. Core
=======

2.1 State encoding
------------------

Each state x_j lives on a node v_j with its 10 pF to vdd, as
x_j = X0 exp((vdd - v_j)/(n UT)). A diode-connected exponential unit carrying
I_f puts a level copy g_j one VSG below v_j. A translinear device with its
source on v_i and its gate on g_j then draws I_f x_j/x_i from node i, which
is the log-domain form of the term w0 x_j in the equation of x_i. A constant
current into a node is a damping term, and a vdd-referenced device gated by
a copy of the other half's node puts the class-AB term -(w0/I_f) xL xR into
both halves. Every branch holds one pfet VSG between a current source and a
sink, which keeps ss_cold at 1.62 V working.

The class-AB devices need their drain 0.1 V or more below vdd, so a second
level copy a_j, made by a wide short pfet (W = 80 um, L = 0.5 um) at I_f, sits
0.24 V above g_j. The class-AB devices are gated from a_j and run at the same
current density as the translinear devices. The shift was measured as
0.16 to 0.21 V for such devices against the exponential unit, within 5 mV
over the three corners.

The input halves uL and uR enter through nodes with no capacitor, each with
its own class-AB device, so the input is encoded in the same law as the
states.

2.2 Measured on the core alone
------------------------------

Runs of kf_split, kf_integ and kf_diff with ideal bias lines at I_f = 90 nA
(schematic, kit models, scratch decks, not part of CI) gave 0.12 dB of
passband gain at tt, -0.27 dB at ss_cold and 0.38 dB at ff_hot, a THD of
-45.1 dBc at full scale and -22.3 dBc at 8 I_Q (tt), 61.9 dB of dynamic
range and 52.4 dB of supply rejection (tt).

3. Calibration
==============

kf_replica charges a ramp capacitor with 5/3 I_f from its own line and
compares it with the gate-source difference of a threshold pair at 64:1
density (8 core fingers at I_f and one at 8 I_f). Its ramp and vhi pins are
images of the pair's low and high nodes through one nfet follower that is
time-shared between them, so the follower's VGS cancels. The ramp capacitor
is 1.7 % smaller than a core capacitor, and the DAC unit is iptat/96. Both
were set from response runs at the three corners so that the calibrated
cutoff is centred over them.

The ``comp-delay`` make target runs benches/comp_delay.sp through
``signoff sim`` at each corner (schematic, bench sinks of 90 nA, a 22 us ramp
window). Its runs on this tree gave the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Release to cmp (us)
     - t_d (ns)
     - Reset residue (uV)
     - Comparator current (uA)
     - Idle current (nA)
   * - tt
     - 16.53
     - 275
     - 468
     - 1.98
     - 19.0
   * - ss_cold
     - 17.40
     - 273
     - 422
     - 1.94
     - 15.9
   * - ff_hot
     - 16.08
     - 271
     - 666
     - 2.02
     - 26.2

The reset residue misses its 0.15 mV aim, and 12 mismatch samples of the
comparator alone (tt, scratch decks) gave 2.7 mV of offset sigma against the
1 mV aimed at. Both feed the cutoff_mismatch row, which is listed in signoff/pending. The tail
current of the comparator stays within 880 to 893 nA for a common mode of
0.2 to 0.8 V at ss_cold and ff_hot, but at ff_hot the input pair leaves
saturation below about 0.30 V, just above the low-node image of 0.26 V.

kf_cal searches with 24 start cycles. For the first 20 the replica is powered
with its ramp free, while the bias lines settle, and ramp_rst then rises for
a 4-cycle reset before the first ramp. done comes 141 us after en.

4. Design failures
==================

The failures below were met while designing and were fixed as described.

Gain 8 % high in the splitter
  The lvt mirrors of kf_split copied the input node's devices at 0.4 V of
  drain voltage onto outputs at 1.5 V, and their drain-induced shift put 8 %
  on the gain. Both sides of every mirror are now cascoded from a common
  gate, which brought the splitter's gain to -0.05 dB.

Gain 7 % high in the core
  The class-AB devices and the output readers followed slightly different
  laws, because the class-AB devices work with only 0.24 V across them. The
  output readers were made 5.3 % narrower (W = 11.36 um), which centres the
  gain over the three corners.

Sinks dominated the noise
  In scratch runs of the core with ideal bias lines (schematic), ideal
  level-copy sinks raised the dynamic range from 60.2 to 67.1 dB, so
  the 16 um^2 sinks' flicker noise dominated. A 2 x 2 stack of the unit sink
  changed the copy current by several percent, because the kit's threshold
  depends on length, and raised the peaking. The nb line and all its
  consumers were moved to one W = 4 um, L = 16 um device, which gave 61.9 dB.

Series switches kicked the iptat line
  kf_dac's series switches dumped channel charge onto the iptat line when a
  cell turned on or off (14 to 26 mV, 5 us to recover). Each coded leg is now
  steered between the sum and ground, with smaller cells.

Stacked LSB legs read heavy
  Stacks of 4 and 2 cells for the two lowest bits read 1.36 and 2.39 LSB
  from drain-induced barrier lowering. Single long cells (L = 19 um and
  9.5 um) replaced them.

Boost release dipped iramp
  The init boost's switches injected charge into the DAC's sum node when
  init fell, a 40 % dip on iramp. The boost copies are now gated at gate and
  drain with transmission gates and clamps.

First bit read wrongly at the corners
  The first signoff run calibrated to codes 31 and 32 at ss_cold and ff_hot,
  which need about 59 and 9, so the cutoff landed at 18.5 and 34.7 kHz. The
  replica sets its reset level up only at a rising edge of ramp_rst, and that
  edge came with en while the iramp line was still settling, so the first
  ramp started from a wrong level. kf_cal now holds ramp_rst low for the
  first 20 start cycles and gives one whole reset before the first ramp.

Level-copy sinks followed the pb line
  The nb sinks under the level copies sat at 0.40 to 1.14 V of drain voltage
  across the corners, against 0.51 to 0.60 V on the nb diode, so the core's
  unit current moved by -0.8 to +3.2 % against the ramp's and the damping
  ratio by -2 %. The cutoff landed at 27.05 kHz at ff_hot. Every nb consumer
  and the nb diode are now self-cascoded (the W = 4 um, L = 16 um unit under
  a W = 6 um, L = 1 um device), which brought ff_hot to 26.32 kHz.

Inline comments broke the netlist reader
  Device lines carried their size reasons after a bare asterisk. ngspice
  ignored the extra words, but the sign-off reader took the last word of
  such a line as a subcircuit name. Inline comments now start with a dollar
  sign.

Replica reset too slow through the low node
  At 1.9 nA per square the low device's own capacitance over its gm gives
  about 0.8 us, so a direct reset cannot settle in 4 us. One follower is now
  time-shared between the low and the high node, with a timed boost
  discharge at each reset edge.

Comparator delay of 0.85 us
  The mirror-loaded first stage rested at a rail and had to slew 0.5 V. A
  preamplifier with weak positive feedback, an lvt second stage and a
  full-swing third stage bring t_d to 267 to 275 ns.

vlnggen named its library ".so"
  ngspice vlnggen names its library after the first .v argument, and with
  only .sv sources it wrote a file called ".so". The make rule links the
  wrapper in under a .v name.
