"""Laser current edge measurements."""

from dataclasses import dataclass

import numpy


SETTLED_SHARE = 0.3

EDGE_LOW = 0.2

EDGE_HIGH = 0.8

HYSTERESIS_LOW = 0.3

HYSTERESIS_HIGH = 0.7

DISTINCT_SHARE = 0.05

# A thousand times ngspice's default current tolerance (abstol, 1 pA):
# levels closer than this are solver noise, not a modulated current.
CURRENT_FLOOR = 1e-9

LEVEL_TOLERANCE = 1e-4

LEVEL_ROUNDS = 50

RESAMPLE_POINTS = 301

WINDOW_SLACK = 1e-6

TAIL_BAND = 0.3e-3


class EdgeError(ValueError):
    """A waveform on which an edge measurement cannot be made."""


class EdgeInputError(EdgeError):
    """Inputs or a window that a measurement cannot use."""


@dataclass(frozen=True)
class Edge:
    """One edge: its first threshold, mid-level and last threshold crossings (None past the data)."""

    first: float
    middle: float
    last: float

    @property
    def duration(self):
        """Time from the first to the last threshold (20-80% or 80-20%)."""
        return self.last - self.first


@dataclass(frozen=True)
class Period:
    """One measured clock period."""

    index: int
    start: float
    length: float
    low: float
    high: float
    rising: Edge
    falling: Edge
    peak: float
    tail: float
    tail_settled: bool

    @property
    def swing(self):
        """High level minus low level."""
        return self.high - self.low

    @property
    def high_time(self):
        """Time from the rising to the falling mid-level crossing."""
        return (self.falling.middle - self.rising.middle) % self.length

    @property
    def distortion(self):
        """Distance of the high time from half the period."""
        return abs(self.high_time - self.length / 2)

    @property
    def overshoot(self):
        """Peak of the high stretch above the high level, in percent of the high level."""
        return 100 * (self.peak - self.high) / self.high


@dataclass(frozen=True)
class Measurement:
    """Edges, levels and duty of a window of whole periods."""

    periods: tuple

    @property
    def rise(self):
        """Worst 20-80% rise time and the index of its period."""
        return worst([period.rising.duration for period in self.periods])

    @property
    def fall(self):
        """Worst 80-20% fall time and the index of its period."""
        return worst([period.falling.duration for period in self.periods])

    @property
    def dcd(self):
        """Worst duty-cycle distortion and the index of its period."""
        return worst([period.distortion for period in self.periods])

    @property
    def swing_min(self):
        """Smallest swing and the index of its period."""
        value, index = worst([-period.swing for period in self.periods])
        return -value, index

    @property
    def overshoot(self):
        """Worst overshoot in percent of the high level and the index of its period."""
        return worst([period.overshoot for period in self.periods])

    @property
    def fall_tail(self):
        """Worst fall tail and the index of its period."""
        return worst([period.tail for period in self.periods])


def worst(values):
    """Return the largest value and its index (the first one on a tie)."""

    # Refuse an empty list and NaN, which have no worst case.
    values = numpy.asarray(values, dtype=float)
    if values.size == 0:
        raise EdgeError("no values to pick a worst case from")
    if numpy.any(numpy.isnan(values)):
        raise EdgeError("a value to pick a worst case from is NaN")

    # Pick the largest.
    index = int(numpy.argmax(values))
    return float(values[index]), index


def measure(time, current, start, period, count, band=TAIL_BAND, clock_rise=None):
    """Measure edges, duty distortion, swing, overshoot and fall tail over count periods from start.

    The fall tail ends where the current stays within band (amperes) of the period's low level. It is
    read only until the input clock's next rising zero crossing, one of clock_rise + k * period, so a
    disturbance that the next input edge causes is not taken for the tail. clock_rise defaults to
    start, since the benches start their windows on such a crossing.
    """

    # Check the inputs and the window.
    time, current = _check_inputs(time, current, start, period, count)
    if not numpy.isfinite(band) or band <= 0:
        raise EdgeInputError(f"the tail band {band} must be a finite current above zero")
    if clock_rise is None:
        clock_rise = start
    if not numpy.isfinite(clock_rise):
        raise EdgeInputError(f"the clock's rising crossing {clock_rise} must be a finite time")

    # Measure each period on its own levels.
    periods = []
    for index in range(count):
        periods.append(_measure_period(time, current, index, start + index * period, period, band, clock_rise))
    return Measurement(tuple(periods))


