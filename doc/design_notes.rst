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
level copy a_j, made by a wide short pfet (W = 40 um, L = 0.5 um) at I_f/2,
sits 0.24 V above g_j. The class-AB devices are gated from a_j and run at the
same current density as the translinear devices. The shift was measured as
0.16 to 0.21 V for such devices against the exponential unit, within 5 mV
over the three corners. Half-current sources and sinks are W = 7.63 um and
W = 2.21 um rather than half of the unit, because the kit's narrow-channel
shift made half-width devices 5 % strong (pfet) and 10 % weak (nfet). The
source and the sink then agree within 1.4 % of I_f at the three corners
(core bench operating points).

Every copy runs at I_f/2 except the g copies of the second states. A g copy
at I_f/2 is one W = 12 um half, so it keeps the unit's density. A g copy's
lag raises the loop's Q and with it the -3 dB frequency, and an a copy's lag
lowers it. With both copies of the first states at I_f/2 the two nearly
cancel: the core's -3 dB frequency at a fixed code moved by -0.7, -0.5 and
-0.4 % at ss_cold, tt and ff_hot (core bench, schematic), where the g copies
of the second states alone at I_f/2 moved it by +2.0, +5.2 and +7.8 %
(section 3). Those stay at I_f.

At an input node the class-AB device carries whatever the sources leave
over, so the sinks set the copy currents, and the a copy's sink sets the
level of uL against vdd and with it the input gain (0.7 dB for 11 % of its
current, core bench at tt). Its width, W = 2.12 um, centres the gain, and its source is a
little weaker than the sink so that the class-AB device never carries less
than uL.

Every exponential device is described in the schematic as the two halves
of W = 12 um that the layout draws. Two W = 12 um devices carry 4.1 % more
than one of W = 24 um in the kit's models, so a schematic of whole devices
read 0.35 dB high against the extraction.

The input halves uL and uR enter through nodes with no capacitor, each with
its own class-AB device, so the input is encoded in the same law as the
states.

2.2 Input splitter
------------------

The input node sits on an nfet diode (uL) and a pfet diode from level s
(uR), so iin = uL - uR by KCL. Level s is set by a replica stack at I_f/2 and
held by a flipped follower: the follower runs at a fixed I_f/2 and a pfet
supplies the rest of the 2 uR that the input and copy branches draw. At
I_f the follower's pfet cut off once 2 uR fell below I_f, at 7.5 I_f of
input, so it runs at I_f/2 and holds up to 15.75 I_f. The plain follower
of the first cut carried that current itself, so s sagged by about 50 mV at
the peaks and the split lost its class-AB law. Core runs with s from an
ideal source gave -44.2 dBc at ff_hot against -39.3 dBc with the plain
follower, and the flipped follower gives -43.7 dBc. The follower loop was
stepped from -FS to +FS input at ss_cold and ff_hot (scratch transient of
the block bench, and benches/block_kf_split_step.sp in
benches/design_runs.toml up to +2 FS): on the extracted block s settles
within 1 mV in 1.1 to 2.5 us, with a second peak of about a quarter of the
first after the +2 FS step at ss_cold, and the follower's drain keeps
0.17 V at ss_cold. benches/split_loop.sp breaks the loop at the feed pfet's
gate in a copy of kf_split from the netlist under test (extracted) and
injects voltage and current there. At DC inputs of -FS, zero and +FS it
gave 47 to 65 degrees of phase margin at 0.86 to 3.2 MHz over the three
corners (worst 47.2 degrees at +FS, ss_cold); at +FS and ff_hot the feed
pfet is off and the loop gain stays below one. With the follower and its
replica at a fifth of their first density (W = 25 um, for supply rejection,
section 7) the same bench gives 47.5 to 66 degrees, worst 47.5 degrees at
zero input, tt. The row stability_split_follower holds 45 degrees.

The nfet and pfet diodes of the input do not share n, so uL uR is not held
at I_Q^2. A DC sweep of the splitter alone at tt gave uL uR / I_Q^2 from
0.06 at -FS to 2.09 at +FS. Because the class-AB coupling term is the same
in both halves, the differential response does not depend on this law as
long as the smaller half stays in the exponential region.

2.3 Measured on the core alone
------------------------------

benches/core.sp runs kf_split, kf_integ and kf_diff on bench bias lines at
I_f = 89/96 iptat, the typical code, with the specification's source and
loads. ``make core`` runs it through benches/design_runs.toml, which is not
part of CI. The figures below come from such runs on the schematic. The
-3 dB frequency is uncalibrated, since I_f is fixed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at 1 kHz (dB)
     - -3 dB (kHz)
     - Peaking (dB)
     - THD at FS (dBc)
     - Output offset (nA)
   * - tt
     - -0.03
     - 24.01
     - 0.04
     - -48.6
     - -19.1
   * - ss_cold
     - -0.12
     - 18.58
     - 0.01
     - -47.6
     - -20.3
   * - ff_hot
     - 0.02
     - 31.90
     - 0.08
     - -43.7
     - -17.3

The THD column comes from a scratch variant of the bench with a full-scale
1 kHz tone. The output offset is the input node's 0.4 V over the source's
20 Mohm.

2.4 Supply current
------------------

