"""Four-phase depth demodulation."""

import math
from dataclasses import dataclass

import numpy


LIGHT_SPEED = 299792458.0

GATES = 4

LEAST_SAMPLES = 16

STEP_TOLERANCE = 1e-6

PERIOD_TOLERANCE = 1e-9

FLAT_SHARE = 1e-12

# Samples held at once when delaying many copies or drawing a long noise record.
BLOCK_SAMPLES = 1 << 20


class DepthError(ValueError):
    """Inputs from which a depth or its error cannot be computed."""


@dataclass(frozen=True)
class DepthSweep:
    """Depth estimates and their cyclic error over a set of target distances (metres)."""

    distances: numpy.ndarray
    estimates: numpy.ndarray
    errors: numpy.ndarray
    offset: float
    error_pct: float
    range: float


def unambiguous_range(frequency):
    """Return c / (2 f), the distance at which the phase wraps."""
    return LIGHT_SPEED / (2 * _check_frequency(frequency))


def demodulate(time, light, frequency, delay):
    """Integrate the light delayed by delay against the four gates and return Q0, Q90, Q180, Q270.

    Q_k = integral over one period T of x(t - delay) g_k(t) dt, where gate g_k is high
    from k T/4 - T/4 to k T/4 + T/4. The 0 degree gate is centred on t = 0, so a cosine
    with its peak at t = 0 reads zero distance. The delay is an exact fractional shift,
    X(f_n) exp(-j 2 pi f_n delay), and the integral is the sum over the samples times dt.
    The number of samples must be divisible by 4, so every gate edge falls on a sample,
    which then counts one half. The gates are ideal, and the pixel's own
    noise, shot noise of the light, ambient light and the laser's light-current curve are
    not modelled (the light is taken in proportion to the current).
    """

    # Check the waveform and the delay.
    time, light, step = _check_waveform(time, light, frequency)
    if not math.isfinite(delay):
        raise DepthError(f"delay {delay} is not finite")

    # Integrate and refuse a result without phase.
    charges = _charges(light, _gate_weights(light.size) * step, frequency, numpy.array([float(delay)]))
    _check_phase(charges, light, step)
    return charges[0]


def distance(charges, frequency):
    """Return the distance c phi / (4 pi f) in [0, c / (2 f)) from Q0, Q90, Q180, Q270.

    phi = atan2(Q90 - Q270, Q0 - Q180), wrapped to [0, 2 pi). A target beyond the
    unambiguous range c / (2 f) aliases back into it. Rows of four give an array.
    """

    # Check the charges.
    charges = numpy.asarray(charges, dtype=float)
    if charges.ndim not in (1, 2) or charges.shape[-1] != GATES:
        raise DepthError(f"charges must hold four integrals (or rows of four), not shape {charges.shape}")
    if not numpy.all(numpy.isfinite(charges)):
        raise DepthError("charges hold NaN or infinite values")
    frequency = _check_frequency(frequency)

    # Refuse charges whose differences vanish.
    in_phase = charges[..., 0] - charges[..., 2]
    quadrature = charges[..., 1] - charges[..., 3]
    scale = numpy.max(numpy.abs(charges), axis=-1)
    if numpy.any(numpy.hypot(in_phase, quadrature) <= FLAT_SHARE * scale):
        raise DepthError("Q0 - Q180 and Q90 - Q270 are both zero, so the charges carry no phase")

    # Turn the phase into a distance.
    phase = numpy.arctan2(quadrature, in_phase) % (2 * math.pi)
    span = LIGHT_SPEED / (2 * frequency)
    estimate = span * phase / (2 * math.pi)

    # Fold an estimate that rounds up to the range back to zero.
    estimate = numpy.where(estimate >= span, 0.0, estimate)
    return float(estimate) if estimate.ndim == 0 else estimate


def cyclic_error(time, light, frequency, distances, noise_density=0.0, periods=1, seed=None):
    """Estimate every distance from the light and return the estimates and their cyclic error.

    The light is delayed by 2 d / c for each distance d. The error e = d_est - d is taken on
    the branch nearest the circular mean of the errors, the mean (offset) is removed, and
    error_pct = 100 max |e - mean| / (c / (2 f)). With noise_density S above zero (A/sqrt(Hz),
    one-sided), Gaussian noise of deviation S sqrt(1 / (2 dt)) is added to every sample of a
    record of periods periods, and the charges are summed over the record. The noise is white,
    drawn from numpy.random.default_rng(seed). The offset is given on the branch nearest
    zero, in [-c / (4 f), c / (4 f)). Shot noise, the pixel's own noise, ambient light
    and the laser's light-current curve are not modelled.
    """

    # Check the inputs.
    time, light, step = _check_waveform(time, light, frequency)
    span = unambiguous_range(frequency)
    distances = _check_distances(distances, span)
    noise_density, periods = _check_noise(noise_density, periods, seed)

    # Integrate the clean light at every distance.
    weights = _gate_weights(light.size) * step
    charges = _charges(light, weights, frequency, 2 * distances / LIGHT_SPEED)
    _check_phase(charges, light, step)

    # Sum the periods of each record and add the noise.
    if noise_density > 0:
        charges = periods * charges + _noise_charges(weights, step, distances.size, noise_density, periods, seed)
    return _sweep(charges, distances, frequency)


