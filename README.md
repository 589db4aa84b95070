# Cruvel

Cruvel is the VCSEL modulation driver of an indirect time-of-flight depth sensor on SKY130. It turns the
sensor's 250 MHz differential modulation clock into a switched laser current of up to 30 mA, set in 2 mA steps
by a 4-bit code, and sinks it from the cathode of an off-chip laser on a 25 ohm line.

```
 inp -+-> limiter pair -+-> follower -||- gp -+-> cell b3: lvt pair -- main3 -- cascode ---------- out -> line -> laser -> vld
 inn -+                 +-> follower -||- gn -+             (8 units) -- dummy3 -- dummy cascode -- vld
      +-> boot pair ------> M2 of each follower   +-> cells b2, b1, b0 (4, 2, 1 units), the same in proportion
                                                  each cell's tail <- its own DAC group and keeper
                                                  pre-bias cell: cascode and sink on out
 iref -> bias -> nbias, npre, vmid, vdac, vcas, nlim
```

A resistively loaded limiter squares up the clock, and a second limiter pair of the same size drives only the
followers' bootstrap devices. Two drain-bootstrapped source followers, each an lvt device in its own p-well
with its drain driven by a native device from that second pair, drive the switch gates (gp, gn) through 20 pF
MIM capacitors. Each follower's sink is split into two halves, both on in the main follower and one in the
dummy, so the main gate falls fast at the laser's falling edge and the gates cross near the top at its rising
edge.

The output is four current-steering cells, one per DAC bit. Each cell has its own DAC group (1, 2, 4 or 8 units
of 2 mA), its own tail, an lvt pair on the shared gates and a main and a dummy thick-oxide cascode, all sized in
proportion to its current (66 um of lvt and of cascode per unit). Every cell's main and dummy nodes and tail
then carry the same charge per milliampere, so every code sees the same edge and the same delay. The main
cascodes' drains join at out and the dummy drains at vld. An off cell keeps its switches on the gates with no
current. Each cell has three MIMs in proportion: one from its main node to out takes back the charge that the
main cascode pushes into out as it turns on, and two neutralise the switches (the boot pair's output on the
dummy side, bootn, falls as the main gate rises and takes back the charge that the main switch's gate-drain
capacitance puts on the main node before each rising edge, and bootp does the same on the dummy node). A keeper
of about 1 uA per unit holds each tail, so an off cell's drains stay under 1.98 V. The laser's 1 mA pre-bias
flows in a cell of its own, a thick cascode on vcas from out over a sink biased from a diode of its own (npre),
so that no gate edge reaches it. The bias block derives every bias from the 100 uA reference. The datasheet
(doc/datasheet.md) has the operating conditions, the pins, the supply order and the sequence for stopping and
restarting the clock.

## Results

The core (followers, the four steering cells, the pre-bias cell and the DAC) is drawn and extracted, and every
row below is measured with the extracted core and the limiter and bias cell as schematics, by `signoff run
signoff/cruvel.toml` on commit 108418e, the model's rows by its model bench in the same run. Every transient
runs at a largest step that the step study (`make step-study`) shows converged. The datasheet lists every
figure at every corner with its run and its source.

| Row | Limit | Worst value | Corner | Bench |
|---|---|---|---|---|
| Bandwidth, 20 mA setting | 800 MHz min | 1034 MHz | ss_hot | ac |
| Rise, 20 to 80%, 30 mA | 400 ps max | 159 ps | ss_hot | tran |
| Fall, 80 to 20%, 30 mA | 400 ps max | 178 ps | ss_hot | tran |
| Duty-cycle distortion, worst of codes 1 to 15 | 120 ps max | 47.2 ps (code 1) | ss_hot | dac |
| Duty-cycle distortion, 30 mA | 120 ps max | 40.5 ps | ff_hot | tran |
| Laser current swing, 30 mA setting | 27 mA min | 29.0 mA | ss_hot | tran |
| Code error against code times 2 mA | 10% max | 3.63% | ss_hot | dac |
| Code error, 30 mismatch samples at tt | 10% max | 1.90% | tt | dac |
| Smallest step between codes | 0 mA min | 1.74 mA | ss_hot | dac |
| vdd current at typical | 30 mA max | 10.7 mA | tt | tran |
| Follower M1 Vds minus Vdsat | 100 mV min | 156 mV | ss_cold | headroom |
| Model rise time against transistors | 15% max | 8.8% | ff_hot | model |
| Cyclic depth error, model (stretch) | 1% max | 1.13%, missed | ff_hot | model |

The worst duty-cycle distortion over every code is 42.3 ps (code 1) at tt, 42.0 ps (code 1) at ss_cold, 47.2 ps
(code 1) at ss_hot and 44.0 ps (code 8) at ff_hot.

The project holds its gate drive, edges, pre-bias and device voltages to rows of its own in the same run:

