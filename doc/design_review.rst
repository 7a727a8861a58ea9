===========================
kologfilter design review
===========================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it,
who worked concrete cases by hand from the kit's model files. A second reading
of the plan and the specification added cases S1 to S3. The table gives each
failing case, its severity, the fix, and the test or run that covers it now.
"Not covered yet" means that no run of the project shows the fix. Section 2
holds the review of the changes made to the plan during the first cut.

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - ss_cold at 1.62 V. Two stacked pfet VSG and a sink need 1.7 to 2.0 V.
     - Each branch of kf_integ holds one pfet VSG between a current source
       and a sink. The state nodes sit 0.2 to 0.3 V below vdd, their level
       copies one VSG lower.
     - ``make characterise`` (VSG at three corners); response, distortion
       and ripple at ss_cold in every ``signoff run``. The forced 8 I_Q
       operating point at ss_cold is not covered yet.
   * - R2
     - serious
     - Shot noise at I_Q = I_f gives 57.7 dB.
     - I_Q = 2 I_f, so full scale is 8 I_f. The level-copy sinks of kf_integ
       were enlarged to 64 um^2 after they were found to dominate.
     - noise bench at every corner, which prints the three largest device
       contributions (at tt the class-AB level-copy sinks of kf_integ, about
       100 to 130 pA each).
   * - R3
     - serious
     - Bias lines take 9 to 140 us to slew after en, so the first bits see a
       low ramp current.
     - The iptat diode stays biased while en is low, init boosts pb and nb
       during the start window, and iramp has its own branch from the DAC
       sum. The first cut still read bit 5 wrongly at ss_cold and ff_hot
       (codes 31 and 32 in place of about 59 and 9), because the replica's
       reset level is set up only by a rising edge of ramp_rst, and that
       edge came with en while iramp was still settling. The start window is
       now 24 cycles, with ramp_rst armed for its last 4 (section 2, C5).
     - response and powerup at every corner (codes 52, 26 and 5 at ss_cold,
       tt and ff_hot), which print the ramp slope after each release
       (benches/releases.ctl). pb and nb settle in 12 to 36 us.
   * - R4
     - serious
     - A lagging ramp line biases the ramp mean when the code changes at the
       start of a ramp.
     - The code changes at the first edge of a 4-cycle reset. The iramp line
       settles to 0.1 % in 1.2 to 1.4 us after a code step.
     - ``make logic-test`` (all 64 targets with a DAC lag), response at
       ff_hot.
   * - R5
     - serious
     - A reset through a weak-inversion diode leaves 19 mV at release.
     - See kf_replica. The ramp residue at release is measured by the
       ``comp-delay`` make target.
     - response and powerup print the residue at each release. A
       ``signoff sim`` of response at tt (schematic) gave -2.2 to +0.4 mV, well above the 0.15 mV aimed at, so the fix is not
       met yet (cutoff_mismatch in signoff/pending).
   * - R6
     - serious
     - A comparator at 50 nA has about 2 us of delay.
     - kf_comp runs near 2 uA during calibration and the ramp ratio k is
       raised for its delay.
     - comp_delay runs at three corners (design notes).
   * - R7
     - serious
     - A pfet_01v8 input pair leaves saturation at ss_cold.
     - See kf_comp.
     - comp_delay common-mode sweep at ss_cold and ff_hot (design notes).
   * - R8
     - serious
     - A 100 um^2 pair has 0.83 mV of mismatch, so the cutoff budget reaches
       7.9 %.
     - Exponential devices are 96 um^2 in this first cut (0.6 mV), short of
       the 275 um^2 of the plan, because their gate capacitance loads the
       level copies at 90 nA.
     - cutoff_mismatch, 16 samples at tt, on the schematic, which misses
       (signoff/pending). Not on the extracted core yet.
   * - R9
     - serious
     - A code forced through the logic never reaches the DAC in .ac and
       .noise.
     - Benches drive code and cal_en through sky130_fd_sc_hd__mux2_1 cells
       set by alter.
     - Every bench prints ``code`` and ``code_at_analysis`` and stops with an
       error when they differ (benches/calibrate.ctl).
   * - R10
     - serious
     - The log slope of the 64:1 reference differs from that of the core.
     - The threshold pair runs at the core's densities.
     - ``make characterise``; the model comparison is not built yet.
   * - R11
     - minor
     - A gated clock never samples en low, so done stays high.
     - en clears done and the clock gate asynchronously.
     - ``make logic-test`` (en low after done, during a ramp and during the
       start window).
   * - R12
     - minor
     - ff_hot needs 0.74 to 0.81 of nominal, near the DAC floor.
     - The nominal code is 27 for n = 2.2 measured at the operating density.
     - Code printed by every bench at ff_hot. The crossing runs are not done
       yet.
   * - R13
     - minor
     - A 2 ms tone with the clock running is about 80,000 steps.
     - The bench clock has exactly 140 pulses, and tones run after
       calibration with the clock stopped.
     - Wall time of the whole ``signoff run`` is recorded in the README.
   * - S1
     - serious
     - The cutoff rows are judged on the schematic, so 0.3 pF of wiring on
       each drawn state node goes unseen.
     - A configuration of kind analog for the drawn core, with both cutoff
       rows on the extracted netlist.
     - Not built yet: the core is not drawn (signoff/pending).
   * - S2
     - serious
     - A reset buffer's offset adds to the cutoff error, and the budget at
       0 C is about 10 % worse than at 27 C.
     - See kf_replica for how the reset level is reached. The budget is to
       be redone at 0 C.
     - cutoff_mismatch at ss_cold. The budget at 0 C is not redone yet.
   * - S3
     - serious
     - alterparam and reset redraw the mismatch sample, so the analysis does
       not run on the calibrated circuit.
     - Benches force the code with alter on DC sources and never reset.
     - Every bench reads the delvto of one exponential device after
       calibration and at the analysis, and stops with an error if it moved.