The table gives the quiescent current of each block in units of I_f at tt,
with no input and the clock stopped after calibration. The figures come from
a scratch copy of the powerup bench with one supply source per block, on the
extracted core with the other blocks' schematics: the earlier column at code
30 (I_f = 96.9 nA, 4.38 uA in all), the present one at code 31
(I_f = 97.9 nA, 3.88 uA in all).

.. list-table::
   :header-rows: 1

   * - Block
     - Earlier
     - Now
     - Budget
   * - kf_split
     - 6.21
     - 5.47
     - 6
   * - kf_integ
     - 22.78
     - 18.66
     - 18
   * - kf_diff
     - 11.79
     - 11.44
     - 12
   * - kf_dac
     - 4.42
     - 4.05
     - 3.9 (with kf_replica and kf_comp)
   * - kf_replica, kf_comp
     - 0.01
     - 0.01
     -
   * - total
     - 45.2
     - 39.6
     - 40

Every level copy of kf_integ runs at I_f/2 except the g copies of the
second states (section 2.1), which saves 4 units. The splitter's replica
stack runs at I_f/2 and its nfet cascode gate at about I_f/4; the pfet
cascode gate stays at I_f/2, because at I_f/4 the core alone lost 0.9 dB of
THD at ff_hot. The differencer's standing current is 4.33 I_f, where full
scale needs 4; at 4 I_f the core alone gave -41.8 dBc at ss_cold, and at
4.15 I_f -43.9 dBc at ff_hot with little room. Its cascode gate stays at
I_f/2, since at I_f/4 ss_cold fell to -32 dBc. kf_dac opens the dump
switches of its unused legs when cal_en falls (kf_dac's 0.35 units of dump
current). kf_dac's 1.03 units of iptat are the bench's own PTAT current.
The powerup bench also prints the current with a DC input of 2 I_Q
(idd_dc_ua).

2.5 Random part of the cutoff
-----------------------------

The core alone on bench bias (schematic, 16 or 32 samples at tt) spreads
its -3 dB frequency by 3 to 5 % sigma and its gain by 0.4 to 0.5 dB sigma.
Replacing groups of devices by ideal sources in scratch variants of the
bench gave the contributors below. Each variant draws its own samples, so
each sigma is uncertain by about 20 %.

.. list-table::
   :header-rows: 1

   * - Variant (tt, schematic)
     - Samples
     - -3 dB sigma (%)
     - Gain sigma (dB)
   * - whole core
     - 16
     - 3.1
     - 0.41
   * - ideal splitter, two readers for kf_diff
     - 32
     - 3.6
     - 0.47
   * - as above, ideal pb sources in kf_integ
     - 32
     - 1.7
     - 0.32
   * - as above, ideal nb sinks in kf_integ
     - 32
     - 2.7
     - 0.44
   * - as above, both ideal
     - 16
     - 1.7
     - 0.19
   * - pb sources 4x and nb sinks 1.6x the area
     - 16
     - 3.6
     - 0.26

The level copies' sources and sinks lead. Each state node takes I_f per
copy from a pb source and returns it through an nb sink, so their mismatch
leaves a constant current on the node. On the first states it acts as
damping that the prototype does not have, and on the second states as an
error in b1, and both move the gain and the -3 dB frequency together, which
is the correlation seen in the whole circuit. The sources and sinks work in
weak inversion with 0.07 to 0.24 V across them, so only area lowers their
mismatch.

A second set of core runs printed each node's net constant current (its pb
sources less the nb sinks of its copies) from the operating point of every
sample (schematic, tt, seed 7). A single pb source spreads by 1.56 % and a
single nb sink by 1.18 % sigma (32 samples), and the nodes' net currents by
2.9 to 4.1 % of I_f (96 samples). A linear fit on the sums of the two halves' net
currents explains 56 % of the variance of the -3 dB frequency and 73 % of
that of the gain. An earlier fit over 32 samples with nine terms had given
about three quarters for both, which overstated the first. Section 7 takes
the analysis further.

3. Calibration
==============

kf_replica charges a ramp capacitor with k I_f and compares it with the
gate-source difference of a threshold pair at 64:1 density (8 core fingers
at I_f and one at 8 I_f). Its ramp and vhi pins are images of the pair's low
and high nodes through one nfet follower that is time-shared between them,
so the follower's VGS cancels. The threshold pair, its copy and the
replica's nfet lines take core units from pb.

The ramp capacitor is the core's 10 pF less the 0.78 pF that the
comparator's input adds, and the ramp node carries the matched gate load of
the exponential devices and 0.22 pF of wiring load, the mean wiring and
well capacitance that extraction finds on a core state node. The wiring
share is held as wiring rather than as MIM area, because the MIM moves by
11 % with its corner and the wiring does not. The search keeps the largest
code whose ramp has not crossed, so the cutoff lands up to one DAC step
below the ramp's target, 1.2 % near code 18 and 0.8 % near code 60. Its lower plate follows a copy
of the low node through a flipped follower, so a low node still settling
after a code step moves the ramp with it.

