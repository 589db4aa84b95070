"""Datasheet plots from ngspice raw files and the model's record."""

import argparse
import json
import sys

import numpy

from cruvel import edges, model, raw


WIDTH_IN = 6.0

HEIGHT_IN = 3.0

DPI = 100


class PlotError(ValueError):
    """A raw file or window that cannot be plotted."""


def laser_current(raw_path, png_path, signal, start, stop, record=None):
    """Plot a transient current in mA against time in ns over a window, with the model's period repeated."""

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
    axes.plot(time[inside] * 1e9, current * 1e3, linewidth=1, label="transistors")

    # Overlay the model, its first rising edge on the transistors' own.
    if record is not None:
        period = record["modelled_period"]
        model_time = numpy.asarray(period["time"])
        model_current = numpy.asarray(period["current"])
        length = model_time[-1]
        transistor_edge = edges.measure(time, plot.vector(signal), start, length, 1).periods[0].rising.middle
        model_edge = edges.measure(model_time, model_current, 0.0, length, 1).periods[0].rising.middle
        repeats = int(numpy.ceil((stop - start) / length)) + 2
        shifted = numpy.concatenate([model_time[:-1] + index * length for index in range(repeats)])
        shifted += transistor_edge - model_edge - length
        repeated = numpy.tile(model_current[:-1], repeats)
        shown = (shifted >= start) & (shifted <= stop)
        axes.plot(shifted[shown] * 1e9, repeated[shown] * 1e3, linewidth=1, linestyle="--", label="model")
        axes.legend(loc="upper right", fontsize="small")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("laser current (mA)")
    axes.grid(True, linewidth=0.3)
    _save(figure, png_path)


def response(raw_path, png_path, signal, record=None):
    """Plot the magnitude of an AC response in dB against frequency, with the model's normalised to it at 50 MHz."""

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
    axes.semilogx(frequency, 20 * numpy.log10(magnitude), linewidth=1, label="transistors")
    if record is not None:
        fitted = model.Model.from_record(record["model"])
        modelled = numpy.abs(model.response(fitted, frequency))
        scale = numpy.interp(model.FIT_REFERENCE, frequency, magnitude) / numpy.interp(model.FIT_REFERENCE, frequency, modelled)
        axes.semilogx(frequency, 20 * numpy.log10(modelled * scale), linewidth=1, linestyle="--", label="model")
        axes.legend(loc="lower left", fontsize="small")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("laser current / input (dB A/V)")
    axes.grid(True, which="both", linewidth=0.3)
    _save(figure, png_path)


def dac_transfer(record, png_path):
    """Plot each code's steered current and its error from the model's DAC levels."""
    fitted = model.Model.from_record(record["model"])
    codes = numpy.arange(16)
    steered = (fitted.code_on - fitted.code_off) * 1e3
    figure, axes = _figure()
    axes.plot(codes, steered, marker="o", markersize=3, linewidth=1, label="steered current")
    axes.plot(codes, codes * model.STEP * 1e3, linewidth=0.8, linestyle=":", label="2 mA per code")
    axes.set_xlabel("code")
    axes.set_ylabel("laser current, on minus off (mA)")
    axes.grid(True, linewidth=0.3)
    errors = axes.twinx()
    errors.bar(codes, model.dac_errors(fitted.code_on, fitted.code_off), width=0.4, alpha=0.3, color="tab:red", label="error")
    errors.set_ylabel("error (%)")
    axes.legend(loc="upper left", fontsize="small")
    _save(figure, png_path)


def depth_error(record, png_path):
    """Plot the cyclic depth error against target distance."""
    sweep = record["depth"]
    figure, axes = _figure()
    axes.plot(numpy.asarray(sweep["distances"]), numpy.asarray(sweep["errors"]) * 1e3, marker="o", markersize=2, linewidth=1)
    axes.set_xlabel("target distance (m)")
    axes.set_ylabel("depth error about its mean (mm)")
    axes.grid(True, linewidth=0.3)
    _save(figure, png_path)


def read_record(path):
    """Read the model bench's JSON record."""
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise PlotError(f"{path}: cannot read the model record: {error}") from None


def main(arguments=None):
    """Command line: python3 -m cruvel.plot tran|ac RAW PNG [--model JSON], or dac|depth JSON PNG."""

    # Read the arguments.
    parser = argparse.ArgumentParser(prog="python3 -m cruvel.plot", description="Datasheet plots.")
    parser.add_argument("kind", choices=("tran", "ac", "dac", "depth"))
    parser.add_argument("raw", help="raw file (tran, ac) or the model record (dac, depth)")
    parser.add_argument("png")
    parser.add_argument("--model", help="the model record to overlay (tran, ac)")
    parser.add_argument("--signal", default="i(v.xload.vknee)")
    parser.add_argument("--start", type=float, default=102e-9, help="seconds (tran)")
    parser.add_argument("--stop", type=float, default=118e-9, help="seconds (tran)")
    options = parser.parse_args(arguments)

    # Draw the plot, failing plainly on a bad input.
    print(f"plot {options.kind}: {options.raw} -> {options.png}", file=sys.stderr)
    try:
        record = read_record(options.model) if options.model else None
        if options.kind == "tran":
            laser_current(options.raw, options.png, options.signal, options.start, options.stop, record)
        elif options.kind == "ac":
            response(options.raw, options.png, options.signal, record)
        elif options.kind == "dac":
            dac_transfer(read_record(options.raw), options.png)
        else:
            depth_error(read_record(options.raw), options.png)
    except (PlotError, raw.RawError, model.ModelError, edges.EdgeError, KeyError) as error:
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