def burst_error(time, burst, rest, frequency, distances, noise_density=0.0, periods=1, seed=None):
    """Estimate every distance from a record that begins at a burst start, and return their cyclic error.

    burst holds the first B periods of light after the start, one row per period on the grid time,
    and the record goes on with the last row repeated until it spans periods periods (B or more).
    rest is the period of light before the start, which the delayed light of the first period
    reaches into. The gates integrate from the start of the first row. The delay is exact, as in
    demodulate, over the rest, the burst and one repeated period, and that stretch repeats as a whole,
    so the delay must stay under one period. The noise, the errors and the offset are those of
    cyclic_error, and with every row and the rest equal to one period the result is cyclic_error's.
    """

    # Check the settled period, then the burst rows and the rest against its grid.
    burst = numpy.asarray(burst, dtype=float)
    if burst.ndim != 2 or burst.shape[0] < 1:
        raise DepthError(f"burst must hold one row of light per period, not shape {burst.shape}")
    time, settled, step = _check_waveform(time, burst[-1], frequency)
    rest = numpy.asarray(rest, dtype=float)
    if burst.shape[1] != time.size or rest.shape != time.shape:
        raise DepthError(f"burst rows and rest must each hold {time.size} samples, not {burst.shape[1]} and {rest.shape}")
    if not (numpy.all(numpy.isfinite(burst)) and numpy.all(numpy.isfinite(rest))):
        raise DepthError("burst or rest holds NaN or infinite values")
    span = unambiguous_range(frequency)
    distances = _check_distances(distances, span)
    noise_density, periods = _check_noise(noise_density, periods, seed)
    count = burst.shape[0]
    if periods < count:
        raise DepthError(f"a record of {periods} periods is shorter than its burst of {count}")

    # Delay the rest, the burst and one settled period as one stretch.
    stretch = numpy.concatenate([rest, burst.reshape(-1), settled])
    weights = _gate_weights(time.size) * step
    tiled = numpy.tile(weights, count + 2)
    tiled[:, : time.size] = 0
    if periods == count:
        tiled[:, -time.size :] = 0
    charges = _charges(stretch, tiled, frequency / (count + 2), 2 * distances / LIGHT_SPEED)

    # Add the settled periods that follow and check the phase of the whole record.
    if periods > count + 1:
        charges += (periods - count - 1) * _charges(settled, weights, frequency, 2 * distances / LIGHT_SPEED)
    _check_phase(charges, stretch, step)

    # Add the noise of the whole record.
    if noise_density > 0:
        charges = charges + _noise_charges(weights, step, distances.size, noise_density, periods, seed)
    return _sweep(charges, distances, frequency)


def _sweep(charges, distances, frequency):
    """Estimates, errors about their mean and the offset from the charges at each distance."""
    span = unambiguous_range(frequency)

    # Take each error on the branch nearest the circular mean. Errors taken about zero
    # would split across the wrap when the offset (a long driver delay) nears half the range.
    estimates = distance(charges, frequency)
    raw = estimates - distances
    centre = span * numpy.angle(numpy.mean(numpy.exp(2j * math.pi * raw / span))) / (2 * math.pi)
    wrapped = centre + (raw - centre + span / 2) % span - span / 2

    # Remove the mean and scale the largest deviation to the range.
    offset = float(numpy.mean(wrapped))
    errors = wrapped - offset
    error_pct = 100 * float(numpy.max(numpy.abs(errors))) / span
    offset = (offset + span / 2) % span - span / 2
    for array in (distances, estimates, errors):
        array.setflags(write=False)
    return DepthSweep(distances, estimates, errors, offset, error_pct, span)


