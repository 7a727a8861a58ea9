# kologfilter

kologfilter is a self-calibrating, class-AB log-domain low-pass filter for the
analog front end of a wearable biomedical sensing chip. It is a second-order
Butterworth filter in current mode with a 25 kHz cutoff, synthesised in state
space as a differential class-AB log-domain circuit on SKY130, for 1.62 to
1.98 V and 0 to 70 C. A power-up search sets one 6-bit bias DAC against a
replica ramp timed by the 1 MHz clock, so the cutoff rests on a count of the
clock and not on C, n or temperature.

## 1. Block diagram

```
             iptat   en init   code[5:0] (from kf_cal)
               |      |   |        |
             +-------------------------+  pb, nb (I_f lines)
             |         kf_dac          |---------------------------+
             +-------------------------+                           |
                    | iramp       | icmp                           |
             +-------------+  +---------+                          |
             | kf_replica  |->| kf_comp |-> cmp -> kf_cal (logic)  |
             +-------------+  +---------+                          |
                                                                   v
  iin --> +----------+ uL, uR +-----------------+ a1l, a1r +---------+ --> outp
          | kf_split |------->|    kf_integ     |--------->| kf_diff |
          +----------+        | 4 x 10 pF, x1/x2|          +---------+ --> outn
                              +-----------------+
```

| Block | File | Job |
|---|---|---|
| kf_dac | design/kf_dac.spice | 6-bit binary-weighted PMOS DAC off iptat, I_f = (63 + code) iptat / 96, bias lines |
| kf_split | design/kf_split.spice | translinear class-AB splitter, iin = uL - uR, input node on NMOS to ground |
| kf_integ | design/kf_integ.spice | four log-domain integrators with level copies, class-AB coupling |
| kf_diff | design/kf_diff.spice | cascoded mirror differencer, outp - outn = x1L - x1R |
| kf_replica | design/kf_replica.spice | 10 pF ramp at 5/3 I_f from its own line, 64:1 threshold pair |
| kf_comp | design/kf_comp.spice | preamplified comparator, about 2 uA during calibration |
| kf_cal | rtl/kf_cal.sv | successive-approximation search, 16-cycle ramp per bit, clock gated when done |
| kologfilter | design/kologfilter.spice | top level with estimated wire loads |

## 2. Results

The figures below come from the whole `signoff run signoff/kologfilter.toml`
that `.ci/run` made in a fresh clone of this tree (schematic with estimated
wire loads, kit corner models, the logic in d_cosim through Verilator). No block is drawn yet, so no figure is
from an extracted layout. Worst means the worst over the three corners, or
over the mismatch samples where the row has them.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Cutoff after calibration | 23.5 to 26.5 kHz | 24.10 to 25.93 kHz | ss_cold to ff_hot | met |
| Cutoff, 16 mismatch samples | 23.5 to 26.5 kHz | 22.66 to 26.51 kHz | tt | missed |
| Passband gain at 1 kHz | -0.5 to 0.5 dB | 0.12 dB | ff_hot | met |
| THD at full scale, 1 kHz | -40 dBc max | -40.0 dBc | ff_hot | met, no margin |
| Supply rejection, 8 mismatch samples per corner | 40 dB min | 39.6 dB | tt sample 3 | missed (2 of 24) |
| Dynamic range (.noise estimate) | 60 dB min | 62.2 dB | ff_hot | met |
| Calibration and settling | 150 us max | 140.5 us | ss_cold | met |
| Supply current after calibration | 4 uA max | 5.18 uA | tt | missed |
| Whole circuit, gain at 25 kHz, typical | -3.58 to -2.53 dB | -3.10 dB | tt | met |
| Whole circuit, gain at 25 kHz | -3.58 to -2.53 dB | -3.29 to -2.71 dB | all corners | met |
| THD at 8 I_Q (stretch) | -40 dBc max | -22.5 dBc | tt | missed |

The calibrated codes are 52, 26 and 5 at ss_cold, tt and ff_hot. The model,
the logic's bench, reset test and flow rows are not built yet. Every unmet row
and unbuilt part is listed with its reason in signoff/pending. The whole run
took 14.3 minutes of wall time on 8 cores. Single bench runs took 84 to
152 s each in that run, with eight running at once, which is more than the
60 s aimed at. The longest are the tone benches (distortion and system).

## 3. Use

`make sim` runs the main job: the whole circuit calibrating through the logic
in d_cosim, then its response at the typical corner. `make test` is the test
command: it builds the logic's d_cosim library, runs the unit tests of the
measurement code and the logic's plain test, then `signoff run` on each
configuration in signoff/.

The project needs the sign-off command `signoff` on the path, with ngspice 45,
Verilator, Icarus Verilog, Python 3 and the SKY130 PDK under `$PDK_ROOT`.
Only a run whose last line is `SIGNOFF PASS` is signed off. Rows and parts not
met or not built yet are listed in signoff/pending, which CI prints.
