=======================
kologfilter datasheet
=======================

1. Description
==============

kologfilter is a second-order Butterworth low-pass filter in current mode
with a cutoff of 25 kHz, for the analog front end of a wearable biomedical
sensing chip. It is a differential class-AB log-domain circuit on SKY130,
synthesised in state space, with weak-inversion pfet_01v8 exponential
devices in source-tied wells and four 10 pF cap_mim_m3_1 integrating
capacitors. A power-up search sets a 6-bit bias DAC so that a replica ramp
crosses n V_T ln 64 after 16 periods of the 1 MHz clock. The cutoff therefore
rests on the clock and on matching, not on C, n or temperature.

Every bias is a multiple of the unit current I_f = (63 + code) iptat / 96,
about 98 nA at tt after calibration. The input sees a splitter whose
quiescent current per half is I_Q = 2 I_f, and full scale (FS) is a peak
input of 4 I_Q = 8 I_f.

Unless a row says otherwise, the figures below come from the CI run
(`signoff run signoff/kologfilter.toml`) of the tree described in the
README, with kf_split, kf_integ and kf_diff simulated from their extracted
layout (capacitance only), kf_dac, kf_replica and kf_comp from their
schematics with estimated wire loads, and kf_cal in d_cosim. Figures that
come from a design run or from the model say so.

2. Pins
=======

The analog top kologfilter and the logic kf_cal have the pins below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - iin
     - input
     - signal current, single-ended and bidirectional, full scale 8 I_f peak
   * - outp, outn
     - output
     - differential current, each sourced into a diode-connected nfet_01v8
   * - iptat
     - input
     - PTAT bias current drawn by the host, 100 nA at 27 C
   * - en
     - input
     - powers the filter, the DAC and the bias lines and starts the search.
       Raise en only once vdd is within 1.62 to 1.98 V and the clock runs.
       A search made while vdd ramps sets a wrong code.
   * - init
     - input, from kf_cal
     - high during the start window, speeds the bias lines and shorts the halves
   * - c5 to c0
     - input, from kf_cal
     - DAC code
   * - cal_en, reg_en
     - input, from kf_cal
     - power the replica and comparator, and regulate pb during the search
   * - ramp_rst, ramp_short, ramp_settle
     - input, from kf_cal
     - reset phases of the ramp, taken from the clock
   * - cmp
     - output, to kf_cal
     - high once the ramp passes n V_T ln 64
   * - clk
     - input of kf_cal
     - 1 MHz clock
   * - done
     - output of kf_cal
     - high once the code is set, 139 to 140 us after en by the phase of en
       against the clock

3. Operating conditions
=======================

The filter is specified over the range below. The corners of the CI run are
tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C) and ff_hot (1.98 V, 70 C).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply voltage
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Clock frequency
     -
     - 1
     -
     - MHz
   * - iptat at 27 C
     -
     - 100
     -
     - nA

4. Cutoff before and after calibration
======================================

