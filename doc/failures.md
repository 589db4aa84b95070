# Design failures

Each entry is a failure met while the circuit was brought up and drawn, with its cause and the fix that was
taken. Unless an entry names another run, its figures come from `signoff sim signoff/cruvel.toml BENCH --corner CORNER` on the schematic as it stood
then (tran, dac, headroom or restart, at the corner named), except the limiter tail current, the limiter swing
and the lone diode, which come from probe decks of the whole circuit or of one device that were not kept.

## Operating point did not converge

The whole circuit had no operating point at tt. The bias cell's iref port was connected to nothing inside the
cell, so the bench's 100 uA was forced into a floating node. The reference diode now sits on iref.

## Headroom bench had no operating point at ss_cold

The lone copies of M1 took their gate from `v(xdut.xcore.xfp.in)`. A port has no node of that name inside the
subcircuit, so the copy's gate was a new floating node. The copies now read the limiter outputs (`xdut.lp`,
`xdut.ln`) and are driven by E sources.

## Bias mirrors starved at ss, -40 C and 1.62 V

The vdd-side mirrors used pfet_01v8, whose threshold is near 1.1 V at ss and -40 C. The diode took most of
the 1.62 V supply and left the native limiter-bias device in triode, so the limiter tail fell to 1.1 mA and the
switch gate swing to 0.32 V (R9's limit is 0.45 V). The mirrors are now pfet_01v8_lvt.

## Limiter did not switch fully at the slow corners

With the pair at W 60 um and 1 mA a side, 400 mV of differential input left about 5% of the current in the off
side, and the swing fell to 0.38 V at ss_cold. The pair is now W 120 um, near weak inversion.

## Follower headroom of 87 mV at ss_cold

With the bias mirrors mended, the full 3 mA made M1's Vds minus Vdsat 87 mV (the specification asks for
100 mV). M2 was widened to 100 um to lower its Vgs and M1 to 140 um to keep the bootstrap ratio. The margin is
now about 200 mV.

## DAC 4 to 6% high

The vdac master's drain sat at the balanced tail (0.33 V) while the running tail is about 0.45 V, and units at
L 1 um gain about 2.5% per 100 mV. The master's lvt cascode now runs at low density, which holds its drain near
0.43 V.

## A code change collapsed every bias for 250 ns

All biases were copied from the vdac line. Turning units on dumped their 30 pF of gate charge on vdac, which
fell to 0.1 V, so the laser pre-bias dropped to 0.2 mA and the limiter tail collapsed until the 100 uA master
recharged the line. vdac now has a master of its own fed with 5 x iref through an lvt pmos mirror, and every
other bias hangs on the reference diode. The DAC gate switches were widened and made lvt, because a standard
nfet at ss, -40 C and 1.62 V passes no more than about vdac. A code change now settles in about 100 ns.

## Mirror ratio moved 4% over the corners

The 1:5 pmos mirror at L 1 um saw its drain move by 0.3 V against its diode over the corners. At L 2 um the
ratio holds within 2%.

## Limiter output above vdd at ff_hot

The stress check failed at ff_hot: the limiter outputs overshot vdd by 40 mV, so the limiter pair saw 2.02 V
from drain to body. A source follower loaded by 20 pF has a negative input resistance, which rang against the
limiter's loads. About 460 ohm of poly in series with the follower gates damps it, at the cost of about 200 MHz
of small-signal bandwidth. A later probe found the cause in the bootstrap: M1's drain current charges the
coupling capacitor through M2, so the drain lags the gate and the bootstrapped capacitances act as a negative
conductance of about 2 mS near 2 GHz. With M1's drain on vdd the limiter output does not peak at all.

## Solver stalls

Transients stopped with "timestep too small" at random instants. Three things were involved: breakpoints of
PULSE and repeating PWL clock sources, lone copy devices driven by ideal sources through the whole transient,
and the kit's pw2dn diode for the followers' isolated p-well, whose current chattered while Newton failed to
converge. The same diode alone in a small deck runs cleanly, so the fault lies in its combination with the
follower. The clock is now a behavioural source with no breakpoints, every run uses Gear integration, the
transients step at 20 ps at most, the tran bench solves its lone devices by op after the transient, and the
p-well junction was carried as its capacitance at the operating point (140 fF). The drawn core now carries what
Magic extracts for it, a linear capacitance of about 21 fF per follower, and no transient of the extracted core
stalled.

## Edge extractor under-read slow edges

The settled level was the median of the last 30% of each half period, ending at the next mid crossing. On a
linear edge of 400 ps that window reaches into the edge and pulls the level in. The window now ends where the
next edge leaves its first threshold, and a test with 400 ps edges holds it.

## DAC master current moved with vdd

Every code read 2 to 5% high (dac at tt and ff_hot). An operating point of the bias cell and DAC alone showed
the vdac master at -2.1% (ss_cold) to +4.7% (ff_hot) of 500 uA, because the iref copy and the pmos feed ran at
L 1 and 2 um with drains that follow vdd. At L 8 um the master stays within 1% at every corner, and the worst
code error on the schematic fell from 6.2% to 2.8% (dac at each corner).

## DAC low while the laser is on at the slow corners

