# Cruvel datasheet

Cruvel sinks a switched laser current of up to 30 mA, in 2 mA steps, from the cathode of an off-chip VCSEL.
It is driven by a 250 MHz differential modulation clock and built on SKY130 (sky130A). Every figure below is
from the schematic: transistors of the kit with junction areas and estimated wire loads. The core is not drawn
yet, so no figure is from an extracted layout, and none is from the model, which is not built yet.

The figures were made by `signoff sim signoff/cruvel.toml BENCH --corner CORNER` on the circuits of commit
9c978ce, one run for each bench and corner named in a table. The whole sign-off (`signoff run`) repeats them in
CI together with the 30-sample mismatch run of the DAC.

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
0.5 pF). This is the load of every figure below.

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
configuration. If you raise the code together with the clock restart (`make restart-hazard`, tt), the low level
is 1.27 mA 50 ns after the restart and 1.09 mA after 100 ns, against 1.04 mA in the stated sequence.

## Modulation

From `tran` (code 15, 100 ns of clock after a balanced start, four periods measured) and `ac` (code 10,
balanced inputs, -3 dB against 50 MHz).

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Bandwidth, 20 mA setting | 800 min | 1417 | 1338 | 1128 | 1451 | MHz |
| Rise, 20 to 80% | 400 max | 64 | 79 | 108 | 65 | ps |
| Fall, 80 to 20% | 400 max | 135 | 146 | 163 | 138 | ps |
| Duty-cycle distortion | 120 max | 13.6 | 10.0 | 1.8 | 26.8 | ps |
| Laser current swing, code 15 | 27 min | 30.6 | 29.3 | 29.3 | 31.5 | mA |
| vdd current while modulating | 30 max at tt | 9.2 | 8.4 | 8.5 | 10.0 | mA |

The stretch goal of 1.2 GHz at the slow corners is met at ss_cold and missed at ss_hot (1128 MHz). The 460 ohm
damping resistors in the follower gates cost about 200 MHz of it.

With M1's drain tied to vdd instead of bootstrapped, the bandwidth at tt is 1356 MHz against 1417 MHz
(`make bootstrap`).

![Laser current at tt, code 15](laser_tt.png)

![Response from input to laser current at tt, code 10](ac_tt.png)

## Current setting

From `dac` (every code from its own operating point, 100 ns of clock, then three periods; the steered current is
the settled high level minus the low level).

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Worst code error against code times 2 mA | 10 max | 3.7 | 2.1 | 2.4 | 6.2 | % |
| Smallest step between adjacent codes | 0 min | 2.00 | 1.85 | 1.70 | 2.06 | mA |

In 30 fixed-seed mismatch samples at tt (`signoff run`, the same circuits) the worst code error was 5.5% and
the smallest step 1.96 mA.

Steered current at tt by code, in mA:

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| mA | 0.00 | 2.07 | 4.15 | 6.20 | 8.26 | 10.32 | 12.38 | 14.44 |

| Code | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| mA | 16.49 | 18.54 | 20.58 | 22.61 | 24.65 | 26.67 | 28.68 | 30.68 |

## Stack and bias

From the same `tran` runs, and `headroom` at ss_cold. The follower margin uses the BSIM Vdsat of a lone kit
device whose terminals copy M1's, which is below Vgs minus Vth at these lengths.

| Figure | Target | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Main cascode drop, laser on | 0.2 max | 0.22 | 0.11 | 0.17 | 0.45 | V |
| Switch drop, laser on | 0.15 max | 0.29 | 0.13 | 0.12 | 0.36 | V |
| Lowest tail | | 0.34 | 0.35 | 0.38 | 0.33 | V |
| DAC unit Vds minus Vdsat at the lowest tail | 0.1 min | 0.12 | 0.17 | 0.12 | 0.06 | V |
| Gate swing at the switch pair | 0.45 min | 0.77 | 0.72 | 0.67 | 0.74 | V |
| Off-branch current, worst half period | 1 max | 0.007 | 0.001 | 0.38 | 0.07 | % of 30 mA |
| Peak lvt drain | 1.8 max | 1.56 | 1.48 | 1.55 | 1.54 | V |
| Follower M1 Vds minus Vdsat | 100 min | | 211 | | | mV |
| Worst voltage across a 1.8 V device | 1.98 max | 1.82 | 1.66 | 1.63 | 1.98 | V |

The targets of the drops and of the unit margin are budgets for the slow corners, where vld is 3.0 V and out
sits at 0.725 V. At tt and ff_hot vld is higher, out sits higher and the cascode leaves triode, so the drops are
larger and harmless. The unit margin of 0.06 V at ff_hot is the instant of the switching edge, when the tail
dips.