The ramp current comes from two units of the core's geometry on pb, so it
shares the pb diode, its feed and the DAC with the core's sources, and its
error against them is that of two core units. A splitter of 21 small
identical units in their own well sends 17 shares to the ramp and 4 to the
floor, so k = 2 x 17/21 = 34/21. The first cut took the ramp current from a
separate 16 um^2 copy of the DAC's sum diode through a mirror of 3 um^2
units, an estimated 4 % sigma of the ramp current against the core's (from
the device areas and the single-device sigmas of the core bench). k was set with
the extracted core, whose level copies lower the cutoff at a given I_f by
about 5 %. The calibrated cutoff is 24.59, 23.75 and 25.88 kHz at tt,
ss_cold and ff_hot at codes 31, 58 and 9 (``make targets``, extracted
core). The spread over the
corners, about 7.5 %, is outside the 1.5 % systematic budget, and its causes
(the level copies' lag below, and n of the 64:1 span against the core's)
are not corrected yet.

The level copies' share of the spread was found with the core bench on the
schematic. Running the g copies of one pair of state nodes at I_f/2 (one
W = 12 um half as the diode) leaves every quiescent current within 3 %, but
moves the core's -3 dB frequency as the table below gives (copies of the
earlier design, all at I_f). The lag of a g copy raises the loop's Q and with it the -3 dB frequency, and the lag grows
towards ff_hot, so the copies as drawn lower the cutoff by a corner-dependent
amount of several percent. A faster copy costs current (section 2.4), and the
replica cannot model the lag, so this term is not corrected.

.. list-table::
   :header-rows: 1

   * - g copies at I_f/2
     - ss_cold
     - tt
     - ff_hot
   * - g1l, g1r
     - +2.2 %
     - +3.8 %
     - +5.0 %
   * - g2l, g2r
     - +2.0 %
     - +5.2 %
     - +7.8 %
   * - all six, with gul and gur
     - +4.5 %
     - +9.5 %
     - +13.6 %
   * - gul and gur only
     - +0.2 %
     - +0.4 %
     - +0.5 %

kf_cal drives the reset phases from the clock: ramp_short shorts the ramp
capacitor in the first reset cycle, so a reset moves no charge through it,
and ramp_settle holds the ramp on the follower from the second cycle until
the falling edge before release. kf_dac drives pb through an amplifier from
the diode's drain while reg_en is high, so pb follows a code step within
the reset. benches/code_step.sp steps the code by 16 LSB both ways at the
reset edge and reads the ramp current at release: the error was 0.001 LSB
at tt and 0.026 LSB at ss_cold (extracted core, k = 34/21).

The pb amplifier's loop is checked by benches/pb_loop.sp, which copies
kf_dac from the netlist under test with the amplifier's output on a pin of
its own, loads pb and nb with gate area equal to the core's, and breaks the
loop for .ac by voltage and current injection. It gave 66 to 72 degrees of
phase margin and 0.7 to 1.5 MHz of unity-gain frequency over codes 0 and 63
at the three corners, and pb moves by 13 to 18 uV between the search and
operation (unit current -0.02 to -0.03 %), because the amplifier's offset
reaches pb only through the diode's drain conductance. The row
stability_pb_amplifier holds 45 degrees.
The code register takes the comparator's decision on the falling edge after
the sample, init lasts 12 cycles, and done comes 140 us after en.

kf_comp has an lvt input pair of W = 80 um, L = 8 um with its wells on vdd,
nfet diode loads of W = 4 um, L = 20 um with cross-coupled W = 1.4 um
devices, an nfet second stage with a pfet mirror and a pfet third stage.
benches/comp_offset.sp sweeps the comparator alone slowly up and down
through its trip point, and the comparator_offset row holds the offset
sigma over 16 samples at tt within 1 mV. The figures below come from
``signoff sim`` runs of that bench and of benches/comp_delay.sp on the
schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Offset sigma, 16 samples (mV)
     - 0.53
     - 0.54
     - not run
   * - Delay t_d at the ramp slope (ns)
     - 270
     - 245
     - 280
   * - Current during calibration (uA)
     - 2.71
     - 2.64
     - 2.78

A further 64 samples at tt with another seed gave 0.89 mV, so the 16
samples of the row are a favourable draw. The comparator's input now loads
the ramp with about 0.96 pF between the ramp's foot and the crossing, 0.78 pF
more than before, and the ramp capacitor is smaller by that much.

kf_cal searches with 20 start cycles. init is high for the first 12, while
the bias lines are boosted and the integrator halves are shorted, and the
replica gets one whole reset before the first ramp.

4. Layout
=========

kf_split, kf_integ and kf_diff are drawn by layout/BLOCK.tcl in Magic from
the kit's device generators, each device with its own guard ring, and
``make layout`` writes build/layout/BLOCK.gds. Each script holds its sizes in
one table at the top. The wiring is one m3 trunk per net above each row, m2
stubs down to the terminals and one m4 spine per net across the rows, and
the ports are labelled on m4. In kf_integ each exponential device is drawn
as two W = 12 um halves in ABBA order with its partner of the other half,
in one row with a dummy at each end, and the four capacitors sit in one row,
each pair side by side. signoff/BLOCK.toml judges each block alone (DRC,
LVS, extraction and its gain at 1 kHz from benches/block_BLOCK.sp at the
three corners), and the whole filter simulates the extracted core.

