# Cruvel datasheet

Cruvel sinks a switched laser current of up to 30 mA, in 2 mA steps, from the cathode of an off-chip VCSEL.
It is driven by a 250 MHz differential modulation clock and built on SKY130 (sky130A). The core (both
followers, the four steering cells with their cascodes, keepers and MIMs, the pre-bias cell and the DAC with its
master) is drawn and extracted, and every figure below names its source: the extracted core with the limiter and bias cell as
schematics, the schematic alone, or the model, which takes its parameters from block simulations of the
extracted core at the same corner.

The runs behind the figures:

| Run | Command | Commit | Core |
|---|---|---|---|
| A | `signoff run signoff/cruvel.toml` (every bench at every corner, 30 mismatch samples of dac at tt, the model bench, the planted faults) | 108418e | extracted |
| B | `signoff run signoff/core.toml` (DRC, LVS, extraction, capm.10, the core alone, the planted MIM fault) | 108418e | extracted |
| C | `make crossings` and `make shorted-laser` | 108418e | extracted |
| D | `make dac-mismatch` (30 samples of dac at ff_hot) | 108418e | extracted |
| E | `make bootstrap` (ac with the schematic core, with and without the bootstrap) | f2113d9 | schematic |
| F | `make startup` (tt, ss_cold and ss_hot) | 108418e | extracted |
| H | `make restart-hazard` (tt) | 108418e | extracted |
| S | `make step-study` (every edge bench at ss_cold and ff_hot, at its largest step and at half of it) | 108418e | extracted |

Commit f2113d9 carries the same circuits and ac bench as 108418e, which adds the drawn cells, the model bench's
handling of them and records. The plots were drawn by `make plots` at commit 108418e from the typical runs of run
A.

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
| Time from vdd at 90% to a swing of 27 mA | 1.15 | 1.21 | 1.77 | us |
| vcas at that time | 1.59 | 1.64 | 1.80 | V |
| vcas 6 us into the run | 2.40 | 2.50 | 2.47 | V |
| Swing at the end of the run | 30.12 | 29.49 | 28.98 | mA |

The switch gates are AC-coupled, so when the clock stops both gates settle to their common bias and the laser
carries half the set current. Follow this sequence:

1. Set code 0 before you stop the clock.
2. Restart the clock and run it for at least 300 ns.
3. Raise the code.

The restart bench follows this sequence from a static input (inp low) and is held by two rows of the project's
configuration (run A: swing at least 29.05 mA, duty-cycle distortion at most 39.4 ps). If you raise the code
together with the clock restart (run H, tt), the low level is 1.175 mA 50 ns after the restart and 1.088 mA after
100 ns, against 0.989 and 0.991 mA in the stated sequence (run A, tt).

## Modulation

From run A. tran runs code 15 for 100 ns of clock after a balanced start and measures four periods; ac runs
code 10 with balanced inputs and reads the -3 dB point against 50 MHz. The dac bench runs every code from its own
operating point for 100 ns of clock and measures three periods, and its duty-cycle distortion is the worst over
codes 1 to 15.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Bandwidth, 20 mA setting | 800 min | 1424 | 1207 | 1034 | 1430 | MHz |
| Rise, 20 to 80% | 400 max | 91.1 | 120.3 | 159.5 | 85.8 | ps |
| Fall, 80 to 20% | 400 max | 138.7 | 156.1 | 177.8 | 141.4 | ps |
| Duty-cycle distortion, worst of codes 1 to 15 | 120 max | 42.3 | 42.0 | 47.2 | 44.0 | ps |
| Code of that worst | | 1 | 1 | 1 | 8 | |
| Duty-cycle distortion, code 15 (tran) | 120 max | 26.3 | 19.9 | 16.6 | 40.5 | ps |
| Laser current swing, code 15 | 27 min | 30.10 | 29.46 | 29.00 | 30.34 | mA |
| Overshoot above the settled high level | 5 max | 0.40 | 0.03 | 0.07 | 0.72 | % |
| Fall tail | 400 max | 496.0 | 553.7 | 647.1 | 509.1 | ps |
| vdd current while modulating | 30 max at tt | 10.70 | 8.98 | 9.53 | 12.50 | mA |