At ss_hot the schematic DAC read 2.8% low at code 15 (dac at ss_hot). With vld at 3.0 V, out sits at 0.74 V
and the main cascode and switch are in triode, so the tail is 0.46 V while the laser is on against 0.56 V while
the dummy carries the current. The step couples through the units' gate-drain capacitance into the gate
lines (about 4 mV), and the units carry 3.7% less in the laser's half period (probe deck at ss_hot). A higher
vcas (only 80 mV more fits under vld), 40 pF on vdac, units at L 2 um and cascodes of W 1500 um each gained
0.7% or less, so none was kept.

## DAC code 1 low on the extracted core

On the extracted core the b0 unit read 7.6% low at ss_hot and 2.3% low at tt (`signoff run
signoff/cruvel.toml`), although an operating point gives it within 2.1% (probe deck with the gates held by
biasp and biasn). The tail carries 4.3 to 4.6 pF once drawn (an AC current into the tail at code 0, the model
bench in `signoff run signoff/cruvel.toml` on commit bf48c51; this note first gave an estimate of 1.7 pF), and
at 2 mA the on switch is a source follower into it, so the laser current rings at about 1 GHz through the whole half period and the settled-level windows
miss. The mean over a period is right, and with a fifth of the tail's capacitance the error falls to 3%. It was
recorded then, since the worst code stays under the specification's 10%. With the gate drive damped, code 1
reads 1.80% high at tt and 0.82% high at ss_hot from settled pulses (same run, commit bf48c51).

## Generators ignored the box

The kit's MOS and resistor generators reset the box to the origin before they draw, so every device landed at
(0, 0). The layout scripts draw each device at the origin and then move it into place as a selection.

## Cell renamed by its path

`save build/layout/dac` named the cell after the whole path, which then appeared as a structure name in the
GDS. Each script now changes into build/layout before it saves and writes the GDS.

## Stray boundary in the GDS

Each generator call leaves its guard ring as the cell's FIXED_BBOX, which Magic writes as a 235/4 boundary.
It inflated the steering cell's area figure (30737 against 28000 um2), and in the core a stale core.mag
carried a boundary twice the cell's size. The scripts set or clear the property, and the core script
deletes any earlier core.mag before it starts.

## A Tcl procedure named snap

A helper procedure called `snap` in the DAC script replaced Magic's own command, which the generators call,
so every device call failed with "wrong # args". The procedure was renamed.

## Metal rules at lone via stacks and wide plates

The first follower failed via.5a and m2.5 at a via stack with no metal around it, and the steering cell failed
m2.3ab where plates over 3 um wide sat 0.2 um from a tie. Lone stacks now get pads 0.05 um wider than the cuts,
and wide met2 keeps 0.3 um. In the DAC, neighbouring dummy rows left ring contacts 0.05 um apart (m1.2); a met1
bar along each dummy row joins them.

## Wire loads were several times low

Extraction gave 270 to 650 fF on the DAC gate lines, about 1 pF on the DAC's tail and 490 fF on each lvt
drain, against estimates of 10 to 150 fF (signoff extract on each cell). Most of it is coupling between the
generators' interleaved strips. The steering straps were cut back to half strips, which lowered the lvt drains
by about 60 fF. The bandwidth at ss_hot fell from 1262 MHz on the schematic to 1074 MHz on the extracted core.

## Extracted core simulated 18 times slower

tran at tt took 3 min 42 s on Magic's extraction against 12 s on the schematic, because every finger is its
own device (1108 in the core). make extract merges parallel fingers into one device each (cruvel.merge),
keeping every capacitance, and signoff simulates that netlist. tran at tt takes 36 s.

## Probes of inner nets lost on the extracted core

tran failed at tt on the extracted core with "no such vector as v(xdut.xcore.xsw.dummy)". The extraction names
a net of a subcircuit by joining the instance and net with an underscore. The benches now probe
`xdut.xcore.xsw_dummy`, `xsw_main`, `xdac_g3`, `xfp_drain` and `xfp_source`.

## Limiter above vdd at the slow cold corner with a high supply

At ss, -40 C, vdd 1.98 V and vld 3.6 V the limiter outputs overshot vdd by 52 mV, so the limiter pair saw 2.03 V
from drain to body (make crossings). The follower's input overshoots at the rising edge, and the limiter's
outputs rested exactly at vdd. A bleed of 15% of the tail on each load now holds them about 90 mV below vdd,
and the worst 1.8 V device at that crossing is a device on the rail itself (1.98 V).

## capm.10 report written nowhere

KLayout resolved a relative report path against the input layout's folder, so the first capm check wrote no
report and the check failed. make capm-drc passes absolute paths.

## Model rise 17% long at ff_hot

model_agreement allows the model's rise 15% from the extracted transistors' at every corner. Five output stages
were tried on the same block simulations (the model bench's own decks on the extracted core, run outside signoff
on copies of its header and netlist; run G of the datasheet at commit 2e4a022 repeated the fifth through signoff). The rise error
at tt, ss_cold, ss_hot and ff_hot:

| Attempt | Switch and output stage | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| 1 | DC steering transfer, balance pole on both edges | +19% | +74% | +46% | +17% |
| 2 | DC steering transfer, on-state pole on both edges (R4) | +96% | +114% | +108% | +38% |
| 3 | DC steering transfer, off-state pole rising, on-state pole falling | +6% | -5% | -3% | +17% |
| 4 | Attempt 3 plus the tail's charge drawn through the conducting device | -14% | -20% | -12% | -4% |
| 5 | Each switch on its own curve, with the tail node integrated, and the poles of attempt 3 (kept) | -6% | -11% | -8% | +1% |

At the slow corners the balance point already has out low and the cascode close to triode, so both the balance
and the on-state poles belong to the fall. The rising edge starts with the laser off and the cascode
saturated, hence the state poles of attempt 3. Attempt 3 still missed at ff_hot, because a DC steering transfer
lets the tail follow the gates at once. In the transistors the tail's 4.3 to 4.6 pF (an AC current into the tail
at code 0) holds the common source through the edge, so the device that turns on conducts harder and the
other one turns off sooner than the DC transfer says. Attempt 5 takes each switch's current against its
gate-source voltage from the steering sweep and integrates the tail node between them, and it meets every corner.
Its gate edge is still faster than the transistors' (4.4 against 2.9 V/ns at the crossing at tt), because the
followers' slewing and peaking are left out.

## Settled gate swing under 0.50 V at the slow corners

The settled gate swing at the lvt pair (the last 0.8 ns of each half period) is 0.469 V at ss_cold and
0.460 V at ss_hot, against the project's row of 0.50 V. It is 0.510 V at tt and 0.504 V at ff_hot, so the
fast and typical corners meet the row by 10 mV or less. The peak-to-peak swing, which tran printed as the gate
swing before, is 0.64 to 0.77 V because it includes the ringing after each edge. The off branch still carries
under 0.5% of 30 mA (0.36% at ss_hot). The swing is set by the limiter's swing and the follower. The
follower redesign below (two sink halves, M2 on a limiter pair of its own) and a limiter tail of 2.3 mA fixed
it: 0.517 V at ss_hot in `signoff run signoff/cruvel.toml` on commit bf48c51.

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
(dac bench). The gate drive had to be damped at its cause, which the notes "Follower rang against the
bootstrap" and "Laser overshoot from the tail's dip" describe. At code 15 the overshoot is now 0.68% at
ff_hot (`signoff run signoff/cruvel.toml`, commit bf48c51), while codes 1 to 9 still peak more than 5% of their
step above their settled level at tt.

Figures from `signoff sim signoff/cruvel.toml tran --corner C` and `... dac --corner C --samples 0` on the
extracted core, commit 738c820.

## Fall tail of 430 to 500 ps

After the 80 to 20% fall, the laser current slows near 2.5 mA (at ff_hot it pauses at about 2.3 mA) and then
takes several hundred picoseconds to come within 0.3 mA of its low level of 1.04 to 1.09 mA. The time from the falling 50% crossing to that band is
435 ps at tt, 431 ps at ss_cold, 503 ps at ss_hot and 465 ps at ff_hot, against the project's 400 ps row.
Once the switch is off, the main cascode's source charges only through the cascode's subthreshold current.
Routing the pre-bias through the cascode would keep it conducting, which the next notes try.

Figures from `signoff sim signoff/cruvel.toml tran --corner C` on the extracted core, commit 738c820.

## Follower sink in triode at the slow corners

The sink's drain-source voltage minus its Vdsat falls to -37 mV at ss_cold and -103 mV at ss_hot, against the
project's 50 mV row (55 mV at tt, 241 mV at ff_hot). The worst instant comes just after the falling edge of the
P follower (104.7 ns at ss_hot), where the follower's source dips below the sink's Vdsat. The sink then gives
less current just when it must pull the switch gate down. It needed a lower Vdsat and more current at that
edge, which the note "Follower sink in triode" below gives: 95.9 mV at ss_hot in `signoff run
signoff/cruvel.toml` on commit bf48c51.

Figures from `signoff sim signoff/cruvel.toml headroom --corner C` on the extracted core, commit 738c820.

## DAC figures move with the time step

The dac bench runs each code with a 50 ps largest step, against 20 ps in tran. At ff_hot its code-15 peak reads
37.47 mA against 36.15 mA from tran. The same deck with a 20 ps largest step gives 36.15 mA, so the 1.3 mA
difference is integration error. At ss_hot the step also moves error_pct from 7.65% to 8.10% (code 1, whose
settled window sits on the ringing). The figures above come from the bench as committed. A row on the
per-code peaks, or on settling within 2%, needed the 20 ps step first. The bench now steps at 20 ps at most,
as tran does.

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
then passed the current in 47.1 ps. The agreement is 9.5% at ss_hot and 10.2% at ff_hot. The gate edge in
the model had to follow the followers, which the note "Model rise 30 to 40% short with the redesigned
followers" takes up.

Figures from `signoff sim signoff/cruvel.toml model --corner C`, before on commit e4d04fd (5.7% at tt, 10.8%
at ss_cold) and after on commit 35fff03; the switch and cascode currents from the tran deck at tt with the
devices' drain currents saved.