The state nodes of kf_integ carry 186 to 248 fF of extracted wiring and well
capacitance besides the 10 pF, of which 70 to 107 fF is well to substrate
(signoff extract of the first drawn version). The a1 nodes carry about
105 fF and the input nodes about 160 fF.

5. Crossings
============

``make crossings`` runs the shortest bench of each block once at the
crossings of the specification's ranges: slow and cold at 1.98 V
(ss_cold_hv), fast and hot at 1.62 V (ff_hot_lv), and the passives against
the transistors (ss_passives_low: slow and cold with res and cap low;
ff_passives_high: fast and hot with res and cap high), each with the iptat
of its temperature and resistor corner. The figures below come from its run
on this tree, with the core extracted from its layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_hv
     - ff_hot_lv
     - ss_passives_low
     - ff_passives_high
   * - Whole filter: code, cutoff (kHz)
     - 55, 24.40
     - 13, 26.15
     - 18, 23.61
     - 47, 26.22
   * - Whole filter: gain at 1 kHz (dB)
     - -0.04
     - 0.20
     - -0.21
     - 0.33
   * - Largest ramp residue at a release (uV)
     - 174
     - 467
     - 239
     - 274
   * - Block gains: kf_split, kf_integ, kf_diff (dB)
     - 0.01, -0.31, -0.17
     - 0.00, 0.03, -0.14
     - 0.01, -0.36, -0.17
     - 0.01, 0.05, -0.15
   * - Comparator delay (ns), current (uA)
     - 261, 2.72
     - 268, 2.71
     - 253, 2.58
     - 268, 2.77
   * - DAC span (max/min of nominal), DNL (LSB)
     - 1.39/0.70, 0.04
     - 1.40/0.70, 0.05
     - 1.40/0.70, 0.04
     - 1.39/0.70, 0.05

Every block works at every crossing and the cutoff and gain limits hold at
the iptat of each crossing. The ramp residue exceeds the 0.3 mV aim at
ff_hot_lv, where it moves the crossing time by about 0.4 %, and the cutoff
found there is included in the figure above.

The search keeps the largest code whose ramp has not crossed, so for any
iptat the cutoff lies within one code step below the ramp's target.
``make targets`` takes the target from the trial ramp that crosses nearest
its sampling edge, with the DAC's 63 + code scaling and 0.27 us of
comparator delay, and gives the lowest cutoff as the target less one code
step. The table below comes from its run on this tree (extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code found
     - Cutoff found (kHz)
     - Target (kHz)
     - Lowest, one step below (kHz)
   * - tt
     - 31
     - 24.59
     - 24.72
     - 24.46
   * - ss_cold
     - 58
     - 23.75
     - 23.93
     - 23.73
   * - ff_hot
     - 9
     - 25.88
     - 26.19
     - 25.83
   * - ss_cold_hv
     - 55
     - 24.40
     - 24.52
     - 24.31
   * - ff_hot_lv
     - 13
     - 26.15
     - 26.17
     - 25.83
   * - ss_passives_low
     - 18
     - 23.61
     - 23.81
     - 23.52
   * - ff_passives_high
     - 47
     - 26.22
     - 26.26
     - 26.02

The cutoff after calibration therefore stays within 23.52 to 26.26 kHz for
any iptat at these corners, 0.10 % and 0.9 % inside the limits. The lower
end has little margin. The targets still spread by 10 % over the corners,
about 9 % of it between ss_cold and ff_hot, from the level copies' lag and
the threshold's n against the core's (section 3), and about 0.5 % between
the MIM corners at one transistor corner, which no term found so far
explains.

signoff/kologfilter_search.toml runs the whole search where it ends worst.
At ss_passives_low and ff_passives_high iptat is stepped across the code
change nearest its value, and at ff 1.98 V 0 C, ff_hot and ff 1.62 V 70 C
iptat is set so that the search clears its last bit, with en 20 ns after a
clock edge and a DC input of I_Q.

6. Mismatch runs
================

``make mismatch`` runs the response bench over 48 samples of another draw
than CI's (seed 48) at tt and at ss_cold, on the extracted core. Its run on
this tree gave the figures below; it ends with an error because the rows
are missed.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - Cutoff mean, sigma (kHz)
     - 24.54, 1.12 (4.5 %)
     - 23.66, 1.15 (4.9 %)
   * - Cutoff range (kHz), samples outside 23.5 to 26.5
     - 22.62 to 26.79, 14
     - 21.44 to 25.92, 21
   * - Gain mean, sigma (dB)
     - 0.11, 0.46
     - -0.16, 0.51
   * - Gain range (dB), samples outside 0.5 dB
     - -0.92 to 1.26, 13
     - -1.28 to 1.10, 15
   * - Codes
     - 24 to 39
     - 50 to 63

The random part is about 5 % sigma, against the 1.2 % budget, and is led
by the level copies of the core (section 2.5); the 16 samples of CI's draw
give 3.2 %, lower than the 18 % uncertainty of a 16-sample sigma
explains, so CI's draw understates the spread. At ss_cold 13 of the 48
samples end on code 63, so the trim range runs out there as well. The
earlier run of this draw, on the tree before the splitter's follower went
to a fifth of its density, gave 0.39 and 0.44 dB of gain sigma, and the 16
samples of CI's draw give 0.37 dB both before and after the changes of
this round.

7. Rows still open
==================

Two rows that hold the filter over mismatch stay open in signoff/pending,
with the attempts below, and so does supply rejection. The figures name their runs. Samples of different
netlists are different draws, so a sigma from 16 samples is uncertain by
about 18 %.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Cutoff over mismatch
     - Gain over mismatch
   * - 1. Exponential devices as common-centroid halves, comparator sized
       for 1 mV, ramp from 13 mirror units (CI run, 16 samples at tt)
     - 22.43 to 25.91 kHz, 5 outside
     - -0.95 to +1.08 dB, 6 outside
   * - 2. pb sources at 4 times and nb sinks at 1.6 times the area (core
       bench, schematic, 16 samples)
     - core 3.6 % sigma, no gain
     - core 0.26 dB sigma
   * - 3. Strong-inversion pb sources, W/L = 1/40 as three L = 20 um devices
       in series (core bench, schematic)
     - not viable: 0.45 V needed across each source, the node leaves 0.24 V
     -
   * - 4. Level copies at lower current or larger area in several variants
       (core bench, schematic, 96 samples at tt)
     - core 2.87 % sigma at best, against 2.95 %
     - core 0.30 dB sigma at best, against 0.51 dB
   * - 5. Ramp current from two core units on pb through a splitter, first
       states' copies at I_f/2 (response bench, extracted core, 16 samples
       at tt)
     - 22.88 to 26.43 kHz, 2 outside, 3.5 % sigma
     - -0.35 to +0.72 dB, 1 outside, 0.31 dB sigma

