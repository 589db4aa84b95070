# Cruvel datasheet

Cruvel sinks a switched laser current of up to 30 mA, in 2 mA steps, from the cathode of an off-chip VCSEL.
It is driven by a 250 MHz differential modulation clock and built on SKY130 (sky130A). The core (both
followers, the switching pair, both cascodes, the pre-bias cell, the tail keeper, the MIMs beside the pair and the DAC with its master) is drawn and
extracted, and every figure below names its source: the extracted core with the limiter and bias cell as
schematics, the schematic alone, or the model, which takes its parameters from block simulations of the
extracted core at the same corner.

The runs behind the figures:

| Run | Command | Commit | Core |
|---|---|---|---|
| A | `signoff run signoff/cruvel.toml` (every bench at every corner, 30 mismatch samples of dac at tt, the model bench, the planted faults) | 0e471a9 | extracted |
| B | `signoff run signoff/core.toml` (DRC, LVS, extraction, capm.10, the core alone, the planted MIM fault) | 5c53854 | extracted |
| C | `make crossings` and `make shorted-laser` | 5c53854 | extracted |
| D | `make dac-mismatch` (30 samples of dac at ff_hot) | a9398ea | extracted |
| E | `make bootstrap` (ac with the schematic core, with and without the bootstrap) | 5c53854 | schematic |
| F | `make startup` (tt, ss_cold and ss_hot) | 5c53854 | extracted |
| H | `make restart-hazard` (tt) | 5c53854 | extracted |
| S | `make step-study` (every edge bench at ss_cold and ff_hot, at its largest step and at half of it) | a9398ea | extracted |

Commits 5c53854, 0e471a9 and a9398ea carry the same circuits, layout and benches, and differ in the records only. The
plots were drawn by `make plots` at commit a9398ea from the typical runs of run A.

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdd, core supply | 1.62 | 1.8 | 1.98 | V |
| vld, laser supply | 3.0 | 3.3 | 3.6 | V |
| Temperature | -40 | 27 | 85 | C |
| Clock on inp, inn | | 250 | | MHz |
| Clock swing, differential peak-to-peak, from 50 ohm | | 400 | | mV |
| Clock common mode | | 1.2 | | V |
| iref, sunk by the chip | | 100 | | uA |
| out | 0.7 | | 2.1 | V |

The laser is off chip on a 25 ohm line, terminated by 20 ohm in series with the laser (1.5 V knee, 5 ohm,
0.5 pF). This is the load of every figure below but the shorted-laser check.

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | input | modulation clock; inp high turns the laser on |
| b3 b2 b1 b0 | input | DAC code, static CMOS levels on vdd; b3 is worth 16 mA |
| iref | input | 100 uA bias reference, sunk |
| out | output | laser cathode; sinks 1 mA pre-bias plus the steered current |
| vdd, vld, vss | supply | core, laser, common ground and substrate |

## Using the driver

The laser current is the pre-bias of about 1 mA plus the code times 2 mA while inp is high. The bits are static
pins. A code change settles in about 100 ns, during which the pulses of the affected units are short of their
level.

Bring vld up before vdd, the order that run F uses. With vld up and vdd and iref ramped together over 1 us, the
laser swing at code 15 holds 27 mA or more from the times below after vdd crosses 90%. The time follows vcas,
which charges its 40 pF of decoupling from the bias cell's 50 uA mirror and is still short of its final level
when the swing first holds.

| Figure | tt | ss_cold | ss_hot | Unit |
|---|---|---|---|---|
| Time from vdd at 90% to a swing of 27 mA | 1.14 | 1.20 | 1.75 | us |
| vcas at that time | 1.58 | 1.64 | 1.79 | V |
| vcas 6 us into the run | 2.40 | 2.50 | 2.47 | V |
| Swing at the end of the run | 30.12 | 29.50 | 29.01 | mA |

The switch gates are AC-coupled, so when the clock stops both gates settle to their common bias and the laser
carries half the set current. Follow this sequence:

1. Set code 0 before you stop the clock.
2. Restart the clock and run it for at least 300 ns.
3. Raise the code.