Duty-cycle distortion by code (dac bench, run A), in ps:

| Code | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 42.3 | 42.1 | 41.2 | 41.4 | 40.3 | 39.5 | 38.7 | 39.4 | 37.7 | 35.9 | 33.7 | 32.1 | 30.0 | 28.1 | 26.1 |
| ss_cold | 42.0 | 40.0 | 37.6 | 35.6 | 32.1 | 29.6 | 27.7 | 28.5 | 27.5 | 27.1 | 26.6 | 26.5 | 25.3 | 23.4 | 20.1 |
| ss_hot | 47.2 | 41.7 | 38.4 | 37.7 | 36.4 | 35.8 | 35.4 | 37.0 | 36.1 | 34.6 | 32.3 | 29.8 | 26.0 | 21.5 | 16.6 |
| ff_hot | 43.5 | 43.4 | 42.9 | 43.6 | 43.2 | 43.0 | 42.7 | 44.0 | 43.5 | 43.2 | 42.7 | 42.6 | 41.9 | 41.2 | 40.3 |

Each DAC bit has a steering cell of its own, in proportion to its current, so every code slews the same charge
per milliampere and the distortion varies by at most 31 ps over the codes at any corner. The duty-cycle
distortion is the project's own row across the codes and the specification's row at code 15.

The overshoot and fall-tail limits are the project's own rows. The fall tail runs from the falling 50% crossing
until the current stays within 0.3 mA of its low level, read no further than the input's next rising zero
crossing. It misses 400 ps at every corner and stands in the pending list. With the pre-bias in a cell of its
own each main cascode ends a fall in subthreshold, as the design review foresaw, and the falling-edge
pre-emphasis is what is meant to shorten the tail. The stretch goal of 1.2 GHz at the slow corners is met at
ss_cold (1207 MHz) and missed at ss_hot (1034 MHz).

![Laser current at tt, code 15, extracted core, with the model aligned on the first rising edge (make plots, commit 108418e, from run A)](laser_tt.png)