Attempt 4 printed each node's net constant current in every sample. About
60 % of its variance is common to all nodes and comes from the one pb diode
and the one nb diode that every copy shares; the rest comes from each
node's own sources and sinks. The -3 dB frequency moves by +0.23 % per % of
I_f on the sum of the first states' node currents and by -0.47 % on the
second states', and the gain by -0.065 dB per % on the first states'. With
ideal copy currents the core alone still spreads by 1.9 % and 0.24 dB
(exponential devices, readers and class-AB devices), so neither row can be
closed by the copies alone. Inside kf_integ the node currents cannot cancel
by construction: a diode whose source is the state node draws its current
from it, a follower trades the current error for an offset of similar size,
and a nulling loop needs a reference with the same mismatch. A reference of
four units for each of nb and its feed brought the core to 2.63 % and
0.30 dB in the same runs, at 3 units of I_f more supply current, which the
supply_current row cannot carry.

The calibration path was the other large term. Attempt 5 removed the
separate copy of the DAC's sum and the small mirror units from the ramp
current (section 3), which took the whole filter from 4.5 % (CI run of
attempt 1) to 3.5 % sigma,
now close to the core's own 3 %. The remaining spread is the core's.

Supply rejection is the third open row. Its attempts, each with the ripple
bench at ss_cold over its 8 mismatch samples on the extracted core (the
corner that misses worst), against 32.53 to 36.03 dB with all 8 outside for
the tree before them:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Supply rejection at ss_cold
   * - 1. Trunks of kf_integ and kf_diff ordered so that each half's nets
       have their mirror image's neighbours, over matched spans (a branch of
       the layout, not kept)
     - worst sample 1.5 to 2 dB lower than with the first order, whose
       asymmetry cancels part of the ripple carried by the standing input
       current; the order went back
   * - 2. Splitter's follower and its replica at a tenth of their density
       (W = 50 um), so that the replica's pfet source stays in saturation
     - 36.42 to 41.83 dB, 4 outside; the follower loop's phase margin fell
       to 45.5 degrees at tt (split_loop bench)
   * - 3. The same at a fifth of their density (W = 25 um), kept
     - 35.68 to 40.36 dB, 4 outside; phase margin 47.5 degrees at tt

Attempt 3 halved the ripple current that reaches the input (7.9 to 13.7 nA
against 13.2 to 19.4 nA), which shows that level s followed the supply
through the replica's source. The remaining part enters through the core's
state nodes (section 11, "Supply rejection fell on the extracted core"); a
tenth of the density gains a further 0.7 to 1.5 dB only, at 2 degrees of the
follower loop's margin, so the row stays open.

8. Model
========