The restart bench follows this sequence from a static input (inp low) and is held by two rows of the project's
configuration (run A: swing at least 29.07 mA, duty-cycle distortion at most 39.9 ps). If you raise the code
together with the clock restart (run H, tt), the low level is 1.172 mA 50 ns after the restart and 1.085 mA after
100 ns, against 0.986 and 0.986 mA in the stated sequence (run A, tt).

## Modulation

From run A. tran runs code 15 for 100 ns of clock after a balanced start and measures four periods; ac runs
code 10 with balanced inputs and reads the -3 dB point against 50 MHz.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Bandwidth, 20 mA setting | 800 min | 1392 | 1257 | 1044 | 1392 | MHz |
| Rise, 20 to 80% | 400 max | 88.2 | 117.2 | 156.3 | 82.2 | ps |
| Fall, 80 to 20% | 400 max | 135.5 | 153.6 | 175.1 | 137.8 | ps |
| Duty-cycle distortion | 120 max | 26.4 | 20.0 | 16.5 | 40.8 | ps |
| Laser current swing, code 15 | 27 min | 30.10 | 29.48 | 29.02 | 30.34 | mA |
| Overshoot above the settled high level | 5 max | 0.39 | 0.03 | 0.07 | 0.74 | % |
| Fall tail | 400 max | 492.6 | 549.2 | 643.2 | 503.9 | ps |
| vdd current while modulating | 30 max at tt | 10.70 | 8.98 | 9.53 | 12.50 | mA |

The overshoot and fall-tail limits are the project's own rows. The fall tail runs from the falling 50% crossing
until the current stays within 0.3 mA of its low level, read no further than the input's next rising zero
crossing. It misses 400 ps at every corner and stands in the pending list. It read 415 to 513 ps with the pre-bias
in the main cascode and a 20 ps step (commit bf48c51). With the pre-bias in a cell of its own the main cascode
ends each fall in subthreshold, as the design review foresaw, and the falling-edge pre-emphasis is what is meant
to shorten the tail. The stretch
goal of 1.2 GHz at the slow corners is met at ss_cold and missed at ss_hot (1044 MHz).

![Laser current at tt, code 15, extracted core, with the model aligned on the first rising edge (make plots, commit a9398ea, from run A)](laser_tt.png)

![Response from input to laser current at tt, code 10, extracted core, with the model's response normalised at 50 MHz (make plots, commit a9398ea, from run A)](ac_tt.png)

## Gate drive

A resistively loaded limiter squares up the clock, and a second limiter pair of the same size, on the same
input, drives only the followers' bootstrap devices. Each follower is an lvt device (M1) in its own p-well,
whose drain is driven by a native device (M2) from that bootstrap pair, so neither M1's gate-drain capacitance
nor M2's gate loads the outputs that drive M1. The follower's sink is split into two halves of 1.25 mA. Both
halves are on in the main follower and one in the dummy follower, so gp falls fast at the laser's falling edge,
while gn falls slowly and the gates cross near the top at the rising edge, where the tail no longer dips and
the laser current does not overshoot.

Two 12 x 12 um MIMs neutralise the switches. Before each rising edge the main gate's rise couples through the
main switch's gate-drain capacitance into the main node, and at ss_hot, where the main cascode sits in triode
between pulses, on into out. The bootstrap pair's output on the dummy side (bootn) falls as the main gate rises
and takes that charge back through one MIM into the main node, and bootp does the same on the dummy node.

From run A. The settled figures are the means of the last 0.8 ns of each half period.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Settled gate swing at the switch pair, smaller gate | 0.50 min | 0.554 | 0.519 | 0.516 | 0.537 | V |
| Peak-to-peak gate swing | | 0.564 | 0.532 | 0.526 | 0.543 | V |
| Off-branch current, worst settled half period | 0.5 max | 0.0009 | 0.0002 | 0.085 | 0.018 | % of 30 mA |
| Follower sink Vds minus Vdsat, worst instant | 50 min | | 142.2 | 96.0 | | mV |
| Follower M1 Vds minus Vdsat, worst instant | 100 min | | 160.5 | 101.7 | | mV |

The limits of the swing, off branch and sink are the project's own rows. M1's margin is 160.5 mV at ss_cold,
against 264.9 mV before the pre-bias cell, the keeper and the neutralisation MIMs were added (`signoff run
signoff/cruvel.toml` on commit bf48c51). The MIMs load each output of the bootstrap pair with about 0.3 pF, so M2
follows the edge later, which is the likely cause; no run has taken the changes apart. The headroom bench runs at the slow
corners only, where the follower's source and the limiter's low level sit lowest. Its M1 margin uses the BSIM
Vdsat of a lone kit device whose terminals copy M1's, which is below Vgs minus Vth at these lengths.

### Bootstrap

Run E compares the bandwidths with M1's drain bootstrapped and tied to vdd, on the schematic core (no wire
loads). The limiter output is the node that sets the input response, and the bootstrap now raises its
bandwidth a little at every corner, because M2's gate hangs on the bootstrap pair and M1's gate-drain
capacitance no longer loads the output.

