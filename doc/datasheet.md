# Cruvel datasheet

Cruvel sinks a switched laser current of up to 30 mA, in 2 mA steps, from the cathode of an off-chip VCSEL.
It is driven by a 250 MHz differential modulation clock and built on SKY130 (sky130A). The core (both
followers, the switching pair, both cascodes and the DAC with its master) is drawn and extracted, and every
figure below names its source: the extracted core with the limiter and bias cell as schematics, the
schematic alone, or the model, which takes its parameters from block simulations of the extracted core at
the same corner.

The runs behind the figures:

| Run | Command | Commit | Core |
|---|---|---|---|
| A | `signoff run signoff/cruvel.toml` (every bench at every corner, 30 mismatch samples of dac at tt) | 6cb0934 | extracted |
| B | `signoff run signoff/core.toml` (DRC, LVS, extraction, the core alone) | 90caada | extracted |
| C | `make crossings` and `make shorted-laser` | ed0edb7 | extracted |
| D | `make dac-mismatch` (30 samples of dac at ff_hot) | 9a77167 | extracted |
| E | `make bootstrap` (ac with the schematic core, with and without the bootstrap) | 9a77167 | schematic |
| G | `signoff sim signoff/cruvel.toml model --corner C` at each corner (the model and its own transistor transient) | 2e4a022 | extracted |

Commits 6cb0934, ed0edb7 and 2e4a022 carry the same circuits and layout, and 9a77167 differs from them only in a
planted fault's patch. Commit 90caada lacks the limiter's bleed, which run B does not simulate.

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

The switch gates are AC-coupled, so when the clock stops both gates settle to their common bias and the laser
carries half the set current. Follow this sequence:

1. Set code 0 before you stop the clock.
2. Restart the clock and run it for at least 300 ns.
3. Raise the code.

The restart bench follows this sequence from a static input (inp low) and is held by two rows of the project's
configuration (run A: swing at least 29.1 mA, duty-cycle distortion at most 37.7 ps). If you raise the code
together with the clock restart (`make restart-hazard`, tt, on the schematic of commit 9c978ce), the low level is
1.27 mA 50 ns after the restart and 1.09 mA after 100 ns, against 1.04 mA in the stated sequence.

## Modulation

From run A. tran runs code 15 for 100 ns of clock after a balanced start and measures four periods; ac runs
code 10 with balanced inputs and reads the -3 dB point against 50 MHz.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Bandwidth, 20 mA setting | 800 min | 1365 | 1265 | 1074 | 1411 | MHz |
| Rise, 20 to 80% | 400 max | 70.8 | 86.8 | 113.7 | 70.2 | ps |
| Fall, 80 to 20% | 400 max | 150.6 | 162.0 | 179.2 | 154.3 | ps |
| Duty-cycle distortion | 120 max | 21.2 | 13.7 | 4.8 | 36.6 | ps |
| Laser current swing, code 15 | 27 min | 30.0 | 29.5 | 29.1 | 30.2 | mA |
| vdd current while modulating | 30 max at tt | 9.75 | 8.85 | 8.80 | 10.63 | mA |

The stretch goal of 1.2 GHz at the slow corners is met at ss_cold and missed at ss_hot (1074 MHz). The
extraction costs 15 to 16% of the bandwidth at every corner. The schematic core of run E (no wire loads)
reaches 1623, 1491, 1267 and 1687 MHz.

