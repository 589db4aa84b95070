"""Bench post script."""

import argparse
import os
import sys
from pathlib import Path

from cruvel import raw, stress
from cruvel.bandwidth import BandwidthError, BandwidthInputError, upper_3db
from cruvel.edges import TAIL_BAND, EdgeError, EdgeInputError, measure
from cruvel.notation import spice_number


FAILED = 1

BAD_INPUT = 2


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
    plot = _read_plot(options)
    if plot.complex or plot.names[0] != "time":
        raise InputError(f"{plot.path}: plot {plot.plotname!r} is not a transient run")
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
    return stress.run(raw_path, deck, options.limit)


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

    # Describe the AC kind.
    ac = kinds.add_parser("ac", help="upper 3 dB bandwidth")
    ac.add_argument("--signal", required=True, help="vector name, e.g. i(v.xload.vknee)")
    ac.add_argument("--reference", type=_positive, default=50e6, help="hertz (default 50meg)")
    ac.set_defaults(run=run_ac)

    # Describe the stress kind.
    overstress = kinds.add_parser("stress", help="overstress check of 1.8 V devices")
    overstress.add_argument("--deck", help="simulated deck (default $SIGNOFF_DIR/run.sp)")
    overstress.add_argument("--limit", type=_positive, default=stress.DEFAULT_LIMIT, help="volts (default 1.98)")
    overstress.set_defaults(run=run_stress)

    # Give every kind the raw file option.
    for kind in (tran, ac, overstress):
        kind.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/KIND.raw)")
    return parser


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
