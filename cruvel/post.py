"""Bench post script."""

import argparse
import os
import sys
from pathlib import Path

import numpy

from cruvel import raw, stress
from cruvel.bandwidth import BandwidthError, BandwidthInputError, upper_3db
from cruvel.edges import TAIL_BAND, EdgeError, EdgeInputError, delays, measure, minimum, zero_crossings
from cruvel.notation import spice_number


FAILED = 1

BAD_INPUT = 2

SPEED_OF_LIGHT = 299792458.0


class InputError(ValueError):
    """Arguments or files the post script cannot use."""


def main(arguments=None):
    """Command line: python3 -m cruvel.post KIND [options]; return the exit status."""

    # Read the arguments; argparse exits with status 2 on bad ones.
    options = _parser().parse_args(arguments)

    # Run the kind, mapping failures to exit statuses.
    try:
        return options.run(options)
    except (InputError, raw.RawError, EdgeInputError, BandwidthInputError) as error:
        print(f"Error: {options.kind}: {error}", file=sys.stderr)
        return BAD_INPUT
    except (EdgeError, BandwidthError) as error:
        print(f"Error: {options.kind}: {error}", file=sys.stderr)
        return FAILED


def run_tran(options):
    """Measure rise, fall, duty distortion, smallest swing, overshoot and fall tail of a laser current."""

    # Read the signal.
    plot = _transient(_read_plot(options))
    current = plot.vector(options.signal)
    if options.negate:
        current = -current
    _progress(
        options,
        f"{options.signal}: {options.count} periods of {options.period:.6g} s from {options.start:.6g} s",
    )

    # Measure the window and report each period.
    result = measure(
        plot.axis, current, options.start, options.period, options.count, options.tail_band, options.clock_rise
    )
    for period in result.periods:
        _progress(
            options,
            f"period {period.index}: low {period.low * 1e3:.4f} mA, high {period.high * 1e3:.4f} mA,"
            f" rise {period.rising.duration * 1e12:.2f} ps, fall {period.falling.duration * 1e12:.2f} ps,"
            f" high time {period.high_time * 1e12:.2f} ps, peak {period.peak * 1e3:.4f} mA"
            f" ({period.overshoot:+.2f}%), fall tail {period.tail * 1e12:.2f} ps",
        )
        if not period.tail_settled:
            _progress(
                options,
                f"period {period.index}: the current does not stay within {options.tail_band * 1e3:.4g} mA"
                " of the low level by the input's next rising crossing; the fall tail is the whole low stretch",
            )

    # Print the worst cases.
    rise, rise_index = result.rise
    fall, fall_index = result.fall
    dcd, dcd_index = result.dcd
    swing, swing_index = result.swing_min
    overshoot, overshoot_index = result.overshoot
    tail, tail_index = result.fall_tail
    _progress(
        options,
        f"worst periods: rise {rise_index}, fall {fall_index}, dcd {dcd_index}, swing {swing_index},"
        f" overshoot {overshoot_index}, fall tail {tail_index}",
    )
    _figure("rise_ps", rise * 1e12)
    _figure("fall_ps", fall * 1e12)
    _figure("dcd_ps", dcd * 1e12)
    _figure("swing_ma", swing * 1e3)
    _figure("overshoot_pct", overshoot)
    _figure("fall_tail_ps", tail * 1e12)
    return 0


def run_codes(options):
    """Measure each code's minimum, delays, pulse centre and overshoot, their spreads and depth offsets."""
    if options.reference not in options.codes:
        raise InputError(f"the reference code {options.reference} is not among the codes {options.codes}")

    # Measure each code's own run.
    figures = {}
    for code in options.codes:
        plot = _code_run(options, code)
        current = plot.vector(options.signal).real
        difference = plot.vector(options.positive).real - plot.vector(options.negative).real
        result = measure(plot.axis, current, options.start, options.period, options.count)
        rising, falling = delays(result, *zero_crossings(plot.axis, difference))
        low = minimum(plot.axis, current, options.start, options.start + options.count * options.period)
        overshoot, _ = result.overshoot
        figures[code] = {
            "min_ma": low * 1e3,
            "rise_delay_ps": float(numpy.mean(rising)) * 1e12,
            "fall_delay_ps": float(numpy.mean(falling)) * 1e12,
            "centre_ps": float(numpy.mean(rising + falling)) / 2 * 1e12,
            "overshoot_pct": overshoot,
        }
        _progress(options, f"code {code}: " + ", ".join(f"{name} {value:.4g}" for name, value in figures[code].items()))

    # Print each code's figures and its depth offset against the reference code.
    reference = figures[options.reference]["centre_ps"]
    for code, values in figures.items():
        for name, value in values.items():
            _figure(f"{name}_{code}", value)
        _figure(f"depth_offset_mm_{code}", SPEED_OF_LIGHT * (values["centre_ps"] - reference) * 1e-12 / 2 * 1e3)

    # Print the spreads over the codes and the worst cases.
    for name in ("rise_delay_ps", "fall_delay_ps", "centre_ps", "overshoot_pct", "min_ma"):
        values = [figures[code][name] for code in options.codes]
        _figure(f"{name.rsplit('_', 1)[0]}_spread_{name.rsplit('_', 1)[1]}", max(values) - min(values))
    _figure("laser_min_ma", min(figures[code]["min_ma"] for code in options.codes))
    _figure("overshoot_max_pct", max(figures[code]["overshoot_pct"] for code in options.codes))
    return 0