| Row | Limit | Worst value | Corner | Bench |
|---|---|---|---|---|
| Settled gate swing at the switch pairs | 0.50 V min | 0.516 V | ss_hot | tran |
| Off-branch current, bit 3 cell | 0.5% max | 0.087% | ss_hot | tran |
| Laser overshoot, code 15 | 5% max | 0.72% | ff_hot | tran |
| Fall tail | 400 ps max | 647 ps, missed | ss_hot | tran |
| Laser current minimum, codes 1, 7 and 15 | 0.9 mA min | 0.966 mA | ff_hot | codes |
| Room under 1.98 V of the worst 1.8 V device, codes 0, 1 and 15 | 0 mV min | 1.06 mV (code 15) | ff_hot | codes |
| Follower sink Vds minus Vdsat, slow corners | 50 mV min | 96 mV | ss_hot | headroom |
| Model fall time against transistors | 15% max | 27.9%, missed | ss_hot | model |

The fall tail and the model's fall miss and stand in the pending list (signoff/pending) with the misses of the
crossings, two planted faults that the design no longer shows and the parts not built yet, so the verdict of
`signoff run signoff/cruvel.toml` is SIGNOFF OPEN. The stretch row of 1.2 GHz at the slow corners is met at
ss_cold (1206 MHz) and missed at ss_hot (1034 MHz), and that of 1% depth error (1.10 to 1.13%) is missed. Stretch
rows gate nothing. `signoff run
signoff/core.toml` holds the drawn core to zero DRC errors, an LVS match and zero markers of the project's
capm.10 deck, and simulates the core alone; it ends in SIGNOFF PASS.

The model (cruvel/model.py) has the limiter's limiting, a two-pole (second-order) response from the input to
the switch gates fitted to the limiter and core AC runs, each follower's falling slew, the switching pair with
its tail node integrated through each edge, the main node integrated below the switch, an output stage with the
laser-off pole on rising and the on-state pole on falling current, each code's DAC level, the pre-bias and a
.noise estimate of the laser current noise. At code 15 the four steering cells run at one current density and
move together, so the model takes them as one pair whose tail and main node carry the cells' summed
capacitance, and its bench fails when a cell's switch current strays more than 5% from that aggregate.
Its bench runs the block simulations at the corner of the run through signoff, fits the model, compares its
rise and fall with a transient of the whole circuit, and demodulates the modelled current for the depth error, once with
a settled clock and once from a clock restart at full scale, where the coupled gates settle with the coupling
corner.

## Quick start

You need ngspice, Magic, KLayout, Netgen, make, python3 with venv, the sky130A kit under PDK_ROOT, and
`signoff`, the project's sign-off command, which is installed on the design machines. Python packages (numpy, scipy, pytest,
matplotlib) are installed into build/venv by the Makefile.

Run the typical-corner transient and the model, and plot the laser current with the model over it into
build/laser_tt.png:

```
make transient
```

Run the tests (pytest on the measurement code, then the sign-off of both configurations, the core's with its
capm.10 check):

```
make test
```

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list (signoff/pending), which CI prints.

`make layout` draws the core into build/layout, and `make extract` extracts it and merges its parallel fingers
into build/layout/core.spice, the netlist that both configurations simulate. Other targets: `make plots`
redraws the datasheet plots from the typical runs of the last `make signoff`, and the layout picture, `make bootstrap` compares the bandwidths with M1's
drain on vdd, `make crossings` and `make shorted-laser` run the crossing corners and the overstress check with
a shorted laser, `make dac-mismatch` runs the DAC's mismatch samples at ff_hot, `make restart-hazard`
raises the code together with a clock restart, `make startup` brings up vld and then vdd with the clock running
and times the laser swing (tt, ss_cold and ss_hot, about two minutes each), `make capm-drc` runs the capm.10
deck on the drawn core alone, and `make step-study` halves the largest time step of every bench that reads an
edge at ss_cold and ff_hot and prints each figure's change against its tolerance (about an hour, outside CI). Each of these fails when a signoff run in it fails, and `make transient`
draws its plot first. A row that misses fails `signoff sim`, even when the row is pending.

## Layout of the project

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block: limiter, follower, steering, dac, bias, core and the top, cruvel |
| benches/ | ngspice decks: tran, ac, dac, codes, headroom, restart, core, shorted, startup and the model's main-node block run, with the shared sources and laser load, and the configurations of the crossings and of the records run outside CI |
| layout/ | Magic scripts for the follower, steering, DAC and core cells, the layout picture script |
| rules/ | the project's KLayout deck for capm.10 |
| cruvel/ | Python: raw file reader, edge, bandwidth and overstress extractors, the model, its bench and the depth demodulation, finger merge, KLayout deck run and marker report check, plots |
| tests/ | pytest tests of the Python code; test inputs in tests/cases, planted faults in tests/faults |
| signoff/ | the sign-off configurations (cruvel and core), the locked limits and the pending list |
| doc/ | datasheet, design review, design failures and plots |
