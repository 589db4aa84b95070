## Settled gate swing under 0.50 V at the slow corners

The settled gate swing at the lvt pair (the last 0.8 ns of each half period) is 0.469 V at ss_cold and
0.460 V at ss_hot, against the project's row of 0.50 V. It is 0.510 V at tt and 0.504 V at ff_hot, so the
fast and typical corners meet the row by 10 mV or less. The peak-to-peak swing, which tran printed as the gate
swing before, is 0.64 to 0.77 V because it includes the ringing after each edge. The off branch still carries
under 0.5% of 30 mA (0.36% at ss_hot). The swing is set by the limiter's swing and the follower, and it is
not fixed yet.

| Corner | Settled swing (V) | Peak-to-peak swing (V) | Off branch (% of 30 mA) |
|---|---|---|---|
| tt | 0.510 | 0.765 | 0.0057 |
| ss_cold | 0.469 | 0.678 | 0.0017 |
| ss_hot | 0.460 | 0.642 | 0.361 |
| ff_hot | 0.504 | 0.754 | 0.056 |

Figures from `signoff sim signoff/cruvel.toml tran --corner C` on the extracted core, commit 738c820.

## Laser current overshoot of 10 to 16%

The laser current peaks 10.6% above its settled high level at tt and 15.5% at ff_hot (36.15 mA against
31.30 mA), against the project's 5% row. The switch gates ring near 1 GHz after every edge (gp rises about
140 mV above its settled level at ff_hot), and the laser current follows. At the slow corners the gates ring as
well (about 100 mV at ss_hot), but the laser current overshoots by only 2.0% at ss_cold and 0.2% at ss_hot.
Lower codes overshoot far more in proportion: at ss_hot code 1 peaks at 4.93 mA against a settled 2.88 mA
(dac bench). The gate drive must be damped at its cause. It is not fixed yet.

Figures from `signoff sim signoff/cruvel.toml tran --corner C` and `... dac --corner C --samples 0` on the
extracted core, commit 738c820.

## Fall tail of 430 to 500 ps

After the 80 to 20% fall, the laser current slows near 2.5 mA (at ff_hot it pauses at about 2.3 mA) and then
takes several hundred picoseconds to come within 0.3 mA of its low level of 1.04 to 1.09 mA. The time from the falling 50% crossing to that band is
435 ps at tt, 431 ps at ss_cold, 503 ps at ss_hot and 465 ps at ff_hot, against the project's 400 ps row.
Once the switch is off, the main cascode's source charges only through the cascode's subthreshold current.
Routing the pre-bias through the cascode would keep it conducting. It is not fixed yet.

Figures from `signoff sim signoff/cruvel.toml tran --corner C` on the extracted core, commit 738c820.

## Follower sink in triode at the slow corners

The sink's drain-source voltage minus its Vdsat falls to -37 mV at ss_cold and -103 mV at ss_hot, against the
project's 50 mV row (55 mV at tt, 241 mV at ff_hot). The worst instant comes just after the falling edge of the
P follower (104.7 ns at ss_hot), where the follower's source dips below the sink's Vdsat. The sink then gives
less current just when it must pull the switch gate down. It needs a lower Vdsat and more current at that
edge. It is not fixed yet.

Figures from `signoff sim signoff/cruvel.toml headroom --corner C` on the extracted core, commit 738c820.

## DAC figures move with the time step

The dac bench runs each code with a 50 ps largest step, against 20 ps in tran. At ff_hot its code-15 peak reads
37.47 mA against 36.15 mA from tran. The same deck with a 20 ps largest step gives 36.15 mA, so the 1.3 mA
difference is integration error. At ss_hot the step also moves error_pct from 7.65% to 8.10% (code 1, whose
settled window sits on the ringing). The figures above come from the bench as committed. A row on the
per-code peaks, or on settling within 2%, needs the 20 ps step first. The bench takes about 35 s at ss_hot
with that step, against about 21 s now.

Scratch runs of the deck that `signoff sim signoff/cruvel.toml dac --corner C --samples 0` wrote (commit
738c820), with only the transient's step changed, run with ngspice outside signoff. The code-15 run covers
ff_hot, and the full run covers ss_hot.
## capm.10 bench gave no value

The first capm bench in signoff/core.toml ran the deck on build/layout/core.gds and printed `markers = 0`, and
signoff refused the figure: "the command of bench capm never read $SIGNOFF_NETLIST, so its figures are not this
circuit's" (`signoff sim signoff/core.toml capm`). The bench now takes the cell to check from the one
subcircuit of that netlist and passes it to the deck, which fails when the layout has no such cell.

## make restart-hazard failed with no message on the extracted core

The target copied benches, circuits, cruvel and signoff into build/hazard, but not build/layout, so once the
core had a layout key every run stopped with "there is no file build/layout/core.spice". Its output went through
a pipe into grep, which found no level and failed the target without a word. The target now depends on extract,
copies build/layout into the copy, keeps signoff's log in build/hazard/restart.log and fails with signoff's
status. On the extracted core at tt (`make restart-hazard` on 3423751) the low level is 1.2885 mA 50 ns after
the restart and 1.0986 mA after 100 ns.

## Start-up bench lost its vdd crossing

The first run of benches/startup.sp at tt stopped with 'vector vdd_90_s is not available' (`signoff sim
benches/records.toml startup --corner tt`). After `linearize` the current plot is the linearized one, which
holds none of the transient's measures. The deck reads it as tran1.vdd_90_s and returns to tran1 before its
last measures.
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

## Pre-bias device no longer matched its schematic

Once the follower was redrawn, LVS of the core failed on the steering cell: "XSW/XM5 is nfet_01v8 W=212
L=0.25 in the schematic and W=57 L=0.5 in the layout" (`signoff run signoff/core.toml --only drc,lvs,pex`,
uncommitted state on c63746e). The schematic's pre-bias sink had been resized without a redraw. It is now drawn
as 20 fingers of 10.6 um at L 0.25 um. At that length the generator contacts each gate at one end only, in
turn, so both pad rows are joined at the device's left end. The taller device put its upper pad row on the lvt
row's upper vss line, which now starts right of the device, and its lower ring still sits on the lower vss line.

## Second sink half's gate bar stopped short of its first pad

Magic's full rules on the flattened follower found met1.6 (minimum area) at the first lower gate pad of the
second sink half. Its gate bars had been drawn as the mirror image of the first half's, but the generator's
pads are not mirrored: the lower row starts at the left end in both halves. The bars now follow the pads.

## Headroom bench found no core beside another run

`signoff sim signoff/cruvel.toml headroom --corner ss_hot`, started while `... ac --corner ss_hot` ran in the
same worktree, failed with "build/layout/core.spice needs a .subckt core with the ports inp inn bootp bootn
..." although the netlist has exactly those ports. Run alone, it passed. Run the benches of one configuration
one after the other, or give each its own copy of the worktree.

## Fall tail of 472 ps at ss_hot on the extracted core

With the redrawn followers and pre-bias device, the fall tail is 471.6 ps at ss_hot (`signoff sim
signoff/cruvel.toml tran --corner ss_hot` on commit 49f1d08), against the project's 400 ps row. The same deck
on the schematic core (`... --schematic`, whose inner probes fail, with its raw file read by `python3 -m
cruvel.post tran`) gives 391.0 ps, so the drawn wiring costs about 80 ps. The redraw itself adds little: 32.5 fF
on the main node (the larger pre-bias drain) and about 95 fF on each follower output, against the extraction
of commit 64f1b6d. At tt the tail is 393.6 ps. It is not fixed.
