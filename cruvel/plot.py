"""Datasheet plots from ngspice raw files."""

import argparse
import sys

import numpy

from cruvel import raw


WIDTH_IN = 6.0

HEIGHT_IN = 3.0

DPI = 100


class PlotError(ValueError):
    """A raw file or window that cannot be plotted."""


def laser_current(raw_path, png_path, signal, start, stop):
    """Plot a transient current in mA against time in ns over a window."""

    # Read the run and cut the window.
    plot = raw.read(raw_path)
    if plot.complex or plot.names[0] != "time":
        raise PlotError(f"{raw_path}: plot {plot.plotname!r} is not a transient run")
    time = plot.axis
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 2:
        raise PlotError(f"{raw_path}: no samples between {start:.6g} s and {stop:.6g} s")
    current = plot.vector(signal)[inside]

    # Draw current in mA against time in ns.
    figure, axes = _figure()
    axes.plot(time[inside] * 1e9, current * 1e3, linewidth=1)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("laser current (mA)")
    axes.grid(True, linewidth=0.3)
    _save(figure, png_path)


def response(raw_path, png_path, signal):
    """Plot the magnitude of an AC response in dB against frequency."""

    # Read the run.
    plot = raw.read(raw_path)
    if not plot.complex or plot.names[0] != "frequency":
        raise PlotError(f"{raw_path}: plot {plot.plotname!r} is not an AC run")
    frequency = numpy.real(plot.axis)
    magnitude = numpy.abs(plot.vector(signal))
    if numpy.any(magnitude <= 0):
        raise PlotError(f"{raw_path}: {signal} is zero at some frequency")

    # Draw dB against log frequency.
    figure, axes = _figure()
    axes.semilogx(frequency, 20 * numpy.log10(magnitude), linewidth=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("laser current / input (dB A/V)")
    axes.grid(True, which="both", linewidth=0.3)
    _save(figure, png_path)


def main(arguments=None):
    """Command line: python3 -m cruvel.plot tran|ac RAW PNG [options]."""

    # Read the arguments.
    parser = argparse.ArgumentParser(prog="python3 -m cruvel.plot", description="Datasheet plots.")
    parser.add_argument("kind", choices=("tran", "ac"))
    parser.add_argument("raw")
    parser.add_argument("png")
    parser.add_argument("--signal", default="i(v.xload.vknee)")
    parser.add_argument("--start", type=float, default=102e-9, help="seconds (tran)")
    parser.add_argument("--stop", type=float, default=118e-9, help="seconds (tran)")
    options = parser.parse_args(arguments)

    # Draw the plot, failing plainly on a bad input.
    print(f"plot {options.kind}: {options.raw} -> {options.png}", file=sys.stderr)
    try:
        if options.kind == "tran":
            laser_current(options.raw, options.png, options.signal, options.start, options.stop)
        else:
            response(options.raw, options.png, options.signal)
    except (PlotError, raw.RawError) as error:
        print(f"Error: plot: {error}", file=sys.stderr)
        return 2
    return 0


def _figure():
    """A small figure with one set of axes."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    return figure, axes


def _save(figure, png_path):
    """Write the figure as PNG and close it."""
    from matplotlib import pyplot

    figure.tight_layout()
    figure.savefig(png_path, dpi=DPI, metadata={"Software": None})
    pyplot.close(figure)


if __name__ == "__main__":
    sys.exit(main())