2. Review of the changes to the plan
====================================

The changes made during the first cut (n = 2.2 and I_f = 90 nA, the level-copy
core, the 24-cycle start window, 96 um^2 exponential devices, the imaged
replica nodes, nb made from pb) were reviewed by one reviewer who saw only the
specification, the original plan and a list of the changes, and who ran no
simulation. The table gives each finding.

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - C1
     - serious
     - A 2.7 mV comparator offset is 1.14 % of cutoff sigma (1.25 % at 0 C),
       so 3 sigma plus the 1.3 % residue reaches 6.65 %.
     - None yet. The comparator must be sized for 1 mV or auto-zeroed.
     - cutoff_mismatch (missed, signoff/pending).
   * - C2
     - serious
     - The core's translinear currents follow the nb chain, which the ramp
       never sees, so nb mismatch moves the cutoff by about twice its own
       error.
     - None yet. The ramp current is to be taken from a copy of nb.
     - cutoff_mismatch (missed, signoff/pending).
   * - C3
     - serious
     - Each state node balances a pb source against nb sinks, and the
       leftover current is uncalibrated damping, 1.7 % of cutoff sigma.
     - None yet. Larger sources and sinks, or level copies at a lower
       current.
     - cutoff_mismatch (missed, signoff/pending).
   * - C4
     - serious
     - The supply current scales with I_f, which rose from 55 to 90 nA, so
       the count reaches 3.9 uA before cascode bias branches.
     - None yet. Measured 5.3 uA at tt.
     - powerup, row supply_current (missed, signoff/pending).
   * - C5
     - serious
     - With the 24-cycle start window done comes at 141 us, and a last-bit
       step leaves 0.7 to 0.9 % of output error at 150 us.
     - The DC output does not depend on I_f (gain 1), so the last code step
       moves it by much less than 1 %. Measured settling ends with done.
     - powerup, row calibration_time (140.5 us at worst, met).
   * - C6
     - serious
     - The 64:1 threshold pair spans 1.9 to 120 nA per square, outside the
       flat log-slope range, and k = 5/3 is 1 % low for a 270 ns delay.
     - The cutoff was centred over the corners by the DAC unit (iptat/96)
       and a 1.7 % smaller ramp capacitor. Two stacked 8:1 pairs are not
       built yet.
     - response at every corner in the sign-off run, schematic (24.10, 24.67
       and 25.93 kHz at ss_cold, tt and ff_hot).
   * - C7
     - minor
     - The ramp capacitor sits on vss while vhi follows vdd, so supply
       movement during a ramp shifts the crossing.
     - None yet. No bench runs calibration with ripple.
     - Not covered yet.
   * - C8
     - minor
     - At full-scale peaks the class-AB devices and readers carry about
       124 nA per square, beyond the flat log-slope range.
     - None yet.
     - distortion at every corner (row thd missed at ff_hot, signoff/pending).
   * - C9
     - minor
     - ss_cold needed code 59 of 63, leaving 3.3 % of trim range.
     - The DAC unit is now iptat/96, so the codes are 52, 26 and 5.
     - response at every corner.
   * - C10
     - minor
     - The iramp line has 3 us, not 4, to settle after a code step.
     - kf_dac measured 1.2 to 1.4 us to 0.1 % on iramp after a code step.
     - ``make logic-test`` with a lagging DAC model; the kf_dac line
       measurements in the design notes.

