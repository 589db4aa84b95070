"""Synthetic raw files and waveforms for the tests."""

import numpy


PERIOD = 4e-9


def raw_header(names, points, is_complex, plotname, form):
    """Header text of a raw file in ngspice's layout."""

    # Name each vector's type from its name.
    lines = [
        "Title: * synthetic",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = name if index == 0 else ("current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:" if form == "binary" else "Values:")
    return "\n".join(lines) + "\n"


def write_raw(path, vectors, form="ascii", plotname=None):
    """Write vectors (a dict, axis first) as an ngspice raw file, ASCII or binary."""

    # Lay the vectors out as a table of points by variables.
    names = list(vectors)
    table = numpy.column_stack([numpy.asarray(vectors[name]) for name in names])
    is_complex = numpy.iscomplexobj(table)
    if plotname is None:
        plotname = "AC Analysis" if is_complex else "Transient Analysis"
    header = raw_header(names, len(table), is_complex, plotname, form)

    # Write binary data as float64 pairs or values, point after point.
    if form == "binary":
        if is_complex:
            data = numpy.stack([table.real, table.imag], axis=-1).astype("<f8").tobytes()
        else:
            data = table.astype("<f8").tobytes()
        path.write_bytes(header.encode("ascii") + data)
        return path

    # Write ASCII values: each point's index, then one value a line.
    rows = []
    for point, row in enumerate(table):
        if is_complex:
            values = [f"{value.real:.15e},{value.imag:.15e}" for value in row]
        else:
            values = [f"{value:.15e}" for value in row]
        rows.append(f" {point}\t" + "\n\t".join(values) + "\n")
    path.write_text(header + "\n".join(rows) + "\n")
    return path


def trapezoid(time, low, high, delay, rise, fall, high_time, period=PERIOD):
    """Periodic trapezoid: rise and fall are 0-100% ramp times; high_time is mid to mid."""

    # Place the ramps so the mid crossings are high_time apart.
    phase = (time - delay) % period
    fall_start = high_time + rise / 2 - fall / 2
    swing = high - low
    current = numpy.full_like(time, low, dtype=float)

    # Ramp up, hold, ramp down.
    up = phase < rise
    current[up] = low + swing * phase[up] / rise
    held = (phase >= rise) & (phase < fall_start)
    current[held] = high
    down = (phase >= fall_start) & (phase < fall_start + fall)
    current[down] = high - swing * (phase[down] - fall_start) / fall
    return current


def single_pole(time, low, high, delay, rise_tau, fall_tau, high_time, period=PERIOD):
    """Periodic exponential edges of time constants rise_tau and fall_tau, switched at delay and delay + high_time."""

    # Switch the target at the edges of an ideal square wave.
    phase = (time - delay) % period
    swing = high - low
    on = phase < high_time

    # Approach the high level after the rising switch, the low one after the falling switch.
    current = numpy.empty_like(time, dtype=float)
    current[on] = high - swing * numpy.exp(-phase[on] / rise_tau)
    current[~on] = low + swing * numpy.exp(-(phase[~on] - high_time) / fall_tau)
    return current


def bump(time, height, center, width, period=PERIOD):
    """Periodic Gaussian bump of a height at phase center, standard deviation width."""
    phase = (time - center + period / 2) % period - period / 2
    return height * numpy.exp(-0.5 * (phase / width) ** 2)


def sagging_low(time, low, high, sag, period=PERIOD):
    """Square wave whose low half slides from low + sag down to low - sag and jumps into a 10 ps rise.

    The rise starts at each period's start and the 100 ps fall at half the period, so the current
    never rests near one level while it is low.
    """

    # Rise from the end of the slide, hold, fall to the top of the slide.
    phase = time % period
    half = period / 2
    bottom = low - sag
    current = numpy.full_like(time, high, dtype=float)
    up = phase < 10e-12
    current[up] = bottom + (high - bottom) * phase[up] / 10e-12
    down = (phase >= half) & (phase < half + 100e-12)
    current[down] = high - (high - low - sag) * (phase[down] - half) / 100e-12

    # Slide down through the low level until the next rise.
    sliding = phase >= half + 100e-12
    current[sliding] = low + sag - 2 * sag * (phase[sliding] - half - 100e-12) / (half - 100e-12)
    return current


STRESS_DECK = """* stress test deck: the first line is the title
.lib sky130.lib.spice tt
.include cells.spice
XDUT VDD in out 0 DRIVER W=2 $ the driver under test
Vdd vdd 0 1.8
.control
tran 1n 10n
write stress.raw
.endc
.end
"""

STRESS_CELLS = """* cells two levels deep
.SUBCKT driver vdd in out vss params: w=1
XCORE vdd in out tail core
XM2 tail in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={w * 2} ; tail device
XM3 0 0 gnd 0 sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1
.ends driver

.subckt core vdd in out tail
* the 1.8 V device reaches a node inside core
XM1 mid in tail
+ tail sky130_fd_pr__nfet_01v8_lvt L = 0.15 W=2
XHV out in mid 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
R1 mid vdd 1k
.ends

.subckt sky130_fd_pr__nfet_01v8 d g s b
Mmain d g s b sky130_fd_pr__nfet_01v8__model l=0.15
.ends sky130_fd_pr__nfet_01v8
"""


def write_stress_case(folder, mid_peak=1.0, drop=None):
    """Write the deck, its cells and a raw file; mid_peak is the peak of the node two levels deep."""

    # Write the deck and the cells it includes.
    (folder / "run.sp").write_text(STRESS_DECK)
    (folder / "cells.spice").write_text(STRESS_CELLS)

    # Write node voltages: out sits at 3.3 V, seen only by the 5 V device.
    time = numpy.linspace(0, 10e-9, 101)
    mid = numpy.where((time > 4e-9) & (time < 6e-9), mid_peak, 1.0)
    vectors = {
        "time": time,
        "v(vdd)": numpy.full_like(time, 1.8),
        "v(in)": numpy.full_like(time, 1.2),
        "v(out)": numpy.full_like(time, 3.3),
        "v(xdut.tail)": numpy.full_like(time, 0.2),
        "v(xdut.xcore.mid)": mid,
    }
    if drop:
        del vectors[drop]
    return write_raw(folder / "stress.raw", vectors), folder / "run.sp"
