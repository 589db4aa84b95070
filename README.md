# Cruvel

Cruvel is the VCSEL modulation driver of an indirect time-of-flight depth sensor on SKY130. It turns the
sensor's 250 MHz differential modulation clock into a switched laser current of up to 30 mA, set in 2 mA steps
by a 4-bit code, and sinks it from the cathode of an off-chip laser on a 25 ohm line.

```
 inp --+--> limiter --+--> follower --||-- gp --> lvt pair ----- g5v0d10v5 cascode ----- out --> line --> laser --> vld
 inn --+              +--> follower --||-- gn -->          ----- dummy cascode --------- vld
                           ^ nbias      ^ vmid        | tail               ^ vcas
 iref --> bias ------------+------------+             dac <-- b3 b2 b1 b0  |
               --vdac-----------------------------------+                  |
               --vcas------------------------------------------------------+
               --1 mA pre-bias into out
```

A resistively loaded limiter squares up the clock. Two drain-bootstrapped source followers, each an lvt device
in its own p-well with its drain driven by a native device, drive the gates of an lvt switching pair through
20 pF MIM capacitors. The pair steers the DAC current between the laser and a dummy path to vld, each under a
thick-oxide cascode. The bias block derives every bias from the 100 uA reference and adds a 1 mA laser
pre-bias. The datasheet (doc/datasheet.md) has the operating conditions, the pins and the sequence for
stopping and restarting the clock.

## Results

All figures are from the schematic, each from `signoff sim signoff/cruvel.toml BENCH --corner CORNER` on
commit 9c978ce. The datasheet lists them at every corner.

| Row | Limit | Worst value | Corner | Bench |
|---|---|---|---|---|
| Bandwidth, 20 mA setting | 800 MHz min | 1128 MHz | ss_hot | ac |
| Rise, 20 to 80%, 30 mA | 400 ps max | 108 ps | ss_hot | tran |
| Fall, 80 to 20%, 30 mA | 400 ps max | 163 ps | ss_hot | tran |
| Duty-cycle distortion | 120 ps max | 27 ps | ff_hot | tran |
| Laser current swing, 30 mA setting | 27 mA min | 29.3 mA | ss_hot | tran |
| Code error against code times 2 mA | 10% max | 6.2% | ff_hot | dac |
| Smallest step between codes | 0 mA min | 1.70 mA | ss_hot | dac |
| vdd current at typical | 30 mA max | 9.2 mA | tt | tran |
| Follower M1 Vds minus Vdsat | 100 mV min | 211 mV | ss_cold | headroom |
| Model rise time against transistors | 15% max | not built | | model |

The DAC rows also run on 30 fixed-seed mismatch samples at tt in `signoff run`. In the CI run of the same
circuits the worst code error over the samples was 5.5% and the smallest step 1.96 mA. The model, the drawn
core and the planted faults are not built yet. signoff/pending lists them with every other open item.

## Quick start

You need ngspice, make, python3 with venv, the sky130A kit under PDK_ROOT, and `signoff`, the project's
sign-off command, which is installed on the design machines. Python packages (numpy, scipy, pytest,
matplotlib) are installed into build/venv by the Makefile.

Run the typical-corner transient and plot its laser current into build/laser_tt.png:

```
make transient
```

Run the tests (pytest on the measurement code, then the whole sign-off):

```
make test
```

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list (signoff/pending).

Other targets: `make plots` regenerates the datasheet plots, `make bootstrap` compares the bandwidth with M1's
drain on vdd, and `make restart-hazard` raises the code together with a clock restart.

## Layout of the project

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block: limiter, follower, steering, dac, bias, core and the top, cruvel |
| benches/ | ngspice decks: tran, ac, dac, headroom and restart, with the shared source and laser load |
| cruvel/ | Python measurement code: raw file reader, edge, bandwidth and overstress extractors, plots |
| tests/ | pytest tests of the measurement code on synthetic waveforms |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures and plots |