3. Review of the revised plan and of the first cut
==================================================

The plan was revised after the first cut, and a reviewer who had no part in
it found V1 to V8 in the revised plan. A fresh clone of the first cut was
also run and its netlists and calibration waveforms read, which gave the
repairs Q1 to Q7. The table gives what was done for each and the run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - V1
     - serious
     - 66 um^2 exponential devices put a pole at 34 w0 on each level copy,
       which raises the -3 dB frequency by 2 to 4 %.
     - The whole filter now runs on the extracted core, so the poles and
       the wiring are in every figure. b1 and k are not set from the
       extracted capacitance yet.
     - cutoff at the three corners on the extracted core (signoff run).
   * - V2
     - serious
     - A 16 LSB code step leaves the ramp current 1.9 LSB off after 4 reset
       cycles.
     - kf_dac regulates pb through an amplifier during calibration, and the
       replica's ramp mirror units are small.
     - benches/code_step.sp, every corner (no row).
   * - V3
     - serious
     - The search keeps the largest code not yet crossed, so the cutoff sits
       0.56 % low on average, and mismatch grows as 1/T.
     - k = 13/8 is set on the extracted core at the three corners. The
       search's mean bias is not removed by a named term yet.
     - cutoff_mismatch; ``make mismatch`` (48 samples at tt and ss_cold).
   * - V4
     - minor
     - FS follows the calibrated bias, so a fixed 7.4 nA bound is 39.7 dB
       below FS at 0 C.
     - The ripple bench compares with each sample's own FS.
     - supply_rejection at every corner and sample.
   * - V5
     - minor
     - The 64:1 span sits across the non-flat region of n, -2.4 % of w0.
     - Not corrected at its cause yet.
     - cutoff at the three corners and ``make crossings``.
   * - V6
     - minor
     - The ramp node's match leaves out the comparator input, the reset
       switch and the source's drain.
     - The ramp node carries the core's matched gate load and 0.22 pF for
       the extracted wiring and well capacitance of a state node. The
       comparator input, the reset switch and the source's drain are not
       matched yet.
     - cutoff at the three corners.
   * - V7
     - minor
     - thd_8x: a class-A differencer clips once y/2 passes I_O.
     - Out of reach within 4 uA by analysis, printed as missed.
     - thd_8x in every signoff run (stretch).
   * - V8
     - minor
     - The first-cut column of the budget summed to 49.7 units.
     - Corrected in the plan.
     - None needed.
   * - Q1
     - serious
     - powerup took the supply current with 2 I_Q of DC input, and the
       quiescent current was 4.60 uA.
     - powerup removes its input at 180 us and reads the quiescent current
       with the clock stopped, and prints the current with input beside
       it. The splitter, differencer and second-state copies were trimmed
       (design notes, section 2.4).
     - powerup, row supply_current (still over 4 uA, signoff/pending).
   * - Q2
     - serious
     - The cutoff spread 3.5 % sigma over 16 samples, following the gain
       more than the code.
     - The contributors were measured on the core (design notes, section
       2.5). The pb sources of the level copies dominate, and no fix within
       the copy scheme was found.
     - cutoff_mismatch (signoff/pending); ``make core``.
   * - Q3
     - serious
     - The systematic cutoff followed temperature (24.10, 24.67, 25.93 kHz)
       and was centred by a smaller ramp capacitor.
     - The ramp capacitor's 1.7 % offset is gone, the ramp node carries the
       extracted state-node load, and k = 13/8 takes in the level copies'
       poles. The corners sit at 24.33, 24.02 and 25.72 kHz (response,
       extracted core), a spread of 7 %. The temperature terms (n of the
       64:1 span, the spread of the poles) are not corrected yet.
     - cutoff at the three corners.
   * - Q4
     - serious
     - The first release of a search started 19.0 mV below the low node at
       ss_cold, because the reset phases came from one-shots.
     - kf_cal drives the reset phases from the clock.
     - ramp_residue_uv_N of the response bench at every corner.
   * - Q5
     - serious
     - The passband gain spread from -0.98 to +1.29 dB over 16 samples.
     - Same cause as Q2. A row of the project's own, gain_mismatch, holds
       it over the response bench's samples.
     - gain_mismatch (signoff/pending).
   * - Q6
     - serious
     - THD at ff_hot was -40.00 dBc, and supply rejection missed in 2 of 24
       samples.
     - The splitter's level s is held by a flipped follower (design notes,
       section 2.2). Supply rejection has no fix yet.
     - thd at every corner; supply_rejection (signoff/pending).
   * - Q7
     - minor
     - The planted b1 fault applied only with fuzz.
     - Regenerated against the current kf_integ.
     - The fault entry of signoff/kologfilter.toml in every signoff run.

