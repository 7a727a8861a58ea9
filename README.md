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
                    | pb          | icmp                           |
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
| kf_split | design/kf_split.spice | translinear class-AB splitter, iin = uL - uR, level s held by a flipped follower |
| kf_integ | design/kf_integ.spice | four log-domain integrators with level copies, class-AB coupling, halves shorted during init |
| kf_diff | design/kf_diff.spice | cascoded mirror differencer, outp - outn = x1L - x1R |
| kf_replica | design/kf_replica.spice | ramp at 34/21 I_f from core units on pb, on a node matched to the extracted core, 64:1 threshold pair, clocked reset phases |
| kf_comp | design/kf_comp.spice | preamplified comparator for 1 mV offset sigma, about 2.7 uA during calibration |
| kf_cal | rtl/kf_cal.sv | successive-approximation search, 16-cycle ramp per bit, clock gated when done |
| kologfilter | design/kologfilter.spice | top level, estimated wire loads on the nets outside the drawn core |

## 2. Results

The figures below come from the whole `signoff run signoff/kologfilter.toml`
that `.ci/run` made in a fresh clone of this tree with an empty HOME. The
core (kf_split, kf_integ, kf_diff) is simulated from its extracted layout
(capacitance only), and kf_dac, kf_replica and kf_comp from their
schematics with estimated wire loads, with kit corner models and the logic
in d_cosim through Verilator. signoff's own table labels these rows as
schematic because not every block is drawn. Worst means the worst over the
three corners, or over the mismatch samples where the row has them.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Cutoff after calibration | 23.5 to 26.5 kHz | 23.75 to 25.88 kHz | ss_cold to ff_hot | met |
| Cutoff, 16 mismatch samples | 23.5 to 26.5 kHz | 22.86 to 26.41 kHz, 3.2 % sigma | tt | missed (1 of 16) |
| Passband gain at 1 kHz | -0.5 to 0.5 dB | 0.28 dB | ff_hot | met |
| Passband gain, 16 mismatch samples (own row) | -0.5 to 0.5 dB | -0.61 to 0.76 dB, 0.37 dB sigma | tt | missed (4 of 16) |
| THD at full scale, 1 kHz | -40 dBc max | -44.4 dBc | ff_hot | met |
| Supply rejection, 8 mismatch samples per corner | 40 dB min | 35.7 dB | ss_cold sample 3 | missed (7 of 24) |
| Dynamic range (.noise estimate) | 60 dB min | 61.2 dB | ff_hot | met |
| Calibration and settling | 150 us max | 142.0 us | ff_hot | met |
| Supply current, quiescent | 4 uA max | 3.89 uA | tt | met |
| Whole circuit, gain at 25 kHz, typical | -3.58 to -2.53 dB | -3.18 dB | tt | met |
| Whole circuit, gain at 25 kHz | -3.58 to -2.53 dB | -3.48 to -2.76 dB | all corners | met |
| Comparator offset sigma, 16 samples (own row) | 1 mV max | 0.53 mV | tt | met |
| pb loop phase margin (own row) | 45 deg min | 65.9 deg | tt | met |
| Splitter follower phase margin (own row) | 45 deg min | 47.5 deg | tt | met |
| THD at 8 I_Q (stretch) | -40 dBc max | -21.2 dBc | tt | missed |
| Model against transistors, calibrated cutoff | within 3 % | 1.26 % | ff_hot | met |
| Cutoff drift 0 to 70 C, one calibration, model (stretch) | within 3 % | 7.45 % | ss_cold | missed |
| Logic self-checking bench, failures | 0 | 0 | | met |
| Logic reset test, unknown outputs | 0 | 0 | | met |
| Logic flow, routing and DRC violations | 0 | 0 | | met |
| Logic flow, setup and hold slack, slow and fast, 5 % derate | 0 ns min | 5.66 and 0.112 ns | | met |

The calibrated codes are 58, 31 and 9 at ss_cold, tt and ff_hot, and done
comes 139.5 us after en in these runs (139 to 140 us by the phase of en
against the clock). The
supply current with a DC input of 2 I_Q is 4.38 uA at tt. The planted b1
fault and the planted 32:1 threshold fault are caught by the typical
function row, the planted layout fault of kf_integ by its LVS, and the
planted logic fault (cmp sampled half a period early) by the logic bench.
Every unmet row is listed with its reason in signoff/pending. The
datasheet is doc/datasheet.rst.

signoff/kologfilter_search.toml, in the same CI run, runs the search where
it ends worst. With iptat stepped across the code change nearest its value
at ss, 1.62 V, 0 C, passives low and at ff, 1.98 V, 70 C, passives high,
the cutoff runs from 23.53 to 26.24 kHz (met). With the last ramp clearing
its bit at ff_hot, at ff, 1.98 V, 0 C and at ff, 1.62 V, 70 C, en 20 ns
after a clock edge and a DC input of I_Q, the output settles 146.0, 147.0
and 145.4 us after en (met).

The fourth-order 0.1 dB Chebyshev version (design/kologfilter4.spice,
signoff/kologfilter4.toml, schematic) calibrates at every corner, with
codes 31, 58 and 9, and its own rows run in the same CI run: gain at 1 kHz
-0.19 to +0.31 dB (met), band edge 28.59 to 28.92 kHz against 23.5 to
26.5 kHz, passband ripple 0.40 to 0.99 dB against 0.5 dB, and supply
current 6.01 to 6.05 uA against 5.7 uA (all three missed, listed in
signoff/pending).

The drawn blocks each pass DRC, LVS and their gain row alone at the three
corners in the same CI run.

| Block | Area (um^2) | Worst gain at 1 kHz, extracted (dB) |
|---|---|---|
| kf_split | 13 414 | 0.01 |
| kf_integ | 67 629 | -0.38 |
| kf_diff | 9 342 | -0.17 |

The layouts are shown in doc/plots/BLOCK_layout.png. The CI run took 27.9
minutes of wall time on 8 cores and 165 minutes of CPU time, with nothing
else running on the machine. The longest single bench runs are the tone
benches (distortion and system), about 4 minutes each at tt, and every
run that calibrates takes over 2 minutes, more than the 60 s aimed at.

## 3. Use

`make sim` runs the main job: the whole circuit calibrating through the logic
in d_cosim, then its response at the typical corner. `make test` is the test
command: it builds the logic's d_cosim library, runs the unit tests of the
measurement code and the logic's plain test, then `signoff run` on each
configuration in signoff/.

The project needs the sign-off command `signoff` on the path, with ngspice 45,
Verilator, Icarus Verilog, Magic, OpenROAD and Yosys, the OpenROAD flow
scripts under `$FLOW_HOME`, Python 3 and the SKY130 PDK under `$PDK_ROOT`.
`make layout` draws the core into build/layout, and `make core`,
`make crossings`, `make targets` and `make mismatch` are design runs
outside CI whose results are recorded in doc/design_notes.rst. `make model-run` fits the
real-number model at tt, and `make model-linearity`, `make model-spectrum`
and `make model-calibration` run its long records. `make logic-bench` and
`make logic-flow` run the logic's benches and its OpenROAD flow, and
`make cheby` the fourth-order Chebyshev version. `make datasheet-plots`
draws the datasheet's plots from the last sign-off run (it needs
matplotlib), and `make layout-plots` the layouts (it needs the klayout
module under `$PYTHON_EXE`).
Only a run whose last line is `SIGNOFF PASS` is signed off. Rows and parts not
met or not built yet are listed in signoff/pending, which CI prints.
