# Design failures

Each entry is a failure met while the circuit was brought up and drawn, with its cause and the fix that was
taken.
Its figures come from `signoff sim signoff/cruvel.toml BENCH --corner CORNER` on the schematic as it stood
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
biasp and biasn). The tail carries about 1.7 pF once drawn, and at 2 mA the on switch is a source follower into
it, so the laser current rings at about 1 GHz through the whole half period and the settled-level windows
miss. The mean over a period is right, and with a fifth of the tail's capacitance the error falls to 3%. It is
recorded, not fixed, since the worst code stays under the specification's 10%.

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
on copies of its header and netlist; run G of the datasheet repeats the fifth through signoff). The rise error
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