4. Review of the second round of changes
========================================

The changes of this round (the splitter's flipped follower and start-up
path, the integrators' init short and half-current copies, the trimmed
differencer, the extracted core in the whole filter, and the clocked reset
phases with the regulated pb line) were given with the specification and
the plan to one reviewer who had no part in them and ran no simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - W1
     - serious
     - 4.06 uA at tt is 43.8 units against the 40-unit budget, and matching
       the ramp node to the extracted core raises every bias by 0.8 to
       2.4 %.
     - Every level copy runs at I_f/2 except the g copies of the second
       states, the splitter's replica at I_f/2, the differencer at
       4.33 I_f, and kf_dac opens its unused legs after calibration:
       39.6 units, 3.88 uA at tt (design notes, section 2.4).
     - powerup, row supply_current.
   * - W2
     - serious
     - The core integrates on 10 pF plus 186 to 248 fF of extracted
       wiring and well, the ramp on 10 pF, about 1 % of cutoff per 100 fF.
     - The ramp node carries 0.22 pF of MIM for the mean. The well part
       moves with corner and voltage, which a MIM does not follow.
     - cutoff at the three corners on the extracted core.
   * - W3
     - serious
     - pb comes from the amplifier during the search and from the diode
       after done, so the amplifier's offset (0.8 to 1.4 mV sigma for a
       35 um^2 tail) moves the cutoff by 1.5 to 2.7 % sigma.
     - No change needed. The diode's current is set by its feed in both
       states, and the offset reaches pb only through the diode's drain
       conductance: pb moves by 13 to 18 uV and the unit current by -0.02
       to -0.03 % between search and operation (pb_loop bench, extracted
       core).
     - pb_loop bench at the three corners; row stability_pb_amplifier.
   * - W4
     - minor
     - The splitter's follower carried a fixed I_f, but its load 2 uR falls
       to 0.94 I_f at +FS, so its pfet cut off above 7.5 I_f of input.
     - The follower runs at I_f/2 with the replica's density, and holds up
       to 15.75 I_f.
     - thd at every corner; benches/block_kf_split_step.sp (design run).