def _charges(light, weights, frequency, delays):
    """Gate integrals of the light at each delay, one row per delay."""

    # Take the spectrum once for every delay.
    count = light.size
    spectrum = numpy.fft.rfft(light)
    harmonics = numpy.arange(spectrum.size)

    # Delay in blocks of rows and integrate. The Nyquist bin keeps only its real part
    # after a fractional shift, so a waveform with energy there must be sampled finer.
    charges = numpy.empty((delays.size, GATES))
    rows = max(1, BLOCK_SAMPLES // count)
    for first in range(0, delays.size, rows):
        shift = numpy.exp(-2j * math.pi * frequency * numpy.outer(delays[first:first + rows], harmonics))
        delayed = numpy.fft.irfft(spectrum * shift, n=count, axis=-1)
        charges[first:first + rows] = delayed @ weights.T
    return charges


def _gate_weights(count):
    """Weights of the four gates on the samples, one row per gate."""

    # Centre the 0 degree gate on sample 0. Each sample stands for a cell one step wide
    # centred on it, so the two edge samples count one half. A half-open window would
    # move the gate half a step early and leave an offset of range / (2 N).
    quarter = count // GATES
    first = numpy.zeros(count)
    first[:quarter] = 1
    first[count - quarter + 1:] = 1
    first[quarter] = 0.5
    first[count - quarter] = 0.5

    # Shift it by quarter periods for the other gates.
    return numpy.stack([numpy.roll(first, index * quarter) for index in range(GATES)])


def _noise_charges(weights, step, records, noise_density, periods, seed):
    """Gate integrals of white noise summed over each record of periods periods."""

    # Draw every sample of every period, a block of periods at a time.
    generator = numpy.random.default_rng(seed)
    deviation = noise_density * math.sqrt(1 / (2 * step))
    count = weights.shape[1]
    rows = max(1, BLOCK_SAMPLES // count)
    charges = numpy.empty((records, GATES))
    for record in range(records):
        total = numpy.zeros(count)
        for first in range(0, periods, rows):
            total += generator.standard_normal((min(rows, periods - first), count)).sum(axis=0)
        charges[record] = weights @ (deviation * total)
    return charges


def _check_frequency(frequency):
    """Return the frequency as a float, refusing one that is not positive and finite."""
    frequency = float(frequency)
    if not math.isfinite(frequency) or frequency <= 0:
        raise DepthError(f"frequency {frequency} must be positive and finite")
    return frequency


def _check_waveform(time, light, frequency):
    """Validate one period of light on an even grid and return time, light and the step."""

    # Require two one-dimensional arrays of the same length and finite values.
    time = numpy.asarray(time, dtype=float)
    light = numpy.asarray(light, dtype=float)
    frequency = _check_frequency(frequency)
    if time.ndim != 1 or light.shape != time.shape:
        raise DepthError(
            f"time and light must be one-dimensional arrays of the same length, not {time.shape} and {light.shape}"
        )
    if not numpy.all(numpy.isfinite(time)) or not numpy.all(numpy.isfinite(light)):
        raise DepthError("time or light holds NaN or infinite values")

    # Require enough samples to place the gate edges on samples.
    count = time.size
    if count < LEAST_SAMPLES:
        raise DepthError(f"{count} samples are too few, {LEAST_SAMPLES} or more are needed")
    if count % GATES:
        raise DepthError(f"{count} samples is not divisible by 4, so the gate edges would fall between samples")

    # Require an even grid from zero covering exactly one period.
    step = (time[-1] - time[0]) / (count - 1)
    if step <= 0 or numpy.any(numpy.abs(numpy.diff(time) - step) > STEP_TOLERANCE * step):
        raise DepthError("time is not an even, increasing grid")
    if abs(time[0]) > STEP_TOLERANCE * step:
        raise DepthError(f"time starts at {time[0]:.6g} s, not at 0")
    if abs(count * step * frequency - 1) > PERIOD_TOLERANCE:
        raise DepthError(f"the grid spans {count * step:.9g} s (N dt), not one period of {1 / frequency:.9g} s")

    # Require the light to move.
    scale = float(numpy.max(numpy.abs(light)))
    if float(numpy.ptp(light)) <= FLAT_SHARE * scale:
        raise DepthError("the light is flat, so it carries no modulation")
    return time, light, step


def _check_phase(charges, light, step):
    """Fail when a row of charges has no phase against the light's own scale."""
    in_phase = charges[:, 0] - charges[:, 2]
    quadrature = charges[:, 1] - charges[:, 3]
    least = FLAT_SHARE * float(numpy.max(numpy.abs(light))) * light.size * step
    if numpy.any(numpy.hypot(in_phase, quadrature) <= least):
        raise DepthError("Q0 - Q180 and Q90 - Q270 are both zero, so the delayed light carries no phase")


def _check_distances(distances, span):
    """Return the distances as a new float array, refusing an empty set or one outside [0, range)."""
    distances = numpy.array(distances, dtype=float).reshape(-1)
    if distances.size == 0:
        raise DepthError("no distances to estimate")
    if not numpy.all(numpy.isfinite(distances)):
        raise DepthError("distances hold NaN or infinite values")
    if numpy.any(distances < 0) or numpy.any(distances >= span):
        raise DepthError(f"distances must lie in [0, {span:.6g}) m, the unambiguous range")
    return distances


def _check_noise(noise_density, periods, seed):
    """Validate the noise density, the record length and the seed."""
    noise_density = float(noise_density)
    if not math.isfinite(noise_density) or noise_density < 0:
        raise DepthError(f"noise density {noise_density} A/sqrt(Hz) must be finite and not negative")
    if isinstance(periods, bool) or not isinstance(periods, (int, numpy.integer)) or periods < 1:
        raise DepthError(f"periods {periods} must be a whole number, one or more")
    if noise_density > 0 and seed is None:
        raise DepthError("noise needs a seed, so that the record can be repeated")
    return noise_density, int(periods)