def run_duty(options):
    """Measure each code's duty-cycle distortion and print the worst over the codes."""

    # Measure each code's own run.
    distortions = {}
    for code in options.codes:
        plot = _code_run(options, code)
        result = measure(plot.axis, plot.vector(options.signal).real, options.start, options.period, options.count)
        distortion, index = result.dcd
        distortions[code] = distortion * 1e12
        _progress(options, f"code {code}: duty-cycle distortion {distortions[code]:.2f} ps, worst in period {index}")

    # Print each code's figure and the worst code.
    for code, value in distortions.items():
        _figure(f"dcd_ps_{code}", value)
    worst = max(options.codes, key=lambda code: distortions[code])
    _figure("dcd_max_ps", distortions[worst])
    _figure("dcd_worst_code", worst)
    return 0


def run_ac(options):
    """Measure the upper 3 dB bandwidth of a response."""

    # Read the signal.
    plot = _read_plot(options)
    if not plot.complex or plot.names[0] != "frequency":
        raise InputError(f"{plot.path}: plot {plot.plotname!r} is not an AC run")
    response = plot.vector(options.signal)
    _progress(options, f"{options.signal}: reference {options.reference:.6g} Hz")

    # Print the bandwidth.
    _figure("bw_mhz", upper_3db(plot.axis, response, options.reference) / 1e6)
    return 0


def run_stress(options):
    """Check every 1.8 V device against the limit."""

    # Find the deck and the raw file.
    raw_path = _raw_path(options)
    deck = Path(options.deck) if options.deck else _signoff_dir() / "run.sp"
    _progress(options, f"reading {raw_path} and {deck}")

    # Run the check, which prints its own figure and messages.
    return stress.run(raw_path, deck, options.limit, figure=options.figure, report=options.report)