## Follower rang against the bootstrap

The follower inputs and switch gates rang near 1 GHz, and the laser current overshot by up to 15% at ff_hot.
An AC run of one follower's input admittance at ss_hot (the schematic core, M1's gate driven from an ideal
source at 1.22 V) showed the cause: M1's load current (the coupling capacitor and switch gate, about 1.8 pF)
flows through M2, so M1's drain lags its gate by 29 degrees at 500 MHz and 56 degrees at 1 GHz. M2's
gate-source capacitance and M1's gate-drain capacitance then carry a current in quadrature, a conductance of
-0.77 mS at 1 GHz and -1.76 mS at 2 GHz at the limiter output, against -0.23 and -0.60 mS with M1's drain on
vdd. The 440 ohm gate resistors did not damp it: they raise the source impedance that the follower's own
inductive output sees. Without them the schematic's ringing fell, but the laser still overshot by 13.6% at
ff_hot and the limiter output rose 90 mV over its level.

Three ways to make the bootstrap pay at its own node were tried on schematic copies (`signoff sim ... ac` and a
transient of the whole circuit with `--schematic`, at ss_hot, without the gate resistors). The figure is the
limiter-output bandwidth bootstrapped against M1's drain on vdd:

| Attempt | Change | Bootstrapped | Drain on vdd | Ratio |
|---|---|---|---|---|
| 1 | M2 at W 20 um with a pmos source giving 2.5 mA into M1's drain | 1928 MHz | 2782 MHz | 0.69 |
| 2 | M2 as built (W 100 um) with 500 or 1500 ohm in its gate only | 2013 and 1975 MHz | 2351 MHz | 0.86 and 0.84 |
| 3 | M2 at W 200 um on a second limiter pair of its own (kept) | 2867 MHz | 2852 MHz | 1.01 |

A small M2 makes the lag worse, because the whole transient load current must still pass through it. Attempt
3 takes M2's gate capacitance off the outputs that drive M1, so the negative conductance no longer sits on the
node that the follower input sees, and the ringing at the follower input fell from about 120 to about 50 mV.

## Laser overshoot from the tail's dip

With the followers no longer ringing, the laser current still overshot by 5.8% at ff_hot (schematic, M1's
drain on vdd, 3 mA sinks). A deck that drove the switch gates from ideal ramps showed why: with both gates
switching in 100 ps the gates cross at mid swing, the tail follows the falling gate down by about 0.13 V, and
its 4.4 pF then recharges through the switch that turns on, 8.4% over the settled current at ff_hot. With the
falling gate three times slower than the rising one the gates cross near the top and the overshoot is 1.3%.
A follower's falling edge is set by its sink current, so sinks of 1.5, 3 and 5 mA gave 0.3, 5.8 and 7.7% at
ff_hot, while the laser bandwidth at ss_hot fell with the sink current. The sink is now two halves of
1.25 mA: the dummy side has one on, so gn falls slowly and the gates cross high at the laser's rising edge,
and the main side has both, so gp falls fast and the laser's falling edge stays sharp. The laser current
overshoots by 1.3% at ff_hot (schematic).

## Follower sink in triode

The sink's Vds minus Vdsat was -103 mV at ss_hot: the follower's source sat near 0.2 V in the low state
against a Vdsat of 0.245 V, and dipped further in the ringing. The sink halves are now at L 0.25 um and a
quarter of the old current density, from an nbias diode four times wider at the same length, and with the
ringing gone the source no longer dips. Sinks at L 0.5 um at the same density left 60 mV at ss_hot; L 0.25 um
left 104 mV (schematic, before the limiter's tail was raised for the swing).

## Limiter pair does not switch fully at the fast corner

At ff_hot the off device of the limiter pair still carries 0.25 of 2.62 mA (9.5%), and 7% at ss_hot
(schematic), because 200 mV of differential input leaves a pair of W 120 um at 2.6 mA in moderate inversion.
The limiter swing, and with it the gate swing, is smallest at ff, 85 C and vdd 1.62 V (0.469 V at the gates
on the schematic). A pair of W 240 um switched more fully but cost 40% of the limiter's bandwidth (1772
against 2498 MHz at ss_hot), so it was not kept.

## Model rise 30 to 40% short with the redesigned followers

With M2 driven from the limiter's bootstrap pair and the sink split in two halves, the transistors' laser rise
is 67.9 ps at tt on the schematic core, and the model's was 40.8 ps. The model drove both gates from one
signal, symmetrically, so its dummy gate fell as fast as the main gate rose, while the dummy follower's one
sink half lets its gate fall at about 1 to 1.5 V/ns. Each gate now follows its own half of the linear gate
signal but falls no faster than its sink current over its load. The model bench takes both from a block run
of each follower at the start of its fall (main from the on state, dummy from the off state): the follower's
source is held at its level while its input drops to the limiter's low level, the holding source's current
is the sink current, and an AC volt on it gives the load at 1 GHz, referred to the switch gate. The gate's
mean is then set to vmid, because the bias resistor carries no average current.