5. Review of the third round of changes
=======================================

The changes of this round (level copies at I_f/2, the input copies' trimmed
sinks, the differencer at 4.33 I_f, the splitter's replica at I_f/2, the ramp
current from core units on pb through a splitter, the pb loop's
compensation, and the DAC's legs opened after calibration) were given with
the specification and the plan to a reviewer who had no part in them and
ran no simulation. That review stopped after the three findings X1 to X3, so
a second reviewer was given the changes that X1 to X3 do not cover.

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - X1
     - serious
     - The cutoff spreads by 3.5 % sigma over 16 samples against the
       1.2 % budget. The ramp rests on two core units, about 1 % of cutoff
       by itself.
     - Not fixed. The core alone spreads by about 3 % (design notes,
       section 7), so the ramp's share is small beside it. More ramp units
       would take the ramp's share to about 0.8 %.
     - cutoff_mismatch (signoff/pending).
   * - X2
     - serious
     - The calibrated cutoff runs from -3.9 % at ss_cold to +3.5 % at
       ff_hot against the 1.5 % systematic budget, so a cold sample with
       its random part can leave the 6 % limit.
     - Not fixed. The level copies' lag and n of the threshold's span are
       the causes (design notes, section 3). The second states' a copies
       ran at I_f/2 before this round as well.
     - cutoff at the three corners; cutoff_mismatch (signoff/pending).
   * - X3
     - minor
     - k moves by one share in 17, about 6 % of cutoff, so tt cannot be
       centred better than about 3 %.
     - The count 17 of 21 was chosen to balance the margins at ss_cold
       and ff_hot (0.53 and 0.62 kHz), not to centre tt. A finer step
       needs more units.
     - cutoff at the three corners.
   * - Y1
     - serious
     - If cal_en fell inside the last ramp, the kick of the opening dump
       switches would bias the last bit.
     - No failing case. kf_cal lowers cal_en when it enters its done state,
       after the last ramp's decision and reset (rtl/kf_cal.sv), which is
       also what powers the replica and comparator down.
     - function rows and the response bench's code at every corner.
   * - Y2
     - serious
     - Output settling after the dump switches open has 4 to 5 us of
       margin, and the kick grows with the number of unused legs and with
       vdd.
     - Not changed. ff_hot (code 9, 54 legs dumped, 1.98 V) settles at
       142.0 us and tt at 141.0 us (powerup bench, 20 start cycles). The
       fast corners with a cleared last bit are covered by U3.
     - calibration_time at the three corners; settle_last_bit_cleared.
   * - Y3
     - serious
     - Half-area sources, sinks and g copies raise each copy's current
       mismatch by about sqrt 2.
     - Accepted for the supply current. The first states' copies at I_f/2
       took the core alone from 3.2 to 3.7 % sigma of its -3 dB frequency
       and from 0.42 to 0.38 dB of gain (core bench, schematic, 96
       samples), and the whole filter, with the new ramp source, spreads by
       3.5 % and 0.31 dB.
     - cutoff_mismatch, gain_mismatch (signoff/pending); supply_rejection.
   * - Y4
     - minor
     - The gain rests on width-trimmed half-current devices whose
       narrow-channel correction may drift with temperature.
     - The extracted core gives 0.10, -0.17 and 0.28 dB at tt, ss_cold and
       ff_hot (response bench).
     - gain at the three corners; gain_mismatch.
   * - Y5
     - minor
     - I_O = 4.33 I_f leaves 8 % over full scale, which gain error and I_O
       error share, and one-sided clipping costs THD quickly beyond it.
     - The whole filter gives -44.3 dBc at ff_hot, the highest gain. With
       I_O = 4 I_f the core alone gave -41.8 dBc at ss_cold.
     - thd at the three corners.
   * - Y6
     - minor
     - Supply current leaves 3 % of margin, and a re-centred cutoff or a
       code one LSB higher takes up to 2 % of it.
     - Accepted; 3.88 uA at tt (code 31).
     - supply_current at tt.
   * - Y7
     - minor
     - Copies at half current add shot and flicker noise, and the input's
       a copy is in the passband.
     - Not analysed by device; the dynamic_range row holds it at every
       corner.
     - dynamic_range.
   * - Y8
     - minor
     - The pb loop's margin was shown on a lumped load at codes 0 and 63
       only, without the boost state or the crossings.
     - Not run at the crossings or in the boost state. The bench's load
       was updated to the present core and replica (2580 um^2 on pb).
     - stability_pb_amplifier at the three corners.

6. Cases found in runs after the third review
=============================================

These failing cases came from the ripple bench rather than from a review.
The table keeps them in the same form.

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - Z1
     - serious
     - At 1.62 V and 0 C the pfet source of the splitter's replica stack
       kept 44 mV, left saturation, and passed supply ripple to level s and
       the input node. Every ss_cold sample missed 40 dB (32.5 to 36.0 dB,
       ripple bench, 8 samples).
     - The follower and its replica run at a fifth of their density, which
       halved the ripple current at the input (35.7 to 40.4 dB at ss_cold),
       at 0.8 degrees of the follower loop's margin.
     - supply_rejection (signoff/pending); stability_split_follower.
   * - Z2
     - serious
     - The extracted state nodes carry unequal wiring capacitance to the
       substrate (v2l 236 fF, v2r 248 fF), which turns supply ripple into a
       differential current. The worst sample stays at 35.7 dB.
     - Not fixed. A symmetric trunk order gave 1.5 to 2 dB less in the
       worst sample and was not kept (design notes, section 7).
     - supply_rejection (signoff/pending).

7. Review of the fourth round of changes
========================================

The splitter's follower at a fifth of its density, the real-number model and
its bench, the logic's benches and flow, and the fourth-order Chebyshev
version were reviewed from the specification, the plan and a list of the
changes, with no access to the tree. The reviewer worked the cases by hand
arithmetic and ran no simulation.

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - T1
     - serious
     - Table 1's polynomial is normalised to its ripple edge, and its -3 dB
       point lies at 1.217 w0 (30.4 kHz ideal). With k = 34/21 the edge
       cannot land at 25 kHz if it is read at -3 dB.
     - The band_edge row reads the edge of the ripple band, which the
       ideal polynomial puts at 25.00 kHz (unit test). The 28.9 kHz of the
       schematic comes from the readers drawn 26 to 32 % high for the
       copies' lag. Not fixed; renormalising to -3 dB is a choice of
       definition that the row would have to state.
     - band_edge of kologfilter4 (signoff/pending).
   * - T2
     - serious
     - model_agreement cannot fail for a wrong ramp: the model's effective
       ramp capacitance is fitted where the transistors crossed at code 31,
       so a ramp capacitor 10 % small moves both searches by the same 9 LSB.
     - Not fixed. The row stands as met, but only the core's n and the
       curvature of the cutoff against code are really compared. The
       proposed fix takes the capacitance from the ramp's slope at another
       code and compares with the response bench's extracted figure.
     - model_agreement; the cutoff rows catch a wrong ramp.
   * - T3
     - serious
     - The companion form is sensitive: 1 % sigma on each coefficient puts
       23 % of samples above 0.5 dB of ripple (3000 samples, ideal model),
       and the lag make-up was set from schematic loads.
     - Not fixed. A cascade of two biquads (Q 0.619 and 2.183) gives 0.1 %
       of samples above 0.5 dB in the same arithmetic, and is the next
       step (design notes, section 10).
     - passband_ripple of kologfilter4 (signoff/pending).
   * - T4
     - serious
     - The fourth-order filter draws 6.01 to 6.09 uA against its 5.7 uA
       row.
     - Not fixed. The reviewer's saving of 0.7 uA from renormalised
       coefficients follows T1's -3 dB definition and was not run.
     - supply_current of kologfilter4 (signoff/pending).
   * - T5
     - minor
     - The drift figure misses the core's n(T), because the core's n is
       fitted at the corner's own temperature only, and noise and supply
       rejection are parameters left at zero.
     - Not fixed. The drift row is a stretch row, and the printed 7.2 to
       7.5 % is the model's figure as built (design notes, section 8).
     - drift (stretch).
   * - T6
     - minor
     - en's release is not timed, and the plan names no reset
       synchroniser, so flops could leave reset in different cycles.
     - No fix needed: kf_cal clears asynchronously on en and releases
       through a two-flop synchroniser (rst_sync_q), so the registers
       leave reset on rst_n, a register output that the flow times.
     - logic_bench (en dropped and raised again in each phase),
       logic_setup, logic_hold.
   * - T7
     - minor
     - The splitter change is shown at 1.62 V and 0 C only, with the
       follower's margin given at tt.
     - The split_loop bench runs at the three corners (47.5 to 49.9
       degrees); the crossings were not rerun after the change.
     - stability_split_follower at the three corners.

8. Cases found after the fourth round
=====================================

Each row is a failing case found after the review of section 7, by use of the
circuit or its documents rather than by a reviewer of the plan.

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - U1
     - minor
     - The datasheet gave no settling band or input, no order of supply,
       clock and en, and no new trim on supply.
     - Stated in the datasheet's rows, pins table and model section.
     - Documents only, no run.
   * - U2
     - minor
     - The search can land one DAC step below its target, leaving
       23.48 kHz at ss, 1.62 V, 0 C, passives low.
     - The ramp carries the core node's wiring share as wiring, not MIM,
       raising the lowest cutoff to 23.52 kHz.
     - cutoff_iptat_step (signoff/kologfilter_search.toml), make targets.
   * - U3
     - minor
     - A cleared last bit, with en just after a clock edge, settled 150.5
       to 151.6 us after en at the fast corners.
     - The search starts four cycles sooner, so done comes at the 140th
       edge.
     - settle_last_bit_cleared (signoff/kologfilter_search.toml).

9. Review of the fifth round of changes
=======================================

The shorter start window, a ramp capacitor drawn 0.4 % large for the
search's rounding, and the configuration of the search's end cases were
reviewed from the specification, the plan and a list of the changes, with
no access to the tree, by hand arithmetic and with no simulation.

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - V1
     - serious
     - ss_cold keeps code 59 at 4.3 % below 25 kHz, so a sample 1.8 % lower
       misses, about 9 % of samples at the 1.3 % random budget. The 0.4 %
       ramp offset centres the corners, which the plan rules out.
     - The offset was taken out, and the wiring share of the ramp node is
       held as wiring. The 9 % spread of the targets between ss_cold and
       ff_hot is not corrected, so the mismatch rows stay open.
     - cutoff_mismatch (signoff/pending), make mismatch.
   * - V2
     - minor
     - At ss_cold the target code 59.7 leaves 2.7 % of trim to code 63
       against the plan's 7 %, so a sample that needs more current pins at
       code 63.
     - Not fixed. Re-centring the DAC's unit moves every code and the
       crossing arithmetic with it. The target code is now 58.9 (3.3 %
       left), and make mismatch counts the samples at code 63.
     - make mismatch (design notes, section 6).
   * - V3
     - minor
     - done falls 139.0 to 140.0 us after en by the phase of en, but the
       three corners report 139.5 us from one phase. The fast and hot
       corner at 1.62 V was not run with a cleared last bit.
     - done is stated as 139.5 to 140.0 us. The search configuration runs
       en 20 ns after an edge (done at 140.0 us) and now includes ff,
       1.62 V, 70 C.
     - settle_last_bit_cleared.