def _parser():
    """Build the argument parser with one sub-command per kind."""

    # Build the parser and its kinds.
    parser = argparse.ArgumentParser(prog="python3 -m cruvel.post", description="Cruvel bench post script.")
    kinds = parser.add_subparsers(dest="kind", required=True)

    # Describe the transient kind.
    tran = kinds.add_parser("tran", help="rise, fall, duty distortion and swing of the laser current")
    tran.add_argument("--signal", required=True, help="vector name, e.g. i(v.xload.vknee)")
    tran.add_argument("--start", required=True, type=_number, help="seconds, start of the first period")
    tran.add_argument("--period", required=True, type=_positive, help="seconds, clock period")
    tran.add_argument("--count", required=True, type=_count, help="number of periods")
    tran.add_argument("--negate", action="store_true", help="negate the signal (when the vector is negative with the laser on)")
    tran.add_argument(
        "--tail-band",
        type=_positive,
        default=TAIL_BAND,
        help="amperes, distance from the low level that ends the fall tail (default 0.3m)",
    )
    tran.add_argument(
        "--clock-rise",
        type=_number,
        help="seconds, a rising zero crossing of the input clock, where each fall tail reading ends (default --start)",
    )
    tran.set_defaults(run=run_tran)

    # Describe the codes kind.
    codes = kinds.add_parser("codes", help="minimum, delays, pulse centre and overshoot against code")
    codes.add_argument("--codes", required=True, type=_codes, help="comma-separated DAC codes, e.g. 1,7,15")
    codes.add_argument("--reference", type=int, default=15, help="code that the depth offsets are taken against (default 15)")
    codes.add_argument("--pattern", default="codes_{code}.raw", help="raw file of each code in $SIGNOFF_DIR (default codes_{code}.raw)")
    codes.add_argument("--signal", required=True, help="vector name, e.g. i(v.xload.vknee)")
    codes.add_argument("--positive", default="v(inp)", help="input vector whose difference gives the zero crossings (default v(inp))")
    codes.add_argument("--negative", default="v(inn)", help="the other input vector (default v(inn))")
    codes.add_argument("--start", required=True, type=_number, help="seconds, start of the first period")
    codes.add_argument("--period", required=True, type=_positive, help="seconds, clock period")
    codes.add_argument("--count", required=True, type=_count, help="number of periods")
    codes.set_defaults(run=run_codes)

    # Describe the duty kind.
    duty = kinds.add_parser("duty", help="duty-cycle distortion against code")
    duty.add_argument("--codes", required=True, type=_codes, help="comma-separated DAC codes, e.g. 1,2,3")
    duty.add_argument("--pattern", default="codes_{code}.raw", help="raw file of each code in $SIGNOFF_DIR (default codes_{code}.raw)")
    duty.add_argument("--signal", required=True, help="vector name, e.g. i(v.xload.vknee)")
    duty.add_argument("--start", required=True, type=_number, help="seconds, start of the first period")
    duty.add_argument("--period", required=True, type=_positive, help="seconds, clock period")
    duty.add_argument("--count", required=True, type=_count, help="number of periods")
    duty.set_defaults(run=run_duty)

    # Describe the AC kind.
    ac = kinds.add_parser("ac", help="upper 3 dB bandwidth")
    ac.add_argument("--signal", required=True, help="vector name, e.g. i(v.xload.vknee)")
    ac.add_argument("--reference", type=_positive, default=50e6, help="hertz (default 50meg)")
    ac.set_defaults(run=run_ac)

    # Describe the stress kind.
    overstress = kinds.add_parser("stress", help="overstress check of 1.8 V devices")
    overstress.add_argument("--deck", help="simulated deck (default $SIGNOFF_DIR/run.sp)")
    overstress.add_argument("--limit", type=_positive, default=stress.DEFAULT_LIMIT, help="volts (default 1.98)")
    overstress.add_argument("--figure", default=stress.FIGURE, help=f"name of the printed figure (default {stress.FIGURE})")
    overstress.add_argument("--report", action="store_true", help="print the excess over the limit as a figure for a row, and pass")
    overstress.set_defaults(run=run_stress)

    # Give every kind the raw file option.
    for kind in (tran, ac, overstress):
        kind.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/KIND.raw)")
    return parser


def _codes(text):
    """Parse a comma-separated list of distinct DAC codes for argparse."""
    words = text.split(",")
    if not all(word.strip().isdigit() and int(word) <= 15 for word in words) or len(set(map(int, words))) != len(words):
        raise argparse.ArgumentTypeError(f"{text!r} must list distinct codes from 0 to 15, comma-separated")
    return [int(word) for word in words]


def _number(text):
    """Parse a SPICE number for argparse."""
    try:
        return spice_number(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def _positive(text):
    """Parse a positive SPICE number for argparse."""
    value = _number(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text!r} must be positive")
    return value


def _count(text):
    """Parse a whole count of one or more for argparse."""
    if not text.strip().isdigit() or int(text) < 1:
        raise argparse.ArgumentTypeError(f"{text!r} must be a whole number, one or more")
    return int(text)


def _signoff_dir():
    """The folder the simulator ran in, from SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise InputError("SIGNOFF_DIR is not set and no path was given")
    return Path(folder)


def _raw_path(options):
    """The raw file: --raw, or $SIGNOFF_DIR/KIND.raw."""
    return Path(options.raw) if options.raw else _signoff_dir() / f"{options.kind}.raw"


def _code_run(options, code):
    """Read one code's transient from its raw file in $SIGNOFF_DIR."""
    path = _signoff_dir() / options.pattern.format(code=code)
    _progress(options, f"code {code}: reading {path}")
    return _transient(raw.read(path))


def _transient(plot):
    """Refuse a plot that is not a transient run; return it."""
    if plot.complex or plot.names[0] != "time":
        raise InputError(f"{plot.path}: plot {plot.plotname!r} is not a transient run")
    return plot


def _read_plot(options):
    """Read the kind's raw file."""
    path = _raw_path(options)
    _progress(options, f"reading {path}")
    return raw.read(path)


def _progress(options, message):
    """Print a progress line on stderr."""
    print(f"post {options.kind}: {message}", file=sys.stderr)


def _figure(name, value):
    """Print one figure as name = number on stdout."""
    print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