| Corner | Limiter output, bootstrapped | Limiter output, drain on vdd | Ratio | Laser, bootstrapped | Laser, drain on vdd | Unit |
|---|---|---|---|---|---|---|
| tt | 2998 | 2861 | 1.05 | 1688 | 1550 | MHz |
| ss_cold | 2767 | 2562 | 1.08 | 1489 | 1290 | MHz |
| ss_hot | 2515 | 2422 | 1.04 | 1251 | 1110 | MHz |
| ff_hot | 3303 | 3219 | 1.03 | 1720 | 1669 | MHz |

The ratio of 1.25 that the design aimed at is missed. A smaller M2 with a pmos source into M1's drain gave 0.69
at ss_hot, because the whole transient load current still passes through M2 (see the design failures). The
extracted core reaches 1044 MHz at ss_hot against 1251 MHz on the schematic core, so the drawn wiring, not the
bootstrap, keeps the slow corner from the 1.2 GHz stretch goal.

## Current setting

From run A. The dac bench takes every code from its own operating point, runs 100 ns of clock and then three
periods. The steered current is the settled high level minus the low level of the laser current, each the mean
of a settled window, so the peaks after each edge do not enter it.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Worst code error against code times 2 mA | 10 max | 1.33 | 1.91 | 3.55 | 1.70 | % |
| Worst code | | 1 | 15 | 15 | 6 | |
| Smallest step between adjacent codes | 0 min | 1.96 | 1.81 | 1.68 | 1.98 | mA |

In 30 fixed-seed mismatch samples the worst code error was 2.12% at tt (run A) and 2.31% at ff_hot (run D). The
smallest step was 1.94 mA at tt and 1.97 mA at ff_hot. At the slow corners the top codes read low because the
stack is compressed (out at 0.73 V with vld at 3.0 V). At tt and ff_hot codes 2 to 15 read 0.2 to 1.7% high and
code 1 reads 1.3% (tt) and 0.9% (ff_hot) low.

Steered current and peak by code at tt (run A), in mA. The peak is the highest laser current after the rising
edge, less the low level.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Steered | 0.00 | 1.97 | 4.01 | 6.04 | 8.07 | 10.09 | 12.12 | 14.14 |
| Peak | 0.01 | 2.37 | 4.99 | 7.43 | 9.63 | 11.65 | 13.54 | 15.34 |

| Code | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| Steered | 16.15 | 18.16 | 20.16 | 22.16 | 24.15 | 26.13 | 28.11 | 30.07 |
| Peak | 17.06 | 18.80 | 20.60 | 22.42 | 24.39 | 26.34 | 28.27 | 30.20 |

The low codes overshoot. Code 1 peaks 20% of its step above its settled level at tt and 27% at ss_cold, code 2
25% at tt, while code 15 stays under 0.8% at every corner. At a low code the on switch runs with its gate far
above what its current needs, so the tail rises through the edge and its charge discharges into the laser. Each
code settles well inside the bench's windows, so its error is read from settled pulses. The overshoot of the low
codes is in the pending list, and the output cells that scale with the code are its fix.