Before the search the DAC holds code 32, its reset value. The table gives
the -3 dB frequency at that code and after calibration at each corner, from
the response bench of the CI run (extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - At code 32 (kHz)
     - Calibrated code
     - After calibration (kHz)
   * - tt
     - 24.84
     - 31
     - 24.59
   * - ss_cold
     - 18.77
     - 58
     - 23.75
   * - ff_hot
     - 33.42
     - 9
     - 25.88

The search keeps the largest code whose ramp has not crossed, so the
cutoff lands up to one code step (0.8 to 1.4 %) below the replica's target.
For any iptat the calibrated cutoff stays within 23.52 to 26.26 kHz at the
three corners and at the crossings of supply, temperature and passives
(``make targets``, a design run on the extracted core, design notes,
section 5).

Over 16 mismatch samples at tt the calibrated cutoff runs from 22.86 to
26.41 kHz (3.2 % sigma), and one sample lies outside 25 kHz within 6 %. A
run of 48 samples of another seed gives 4.5 % sigma at tt and 4.9 % at
ss_cold (design notes, section 6).

5. Specification rows
=====================

Each row of the specification is judged at every corner, and over mismatch
samples where the row asks for them. The worst figure and where it falls are
from the CI run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - -3 dB frequency after calibration
     - 23.5 to 26.5 kHz
     - 23.75 kHz
     - ss_cold
     - met
   * - -3 dB frequency, 16 mismatch samples
     - 23.5 to 26.5 kHz
     - 22.86 kHz
     - tt sample 14
     - missed, 1 of 16
   * - Passband gain at 1 kHz
     - 0 dB within 0.5 dB
     - 0.28 dB
     - ff_hot
     - met
   * - THD of a full-scale 1 kHz tone
     - -40 dBc
     - -44.4 dBc
     - ff_hot
     - met
   * - Supply rejection, 50 mV at 100 kHz, input-referred
     - 40 dB
     - 35.7 dB
     - ss_cold sample 3
     - missed, 7 of 24
   * - Dynamic range, FS over noise to 25 kHz (.noise estimate)
     - 60 dB
     - 61.2 dB
     - ff_hot
     - met
   * - Calibration and output settled, from en: output within 1 % of its
       final value, with a DC input of about 2 I_Q
     - 150 us
     - 142.0 us
     - ff_hot
     - met
   * - Supply current after calibration
     - 4 uA
     - 3.89 uA
     - tt
     - met
   * - Whole circuit, gain at 25 kHz
     - -3.58 to -2.53 dB
     - -3.48 dB
     - ss_cold
     - met
   * - THD at 8 I_Q (stretch)
     - -40 dBc
     - -21.2 dBc
     - tt
     - missed

The passband gain over the same 16 mismatch samples runs from -0.61 to
+0.76 dB (0.37 dB sigma), and 4 samples lie outside 0.5 dB. The stretch row
at 8 I_Q needs a differencer standing current of 8 I_f, which the 4 uA
supply cannot carry, so it stays missed by design.

The search's end cases run in their own configuration
(signoff/kologfilter_search.toml, same CI run). With iptat stepped across
the code change nearest its value, the cutoff runs from 23.53 kHz at ss,
1.62 V, 0 C with the passives low to 26.24 kHz at ff, 1.98 V, 70 C with the
passives high. With the last ramp clearing its bit, en 20 ns after a clock
edge and a DC input of I_Q, the output settles 145.4 us after en at ff,
1.62 V, 70 C, 146.0 us at ff_hot and 147.0 us at ff, 1.98 V, 0 C.

6. Supply current, offset and noise
===================================

The supply current is taken from a transient after calibration with the
clock stopped (powerup bench, CI run), and at a DC input from an operating
point after calibration (response bench, CI run). The
output offset is outp - outn at no input, from the same operating point.
The noise density is the output noise integrated from 1 Hz to 25 kHz
(noise bench, CI run) divided by the square root of the band, and is an
estimate from .noise, since the clocked circuit has no periodic noise
analysis in ngspice.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - Quiescent supply current, no input
     - 3.89
     - 3.84
     - 3.98
     - uA
   * - Supply current, DC input of 2 I_Q
     - 4.38
     - 4.17
     - 4.80
     - uA
   * - Supply current, DC input of full scale
     - 5.58
     - 5.64
     - 5.71
     - uA
   * - Output offset current, outp - outn
     - -19.5
     - -20.7
     - -17.4
     - nA
   * - Output noise, 1 Hz to 25 kHz
     - 427
     - 395
     - 465
     - pA rms
   * - Average noise density in that band
     - 2.7
     - 2.5
     - 2.9
     - pA/sqrt(Hz)
   * - Calibration and settling time, from en, to within 1 % of the final
       output, DC input of about 2 I_Q
     - 141.0
     - 139.5
     - 142.0
     - us

7. Model and logic
==================

The real-number model (model/kf_model.sv) takes its parameters from block
simulations at each corner and calibrates through kf_cal. The table
compares its calibrated cutoff with the transistors' (model bench, CI run,
extracted core), and gives its drift when the code found
at 27 C is held from 0 to 70 C. These drift figures come from the model.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors (kHz)
     - Model (kHz)
     - Error (%)
     - Model at 0, 70 C, code held (kHz)
     - Drift (%)
   * - tt
     - 24.59
     - 24.60
     - 0.04
     - 23.72, 26.42
     - 7.4
   * - ss_cold
     - 23.75
     - 23.91
     - 0.69
     - 23.15, 25.81
     - 7.5
   * - ff_hot
     - 25.88
     - 26.21
     - 1.26
     - 24.50, 27.20
     - 7.2

At ss_cold and ff_hot the model's search ends one code above the
transistors' (59 against 58, 10 against 9), because the targets there lie
within 0.15 of a code step of the next code (design notes, section 5), so a
small difference in the crossing time moves the code by one.

The drift stretch row (3 %) is missed, so the filter must be calibrated at
power-up at its operating temperature and supply. The search logic passes its
self-checking bench over all 64 codes and its reset test, and the OpenROAD
flow of kf_cal on sky130_fd_sc_hd gives no violation, 5.66 ns of setup slack
and 0.112 ns of hold slack over the slow and fast corners with 5 % derate
(logic and flow benches).

8. Area
=======

The drawn core's area is the area figure of each block's own sign-off
(CI run). kf_dac, kf_replica and kf_comp are not drawn, so the area of
the whole is not known. Their devices alone take about 12 800 um^2 of gate
and MIM area (sum of W L over their netlists), which gives a lower bound.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um^2)
     - Source
   * - kf_split
     - 13 414
     - layout
   * - kf_integ
     - 67 629
     - layout
   * - kf_diff
     - 9 342
     - layout
   * - Drawn core, sum
     - 90 385
     - layout
   * - kf_dac, kf_replica, kf_comp
     - at least 12 800
     - device area from the netlists, not drawn

9. Plots
========

The plots are drawn by `make datasheet-plots` (scripts/datasheet_plots.py)
from the CI run's folder, and the layouts by `make layout-plots`.

.. figure:: plots/response_corners.png

   Response after calibration at the three corners (response bench,
   extracted core).

.. figure:: plots/calibration_tt.png

   Ramp, comparator and done during the search at tt, and the output with a
   DC input of 2 I_Q until 180 us (powerup bench, extracted core).

.. figure:: plots/kf_integ_layout.png

   Layout of kf_integ. kf_split and kf_diff are in
   plots/kf_split_layout.png and plots/kf_diff_layout.png.
