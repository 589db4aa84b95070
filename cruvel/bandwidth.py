"""Upper 3 dB bandwidth."""

import math

import numpy


DROP_DB = 20 * math.log10(math.sqrt(2))


class BandwidthError(ValueError):
    """A response whose bandwidth cannot be measured."""


class BandwidthInputError(BandwidthError):
    """A sweep or reference that the measurement cannot use."""


def upper_3db(frequency, magnitude, reference=50e6):
    """Lowest frequency above reference where |H| is 3 dB below |H(reference)|."""

    # Check the sweep and take the magnitude of a complex response.
    frequency = numpy.asarray(frequency, dtype=float)
    magnitude = numpy.asarray(magnitude)
    size = numpy.abs(magnitude) if numpy.iscomplexobj(magnitude) else magnitude.astype(float)
    if frequency.ndim != 1 or size.shape != frequency.shape or frequency.size < 2:
        raise BandwidthInputError("frequency and magnitude must be one-dimensional arrays of the same length, two points or more")
    if not numpy.all(numpy.isfinite(frequency)) or not numpy.all(numpy.isfinite(size)):
        raise BandwidthInputError("frequency or magnitude holds NaN or infinite values")
    if numpy.any(frequency <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise BandwidthInputError("frequency must be positive and increase strictly")
    if numpy.any(size <= 0):
        raise BandwidthInputError("magnitude must be positive at every frequency")

    # Require the reference inside the sweep.
    if not frequency[0] <= reference <= frequency[-1]:
        raise BandwidthInputError(
            f"the reference {reference:.6g} Hz is outside the sweep ({frequency[0]:.6g} Hz to {frequency[-1]:.6g} Hz)"
        )

    # Work in log frequency and dB; interpolate the reference level.
    decades = numpy.log10(frequency)
    decibels = 20 * numpy.log10(size)
    reference_decade = math.log10(reference)
    reference_db = float(numpy.interp(reference_decade, decades, decibels))
    target = reference_db - DROP_DB

    # Walk the segments above the reference, starting at the reference point itself.
    above = int(numpy.searchsorted(frequency, reference, side="right"))
    decades = numpy.concatenate([[reference_decade], decades[above:]])
    decibels = numpy.concatenate([[reference_db], decibels[above:]])
    below = numpy.flatnonzero(decibels <= target)
    if below.size == 0:
        raise BandwidthError(
            f"the response does not fall 3 dB below its level at {reference:.6g} Hz"
            f" within the sweep (up to {frequency[-1]:.6g} Hz)"
        )

    # Interpolate the crossing in log frequency and dB.
    last = int(below[0])
    share = (target - decibels[last - 1]) / (decibels[last] - decibels[last - 1])
    return float(10 ** (decades[last - 1] + share * (decades[last] - decades[last - 1])))