![Response from input to laser current at tt, code 10, extracted core, with the model's response normalised at 50 MHz (make plots, commit 108418e, from run A)](ac_tt.png)

## Gate drive

A resistively loaded limiter squares up the clock, and a second limiter pair of the same size, on the same
input, drives only the followers' bootstrap devices. Each follower is an lvt device (M1) in its own p-well,
whose drain is driven by a native device (M2) from that bootstrap pair, so neither M1's gate-drain capacitance
nor M2's gate loads the outputs that drive M1. The follower's sink is split into two halves of 1.25 mA. Both
halves are on in the main follower and one in the dummy follower, so gp falls fast at the laser's falling edge,
while gn falls slowly and the gates cross near the top at the rising edge, where the tail no longer dips and
the laser current does not overshoot.

Two MIMs in each steering cell neutralise its switches (9.6 um2 per 2 mA unit, from 3.1 x 3.1 um in bit 0's
cell to 8.76 x 8.76 um in bit 3's). Before each rising edge the main gate's rise couples through the main
switch's gate-drain capacitance into the main node, and at ss_hot, where the main cascode sits in triode between
pulses, on into out. The bootstrap pair's output on the dummy side (bootn) falls as the main gate rises and takes
that charge back through one MIM into the main node, and bootp does the same on the dummy node.

From run A. The settled figures are the means of the last 0.8 ns of each half period.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Settled gate swing at the switch pairs, smaller gate | 0.50 min | 0.553 | 0.519 | 0.516 | 0.537 | V |
| Peak-to-peak gate swing | | 0.563 | 0.531 | 0.526 | 0.542 | V |
| Off-branch current of bit 3's cell, worst settled half period | 0.5 max | 0.0009 | 0.0002 | 0.087 | 0.018 | % of 16 mA |
| Follower sink Vds minus Vdsat, worst instant | 50 min | | 142.2 | 96.0 | | mV |
| Follower M1 Vds minus Vdsat, worst instant | 100 min | | 156.2 | 97.8 | | mV |

The limits of the swing, off branch and sink are the project's own rows. Every cell runs at the same current
density, so the off-branch current is read in bit 3's cell alone. The headroom bench runs at the slow corners
only, where the follower's source and the limiter's low level sit lowest, and the specification's 100 mV on M1
applies at ss_cold. Its M1 margin uses the BSIM Vdsat of a lone kit device whose terminals copy M1's, which is
below Vgs minus Vth at these lengths.

### Bootstrap

Run E compares the bandwidths with M1's drain bootstrapped and tied to vdd, on the schematic core (no wire
loads). The limiter output is the node that sets the input response, and the bootstrap now raises its
bandwidth a little at every corner, because M2's gate hangs on the bootstrap pair and M1's gate-drain
capacitance no longer loads the output.

| Corner | Limiter output, bootstrapped | Limiter output, drain on vdd | Ratio | Laser, bootstrapped | Laser, drain on vdd | Unit |
|---|---|---|---|---|---|---|
| tt | 3061 | 2949 | 1.04 | 1783 | 1667 | MHz |
| ss_cold | 2816 | 2639 | 1.07 | 1470 | 1279 | MHz |
| ss_hot | 2559 | 2484 | 1.03 | 1274 | 1136 | MHz |
| ff_hot | 3369 | 3301 | 1.02 | 1826 | 1799 | MHz |

The ratio of 1.25 that the design aimed at is missed. A smaller M2 with a pmos source into M1's drain gave 0.69
at ss_hot, because the whole transient load current still passes through M2 (see the design failures). The
extracted core reaches 1034 MHz at ss_hot against 1274 MHz on the schematic core, so the drawn wiring, not the
bootstrap, keeps the slow corner from the 1.2 GHz stretch goal.

## Current setting

From run A. The dac bench takes every code from its own operating point, runs 100 ns of clock and then three
periods. The steered current is the settled high level minus the low level of the laser current, each the mean
of a settled window, so the peaks after each edge do not enter it.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Worst code error against code times 2 mA | 10 max | 1.09 | 1.97 | 3.63 | 1.52 | % |
| Worst code | | 1 | 15 | 15 | 1 | |
| Smallest step between adjacent codes | 0 min | 1.98 | 1.84 | 1.74 | 2.01 | mA |

In 30 fixed-seed mismatch samples the worst code error was 1.90% at tt (run A) and 2.27% at ff_hot (run D). The
smallest step was 1.96 mA at tt and 1.99 mA at ff_hot. At the slow corners the top codes read low because the
stack is compressed (out at 0.73 V with vld at 3.0 V). At tt and ff_hot every code reads 0.2 to 1.5% high, most at
code 1, where the keepers of the three off cells (about 14 uA) switch into the laser with the code's 2 mA.

Steered current and peak by code at tt (run A), in mA. The peak is the highest laser current after the rising
edge, less the low level.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Steered | 0.00 | 2.02 | 4.04 | 6.06 | 8.07 | 10.08 | 12.09 | 14.09 |
| Peak | 0.01 | 2.07 | 4.12 | 6.17 | 8.22 | 10.24 | 12.25 | 14.24 |

| Code | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| Steered | 16.08 | 18.09 | 20.10 | 22.11 | 24.10 | 26.10 | 28.08 | 30.06 |
| Peak | 16.23 | 18.15 | 20.19 | 22.23 | 24.24 | 26.24 | 28.22 | 30.20 |

No code peaks more than 2.2% of its step above its settled level at any corner (code 1 at tt), since each code
drives cells in proportion to its current. Each code settles well inside the bench's windows, so its error is
read from settled pulses.

The model's bench (run A) reads every code's laser current from operating points with the gates held at their on
and off levels, so its DAC levels carry no settling. Its worst code error is 2.10% at tt, 0.93% at ss_cold, 1.08%
at ss_hot and 2.80% at ff_hot. The pre-bias (code 15, laser off, leakage included) is 0.981, 0.989, 0.979 and
0.974 mA.

![DAC transfer at tt from the model's static levels of the extracted core: steered current and error per code (make plots, commit 108418e, from run A)](dac_tt.png)

## Pre-bias and pulse timing by code

The laser's 1 mA pre-bias flows in a cell of its own, a thick cascode on vcas from out over a sink on npre, so
no gate edge reaches it and the laser stays above threshold through every edge. The codes bench (run A) runs
codes 1, 7 and 15, each from its own operating point, and reads the laser current's minimum over the measured
periods, the rising and falling 50% delays from the input's zero crossings, the pulse centre (their mean) and
the overshoot. The depth offset is the pulse centre's shift against code 15, as distance. Code 0 runs for the
overstress check only.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Laser current minimum, codes 1, 7 and 15 | 0.9 min | 0.978 | 0.981 | 0.973 | 0.966 | mA |
| Rising delay, code 1 / 7 / 15 | | 302 / 307 / 312 | 312 / 315 / 325 | 343 / 352 / 362 | 296 / 300 / 305 | ps |
| Falling delay, code 1 / 7 / 15 | | 260 / 268 / 286 | 270 / 287 / 305 | 296 / 317 / 345 | 252 / 257 / 265 | ps |
| Pulse centre, code 1 / 7 / 15 | | 281 / 287 / 299 | 291 / 301 / 315 | 320 / 335 / 354 | 274 / 278 / 285 | ps |
| Spread of the rising delay | | 9.9 | 12.7 | 18.7 | 9.6 | ps |
| Spread of the falling delay | | 26.1 | 34.6 | 49.3 | 12.7 | ps |
| Spread of the pulse centre | | 18.0 | 23.6 | 34.0 | 11.2 | ps |
| Depth offset against code 15, code 1 / 7 | | -2.70 / -1.78 | -3.54 / -2.04 | -5.09 / -2.79 | -1.67 / -0.99 | mm |
| Overshoot above the settled high level, code 1 / 7 / 15 | | 1.42 / 0.95 / 0.40 | 1.31 / 0.22 / 0.03 | 0.10 / 0.04 / 0.07 | 0.51 / 0.80 / 0.69 | % |

The minimum is the project's own row. With a steering cell per bit the rising edge comes within 19 ps at every
code, but the falling edge of code 1 still comes up to 49 ps earlier than that of code 15 (ss_hot), so the pulse
centre moves by up to 34 ps (5.1 mm of depth) with the power setting. A switch that carries no current has no
inversion charge, so at a low code the off cells' switches load the followers less and the gates move sooner. A
share of each follower's sink switched with the bits is the planned fix and stands in the pending list.
Calibrate the depth offset at the code you run.

The overstress check of the same runs finds the largest voltage between two terminals of any 1.8 V device. The
rows hold codes 0, 1 and 15 to 1.98 V and the solver's tolerance (1.98198 V), and code 7 is printed too.

| Code | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| 0 | 1.801 | 1.621 | 1.718 | 1.981 | V |
| 1 | 1.801 | 1.621 | 1.714 | 1.981 | V |
| 7 | 1.801 | 1.621 | 1.701 | 1.981 | V |
| 15 | 1.801 | 1.668 | 1.641 | 1.981 | V |

At ff_hot the supply is itself 1.98 V, and the worst device is a DAC gate switch's pass-gate pfet or pull-down at
a clock edge (1.9806 to 1.9809 V). Each cell's keeper, about 1 uA per unit, holds an off cell's lvt drains: at
code 0 the worst device at ss_hot is bit 3's dummy switch, its drain 1.718 V above its body.

## Model

The model in cruvel/model.py describes the driver from its input clock to the laser current. Every parameter
comes from a block simulation that the model bench (`python3 -m cruvel.characterise`, the bench model of
signoff/cruvel.toml) runs at the corner of the run on the extracted core, with the limiter and bias cell as
schematics. From run A:

| Parameter | Block simulation | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Limiter gain | limiter AC, loaded by the core | 4.19 | 4.51 | 4.04 | 3.85 | V/V |
| Limiter output at full input | limiter operating point | 0.640 | 0.595 | 0.606 | 0.634 | V |
| Follower gain to the switch gates | core AC at balance | 0.878 | 0.880 | 0.878 | 0.866 | V/V |
| Input response, natural frequency | limiter AC times core AC | 1742 | 1670 | 1462 | 1870 | MHz |
| Input response, Q | limiter AC times core AC | 0.645 | 0.663 | 0.639 | 0.611 | |
| Input response, 3 dB frequency | from the two above | 1577 | 1558 | 1310 | 1583 | MHz |
| Output pole, laser off | AC current into out, off state | 3912 | 3233 | 3032 | 4020 | MHz |
| Output pole, balance | AC current into out, balance | 3438 | 1927 | 1824 | 4221 | MHz |
| Output pole, laser on | AC current into out, on state | 1695 | 1045 | 948 | 3195 | MHz |
| Coupling corner | core AC at balance | 2.31 | 1.88 | 1.78 | 2.90 | MHz |
| Gate bias, vmid | core operating point | 1.069 | 1.179 | 1.158 | 0.946 | V |
| Tail capacitance, cells summed | AC currents into the four tails in proportion, code 0 | 5.14 | 5.36 | 5.27 | 4.90 | pF |
| Main node capacitance, cells summed | AC currents into the four main nodes in proportion, off state | 2.22 | 2.35 | 2.32 | 2.16 | pF |
| Main gate's share of the main nodes' swing | main-node deck, follower source on a choke | 0.212 | 0.375 | 0.442 | 0.212 | |
| Main follower sink at the start of its fall | follower run, source held | 2.76 | 2.53 | 2.66 | 2.95 | mA |
| Dummy follower sink at the start of its fall | follower run, source held | 1.40 | 1.28 | 1.35 | 1.49 | mA |
| Laser current in the on state | core operating point | 31.32 | 30.90 | 30.65 | 31.52 | mA |

At code 15 every steering cell runs at the same current density, so the four cells move together and the model
takes them as one pair: the block runs drive the cells' tails and main nodes with currents in proportion to
their units (1, 2, 4 and 8), hold the four main nodes from one source, and sum the four switch currents. The
bench's transistor transient checks that this holds. Its main nodes stay within 4.2 mV and its tails within
2.2 mV of their weighted means, each cell's switch current per unit within 1.3% of the aggregate's high level,
and the cells' switch rise times within 2.1 ps (run A). The bench fails when a cell's current strays more than
5%. The model describes code 15 alone and refuses another code, because below full scale the off cells carry
only their keepers' current.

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
| Rise, model | | 97.9 | 128.5 | 157.2 | 93.3 | ps |
| Rise, transistors | | 91.1 | 120.3 | 159.5 | 85.8 | ps |
| Rise error, model against transistors | 15 max | 7.6 | 6.8 | 1.4 | 8.8 | % |
| Rise error with the balance pole on both edges | | 13.9 | 35.1 | 19.6 | 6.7 | % |
| Rise error with the on-state pole on both edges | | 71.7 | 101.1 | 75.9 | 20.3 | % |
| Rise of the linear response (input response and off-state pole) | | 161 | 168 | 196 | 159 | ps |
| Fall, model | | 137.1 | 174.3 | 227.4 | 147.3 | ps |
| Fall, transistors | | 138.7 | 156.1 | 177.8 | 141.4 | ps |
| Fall error, model against transistors | 15 max | 1.1 | 11.6 | 27.9 | 4.1 | % |
| Switch current rise, model | | 66.6 | 69.2 | 99.3 | 78.2 | ps |
| Switch current rise, transistors | | 64.5 | 58.5 | 84.7 | 79.2 | ps |
| Switch current rise error | | 3.2 | 18.4 | 17.2 | 1.2 | % |

The transistor transient runs at the 5 ps largest step that run S shows converged. The model's rise meets the
15% row at every corner. Its fall meets the project's 15% row at tt, ss_cold and ff_hot and is 27.9% long at
ss_hot, where the main gate's share, read with the switch in deep triode, overstates the coupling through the
rest of the fall. That row stands in the pending list after three recorded attempts (see the design failures).
The switch current's rise is printed so that no agreement rests on two errors that cancel. At the slow corners
the model's switch current rises 17 to 18% slower than the transistors', and the main node and the out stage
make up the rest. The limiter and the switching pair make the laser edge half to two thirds as long as the
linear response alone. The model has no fall tail.

### Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the laser current noise is
an estimate from a .noise run at one operating point, the on state (run A). The figure is the root-mean-square
density from 100 MHz to 2.5 GHz, the clock and its first harmonics.

| Figure | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| Laser current noise density, on state | 87 | 57 | 56 | 102 | pA per root Hz |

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
| Cyclic depth error, settled clock | 1 max | 1.125 | 1.123 | 1.096 | 1.126 | % of 0.6 m |
| Cyclic depth error, record from a clock restart | | 1.132 | 1.120 | 1.094 | 1.134 | % of 0.6 m |
| Offset shift of the restart record | | -0.030 | 0.031 | -0.004 | -0.043 | mm |

An ideal square wave demodulated by four square gates gives 1.13% of the range, which a closed form confirms
(tests/test_depth.py). The driver's own band limit is what lowers the figure, and its modelled edges of 93 to
227 ps leave the current close to square, so the stretch goal is missed at every corner. The error repeats four
times over the range, as the third and fifth harmonics of the light alias onto the fundamental. A burst start
changes the error by at most 0.008% of the range and the offset by at most 0.05 mm.

![Depth error against distance at tt, model (make plots, commit 108418e, from run A)](depth_tt.png)

## Stack and bias

From the tran runs of run A. The drops are read in bit 3's cell, the tails and drains over all four cells.

| Figure | Target | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Main cascode drop, laser on | 0.2 max | 0.22 | 0.11 | 0.17 | 0.47 | V |
| Switch drop, laser on | 0.15 max | 0.28 | 0.11 | 0.11 | 0.36 | V |
| Lowest tail | | 0.42 | 0.44 | 0.45 | 0.38 | V |
| DAC unit Vds minus Vdsat at the lowest tail | 0.1 min | 0.19 | 0.26 | 0.18 | 0.12 | V |
| Peak lvt drain | 1.8 max | 1.51 | 1.45 | 1.56 | 1.48 | V |
| Worst voltage across a 1.8 V device, code 15 | 1.98 max | 1.80 | 1.67 | 1.64 | 1.98 | V |

The targets of the drops and of the unit margin are budgets for the slow corners, where vld is 3.0 V and out
sits at 0.73 V. At tt and ff_hot vld is higher, out sits higher and the cascode leaves triode, so the drops are
larger and harmless. The worst 1.8 V device at ff_hot is the pfet of a DAC bit's pass gate, its gate at vss
against its body on vdd, 1.9809 V for an instant at a clock edge, which the overstress check takes as the
solver's tolerance (it fails above 1.98198 V). At the slow corners the worst is a limiter device at the first
clock edge. The codes bench runs the same check at codes 0, 1, 7 and 15 (previous section).

## Crossings and a shorted laser

Run C runs tran, with its overstress check, at the crossings of the specification's ranges, and the same check
at codes 0, 1 and 15 with the laser shorted (knee and resistance at zero, so out sits between 2.84 and 3.65 V).

| Crossing | Rise | Fall | DCD | Swing | Settled gate swing | Off branch | Overshoot | Fall tail | Peak lvt drain | Worst 1.8 V device |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, vdd 1.98 V, vld 3.6 V, high passives | 63.0 ps | 126.5 ps | 36.1 ps | 30.38 mA | 0.621 V | 0.000% | 1.60% | 449 ps | 1.60 V | 1.9806 V |
| ff, 85 C, vdd 1.62 V, vld 3.0 V, low passives | 148.8 ps | 163.5 ps | 17.6 ps | 29.21 mA | 0.451 V | 0.256% | 0.03% | 546 ps | 1.36 V | 1.62 V |
| ss, -40 C, vdd 1.62 V, vld 3.0 V, low passives | 91.3 ps | 127.9 ps | 13.6 ps | 29.71 mA | 0.467 V | 0.000% | 0.17% | 458 ps | 1.20 V | 1.63 V |
| ff, 85 C, vdd 1.98 V, vld 3.6 V, high passives | 100.4 ps | 147.9 ps | 35.7 ps | 30.29 mA | 0.605 V | 0.004% | 0.36% | 530 ps | 1.82 V | 1.9808 V |

With the laser shorted at ff_hot the worst 1.8 V device reads 1.9806 V at codes 0 and 1 and 1.9810 V at
code 15, each a DAC gate switch's pass-gate pfet at a clock edge.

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
| tran | 5 ps | ss_cold | 51 | rise | 0.701 ps | 1.203 ps | 0.58 |
| tran | 5 ps | ff_hot | 51 | rise | 0.596 ps | 0.858 ps | 0.69 |
| dac | 2.5 ps | ss_cold | 64 | peak of code 2 | 1.4 uA | 5.0 uA | 0.29 |
| dac | 2.5 ps | ff_hot | 64 | peak of code 2 | 1.5 uA | 5.0 uA | 0.29 |
| codes | 2.5 ps | ss_cold | 25 | largest overshoot | 0.027 points | 0.1 points | 0.27 |
| codes | 2.5 ps | ff_hot | 25 | overshoot of code 1 | 0.025 points | 0.1 points | 0.25 |
| restart | 5 ps | ss_cold | 12 | rise | 0.712 ps | 1.157 ps | 0.62 |
| restart | 5 ps | ff_hot | 12 | rise | 0.645 ps | 0.847 ps | 0.76 |
| headroom | 5 ps | ss_cold | 1 | laser mean | 2.7 uA | 15.6 uA | 0.18 |
| headroom | 5 ps | ff_hot | 1 | laser mean | 2.8 uA | 15.9 uA | 0.17 |
| model's transient | 5 ps | ss_cold | 11 | spread of the cells' falls | 0.031 ps | 0.037 ps | 0.82 |
| model's transient | 5 ps | ff_hot | 11 | spread of the cells' falls | 0.025 ps | 0.036 ps | 0.71 |

The duty-cycle distortion of every code in the dac bench moved by at most 0.08 ps, and that of the tran bench by
0.19 ps. The study does not judge the figures that are neither edges nor settled levels: the gates' and tails'
extremes, the device voltages of the overstress check, the headroom margins and the model's own figures. The
model's spreads of the cells' rise and fall are judged as edges, at 1% of a figure of a few picoseconds.

## Layout

The core is one cell of 452.5 x 269.7 um (122045 um2), drawn by layout/core.tcl from three cells placed with the
kit's device generators: the followers (layout/follower.tcl, the N side mirrored), the four steering cells with
the pre-bias cell, the keepers and the twelve MIMs (layout/steering.tcl) and the DAC (layout/dac.tcl). `make
layout` writes build/layout/core.mag and core.gds. Run B passes DRC with zero errors in the kit's KLayout deck
and Magic's rules, LVS matches (102 devices, 19 ports), and the project's deck for the kit's rule capm.10 finds
no marker. The planted MIM fault gives 2812 markers in the same run. The core alone at code 15 swings 29.99,
29.56, 28.97 and 30.22 mA at tt, ss_cold, ss_hot and ff_hot (run B).

![Core layout (make layout-plot, commit 108418e)](layout.png)

| Block | Arrangement |
|---|---|
| Followers | M1 in its own deep n-well with a p-well tap on its source, M2 native, the two sink halves, and eleven 30 x 30 um MIM units beside the devices, only met3 under any MIM; device rows and the in and boot pins beside the DAC |
| Steering cells | one row, symmetric about the middle: half of bit 3 (ABBAABBA), half of bit 2 (ABBA), half of bit 1 (AB) and bit 0's main column on the left, the MIMs in the middle, then bit 0's dummy column and the mirrored halves of bit 1, 2 and 3, so gp (fed from the left) and gn (from the right) reach every cell alike; each column is one 2 mA unit, 6 lvt fingers of 11 um under 6 cascode fingers, at an 11 um pitch; out and vld as met4 bars under met5 |
| Tails | each cell's halves joined on met3 under the row; each DAC group's tail up its own met3 riser to its cell, every tail path drawn at 1.5 mA per um |
| Keepers and MIMs | one keeper finger per unit in a row under the cells; the twelve MIMs in four rows in the middle gap, one row per bit, each cell's main and dummy tracks fanning out to its row on met2 |
| Pre-bias cell | a thick cascode (W 30 um) on vcas from out and its sink (W 57 um at L 0.5 um) side by side in an annex right of the row, the sink's gate (npre) brought down the core's right margin |
| DAC | 4 x 4 common-centroid array with the vdac master in a unit's place, dummies around it, gate lines in the channels; each group's stripes meet on a met4 bar of its own above the array; each bit's gate switch with an 80 um pull-down |

The cells' wiring follows their currents. Extracted capacitance of each cell's nets per 2 mA unit, all
capacitors on the net in build/layout/core.spice (run B):

| Net | Bit 0 | Bit 1 | Bit 2 | Bit 3 | Spread | Unit |
|---|---|---|---|---|---|---|
| Tail | 128.4 | 127.3 | 127.4 | 122.2 | 5.1% | fF per unit |
| Main node | 41.3 | 40.6 | 39.9 | 39.3 | 5.2% | fF per unit |
| Dummy node | 39.5 | 38.9 | 38.4 | 37.1 | 6.4% | fF per unit |

The follower pins (inp, inn, bootp, bootn) sit on met2 at the core's bottom edge, 145.5, 307.0, 143.0 and
309.5 um from its left edge, so a limiter centred below the core reaches each within about 7 fF of wire on met2. That
estimate takes 0.079 fF per um from a Magic extraction of a trial route drawn while the followers were redrawn,
which is not part of the project. The core carries the extracted capacitance of its wiring
(8172 fF in run B) and a linear capacitance of about 21 fF for each follower's p-well over its deep n-well.

The extraction has no resistance, so the return paths were worked out by hand from the drawn metal (sheet
resistances of the kit's Magic technology file, met3 0.047 ohm per square):

| Path | Resistance | Drop |
|---|---|---|
| vss between the master's source and any unit's source | 0.010 ohm effective | 0.31 mV at 31 mA (0.37 mV at high metal) |
| tail riser, DAC to each cell (met3, 26 um at 1.5 mA per um) | 0.9 ohm (bit 0) to 0.11 ohm (bit 3) | 1.8 mV for every bit, common to both branches of its cell |
| tail join, middle to each half of a cell (met3, about 32, 54 and 98 um for bits 1, 2 and 3) | about 1.1, 0.9 and 0.85 ohm | about 1, 2 and 7 mV at half the cell's current, common to both branches |
| vss bus, DAC to the core's vss label (met4, 10 um x 226 um) | 1.06 ohm | 33 mV at 31 mA |

The vss drop between master and units stays under 1 mV, so the DAC's Kelvin connection holds. The tail drops
lie between the DAC and the switches, so they move neither a unit's current nor the split between a cell's
branches. The drops along the DAC's group stripes and bars were not worked by hand after the split; they are
drawn at 1.5 mA per um or less. The vss bus along the core's bottom edge must be tied to the chip's ground along
its length, since a single tie at its end would shift the core's ground 33 mV against the bias cell.
