## Fall tail over 400 ps with the pre-bias through the main cascode

The 1 mA pre-bias now flows through the main cascode (a sink on the main node in the steering cell, gated by
nbias), so the cascode keeps its own current while the switch is off. The main node no longer creeps up on
subthreshold current: its off level falls from 1.50 to 1.35 V at tt and it settles within about 400 ps of the
edge. The tail shortens by 33 to 55 ps at every corner, but three corners stay at 400 ps or over.

| Corner | Fall tail before (ps) | After (ps) | Rise before (ps) | After (ps) |
|---|---|---|---|---|
| tt | 434.8 | 401.7 | 70.8 | 79.6 |
| ss_cold | 430.6 | 391.4 | 86.8 | 91.9 |
| ss_hot | 503.0 | 447.8 | 113.7 | 116.1 |
| ff_hot | 465.2 | 416.9 | 70.2 | 77.9 |

The remaining tail has three parts. The cascode's transconductance at 1 mA (about 20 to 30 mS) against the
2.5 to 2.9 pF on the main node leaves a time constant near 100 ps. The laser line alone holds about 0.3 mA
above the low level for one round trip (200 ps) after every fall, which a linear current ramp into the fixture
shows too: 351 ps of tail at tt's fall speed and 363 ps at ss_hot's, with 1.3 pF on out. At ss_hot the
cascode sits 94 mV from triode in the off state, so the main node's capacitance hangs on out through the
laser's 25 ohm.

Figures from `signoff sim signoff/cruvel.toml tran --corner C` on the extracted core, before on commit
e4d04fd and after on commit 142a7a0. The tail runs from the falling 50% crossing until the current stays
within 0.3 mA of the period's low level, worst of the four measured periods.

## Keep-alive current into out

A pfet_g5v0d10v5 mirror from vld (47 copies of the vcas mirror's 50 uA diode) fed about 2 mA into out, and the
main-node sink was raised to 3 mA, so that the cascode carried 3 mA in the off state while the laser stayed
at about 1 mA. The fall tail was 398.5 ps at tt, 383.8 ps at ss_cold, 423.3 ps at ss_hot and 409.9 ps at
ff_hot. The pmos source delivers more current while out is low, so the swing fell by about 0.8 mA, and the
low level spread from 0.92 mA (ff_hot) to 1.11 mA (ss_cold) because the two mirrors do not track. Near triode
at ss_hot, the larger current no longer helps: out sees the main node's capacitance either way. Not kept.

Figures from ngspice runs of the tran deck of commit 142a7a0 with the sink resized in the extracted core's
netlist and the source added to the bias schematic; not drawn.

## Keep-alive current with vcas 0.2 V lower

The keep-alive above with vcas lowered by 0.2 V, so that the cascode stays saturated in the off state at the
slow corners, gave 398.7 ps at tt, 372.0 ps at ss_cold, 396.3 ps at ss_hot and 408.7 ps at ff_hot. The main
cascode's on-state drop rose to 0.209 V at ss_hot, over the 0.2 V budget, vcas fell below the 2.5 V that the
plan sets at ss_cold, and the DAC unit margin at ff_hot fell to 56 mV. ff_hot, where the cascode is already
saturated, did not improve. Not kept.

Figures as for the keep-alive, same runs.

## Pre-bias 6% high put code 0 out of range in the mismatch samples

Ten times the nbias diode gave 1.061 mA at code 0 (tt), because the sink's drain sits at the main node's off
level near 1.3 V while the diode's sits at 0.87 V. With mismatch, 2 of the 30 dac samples at tt (1.112 mA at
sample 10) and 1 at ss_hot failed the bench's check of 1 mA within 10%. The sink is now 9.5 times the diode
(57 um), which gives 1.007 mA at tt and passes all 60 samples.

Figures from `signoff sim signoff/cruvel.toml dac --corner C` on the extracted core, commits a4b240c and
142a7a0.

## Model refused the steering sweep

With the pre-bias sink on the main node, the steering sweep's laser current dipped by up to 0.9 nA where the
switch is off, within the solver's tolerance, and the model refused the switch curve as falling. Dips under
100 nA are now flattened; larger ones still fail.

Figures from `signoff sim signoff/cruvel.toml model --corner tt`, commit 142a7a0.

## Model rise 17% short at tt and 18% at ss_cold

With the cascode fed in the off state, the transistors' laser rise is 79.6 ps at tt and 91.9 ps at ss_cold,
and the model's is 66.1 and 75.2 ps, which misses the 15% row. The model's switch current rises in 43.9 ps at
tt against 55.4 ps for the transistors' switch, because the model leaves out the followers' slewing. The
starved cascode used to hide this: it held the laser off until the switch had pulled the main node down,
then passed the current in 47.1 ps. The agreement is 9.5% at ss_hot and 10.2% at ff_hot. Not fixed: the gate
edge in the model has to follow the followers, which are being redesigned.

Figures from `signoff sim signoff/cruvel.toml model --corner C`, before on commit e4d04fd (5.7% at tt, 10.8%
at ss_cold) and after on commit 35fff03; the switch and cascode currents from the tran deck at tt with the
devices' drain currents saved.