![Laser current at tt, code 15, extracted core, with the model aligned on the first rising edge (make plots, whose model bench at tt is the same run as run G's)](laser_tt.png)

![Response from input to laser current at tt, code 10, extracted core, with the model's two-pole response normalised at 50 MHz (make plots)](ac_tt.png)

### Bootstrap

Run E compares the bandwidth with M1's drain bootstrapped and tied to vdd. The bootstrap raises the laser
bandwidth at the slow corners, where it counts, and lowers the limiter output's own bandwidth everywhere,
because M2 adds its gate capacitance and the follower's input peaks (see the design failures). The 440 ohm
resistors in the follower gates hold that peaking, and a bleed of 15% of the limiter tail keeps the limiter
outputs about 90 mV below vdd.

| Corner | Laser, bootstrapped | Laser, drain on vdd | Limiter output, bootstrapped | Limiter output, drain on vdd | Unit |
|---|---|---|---|---|---|
| tt | 1623 | 1641 | 1508 | 2118 | MHz |
| ss_cold | 1491 | 1438 | 1412 | 1964 | MHz |
| ss_hot | 1267 | 1174 | 1252 | 1699 | MHz |
| ff_hot | 1687 | 1723 | 1641 | 2338 | MHz |

With the drain on vdd the gate swing at ff_hot falls from 0.74 to 0.48 V (tran with the earlier schematic
wire loads), which is close to the 0.45 V that keeps the off device off.

## Current setting

From run A. The dac bench takes every code from its own operating point, runs 100 ns of clock and then three
periods. The steered current is the settled high level minus the low level of the laser current.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Worst code error against code times 2 mA | 10 max | 2.66 | 1.87 | 7.65 | 2.75 | % |
| Smallest step between adjacent codes | 0 min | 1.95 | 1.82 | 1.69 | 1.95 | mA |

In 30 fixed-seed mismatch samples the worst code error was 3.75% at tt (run A) and 3.67% at ff_hot (run D).
The smallest step was 1.94 mA at both corners.

The worst code at ss_hot and tt is code 1 (b0 alone). On the extracted core the tail carries about 1.7 pF, and
at 2 mA the on switch drives it as a source follower, so the laser current rings near 1 GHz through the whole
half period and the settled-level windows read the step low. An operating point gives every group within 2.1%,
and the mean over a period is right. At the other codes the error stays within 3.2% at ss_hot, where the stack
is compressed (out at 0.74 V with vld at 3.0 V), so the tail drops to 0.46 V while the laser is on. The target of
2% on nominal devices is therefore not met. The master current itself is within 1% of 500 uA at every corner.

Steered current at tt by code (run A), in mA:

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| mA | 0.00 | 1.95 | 4.11 | 6.14 | 8.15 | 10.19 | 12.20 | 14.22 |

| Code | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| mA | 16.25 | 18.26 | 20.26 | 22.26 | 24.25 | 26.23 | 28.20 | 30.16 |

The model's bench (run G) reads every code's laser current from operating points with the gates held at
their on and off levels, so its DAC levels carry no settling. Its worst code error is 2.30% at tt, 0.97% at
ss_cold, 1.45% at ss_hot and 3.40% at ff_hot, code 1 at each corner. The pre-bias (code 15, laser off, leakage
included) is 1.022, 1.031, 1.024 and 1.019 mA.

![DAC transfer at tt from the model's static levels of the extracted core: steered current and error per code (make plots)](dac_tt.png)

## Model

The model in cruvel/model.py describes the driver from its input clock to the laser current. Every parameter
comes from a block simulation that the model bench (`python3 -m cruvel.characterise`, the bench model of
signoff/cruvel.toml) runs at the corner of the run on the extracted core, with the limiter and bias cell as
schematics:

| Parameter | Block simulation | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Limiter gain | limiter AC, loaded by the core | 3.86 | 4.13 | 3.67 | 3.58 | V/V |
| Limiter output at full input | limiter operating point | 0.568 | 0.521 | 0.536 | 0.572 | V |
| Follower gain to the switch gates | core AC at balance | 0.889 | 0.890 | 0.884 | 0.877 | V/V |
| Input pole, input to the gates | limiter AC times core AC | 1391 | 1319 | 1129 | 1441 | MHz |
| Output pole, laser off | AC current into out, off state | 4521 | 3686 | 3402 | 4612 | MHz |
| Output pole, balance | AC current into out, balance | 3610 | 1577 | 1644 | 4542 | MHz |
| Output pole, laser on | AC current into out, on state | 1759 | 1247 | 1027 | 3236 | MHz |
| Coupling corner | core AC at balance | 2.33 | 1.90 | 1.80 | 2.92 | MHz |
| Gate bias, vmid | core operating point | 1.069 | 1.179 | 1.159 | 0.946 | V |
| Tail capacitance | AC current into the tail at code 0 | 4.43 | 4.59 | 4.63 | 4.28 | pF |
| Laser current in the on state | core operating point | 31.27 | 30.88 | 30.59 | 31.46 | mA |

Each pole is the real pole with the block's own 3 dB frequency. The on state holds biasp and biasn at vmid
plus and minus half the gate swing that the limiter's full-input output and the follower gain give (1.321 and
0.816 V at tt), because the coupling capacitors are open in an operating point. The limiter is a tanh with the
measured gain and full-input output, followed by the input pole. A DC sweep of the gate difference gives the
steering transfer and the tail voltage, and from them each switch's current against its gate-source voltage.
Through an edge the tail node is integrated between the two switches and the DAC current, because its
capacitance holds the common source and the switching is sharper than the DC transfer. The output is a
first-order stage that takes the off-state pole while the current rises and the on-state pole while it falls.
The small-signal response is the two-pole H(f) = K (jf/fc) / (1 + jf/fc) / ((1 + jf/p_in)(1 + jf/p_out)) at
balance. The model leaves out the followers' slewing and peaking and the laser line's delay.

The bench then runs its own transient of the whole circuit at code 15 and compares the 20-80% rise
(run G):

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Rise, model | | 66.8 | 77.4 | 104.3 | 70.6 | ps |
| Rise, transistors | | 70.8 | 86.8 | 113.7 | 70.2 | ps |
| Rise error, model against transistors | 15 max | 5.7 | 10.8 | 8.3 | 0.6 | % |
| Rise error with the balance pole on both edges | | 7.5 | 68.9 | 40.2 | 1.3 | % |
| Rise error with the on-state pole on both edges | | 85.9 | 109.0 | 103.3 | 22.1 | % |
| Rise of the linear two-pole response (input and off-state poles) | | 170.7 | 184.7 | 212.9 | 165.2 | ps |
| Fall, model | | 142.5 | 187.2 | 240.9 | 108.1 | ps |
| Fall, transistors | | 150.6 | 162.0 | 179.2 | 154.3 | ps |

The model's rise is within 10.8% of the transistors' at every corner and short at three of them, since its gate
edge is faster than the transistors'. The limiter and the switching pair make the laser edge more than twice as
fast as the linear two-pole response alone. At the
slow corners, where vld is 3.0 V, out sits low enough at balance that the cascode is close to triode, so a
model fitted only at balance, or only in the on state, gives the fall's time constant to the rise. The model's
fall is 5% short at tt, 16% long at ss_cold, 34% long at ss_hot and 30% short at ff_hot. The transistors' fall
ends in a slow tail of 1 to 2 mA (see the laser current plot), which the model does not have.

### Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the laser current noise is
an estimate from a .noise run at one operating point, the on state (run G). The figure is the root-mean-square
density from 100 MHz to 2.5 GHz, the clock and its first harmonics.

| Figure | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| Laser current noise density, on state | 123 | 70 | 59 | 141 | pA per root Hz |

### Depth error

An indirect time-of-flight pixel integrates the returned light against four square gates a quarter period
apart. The model bench demodulates the modelled full-scale current, delayed as a target at 60 distances across
the 0.6 m unambiguous range at 250 MHz, each over a record of 2000 periods with the noise estimate added as
white noise from a fixed seed (run G). The figure is the largest error about its mean, which calibration
removes as an offset, as a share of the range.

| Figure | Stretch limit | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Cyclic depth error | 1 max | 1.116 | 1.108 | 1.071 | 1.122 | % of 0.6 m |

An ideal square wave demodulated by four square gates gives 1.13% of the range, which a closed form confirms
(tests/test_depth.py). The driver's own band limit is what lowers the figure, and its modelled edges of 67 to 241 ps
leave the current close to square, so the stretch goal is missed at every corner. A response with both output
poles at 300 MHz gives less than 1% in the model's tests. The error repeats four times over the range, as the
third and fifth harmonics of the light alias onto the fundamental.

![Depth error against distance at tt, model (make plots)](depth_tt.png)

## Stack and bias

From the tran runs of run A, and headroom at ss_cold. The follower margin uses the BSIM Vdsat of a lone kit
device whose terminals copy M1's, which is below Vgs minus Vth at these lengths.

| Figure | Target | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Main cascode drop, laser on | 0.2 max | 0.21 | 0.11 | 0.17 | 0.47 | V |
| Switch drop, laser on | 0.15 max | 0.30 | 0.13 | 0.12 | 0.38 | V |
| Lowest tail | | 0.35 | 0.37 | 0.38 | 0.33 | V |
| DAC unit Vds minus Vdsat at the lowest tail | 0.1 min | 0.12 | 0.19 | 0.12 | 0.07 | V |
| Gate swing at the switch pair | 0.45 min | 0.77 | 0.68 | 0.64 | 0.75 | V |
| Off-branch current, worst half period | 1 max | 0.007 | 0.002 | 0.35 | 0.06 | % of 30 mA |
| Peak lvt drain | 1.8 max | 1.54 | 1.48 | 1.56 | 1.51 | V |
| Follower M1 Vds minus Vdsat | 100 min | | 222 | | | mV |
| Worst voltage across a 1.8 V device | 1.98 max | 1.80 | 1.62 | 1.62 | 1.98 | V |

The targets of the drops and of the unit margin are budgets for the slow corners, where vld is 3.0 V and out
sits at 0.725 V. At tt and ff_hot vld is higher, out sits higher and the cascode leaves triode, so the drops are
larger and harmless. The unit margin of 0.07 V at ff_hot is the instant of the switching edge, when the tail
dips. The worst 1.8 V device at ff_hot is a device on the vdd rail (1.98 V).

## Crossings and a shorted laser

Run C runs tran, with its overstress check, at the crossings of the specification's ranges, and the same check
with the laser shorted (knee and resistance at zero, so out sits between 2.67 and 3.64 V).

| Crossing | Rise | Fall | DCD | Swing | Gate swing | Peak lvt drain | Worst 1.8 V device |
|---|---|---|---|---|---|---|---|
| ss, -40 C, vdd 1.98 V, vld 3.6 V, high passives | 58.2 ps | 139.1 ps | 32.8 ps | 30.24 mA | 0.86 V | 1.63 V | 1.98 V |
| ff, 85 C, vdd 1.62 V, vld 3.0 V, low passives | 99.4 ps | 167.0 ps | 12.4 ps | 29.15 mA | 0.61 V | 1.34 V | 1.62 V |
| ss, -40 C, vdd 1.62 V, vld 3.0 V, low passives | 70.0 ps | 136.6 ps | 14.3 ps | 29.68 mA | 0.63 V | 1.22 V | 1.62 V |
| ff, 85 C, vdd 1.98 V, vld 3.6 V, high passives | 77.3 ps | 163.9 ps | 24.5 ps | 30.21 mA | 0.84 V | 1.86 V | 1.98 V |
| ff_hot, laser shorted | | | | | | | 1.98 V |

The swing, rise, fall and duty-cycle rows hold at every crossing, and no 1.8 V device exceeds 1.98 V. The first crossing
failed before the limiter's bleed was added (2.03 V on the limiter pair). At fast, hot, high passives the lvt
drain peaks at 1.86 V, over the plan's 1.8 V budget though under the device's 1.98 V, because vcas grows with the
poly sheet. At fast, hot and low supply the DAC unit margin falls to 0.05 V at the switching edge and the
off-branch current reaches 0.64%.

## Layout

The core is one cell of 452.5 x 250 um (113130 um2), drawn by layout/core.tcl from three cells placed with the
kit's device generators: the followers (layout/follower.tcl, the N side mirrored), the steering pair
(layout/steering.tcl) and the DAC (layout/dac.tcl). `make layout` writes build/layout/core.mag and core.gds.
Run B passes DRC with zero errors in the kit's KLayout deck and Magic's rules, and LVS matches. `make capm-drc`
runs the project's deck for the kit's rule capm.10, which finds no marker (checked in CI).

![Core layout](layout.png)

| Block | Arrangement |
|---|---|
| Followers | M1 in its own deep n-well with a p-well tap on its source, M2 native, the sink, and eleven 30 x 30 um MIM units beside the devices, only met3 under any MIM |
| Switching pair and cascodes | 10 um fingers, nf 100 each, columns in ABBA order, main and dummy wiring mirrored, out and vld as met4 bars under met5 |
| DAC | 4 x 4 common-centroid array with the vdac master in a unit's place, dummies around it, gate lines in the channels |

The core carries the extracted capacitance of its wiring and a linear capacitance of about 21 fF for each
follower's p-well over its deep n-well. The extraction has no resistance, so the return paths were worked by
hand from the drawn metal (sheet resistances of the kit's Magic technology file, met3 0.047 ohm per square):

| Path | Resistance | Drop at 31 mA |
|---|---|---|
| vss between the master's source and any unit's source | 0.010 ohm effective | 0.31 mV (0.37 mV at high metal) |
| tail stripes, bar to each row of units | 0.117 ohm to the first row, 0.130 ohm for each further row | at most 2.5 mV at a unit's drain, about 0.02% of its current |
| tail strap, DAC to switching pair (met3 and met4, 20 um) | 0.037 ohm | 1.1 mV, common to both branches |
| vss bus, DAC to the core's vss label (met4, 10 um x 226 um) | 1.06 ohm | 33 mV |

The vss drop between master and units stays under 1 mV, so the DAC's Kelvin connection holds. The vss bus along
the core's bottom edge must be tied to the chip's ground along its length, since a single tie at its end would
shift the core's ground 33 mV against the bias cell.