def _check_arrays(time, values, name):
    """Require two finite one-dimensional arrays of the same length; return them as float."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape or time.size < 2:
        raise EdgeInputError(f"time and {name} must be one-dimensional arrays of the same length, two samples or more")
    if not numpy.all(numpy.isfinite(time)) or not numpy.all(numpy.isfinite(values)):
        raise EdgeInputError(f"time or {name} holds NaN or infinite samples")
    return time, values


def _check_inputs(time, current, start, period, count):
    """Validate the arrays and the window; return the arrays as float."""

    # Refuse a time that does not increase.
    time, current = _check_arrays(time, current, "current")
    if numpy.any(numpy.diff(time) <= 0):
        raise EdgeInputError("time does not increase strictly")

    # Require a sane window.
    if not numpy.isfinite(start) or not numpy.isfinite(period) or period <= 0:
        raise EdgeInputError(f"start {start} and period {period} must be finite, the period positive")
    if int(count) != count or count < 1:
        raise EdgeInputError(f"count {count} must be a whole number of periods, one or more")

    # Require the window to lie within the data.
    end = start + count * period
    slack = WINDOW_SLACK * period
    if start < time[0] - slack or end > time[-1] + slack:
        raise EdgeInputError(
            f"the window {start:.6g} s to {end:.6g} s runs past the data ({time[0]:.6g} s to {time[-1]:.6g} s)"
        )
    return time, current


def _measure_period(time, current, index, start, length, band, clock_rise):
    """Find the levels and edges of one period by iterating to settled levels."""

    # Estimate the levels from the spread of the period.
    end = start + length
    samples = _resample(time, current, [(start, end)])
    low, high = numpy.percentile(samples, [1, 99])
    _check_levels(index, low, high, samples)

    # Split the period at its crossings and settle the levels until they stop moving.
    for _ in range(LEVEL_ROUNDS):
        rising, falling = _period_edges(time, current, index, start, end, low, high)
        new_low = _settled_level(time, current, falling.last, rising.first, start, end)
        new_high = _settled_level(time, current, rising.last, falling.first, start, end)
        _check_levels(index, new_low, new_high, samples)
        moved = max(abs(new_low - low), abs(new_high - high))
        low, high = new_low, new_high
        if moved <= LEVEL_TOLERANCE * (high - low):
            break
    else:
        raise EdgeError(f"period {index}: the levels do not settle after {LEVEL_ROUNDS} rounds")

    # Measure the edges on the settled levels.
    rising, falling = _period_edges(time, current, index, start, end, low, high)

    # Find the peak of the high stretch and the tail of the low one.
    _, high_stretch = _stretch(time, current, rising.middle, falling.middle, start, end)
    tail, settled = _fall_tail(time, current, falling.middle, rising.first, clock_rise, start, end, low, band)
    return Period(
        index, start, length, float(low), float(high), rising, falling, float(numpy.max(high_stretch)), tail, settled
    )


def _check_levels(index, low, high, samples):
    """Fail when the levels are not distinct or the current is not positive when on."""

    # Require a swing above a share of the largest current and above the floor.
    largest = float(numpy.max(numpy.abs(samples)))
    swing = high - low
    least = max(DISTINCT_SHARE * largest, CURRENT_FLOOR)
    if swing < least:
        raise EdgeError(
            f"period {index}: levels {low:.6g} A and {high:.6g} A are not distinct"
            f" (swing {swing:.6g} A, least {least:.6g} A)"
        )

    # Require the laser current to be positive when on.
    if high <= abs(low):
        raise EdgeInputError(
            f"period {index}: the high level {high:.6g} A is not above the low level's size {abs(low):.6g} A;"
            " the current must be positive when the laser is on"
        )


def _period_edges(time, current, index, start, end, low, high):
    """Return the one rising and one falling edge whose mid crossing lies in the period."""

    # Scan one period either side of the window.
    length = end - start
    first = max(int(numpy.searchsorted(time, start - length)) - 1, 0)
    last = min(int(numpy.searchsorted(time, end + length)) + 1, len(time))
    scan_time = time[first:last]
    scan_current = current[first:last]

    # Find rising edges, and falling ones as rising edges of the negated current.
    rising = _rising_edges(scan_time, scan_current, low, high)
    falling = _rising_edges(scan_time, -scan_current, -high, -low)

    # Keep the edges of this period; there must be exactly one of each.
    chosen = []
    for name, edges in (("rising", rising), ("falling", falling)):
        inside = [edge for edge in edges if start <= edge.middle < end]
        if len(inside) != 1:
            raise EdgeError(
                f"period {index} ({start:.6g} s to {end:.6g} s): {len(inside)} {name} edges, one expected"
            )
        edge = inside[0]
        if edge.first is None or edge.last is None:
            raise EdgeInputError(f"period {index}: the {name} edge at {edge.middle:.6g} s runs past the data")
        chosen.append(edge)
    return chosen[0], chosen[1]


def _rising_edges(time, current, low, high):
    """Find edges from low to high with hysteresis; thresholds not reached are None."""

    # Mark samples below and above the hysteresis band and carry the state forward.
    swing = high - low
    below = current <= low + HYSTERESIS_LOW * swing
    above = current >= low + HYSTERESIS_HIGH * swing
    marks = numpy.where(above, 1, numpy.where(below, -1, 0))
    positions = numpy.where(marks != 0, numpy.arange(len(marks)), 0)
    positions = numpy.maximum.accumulate(positions)
    states = numpy.where(numpy.maximum.accumulate(marks != 0), marks[positions], 0)

    # Take each change from low to high as one edge.
    arrivals = numpy.flatnonzero((states[1:] == 1) & (states[:-1] == -1)) + 1
    middle_level = low + swing / 2
    first_level = low + EDGE_LOW * swing
    last_level = low + EDGE_HIGH * swing
    edges = []
    for arrival in arrivals:
        departure = positions[arrival - 1]
        middle = _crossing_before(time, current, arrival, middle_level)
        first = _crossing_before(time, current, departure + 1, first_level)
        last = _crossing_after(time, current, arrival, last_level)
        edges.append(Edge(first, middle, last))

    # Add an edge cut off by the start of the data: high first, below the mid level before.
    marked = numpy.flatnonzero(marks != 0)
    if marked.size and marks[marked[0]] == 1:
        middle = _crossing_before(time, current, marked[0], middle_level)
        if middle is not None:
            edges.insert(0, Edge(None, middle, _crossing_after(time, current, marked[0], last_level)))

    # Add an edge cut off by the end of the data: low last, above the mid level after.
    if marked.size and marks[marked[-1]] == -1:
        middle = _crossing_after(time, current, marked[-1] + 1, middle_level)
        if middle is not None:
            edges.append(Edge(_crossing_before(time, current, marked[-1] + 1, first_level), middle, None))
    return edges


def _crossing_before(time, current, index, level):
    """Time of the last upward crossing of level before sample index, or None."""

    # Find the last sample below the level; the crossing follows it.
    lower = numpy.flatnonzero(current[:index] < level)
    if lower.size == 0 or lower[-1] + 1 >= len(current):
        return None
    return _interpolate(time, current, int(lower[-1]), level)


def _crossing_after(time, current, index, level):
    """Time of the first upward crossing of level at or after sample index, or None."""

    # Find the first sample at or above the level; the crossing precedes it.
    upper = numpy.flatnonzero(current[index:] >= level)
    if upper.size == 0:
        return None
    sample = index + int(upper[0])
    if sample == 0:
        return None
    return _interpolate(time, current, sample - 1, level)


def _interpolate(time, current, sample, level):
    """Time where the segment from sample to sample + 1 meets level."""
    time_0, time_1 = time[sample], time[sample + 1]
    current_0, current_1 = current[sample], current[sample + 1]
    return float(time_0 + (level - current_0) * (time_1 - time_0) / (current_1 - current_0))


def _settled_level(time, current, begin, end, window_start, window_end):
    """Median over the last share of the level from begin to end, wrapped into the window.

    The level runs from the last threshold of one edge to the first threshold of the next,
    so a slow edge does not pull the median towards the middle.
    """

    # Wrap the end into the window and size the last share of the level.
    length = window_end - window_start
    end = window_start + (end - window_start) % length
    span = SETTLED_SHARE * ((end - begin) % length)

    # Take it just before end, continuing from the window's end when it wraps.
    if end - span >= window_start:
        intervals = [(end - span, end)]
    else:
        intervals = [(window_start, end), (window_end - (span - (end - window_start)), window_end)]
    return float(numpy.median(_resample(time, current, intervals)))


def _fall_tail(time, current, begin, rise_start, clock_rise, window_start, window_end, low, band):
    """Time from begin until the current stays within band of low, and whether it settled.

    The tail is read from begin to the input clock's next rising zero crossing, or to the next rise's
    first threshold when that comes first, both wrapped into the window. When the rise ends the
    stretch, it leaves the band upwards, so the band is held only up to its last upward crossing of
    the band's top. A current that is out of the band where the stretch ends has not settled, and
    its tail is the whole low stretch, up to the next rise's first threshold.
    """

    # End the stretch at the next input crossing, or at the next rise if that comes first.
    length = window_end - window_start
    rise_at = begin + (rise_start - begin) % length
    clock_at = begin + ((clock_rise - begin) % length or length)
    whole = float(rise_at - begin)
    times, currents = _stretch(time, current, begin, min(rise_at, clock_at), window_start, window_end)

    # Hold the band up to the crossing, or up to where the next rise leaves it.
    if clock_at < rise_at:
        departure = len(currents) - 1
        if abs(currents[departure] - low) > band:
            return whole, False
    else:
        under_top = numpy.flatnonzero(currents <= low + band)
        if under_top.size == 0 or currents[under_top[-1]] < low - band:
            return whole, False
        departure = int(under_top[-1])

    # Find the last entry into the band before the departure.
    outside = numpy.flatnonzero(numpy.abs(currents[: departure + 1] - low) > band)
    if outside.size == 0:
        return 0.0, True
    sample = int(outside[-1])
    edge = low + band if currents[sample] > low else low - band
    return float(_interpolate(times, currents, sample, edge) - begin), True


def _stretch(time, current, begin, end, window_start, window_end):
    """Samples from begin to end with interpolated ends, wrapped into the window.

    A stretch that runs past the window's end continues from the window's start, shifted by one
    period, so its times keep increasing.
    """

    # Place the end within one period after begin and split the stretch where it wraps.
    length = window_end - window_start
    end = begin + ((end - begin) % length or length)
    if end <= window_end:
        pieces = [(begin, end, 0.0)]
    else:
        pieces = [(begin, window_end, 0.0), (window_start, end - length, length)]

    # Join the samples inside each piece, with the current interpolated at the ends.
    times, currents = [], []
    for number, (first, last, shift) in enumerate(pieces):
        inside = (time > first) & (time < last)
        points = [numpy.array([first]), time[inside], numpy.array([last])]
        if number < len(pieces) - 1:
            points.pop()
        piece = numpy.concatenate(points)
        times.append(piece + shift)
        currents.append(numpy.interp(piece, time, current))
    return numpy.concatenate(times), numpy.concatenate(currents)


def _resample(time, current, intervals):
    """Sample the current evenly in time over intervals, points in proportion to length."""

    # Share the points between the intervals by length.
    total = sum(stop - begin for begin, stop in intervals)
    pieces = []
    for begin, stop in intervals:
        points = max(int(round(RESAMPLE_POINTS * (stop - begin) / total)), 2)
        pieces.append(numpy.interp(numpy.linspace(begin, stop, points), time, current))
    return numpy.concatenate(pieces)


def zero_crossings(time, signal):
    """Times where a signal crosses zero upwards and downwards, by linear interpolation; returns (rising, falling)."""

    # Check the arrays.
    time, signal = _check_arrays(time, signal, "signal")

    # Interpolate each change of sign, a sample at zero counting with the samples after it.
    above = signal >= 0
    changes = numpy.flatnonzero(above[1:] != above[:-1])
    times = numpy.array([_interpolate(time, signal, int(sample), 0.0) for sample in changes])
    upward = above[changes + 1]
    return times[upward], times[~upward]


def delays(measurement, input_rising, input_falling):
    """Rising and falling mid-level delays of each period from the input's last crossing of the same sense.

    Returns two arrays, one value a period. An edge with no input crossing before it within one
    period fails.
    """
    rising, falling = [], []
    for period in measurement.periods:
        for edge, crossings, found in ((period.rising, input_rising, rising), (period.falling, input_falling, falling)):
            before = numpy.asarray(crossings, dtype=float)
            before = before[(before <= edge.middle) & (before > edge.middle - period.length)]
            if before.size == 0:
                raise EdgeError(f"period {period.index}: no input crossing within a period before the edge at {edge.middle:.6g} s")
            found.append(edge.middle - float(before[-1]))
    return numpy.array(rising), numpy.array(falling)


def minimum(time, current, start, stop):
    """Smallest current from start to stop, with the current interpolated at both ends."""
    time, current = _check_inputs(time, current, start, stop - start, 1)
    inside = (time > start) & (time < stop)
    return float(min(numpy.min(current[inside], initial=numpy.inf), *numpy.interp([start, stop], time, current)))