The model's bench (run A) reads every code's laser current from operating points with the gates held at their on
and off levels, so its DAC levels carry no settling. Its worst code error is 3.07% at tt, 1.68% at ss_cold, 2.09%
at ss_hot and 4.22% at ff_hot. The pre-bias (code 15, laser off, leakage included) is 0.981, 0.989, 0.978 and
0.974 mA.

![DAC transfer at tt from the model's static levels of the extracted core: steered current and error per code (make plots, commit a9398ea, from run A)](dac_tt.png)

## Pre-bias and pulse timing by code

The laser's 1 mA pre-bias flows in a cell of its own, a thick cascode on vcas from out over a sink on npre, so
no gate edge reaches it and the laser stays above threshold through every edge. The codes bench (run A) runs
codes 1, 7 and 15, each from its own operating point, and reads the laser current's minimum over the measured
periods, the rising and falling 50% delays from the input's zero crossings, the pulse centre (their mean) and
the overshoot. The depth offset is the pulse centre's shift against code 15, as distance. Code 0 runs for the
overstress check only.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Laser current minimum, codes 1, 7 and 15 | 0.9 min | 1.001 | 0.978 | 0.943 | 0.992 | mA |
| Rising delay, code 1 / 7 / 15 | | 440 / 315 / 308 | 414 / 319 / 321 | 448 / 357 / 357 | 458 / 313 / 301 | ps |
| Falling delay, code 1 / 7 / 15 | | 216 / 239 / 282 | 215 / 265 / 301 | 249 / 296 / 341 | 224 / 234 / 261 | ps |
| Pulse centre, code 1 / 7 / 15 | | 328 / 277 / 295 | 314 / 292 / 311 | 349 / 327 / 349 | 341 / 274 / 281 | ps |
| Spread of the rising delay | | 131.7 | 95.0 | 90.8 | 157.1 | ps |
| Spread of the pulse centre | | 50.6 | 22.2 | 22.5 | 67.6 | ps |
| Depth offset against code 15, code 1 / 7 | | 4.89 / -2.70 | 0.52 / -2.81 | -0.09 / -3.37 | 9.03 / -1.10 | mm |
| Overshoot above the settled high level, code 1 / 7 / 15 | | 13.0 / 7.9 / 0.4 | 17.2 / 2.0 / 0.03 | 11.9 / 1.1 / 0.07 | 10.8 / 6.2 / 0.7 | % |

The minimum is the project's own row. One steering pair carries every code, so a low code slews the full-scale
parasitics with a fraction of the current: the rising edge of code 1 comes 91 to 157 ps later than that of code
15, and the pulse centre moves by up to 68 ps (10 mm of depth) with the power setting. Calibrate the depth offset
at the code you run. Output cells that scale with the code are the fix, and stand in the pending list.

The overstress check of the same runs finds the largest voltage between two terminals of any 1.8 V device. The
rows hold codes 0, 1 and 15 to 1.98 V and the solver's tolerance (1.98198 V), and code 7 is printed too.

| Code | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| 0 | 1.800 | 1.621 | 1.735 | 1.981 | V |
| 1 | 1.802 | 1.622 | 1.622 | 1.982 | V |
| 7 | 1.807 | 1.626 | 1.627 | 1.987 | V |
| 15 | 1.801 | 1.668 | 1.640 | 1.981 | V |

At ff_hot the supply is itself 1.98 V, and the worst device is a DAC gate switch, where an off bit's gate dips
under vss as the tail swings at each edge. The 15 uA tail keeper holds the pair's drains at code 0 (1.735 V
at ss_hot, from the dummy switch's drain to its body). At code 7 the eight-unit group is the only one off, and
its gate line dips 6.9 mV, so code 7 exceeds 1.98 V by 7 mV at ff_hot. No row holds code 7.

## Model

The model in cruvel/model.py describes the driver from its input clock to the laser current. Every parameter
comes from a block simulation that the model bench (`python3 -m cruvel.characterise`, the bench model of
signoff/cruvel.toml) runs at the corner of the run on the extracted core, with the limiter and bias cell as
schematics. From run A:

| Parameter | Block simulation | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Limiter gain | limiter AC, loaded by the core | 4.19 | 4.51 | 4.04 | 3.85 | V/V |
| Limiter output at full input | limiter operating point | 0.640 | 0.595 | 0.606 | 0.634 | V |
| Follower gain to the switch gates | core AC at balance | 0.878 | 0.881 | 0.878 | 0.867 | V/V |
| Input response, natural frequency | limiter AC times core AC | 1744 | 1671 | 1464 | 1874 | MHz |
| Input response, Q | limiter AC times core AC | 0.647 | 0.664 | 0.641 | 0.613 | |
| Input response, 3 dB frequency | from the two above | 1583 | 1562 | 1314 | 1592 | MHz |
| Output pole, laser off | AC current into out, off state | 4102 | 3366 | 3155 | 4215 | MHz |
| Output pole, balance | AC current into out, balance | 3566 | 1970 | 1869 | 4435 | MHz |
| Output pole, laser on | AC current into out, on state | 1747 | 1065 | 965 | 3319 | MHz |
| Coupling corner | core AC at balance | 2.31 | 1.88 | 1.78 | 2.90 | MHz |
| Gate bias, vmid | core operating point | 1.069 | 1.179 | 1.158 | 0.946 | V |
| Tail capacitance | AC current into the tail at code 0 | 5.02 | 5.23 | 5.14 | 4.78 | pF |
| Main node capacitance | AC current into the main node, off state | 2.17 | 2.29 | 2.26 | 2.12 | pF |
| Main gate's share of the main node's swing | main-node deck, follower source on a choke | 0.214 | 0.378 | 0.445 | 0.214 | |
| Main follower sink at the start of its fall | follower run, source held | 2.76 | 2.53 | 2.66 | 2.95 | mA |
| Dummy follower sink at the start of its fall | follower run, source held | 1.40 | 1.28 | 1.35 | 1.49 | mA |
| Laser current in the on state | core operating point | 31.31 | 30.89 | 30.66 | 31.52 | mA |

The input response is a second-order fit (natural frequency and Q) to the limiter's AC run times the core's gate
response, from 200 MHz to 5 GHz. One real pole at the same 3 dB frequency would rise most slowly through the
middle of a limited edge, where the switches turn, and made the modelled rise 23% long at ff_hot (see the design
failures). The limiter is a tanh with the measured gain and full-input output, followed by that response. Each
gate follows its own half of the gate signal but falls no faster than its follower's sink current over its load,
and its mean sits at vmid. A DC sweep of the gate difference gives each switch's current against its gate-source
voltage, and through an edge the tail node is integrated between the two switches and the DAC current. The
dummy switch takes its own curve. Below the switch the main node is integrated on its own capacitance, from the
main cascode's current against the main node's voltage (a DC sweep with that node held) less the switch current,
and the main gate rises by its measured share of the main node's swing while its follower slews. The out node is
a first-order stage that takes the off-state pole while the current rises and the on-state pole while it falls.
The small-signal response is H(f) = K (jf/fc) / (1 + jf/fc) H2(f) / (1 + jf/p_out), with H2 the input
response and p_out the output pole at balance. The on state holds biasp and biasn at vmid plus and minus half
the gate swing that the limiter's full-input output and the follower gain give, because the coupling capacitors
are open in an operating point.

The bench then runs its own transient of the whole circuit at code 15 and compares the 20-80% rise and fall
and the switch current's rise (run A):

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Rise, model | | 95.1 | 125.1 | 153.4 | 90.7 | ps |
| Rise, transistors | | 88.2 | 117.2 | 156.3 | 82.2 | ps |
| Rise error, model against transistors | 15 max | 7.8 | 6.8 | 1.9 | 10.3 | % |
| Rise error with the balance pole on both edges | | 14.6 | 35.8 | 19.4 | 8.2 | % |
| Rise error with the on-state pole on both edges | | 72.7 | 102.3 | 76.1 | 22.2 | % |
| Rise of the linear response (input response and off-state pole) | | 160 | 166 | 194 | 157 | ps |
| Fall, model | | 134.3 | 171.7 | 224.8 | 144.5 | ps |
| Fall, transistors | | 135.5 | 153.6 | 175.1 | 137.8 | ps |
| Fall error, model against transistors | 15 max | 0.9 | 11.8 | 28.3 | 4.8 | % |
| Switch current rise, model | | 66.0 | 68.6 | 98.4 | 77.4 | ps |
| Switch current rise, transistors | | 64.7 | 58.9 | 84.9 | 79.0 | ps |
| Switch current rise error | | 2.0 | 16.6 | 15.8 | 2.1 | % |

The transistor transient runs at the 5 ps largest step that run S shows converged. The model's rise meets the
15% row at every corner. Its fall meets the project's 15% row at tt, ss_cold and ff_hot and is 28% long at
ss_hot, where the main gate's share, read with the switch in deep triode, overstates the coupling through the
rest of the fall. That row stands in the pending list after three recorded attempts (see the design failures).
The switch current's rise is printed so that no agreement rests on two errors that cancel. At the slow corners
the model's switch current rises about 16% slower than the transistors', and the main node and the out stage
make up the rest. The limiter and the switching pair make the laser edge half to two thirds as long as the
linear response alone. The model has no fall tail.

### Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the laser current noise is
an estimate from a .noise run at one operating point, the on state (run A). The figure is the root-mean-square
density from 100 MHz to 2.5 GHz, the clock and its first harmonics.

| Figure | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| Laser current noise density, on state | 88 | 59 | 58 | 103 | pA per root Hz |

### Depth error

An indirect time-of-flight pixel integrates the returned light against four square gates a quarter period
apart. The model bench demodulates the modelled full-scale current, delayed as a target at 60 distances across
the 0.6 m unambiguous range at 250 MHz, each over a record of 2000 periods with the noise estimate added as
white noise from a fixed seed (run A). The figure is the largest error about its mean, which calibration
removes as an offset, as a share of the range. The settled record assumes a clock that has run long enough for
the coupling to settle. The burst record starts as the clock restarts from rest at full scale, with the coupled
gates settling at the coupling corner, and is read about the settled record's offset.

| Figure | Stretch limit | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Cyclic depth error, settled clock | 1 max | 1.127 | 1.123 | 1.093 | 1.125 | % of 0.6 m |
| Cyclic depth error, record from a clock restart | | 1.134 | 1.122 | 1.091 | 1.133 | % of 0.6 m |
| Offset shift of the restart record | | -0.030 | 0.031 | -0.002 | -0.043 | mm |

An ideal square wave demodulated by four square gates gives 1.13% of the range, which a closed form confirms
(tests/test_depth.py). The driver's own band limit is what lowers the figure, and its modelled edges of 91 to
225 ps leave the current close to square, so the stretch goal is missed at every corner. The error repeats four
times over the range, as the third and fifth harmonics of the light alias onto the fundamental. A burst start
changes the error by at most 0.008% of the range and the offset by at most 0.05 mm.

![Depth error against distance at tt, model (make plots, commit a9398ea, from run A)](depth_tt.png)

## Stack and bias

From the tran runs of run A.

| Figure | Target | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Main cascode drop, laser on | 0.2 max | 0.21 | 0.11 | 0.17 | 0.47 | V |
| Switch drop, laser on | 0.15 max | 0.28 | 0.11 | 0.11 | 0.36 | V |
| Lowest tail | | 0.42 | 0.44 | 0.45 | 0.38 | V |
| DAC unit Vds minus Vdsat at the lowest tail | 0.1 min | 0.19 | 0.26 | 0.19 | 0.12 | V |
| Peak lvt drain | 1.8 max | 1.51 | 1.45 | 1.56 | 1.49 | V |
| Worst voltage across a 1.8 V device, code 15 | 1.98 max | 1.80 | 1.67 | 1.64 | 1.98 | V |

The targets of the drops and of the unit margin are budgets for the slow corners, where vld is 3.0 V and out
sits at 0.73 V. At tt and ff_hot vld is higher, out sits higher and the cascode leaves triode, so the drops are
larger and harmless. The worst 1.8 V device at ff_hot is the pfet of a DAC bit's pass gate, its gate at vss
against its body on vdd, 1.9809 V for an instant at a clock edge, which the overstress check takes as the
solver's tolerance (it fails above 1.98198 V). At the slow corners the worst is a limiter device at the first
clock edge. The codes bench runs the same check at codes 0, 1, 7 and 15 (next section).

## Crossings and a shorted laser

Run C runs tran, with its overstress check, at the crossings of the specification's ranges, and the same check
at codes 0, 1 and 15 with the laser shorted (knee and resistance at zero, so out sits between 2.83 and 3.65 V).

| Crossing | Rise | Fall | DCD | Swing | Settled gate swing | Off branch | Overshoot | Fall tail | Peak lvt drain | Worst 1.8 V device |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, vdd 1.98 V, vld 3.6 V, high passives | 60.8 ps | 122.9 ps | 36.3 ps | 30.39 mA | 0.622 V | 0.000% | 1.86% | 445 ps | 1.60 V | 1.9806 V |
| ff, 85 C, vdd 1.62 V, vld 3.0 V, low passives | 145.1 ps | 160.7 ps | 17.7 ps | 29.23 mA | 0.452 V | 0.251% | 0.03% | 543 ps | 1.36 V | 1.62 V |
| ss, -40 C, vdd 1.62 V, vld 3.0 V, low passives | 88.5 ps | 125.4 ps | 13.9 ps | 29.71 mA | 0.467 V | 0.000% | 0.16% | 453 ps | 1.20 V | 1.63 V |
| ff, 85 C, vdd 1.98 V, vld 3.6 V, high passives | 97.1 ps | 144.3 ps | 35.5 ps | 30.30 mA | 0.606 V | 0.004% | 0.35% | 529 ps | 1.82 V | 1.9809 V |

With the laser shorted at ff_hot the worst 1.8 V device reads 1.9806 V at code 0, 1.9816 V at code 1 and
1.9810 V at code 15, each a DAC gate switch's pass-gate pfet or pull-down at a clock edge.

The specification's rows (swing, rise, fall and duty-cycle distortion) hold at every crossing, and no 1.8 V
device exceeds the overstress check's 1.98198 V. The settled gate swing misses the project's 0.50 V at fast, hot
and low supply, where the limiter pair does not switch fully, and at slow, cold and low passives, while the off
branch stays under 0.5%. The fall tail misses 400 ps at every crossing, as at the corners. These misses are in
the pending list. At fast, hot and high passives the lvt drain peaks at 1.82 V, over the plan's 1.8 V budget
though under the device's 1.98 V, because vcas grows with the poly sheet.

## Time step

Every transient runs at a largest time step that run S shows converged: halving it moves no rise, fall or fall
tail by more than 1%, no delay or pulse centre by more than 0.5 ps (0.075 mm of depth offset), no duty-cycle
distortion by more than 1 ps, no overshoot by more than 0.1 percentage points, no peak by more than 0.1% of its
level, the laser's minimum by no more than 10 uA, and no settled level by more than 0.1%. The settled levels are
compared between two runs at reltol 1e-4, since the default reltol lets a 31 mA level move by about 31 uA. Run S
passes at ss_cold and ff_hot. For each bench and corner the table gives the figure whose change came closest to
its tolerance.

| Bench | Largest step | Corner | Figures judged | Closest figure | Change | Tolerance | Share of tolerance |
|---|---|---|---|---|---|---|---|
| tran | 5 ps | ss_cold | 51 | rise | 0.673 ps | 1.172 ps | 0.57 |
| tran | 5 ps | ff_hot | 51 | rise | 0.579 ps | 0.822 ps | 0.70 |
| dac | 2.5 ps | ss_cold | 48 | peak of code 7 | 7.8 uA | 15.0 uA | 0.52 |
| dac | 2.5 ps | ff_hot | 48 | peak of code 4 | 3.9 uA | 9.2 uA | 0.43 |
| codes | 2.5 ps | ss_cold | 25 | overshoot of code 7 | 0.051 points | 0.1 points | 0.51 |
| codes | 2.5 ps | ff_hot | 25 | rising delay of code 7 | 0.184 ps | 0.5 ps | 0.37 |
| restart | 5 ps | ss_cold | 12 | rise | 0.650 ps | 1.127 ps | 0.58 |
| restart | 5 ps | ff_hot | 12 | rise | 0.518 ps | 0.813 ps | 0.64 |
| headroom | 5 ps | ss_cold | 1 | laser mean | 2.7 uA | 15.6 uA | 0.18 |
| headroom | 5 ps | ff_hot | 1 | laser mean | 2.8 uA | 15.9 uA | 0.17 |
| model's transient | 5 ps | ss_cold | 9 | rise | 0.673 ps | 1.172 ps | 0.57 |
| model's transient | 5 ps | ff_hot | 9 | rise | 0.579 ps | 0.822 ps | 0.70 |

At 5 ps the dac bench's peaks of codes 2 to 8 and the codes bench's spread of the rising delay at ss_cold moved
by more than their tolerances, so those two benches run at 2.5 ps. The study does not judge the figures that are
neither edges nor settled levels: the gates' and tail's extremes, the device voltages of the overstress check,
the headroom margins and the model's own figures.

## Layout

The core is one cell of 452.5 x 250 um (113130 um2), drawn by layout/core.tcl from three cells placed with the
kit's device generators: the followers (layout/follower.tcl, the N side mirrored), the steering pair with the
pre-bias cell, the keeper and three MIMs (layout/steering.tcl) and the DAC (layout/dac.tcl). `make layout` writes build/layout/core.mag and
core.gds. Run B passes DRC with zero errors in the kit's KLayout deck and Magic's rules, LVS matches (78 devices,
19 ports), and the project's deck for the kit's rule capm.10 finds no marker. The planted MIM fault gives 2812
markers in the same run.

![Core layout (make layout-plot, commit a9398ea)](layout.png)

| Block | Arrangement |
|---|---|
| Followers | M1 in its own deep n-well with a p-well tap on its source, M2 native, the two sink halves, and eleven 30 x 30 um MIM units beside the devices, only met3 under any MIM; device rows and the in and boot pins beside the DAC |
| Switching pair and cascodes | 10 um fingers, nf 100 each, columns in ABBA order, main and dummy wiring mirrored, out and vld as met4 bars under met5 |
| Pre-bias cell | a thick cascode (W 30 um) on vcas from out and its sink (W 57 um at L 0.5 um) side by side in an annex right of the pair, the sink's gate (npre) brought down the core's right margin |
| Keeper and MIMs | the 15 uA tail keeper and the 10 x 10 um MIM from the main node to out below the annex; the two 12 x 12 um neutralisation MIMs side by side in the gap between the pair's halves, bootp and bootn brought up mirrored met4 routes from the followers |
| DAC | 4 x 4 common-centroid array with the vdac master in a unit's place, dummies around it, gate lines in the channels; each bit's gate switch with an 80 um pull-down |

The follower pins (inp, inn, bootp, bootn) sit on met2 at the core's bottom edge, 145.5, 307.0, 143.0 and
309.5 um from its left edge, so a limiter centred below the core reaches each within about 7 fF of wire on met2. That
estimate takes 0.079 fF per um from a Magic extraction of a trial route drawn while the followers were redrawn,
which is not part of the project. The core carries the extracted capacitance of its wiring
(7716 fF in run B) and a linear capacitance of about 21 fF for each follower's p-well over its deep n-well.

The extraction has no resistance, so the return paths were worked out from the drawn metal (sheet resistances
of the kit's Magic technology file, met3 0.047 ohm per square) on the DAC, steering pair and vss bus as they
still stand:

| Path | Resistance | Drop at 31 mA |
|---|---|---|
| vss between the master's source and any unit's source | 0.010 ohm effective | 0.31 mV (0.37 mV at high metal) |
| tail stripes, bar to each row of units | 0.117 ohm to the first row, 0.130 ohm for each further row | at most 2.5 mV at a unit's drain, about 0.02% of its current |
| tail strap, DAC to switching pair (met3 and met4, 20 um) | 0.037 ohm | 1.1 mV, common to both branches |
| vss bus, DAC to the core's vss label (met4, 10 um x 226 um) | 1.06 ohm | 33 mV |

The vss drop between master and units stays under 1 mV, so the DAC's Kelvin connection holds. The vss bus along
the core's bottom edge must be tied to the chip's ground along its length, since a single tie at its end would
shift the core's ground 33 mV against the bias cell.