| Corner | Sink, main (mA) | Sink, dummy (mA) | Load, main (pF) | Load, dummy (pF) | Slew, main (V/ns) | Slew, dummy (V/ns) |
|---|---|---|---|---|---|---|
| tt | 2.762 | 1.397 | 1.151 | 0.981 | 2.40 | 1.42 |
| ss_cold | 2.530 | 1.280 | 1.678 | 1.009 | 1.51 | 1.27 |
| ss_hot | 2.658 | 1.346 | 1.790 | 1.024 | 1.48 | 1.31 |
| ff_hot | 2.955 | 1.495 | 1.061 | 0.971 | 2.78 | 1.54 |

| Corner | Rise, model before (ps) | After (ps) | Transistors (ps) | Error before | Error after | Fall, model before (ps) | After (ps) | Transistors (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 40.8 | 63.6 | 67.9 | 40.0% | 6.4% | 104.5 | 108.9 | 118.1 |
| ss_cold | 58.4 | 78.9 | 85.3 | 31.5% | 7.5% | 163.6 | 168.5 | 131.0 |
| ss_hot | 79.9 | 107.4 | 113.6 | 29.7% | 5.5% | 192.2 | 196.4 | 145.4 |
| ff_hot | 44.9 | 67.3 | 65.5 | 31.5% | 2.8% | 79.8 | 84.2 | 116.3 |

Figures from `signoff sim signoff/cruvel.toml model --corner C --schematic`, before on commit c63746e and
after on commit 0b19d8b. The drawn core does not match the new schematic, so these are schematic figures.

## Model rise agreement rests on two errors that cancel

The model's rise meets the 15% row at every corner, but its switch current and its output stage are each off
in the opposite sense. The model's switch current now rises more slowly than the transistors' switch, and its
output stage is faster than the transistors' main node, cascode and line. Fed the transistors' own switch
current, the model's output stage gives a laser rise 5.6 to 26.5% shorter than the transistors'.

| Corner | Switch rise, transistors (ps) | Switch rise, model (ps) | Laser rise, transistors' switch through the model's output (ps) | Laser rise, transistors (ps) |
|---|---|---|---|---|
| tt | 45.6 | 55.7 | 53.3 | 67.9 |
| ss_cold | 42.8 | 59.7 | 62.6 | 85.3 |
| ss_hot | 62.8 | 83.9 | 87.5 | 113.6 |
| ff_hot | 54.9 | 59.5 | 61.8 | 65.5 |

Up to the crossing the modelled gates lie within about 20 mV of the transistors' gates (tt and ss_cold).
After it the transistors' main gate rises faster and peaks, and their dummy gate stalls for about 40 ps while
the tail rises, then falls at about 1 V/ns, so their switch has steered before the dummy gate is far down.
The model's dummy gate keeps falling at the rate of its starting state, and its main gate approaches its top
with the input pole alone. The laser current in the transistors starts to rise about 100 ps after the switch
current has, because the switch must first pull the main node down from its off level while the cascode
carries only the 1 mA pre-bias. The output stage's off-state pole comes from an AC current into out, so it
holds the laser line but not the main node (8140 MHz at tt on the schematic). A main-node
stage, with the cascode's current against the main node's voltage from a DC sweep with that node held and
the main node's capacitance from an AC current into it in the off state, would take that part from block
runs.

The transistors' switch and gate figures come from the bench's own transient deck of the runs above, with
the switch's drain current and the gates saved, run with ngspice outside signoff on the same header and
netlist. The same runs show vmid 12 to 17 mV above its operating point under the clock at tt, with about
80 mV of ripple, which the model leaves out.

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
of commit 64f1b6d. At tt the tail is 393.6 ps.

## Code 0 out of range with the pre-bias sink at L 0.25 um

When the follower sinks and the nbias diode moved to L 0.25 um, the pre-bias sink on the main node, a copy of
that diode, moved with them. At that length its current followed the main node, which sits near 0.8 V with the
laser on and 1.3 V with it off, so the laser current at code 0 differed between the two states, and the dac
bench on the extracted core of commit f3a45e6 read code 0 at up to 11.6% of a step. The sink now copies a diode
of its own at L 0.5 um (npre), drawn as before the move, and code 0 reads 0.25 to 0.46% (`signoff run
signoff/cruvel.toml`, commit bf48c51).

## Fall tail longer with the pre-bias from its own diode

Once the pre-bias sink took its gate from a diode of its own at L 0.5 um (npre), to bring code 0 back in range,
the fall tail grew to 415.7 ps at tt, 452.1 ps at ss_cold, 512.8 ps at ss_hot and 414.8 ps at ff_hot
(`signoff run signoff/cruvel.toml`, commit bf48c51), against 393.6 ps at tt and 471.6 ps at ss_hot before. The
old sink, at L 0.25 um on nbias, drew more current as the main node rose after each fall, which sped the
cascode's last approach; the new one draws less. That cause was not measured on its own. With three recorded
attempts on the tail behind it (the pre-bias through the main cascode, and the keep-alive current with and
without vcas lowered), the row stands in the pending list with these figures and is left to the falling-edge
pre-emphasis.

## Model rise 23% long at ff_hot on the extracted core

With the pre-bias from its own diode, the model's rise was 104.7 ps at ff_hot against the transistors' 85.2 ps
(22.9%, over the 15% row) and 97.4 against 86.4 ps at tt (12.7%); its switch current alone rose in 88.8 ps at
ff_hot, slower than the transistors' laser. The model took the path from the input to the gates as one real
pole at its 3 dB frequency (1573 MHz at ff_hot), which rises most slowly through the middle of a limited edge,
where the switches turn. That path is two poles with a Q of about 0.6 and no peaking, so the model now fits a
second-order response (natural frequency and Q) to the same block runs, 200 MHz to 5 GHz, and refuses a fit
whose residue exceeds a tenth of the level.

| Corner | f0 (MHz) | Q | Rise, model (ps) | Rise, transistors (ps) | Error | Fall, model (ps) | Fall, transistors (ps) |
|---|---|---|---|---|---|---|---|
| tt | 1745 | 0.641 | 85.3 | 86.4 | 1.3% | 141.3 | 138.4 |
| ss_cold | 1670 | 0.649 | 92.2 | 108.2 | 14.8% | 207.9 | 151.4 |
| ss_hot | 1467 | 0.626 | 129.1 | 147.1 | 12.2% | 239.2 | 169.3 |
| ff_hot | 1875 | 0.610 | 93.4 | 85.2 | 9.6% | 115.2 | 139.8 |

The row holds at every corner, with 0.2% to spare at ss_cold. The slow corners now err the other way: at
ss_cold the modelled gates cross with the transistors' slope (2.61 V/ns rising, 3.0 V/ns falling, from the
bench's transient deck with the gates and limiter outputs saved, run with ngspice outside signoff), so the
rest of the error lies after the switch, in the main node and the cascode, which the output stage's two poles
do not hold. The model's fall is 37 to 41% long at the slow corners, where the on-state pole reads the cascode
in triode. Neither is fixed.

Before: `signoff sim signoff/cruvel.toml model --corner tt,ff_hot` on commit 4343494; after: the model bench
of `signoff run signoff/cruvel.toml` on commit bf48c51.

The test driver's input moved from one pole at 1.4 GHz to two equal poles at 2.2 GHz (1.42 GHz at 3 dB). On
it, a coupling corner of 2.5 MHz shifts the burst's offset by 105 um against 59 um at 10 MHz, under the three
times that its test asks; at Q 0.6 and 0.7 the slow coupling shifted it by 15 and 96 um against 79 and 103
um (burst_record on the test driver with the record cut to 200 periods, as the test runs it, called outside
pytest). The shift does not grow steadily with the droop, and the test stays in as a listed miss.

## Laser current dipped deeper with the pre-bias in a cell of its own

With the pre-bias moved out of the main cascode into a cell of its own (a cascode from out over its own sink,
no switch), the laser current fell to 0.26 mA at code 15, 0.13 mA at code 7 and 0.41 mA at code 1 at tt,
against 0.52, 0.40 and 0.22 mA with the pre-bias through the main cascode. The main cascode is now off between
pulses, and as it turns on at each rising edge the drain's share of its channel charge lifts out by about
40 mV before the switch current reaches out. The line carries that step to the laser as a dip just before the
rise. A MIM of 10 x 10 um (206 fF) from the main node to out takes the charge back, because the main node falls
by about 0.5 V at that instant, and the minimum came to 1.008, 0.985 and 0.904 mA at tt. With ideal capacitors
in its place, 60 and 120 fF left 0.64 and 0.87 mA at code 15.

These figures come from a whole-circuit transient on the schematic core at a 5 ps largest step, run with
ngspice outside signoff with the corner's model files, on commit 18d12d2 and its parent.

## Laser current 0.1 mA under the pre-bias at ss_hot

At ss_hot the main cascode sits in triode with no current between pulses, with the main node at out's level
(1.47 V). The main gate's rise before the switch conducts couples through the switch's gate-drain capacitance,
lifts the main node and out together by about 40 mV, and the laser current dips by about 0.1 mA: 0.896, 0.873
and 0.838 mA at codes 15, 7 and 1, where the pre-bias is 0.988 mA. A larger compensation capacitor passes more
of the lift into out (80 fF more: 0.874, 0.845 and 0.811 mA; 160 fF more: 0.852, 0.819 and 0.783 mA).
Neutralising capacitors from gn to the main node and from gp to the dummy node took code 15 to 0.918 and
0.936 mA and code 1 to 0.867 and 0.890 mA at 150 and 300 fF. The dummy gate falls at about half the main gate's
rate, so they cancel only part of the lift, and each adds its value to a gate's load. They were not kept. The
same runs gave 0.906, 0.894 and 0.895 mA at ss_cold and 0.967, 0.933 and 0.888 mA at ff_hot (codes 15, 7, 1).
The runs are those of the section above, at ss_hot, ss_cold and ff_hot, with ideal capacitors added.

Capacitors from the bootstrap outputs instead, which fall and rise as fast as the main gate and are symmetric,
cancel the lift: 300 fF from bootn to the main node and from bootp to the dummy node (ideal) gave 0.962, 0.951
and 0.934 mA at ss_hot, 0.993, 0.986 and 0.973 mA at ss_cold, 1.012, 1.003 and 0.964 mA at tt, and 0.945 mA
at code 1 at ff_hot (codes 15, 7, 1). They load each bootstrap output by their value but take as much Miller
charge off the switch gates, and ac on the schematic core read 1251 against 1240 MHz at ss_hot and 1688
against 1680 MHz at tt (`signoff sim signoff/cruvel.toml ac --corner ss_hot,tt --schematic` on a copy with
them and on commit 5bf1cba). They are kept as 12 x 12 um MIM units.

## Via enclosure at the npre stacks

The first `signoff run signoff/core.toml` after the steering cell gained its pre-bias annex failed DRC at the
sink's and keeper's gate stacks: KLayout's m2.5 (4 markers) and Magic's met2.5 and met2.4 (16 markers). Those
via1 and via2 stacks were 0.6 x 0.3 um with no met2 around them, so the cut had less than 0.085 um of met2 on
two adjacent edges. A 0.8 x 0.5 um met2 pad is now painted under each stack before its vias, and the next
runs passed DRC.

## Model fall 13 to 21% short with a main-node stage

With the main-node stage (the main node integrated from a held sweep of it and its off-state capacitance), the
model's fall was 20.8, 21.3, 12.9 and 19.4% short of the transistors' at tt, ss_cold, ss_hot and ff_hot, because
its switch current fell too fast (62.3 against 86.0 ps at ss_cold). The dummy switch took the main switch's
curve, which triode limits while the laser is on, and nothing held gp while the main node rose. The dummy now
takes its own curve from the steering sweep, and the main gate rises by a measured share of the main node's
swing while its follower slews (`signoff sim signoff/cruvel.toml model --corner C --schematic` on commits
ca8be5e and d9915a4).

## Model fall 34% long at ss_hot with the main-gate share

With the main gate's share of the main node's rise, the fall error came to 4.8, 12.3, 33.6 and 4.3% at tt,
ss_cold, ss_hot and ff_hot on the schematic core (commit d9915a4). The share is read in the on state, with the
switch in deep triode (0.537 at ss_hot), so it overstates the gate-drain coupling through the rest of the fall
(switch fall 159.7 against 88.5 ps at ss_hot). Not fixed. With the three attempts above, the project's fall row
stands pending at ss_hot with its best figure (12.9% short, without the share). On the extracted core the
error is 0.9, 11.8, 28.3 and 4.8% (`signoff run signoff/cruvel.toml` on commit 0e471a9).

## Gate share read ten times low with the follower's source held

The main gate's share of the main node's swing came out 0.034 at ss_cold when the follower's source was held by
a voltage source, which absorbs the coupled charge. The source is now held through a 1 H choke, so it keeps its
level in the operating point but floats on the sink in AC, and the share reads 0.460 (`... model --corner
ss_cold --schematic`).

## Old extraction refused after the steering schematic changed

`signoff sim` refuses build/layout/core.spice ("not an extraction of this cell") as soon as the steering
schematic gains devices that the drawn core lacks, so no bench runs on the extracted core between a schematic
change and its redraw. Redraw the cell in the same change, or run with `--schematic` until it lands.

## Neutralisation MIMs open after the GDS round trip

The first drawing of the two neutralisation MIMs passed Magic's own extraction but failed LVS in `signoff run
signoff/core.toml --only drc,lvs`: both top plates were nets of their own, and capm.2b_a and capm.11 flagged the
plates 1.1 um from the gp and gn bars. Two causes. The bootp and bootn routes met each top plate in its outer
0.3 um, while the contact read back from GDS starts at the via3 cuts, so they now run 4 um into the plate. The
stack that takes bootp and bootn from met2 to met4 was 0.3 um square, under the 0.32 um at which a via3 writes a
cut, so it is now 0.4 um. The MIMs sit 0.1 um higher, at the one height that keeps 1.2 um of bottom plate and
1.34 um of MIM to both the gate bar and the middle tie.

## Off DAC gate lines below vss at ff_hot

At ff_hot the supply is 1.98 V, the limit of the 1.8 V devices, so an off gate line leaves no room below vss.
At every clock edge the tail swings and couples through the off units' gate-drain overlap into their gate
line, which the pull-down of the gate switch (XM5 of dac_switch, W 4 um) held only loosely. The b3 line, with
eight units on it, dipped 4.5 mV below vss at code 1 and 19 mV at code 7. The b3 pass-gate pfet then saw
1.9845 V from drain to body and its pull-down as much from gate to source, and overstress_code1 missed by
2.5 mV on the extracted core. The pull-down is now W 80 um at L 0.15 um in 10 fingers of 8 um, as tall as the
pass-gate pfet beside it, and the b3 line dips 1.3 mV at code 1. A scratch run of the extracted netlist with
the pull-down at W 40 um in 4 fingers still left code 1 at 1.9821 V, over the 1.98198 V threshold.

| Code | Worst voltage before (V) | After (V) | Worst device after |
|---|---|---|---|
| 0 | 1.9812 | 1.9806 | b3 pass-gate pfet, drain to body |
| 1 | 1.9845 | 1.9816 | b3 pull-down, gate to drain at the first clock edge (2.2 ns) |
| 7 | 1.9989 | 1.9869 | b3 pass-gate pfet, drain to body |
| 15 | 1.9806 | 1.9810 | b3 pass-gate pfet, gate to body |

Code 7, which has no row, still exceeds 1.98 V. There b3 is the only off bit and its line dips 6.9 mV at the
edges.

Figures from `signoff sim signoff/cruvel.toml codes --corner ff_hot` on the extracted core (limiter and bias
on their schematics), before on commit 72ee13d and after on commit 01d6af7.

## Low codes' peaks not converged at 5 ps

The first step study (`make step-study` on commit c4dbca2) passed tran, restart, headroom and the model's
transient at 5 ps, but halving the step moved the dac bench's peaks of codes 2 to 8 by up to 22 uA, over 0.1%
of their levels, and the codes bench's spread of the rising delays by 0.68 ps at ss_cold, over 0.5 ps. Both
benches now run at 2.5 ps, where a study of the two (commit 5c53854) moved no figure by more than about half its
tolerance. The study also judged no figure of one code, since their names end in the code, so it now strips the
code before it reads the unit.

## Damping fault no longer caught

The planted fault that turns on the dummy follower's second sink half lifted code 15's overshoot to 6.66% at
ff_hot when it was planted. On the core with the pre-bias cell and the neutralisation it gives 4.49%, under the
5% row (fault run of `signoff run signoff/cruvel.toml` on commit 0e471a9), so the fault check misses it. The
fault stays in and its miss is in the pending list.

## Duty-cycle distortion of 200 to 235 ps at the low codes

The duty-cycle row was read at code 15 alone. A dac bench that measures every code showed code 1 at 224.6 ps at
tt, 199.9 at ss_cold, 199.3 at ss_hot and 234.6 at ff_hot on the extracted core, and codes 2 and 3 over 120 ps at
every corner. One lvt pair and one cascode pair sized for 31 mA carried every code. Between pulses the main node
rests near 1.48 V, so at code 1 the 2 mA must first pull the whole main node down before the cascode passes
current to the laser, and at the falling edge the cascode cuts off after a small rise of that node: the pulse
comes late and ends early. The output is now split into one current-steering cell per bit, each in proportion
to its current, so every code slews the same charge per milliampere. The same bench on the schematic read 36 to
38 ps worst at every corner (commit 7b30e67, `--schematic`), and on the drawn and extracted cells 42.0 to 47.2 ps
(`signoff run signoff/cruvel.toml` on commit 108418e), where the codes bench's rising-delay spread over codes 1, 7
and 15 fell from 132 to 10 ps at tt.

Figures before from `signoff sim signoff/cruvel.toml dac` at each corner on commit 9a4f257.

## Laser current fell to 0.07 mA without the cells' MIMs

A first cut of the split cells dropped the MIMs that take back the main cascode's turn-on charge and neutralise
the switches, to keep each cell small. The codes bench on the schematic then read a laser minimum of 0.069 mA
at ff_hot and under 0.9 mA at every corner, because every cell's main node couples the gate edge into out as
the single pair's did. Each cell now carries all three MIMs, scaled with its unit count, and the minimum is
0.947 mA or more on the same schematic run (commit 7b30e67).

## Model bench read a tail that no longer exists

The model bench's core deck put its test current into xcore.tail, which the split cells removed. ngspice made
a new floating node of it, held it with its minimum conductance, and read 0 V and 0 F with no error, so the
bench failed only later in another deck. The bench now looks up every cell's tail and main node in the netlist
before any run and refuses a capacitance that is not positive.

## Model bench summed switch currents of opposite sign

The extraction swaps drain and source on some of the cells' switches. The model bench gave such a device's
current a negative sign, but ngspice reports a kit device's id positive from the higher to the lower of its
channel terminals whichever one the netlist names drain, so two cells cancelled the others and the summed
switch current read about zero. The sign is gone, and a one-device deck with a swapped device gave the same id
as an unswapped one.

## Steering layout: met2.3a at the source risers

One 3.2 um source riser under the 3.7 um source plate made large metal in Magic's sense, and the 0.18 um gaps
between the straps that join it then broke the 0.28 um rule at 120 places. Each column now has two 1.6 um risers
0.3 um apart.

## Steering layout: ring against the annex's via pad

With 11 um fingers the cascode row's vss lines moved to 6.465 um from the row's centre, while the 10 um
pre-bias cascode's ring stayed at 5.965 um, 0.085 um from the side edge's via pad (m1.2). One met1 bar now covers
both lines.

## Core layout: gn shorted to vss after the narrower row

The new steering row is narrower, so its annex edge moved left, and the core's right-margin vss tap and npre
riser, placed against that edge, ran over the right follower: LVS found gn on vss and npre on the N follower's
source. Both are now placed against the core's right edge, with stubs across to the annex.

## DAC bit-2 bar short of its current

The DAC's bit-2 tail bar was drawn 2.8 um wide for its group's 4 mA. Its port leaves right of the stripes, so
three of the four stripes' current, 6 mA, runs along the bar to it. The bar is 4.0 um wide, at the 1.5 mA per um
that the other tail metal uses.
