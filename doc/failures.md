# Design failures

Each entry is a failure met while the first cut was brought up, with its cause and the fix that was taken.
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
of small-signal bandwidth.

## Solver stalls

Transients stopped with "timestep too small" at random instants. Three things were involved: breakpoints of
PULSE and repeating PWL clock sources, lone copy devices driven by ideal sources through the whole transient,
and the kit's pw2dn diode for the followers' isolated p-well, whose current chattered while Newton failed to
converge. The same diode alone in a small deck runs cleanly, so the fault lies in its combination with the
follower. The clock is now a behavioural source with no breakpoints, every run uses Gear integration, the
transients step at 20 ps at most, the tran bench solves its lone devices by op after the transient, and the
p-well junction is carried as its capacitance at the operating point (140 fF). The drawn core will bring the
diode back from extraction, so this stays an open point for the layout.

## Edge extractor under-read slow edges

The settled level was the median of the last 30% of each half period, ending at the next mid crossing. On a
linear edge of 400 ps that window reaches into the edge and pulls the level in. The window now ends where the
next edge leaves its first threshold, and a test with 400 ps edges holds it.