model/kf_model.sv is a real-number model of the whole filter. It holds the
four states with each half's own I_f, C and n and the class-AB coupling
term, the DAC law I_f = g (f + code) iptat / 96 with a settling lag, the
replica (reset level, k = 34/21, ramp capacitance, threshold n V_T ln 64
with n following the pair's current), the comparator's offset and delay,
supply rejection as a coefficient and noise as an input-referred density.
The model bench (benches/model_bench.py) sets its parameters at each corner
from three decks of the same run: the DAC and the threshold at five codes
and at 0, 27 and 70 C with one ramp transient, the whole filter at codes 16
and 48 for the core's n, and the transistors' own search (kf_dac,
kf_replica and kf_comp with kf_cal in d_cosim, the core's gate area on pb
and nb as loads), whose code the whole filter's .ac then measures. The ramp
capacitance is an effective figure, fitted so that the model's ramp crosses
where the transistors' did at code 31.

The figures below come from the model bench of the CI run at each corner,
with the extracted core. At ss_cold and ff_hot the model's search ends one
code above the transistors', because the targets there lie within 0.15 of
a code step of the next code (section 5), so a small difference in the
crossing time moves the code by one.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Transistors: code, cutoff (kHz)
     - 31, 24.592
     - 58, 23.748
     - 9, 25.884
   * - Model: code, cutoff (kHz)
     - 31, 24.602
     - 59, 23.911
     - 10, 26.209
   * - cutoff_error_pct
     - 0.04
     - 0.69
     - 1.26
   * - Core n, threshold n
     - 2.43, 2.19
     - 2.85, 2.26
     - 1.99, 2.05
   * - Comparator delay (ns)
     - 254
     - 270
     - 228
   * - Model cutoff at 0, 27, 70 C with the code of 27 C (kHz)
     - 23.72, 24.60, 26.42
     - 23.15, 24.02, 25.81
     - 24.50, 25.38, 27.20
   * - drift_pct (stretch row, 3 % max)
     - 7.39
     - 7.45
     - 7.17

The drift row is missed at every corner. With the code held, iptat over
V_T stays fixed, but the core's effective n falls as temperature rises, so
the cutoff rises by about 7 % from 27 to 70 C. A single calibration does not
hold the cutoff over temperature, and the power-up calibration covers it.
Holding it would need a bias that tracks n.

The planted threshold fault (the pair at 32:1) moves the model's threshold n
to 1.81 and its cutoff to 20.36 kHz at code 14. The model still agrees with
the transistors (0.006 %), because both follow the same replica, so
model_agreement cannot catch it; function_typical does (-5.39 dB at 25 kHz).

The long records run on the model only (tt parameters, make model-run,
then the targets below). The model is exactly linear in the differential
with matched halves, so its distortion figures are the numerical floor and
say nothing of the transistors'. The noise density and the supply
coefficient are parameters that the bench leaves at zero, and the
comparator's offset is folded into its measured delay.

.. list-table::
   :header-rows: 1

   * - Target
     - Record
     - Result
   * - make model-linearity
     - THD from FS/16 to 2 FS
     - -248 to -225 dBc (numerical floor)
   * - make model-spectrum
     - 65536 samples at 1 us, full-scale tone near 1 kHz
     - -241.8 dBc THD, 219.4 dB SNR (numerical floor, no noise)
   * - make model-calibration
     - 0, 27 and 70 C, iptat at 0.9, 1.0 and 1.1 of nominal
     - codes 17 to 45, cutoff 24.42 to 24.89 kHz

9. Calibration logic
====================

The logic bench (benches/logic_bench.sh) runs two Icarus benches. The
self-checking bench (tb/kf_cal_model_tb.sv) pairs kf_cal with kf_model and
checks all 64 target codes, crossings 10 ns before and after the 16th edge
at codes 1, 27, 32 and 63, and en dropped in the start window, in the third
ramp and after done, with a fresh search after each. The reset test
(tb/kf_cal_reset_tb.sv) starts en unknown, then low, then high, and reads
every output 1 ns after every clock edge. In its run at tt both printed 0
(33 checks, 861 output samples). A copy of kf_cal with code_q's reset
removed gave 880 unknown outputs, and the planted cmp_early fault gave 12
failures.

flow/ runs the stock OpenROAD flow on kf_cal with sky130_fd_sc_hd at the
slow (ss_100C_1v60) and fast (ff_n40C_1v95) corners with 5 % derate. en and
cmp are asynchronous and synchronised inside kf_cal, so they carry a 10 ns
max delay with hold set false. Every output carries a 10 ns max delay from
its clock edge with the clock tree included, because the ramp's length runs
from the ramp_rst edge to the cmp sampling edge. Its run gave no violation,
5.66 ns of setup slack (ramp_rst at the slow corner) and 0.112 ns of hold
slack, at the flow's repair margin of 0.1 ns. Done comes at the 140th edge,
about 139.7 us after en.

10. Fourth-order Chebyshev version
==================================

design/kologfilter4.spice is a fourth-order low-pass with 0.1 dB of ripple
and its band edge at 25 kHz, synthesised in state space by the method of
the second-order filter. It takes the normalised coefficients of the
Chebyshev paper ("Current-Mode Differential Fourth-Order Class-AB
Log-Domain Chebyshev Filter Design", Table 1, 0.1 dB) in the companion form

.. code-block:: text

   x1' = w0 x2    x2' = w0 x3    x3' = w0 x4
   x4' = -b0 x1 - b1 x2 - b2 x3 - b3 x4 + a0 u

with b0 = a0 = 0.82851, b1 = 2.02550, b2 = 2.62680 and b3 = 1.80377, split
into halves with the class-AB coupling term. kf_integ4 holds the four
state pairs in the style of kf_integ. Node 4 reads the other half's x1, x2
and x3, and b3 is a constant pb source on node 4. The top reuses kf_split,
kf_diff, kf_dac, kf_replica (k = 34/21) and kf_comp, and kf_cal calibrates
it by the same search. scripts/kfcheby.py checks the state space against
the Table 1 polynomial (0.1 dB ripple, -3 dB at 30.42 kHz) and solves the
reader widths against the kit's narrow-channel shift.

The level copies lag by about 5 degrees per integrator at w0, which peaks
the high-Q pair (Q of 2.18) by 12 dB. The b, a0 and b3 devices are drawn 26
to 32 % above the ratios to make up for it. The figures below come from
the CI run of signoff/kologfilter4.toml at the three corners (schematic
with estimated wire loads).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Row
   * - Calibrated code
     - 31
     - 58
     - 9
     -
   * - Band edge (kHz)
     - 28.91
     - 28.59
     - 28.92
     - 23.5 to 26.5, missed
   * - Passband ripple (dB)
     - 0.40
     - 0.76
     - 0.99
     - 0.5 max, missed at 2 corners
   * - Gain at 1 kHz (dB)
     - 0.06
     - -0.19
     - 0.31
     - within 0.5, met
   * - Supply current, quiescent (uA)
     - 6.01
     - 6.04
     - 6.05
     - 5.7 max, missed

The calibration holds the band edge to 1.2 % over the corners, so the miss
is systematic. The oversized readers that hold the Q also move the band
edge up by about 15 %. Integrating capacitors of 11.6 pF for the same k
(one run at the three corners) lowered the lag's share of the response, the
oversized readers then over-damped it, and the band edge fell to 11 to
24 kHz, so the capacitors went back to 10 pF. The edge needs the readers
retrimmed together with a new k or C. The companion form is sensitive: a
2 % change in b0 alone takes the ideal ripple from 0.1 to 0.42 dB, so a
leapfrog or biquad-cascade form, or faster copies, is the likely next step.
The supply row's 5.7 uA is the second-order filter's 40 units of I_f with
the integrators' 18 units doubled for four pairs of states, at 98 nA. The
three missed rows stand in signoff/pending.

11. Design failures
===================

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

Halves of a device read 4 % strong
  The layout draws each W = 24 um exponential device as two W = 12 um
  halves, and the kit's models give the pair 4.1 % more current. The LVS
  merges them, so it matched, but the extracted kf_integ read 0.35 dB under
  its schematic. The schematic now describes the halves and the a copies as
  the fingers that are drawn, and the differencer's readers were widened to
  W = 11.82 um to centre the gain again.

Magic counts the MIM plates twice
  Magic adds 84 aF per um^2 between the m4 over a MIM top plate and the m3
  bottom plate, on top of the kit's MIM model, which put 0.43 pF on each
  10 pF capacitor with the generator's full contact. The top plate is now
  contacted over 5 % of its side, which leaves about 30 fF.

A layout helper hid Magic's own command
  The first script defined its own snap command, which hid Magic's and broke
  the generator, and Magic's box values took lambda units, so every
  position came out doubled and the LVS saw 89 nets. The scripts set units
  internal and the helper was renamed.

Spines that did not reach their trunks
  The state-node spines under the capacitors sat to the right of their
  trunks, which were only extended to the left. Their via3 pads floated and
  the LVS split v1l from v2r. Trunks now extend to the spine on either side.

The splitter's follower sagged with the signal
  The plain follower that held level s carried 2 uR, so s sagged at the
  peaks and the core alone gave -39.3 dBc at ff_hot (the whole filter
  -39.99 dBc). A flipped follower holds s (section 2.2).

The extracted core started up slowly
  On the extracted core the powerup bench settled at 156.8 us at tt in one
  run and 163.8 us in another, and the output swung to -7 uA. The input
  node rose to 6.5 V before the splitter's cascode gate was up, and the
  state capacitors powered up at random levels, so the states started far
  from equilibrium and slewed back at I_f. A weak nfet now carries the input
  around the cascode, and kf_integ shorts its halves while init is high.
  Every corner then settled at done, 140.5 us.

Half copies drifted with the narrow-channel shift
  The first try at a copies of I_f/2 used half-width sources and sinks, and
  the kit's narrow-channel shift left 7 % of I_f on each node, which moved
  the gain by -1 dB. The widths were set by simulation instead (section 2.1).

Resizing alone did not reach 1 mV of offset
  With the input pair's wells on its tail, the pair stayed saturated at the
  ramp's foot at ff_hot only with weak-inversion loads, which need a large
  area, and the lvt second stage needed a high first-stage gain. About 500
  sizings of that topology (scratch decks) found none under 1 mV sigma
  faster than about 400 ns. The wells went to vdd, which frees headroom
  through the body effect, and the second stage became an nfet pair.

The comparator's power-down left 13 nA
  The sink gates on the comparator's new nfet bias line held it up for tens
  of microseconds after cal_en fell. A pull-down on the line brought the
  idle current to 1.2 nA.

The comparator's input moved the cutoff 7 % up
  With its wells on vdd the pair's gate-to-well capacitance is no longer
  bootstrapped by the tail, and the ramp load rose from 0.18 to 0.96 pF.
  The ramp capacitor was reduced by the difference.

The pb amplifier slowed the DAC's sum node
  The tail of the amplifier that regulates pb during calibration loaded the
  DAC's sum node with 140 um^2 of gate, and that node became the slowest
  after a code step (0.8 us at ss_cold). Its tail is now 35 um^2.

Supply rejection fell on the extracted core
  The whole filter on the extracted core gave 33.1 to 46.9 dB of supply
  rejection, and ss_cold missed in every sample (35.4 dB with no mismatch).
  A ripple variant of the core bench gave 47.6 dB at ss_cold on the
  schematic and 40.0 dB on the extraction, with kf_dac a further 4.5 dB.
  The state nodes ride on vdd through their capacitors, and the extraction
  puts 186 to 248 fF on them to the substrate, unequal between the halves
  (v2l 236 fF, v2r 248 fF), so ripple drives a differential current into
  them. A further path was level s, whose replica's pfet source left
  saturation at 1.62 V and 0 C; the follower and its replica now run at a
  fifth of their density, which halved the ripple current at the input.
  The state nodes' part is not fixed (section 7).

The pb loop had little phase margin
  The loop that regulates pb integrates twice, through the amplifier into
  the pb load and through the diode into its drain node. With 0.29 pF on the
  drain that node's pole sat at the crossover, which left 38 to 43 degrees
  (pb_loop bench, worst at code 63). The drain now carries 0.65 pF, which
  gives 66 to 72 degrees.

Opening the dump legs at done moved the output
  With the DAC's dump switches opened by reg_en, the unused legs' drains rose
  to vdd at done and kicked the iptat line by 0.67 mV at ss_cold, and the
  output left its 1 % band until 144.0 us. They open with cal_en, three
  cycles earlier while pb is still regulated.

A series-stacked level copy read low
  Two W = 12 um fingers in series as a copy at I_f/4 sat 8 to 10 mV below
  the unit pair, because the kit's models do not treat a series stack as one
  longer device, and the core's cutoff fell from 24.0 to 18.5 kHz (core
  bench). A copy that gates translinear devices keeps the unit's geometry
  and density, so it is one finger at I_f/2 at least.

The model's distortion record read its own start-up
  The first linearity record read -100 dBc, which was the tone's start-up
  transient in the window. Each tone now settles for 200 us and the window
  spans whole periods, and the record reads the model's numerical floor.

The fourth-order filter's high-Q pair peaked by 12 dB
  The level copies' lag of 1 to 2.4 degrees at 10 kHz raised the Q of the
  2.18-Q pair. Running the g2 and g3 copies at 2 I_f halved the peak to
  6 dB, and the b, a0 and b3 devices are now drawn 26 to 32 % high.

Half-current sinks of kf_integ4 drifted with the corner
  The W = 2.21 um nb sinks read 0.991, 1.015 and 1.035 of I_f/2 at ss_cold,
  tt and ff_hot, which left -1.2 to -4.2 % of I_f on the state nodes and
  moved the gain by -0.57 to +0.45 dB. Every copy of kf_integ4 now runs at
  I_f from unit sources and unit sinks, which brought the node currents to
  within -0.1 to -1.1 % and the gain to -0.25 to +0.13 dB (core bench).

Unit pb sources read 1.1 % low at the state node's drain level
  At 0.24 V of drain voltage a W = 16 um source gave 0.988 to 0.990 of I_f
  at every corner, so kf_integ4's copy sources are drawn at W = 16.18 um.

The band-edge measure jumped with the ripple's shape
  Both the last return to the 1 kHz gain and the point 0.1 dB below it
  jumped to 10 to 13 kHz whenever a valley dipped below that level. The
  edge is now taken where the gain last leaves the response's own ripple
  band.

A long-channel level copy drifted with the corner
  A W = 12.88 um, L = 8 um copy pair trimmed to zero offset at tt drifted by
  -1.8 and +2.2 mV at ss_cold and ff_hot, because the threshold's length
  dependence moves with the process corner. The copies stay on the unit.

The ramp splitter was slow
  The first splitter of the ramp current used 21 units of the core's
  geometry. Their common node and gate line left 0.61 LSB at release after
  a 16 LSB code step at ss_cold (code_step bench). Units of 16 um^2 leave
  0.03 LSB and still hold the ratio within 0.3 %.

vlnggen named its library ".so"
  ngspice vlnggen names its library after the first .v argument, and with
  only .sv sources it wrote a file called ".so". The make rule links the
  wrapper in under a .v name.

Rounding band below the lower limit at the slowest crossing
  At ss, 1.62 V, 0 C with the passives low, iptat just past a code change
  left the cutoff at 23.48 kHz (code 17). The ramp's target sat near
  23.76 kHz there, and the search can land a whole step (1.2 %) below it.
  Moving 0.4 pF of the ramp's MIM to pfet gate load cancelled the MIM
  corner's share of the spread but added a process share of about the same
  size, so it was not kept. A ramp capacitor 0.4 % large centred the band
  between the extreme crossings, but it was an offset chosen to centre the
  corners, which the plan rules out, so it was taken out again. The ramp had
  carried the core node's 0.22 pF of wiring as MIM area, which follows the
  MIM corner while the wiring does not. It now carries that share as wiring,
  which raised the lowest cutoff to 23.52 kHz.

Output settled after 150 us when the last bit was cleared
  With en just after a clock edge and the last ramp clearing its bit, the
  final code step and the hand-over at done left the output 1.7 % low near
  145 us, and it settled 150.5 to 151.6 us after en at the fast corners.
  Every earlier run ended on an odd code with en 0.5 us before an edge, so
  none had a final code step. The search now starts four cycles sooner.
