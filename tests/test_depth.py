"""Depth demodulation tests."""

import math

import numpy
import pytest
from scipy.optimize import brentq

from cruvel.depth import DepthError, LIGHT_SPEED, burst_error, cyclic_error, demodulate, distance, unambiguous_range


FREQUENCY = 250e6

PERIOD = 1 / FREQUENCY

RANGE = LIGHT_SPEED / (2 * FREQUENCY)

LOW = 1e-3

HIGH = 31e-3

NOISE = 1e-9


def grid(count):
    """Even grid of count samples over one period."""
    return numpy.arange(count) * (PERIOD / count)


def cosine(count, phase=0.0):
    """Laser current swinging from LOW to HIGH as a cosine, peaking at phase / (2 pi f)."""
    angle = 2 * math.pi * numpy.arange(count) / count - phase
    return (LOW + HIGH) / 2 + (HIGH - LOW) / 2 * numpy.cos(angle)


def square(count):
    """Ideal square wave high from -T/4 to T/4, its two edge samples at mid level."""
    index = numpy.arange(count)
    light = numpy.where((index < count // 4) | (index > 3 * count // 4), HIGH, LOW)
    light[[count // 4, 3 * count // 4]] = (LOW + HIGH) / 2
    return light


def filtered_square(count, pole):
    """The square wave through a first-order low-pass, in periodic steady state."""

    # Measure time from the rising edge at -T/4.
    tau = 1 / (2 * math.pi * pole)
    since = (numpy.arange(count) / count + 0.25) % 1 * PERIOD

    # Rise from the bottom for half a period, then decay from the top.
    decay = math.exp(-PERIOD / (2 * tau))
    bottom = decay / (1 + decay)
    top = 1 / (1 + decay)
    shape = numpy.where(
        since < PERIOD / 2,
        1 - (1 - bottom) * numpy.exp(-since / tau),
        top * numpy.exp(-(since - PERIOD / 2) / tau),
    )
    return LOW + (HIGH - LOW) * shape


def square_error(phase):
    """Closed-form phase error of a square wave, atan(u / (1 - u)) - pi u / 2 with u = 2 theta / pi per quadrant."""
    share = (2 * numpy.asarray(phase) / math.pi) % 1
    return numpy.arctan(share / (1 - share)) - math.pi * share / 2


def square_peak_pct():
    """Peak square-wave error in percent of the range, where 1 / ((1 - u)^2 + u^2) = pi / 2."""
    root = brentq(lambda share: 1 / ((1 - share) ** 2 + share ** 2) - math.pi / 2, 0, 0.5)
    return 100 * abs(float(square_error(math.pi * root / 2))) / (2 * math.pi)


def wrapped(error):
    """Distance error on the branch nearest zero."""
    return (error + RANGE / 2) % RANGE - RANGE / 2


def test_range_at_250_mhz_is_60_cm():
    assert unambiguous_range(FREQUENCY) == pytest.approx(0.5995849, abs=1e-7)


def test_cosine_charges_at_zero_delay():
    count = 64
    charges = demodulate(grid(count), cosine(count), FREQUENCY, 0.0)

    # A unit cosine summed over a gate with half-weight edge samples gives cot(pi / N) steps.
    swing = (HIGH - LOW) / 2 * PERIOD / count / math.tan(math.pi / count)
    assert charges[0] - charges[2] == pytest.approx(2 * swing, rel=1e-12)
    assert charges[1] - charges[3] == pytest.approx(0, abs=1e-12 * swing)
    assert charges[1] == pytest.approx((LOW + HIGH) / 2 * PERIOD / 2, rel=1e-12)
    assert 2 * swing == pytest.approx(2 * (HIGH - LOW) / (2 * math.pi * FREQUENCY), rel=1e-3)


@pytest.mark.parametrize("count", [16, 64, 256])
def test_cosine_has_no_cyclic_error_and_no_offset(count):
    distances = numpy.linspace(0, RANGE, 50, endpoint=False)
    result = cyclic_error(grid(count), cosine(count), FREQUENCY, distances)
    assert result.error_pct < 1e-6
    assert numpy.max(numpy.abs(wrapped(result.estimates - distances))) < 1e-9
    assert abs(result.offset) < 1e-9
    assert result.range == RANGE


def test_late_cosine_reads_its_own_delay_as_offset():
    distances = numpy.linspace(0, RANGE, 50, endpoint=False)
    result = cyclic_error(grid(64), cosine(64, phase=1.0), FREQUENCY, distances)
    assert result.offset == pytest.approx(RANGE / (2 * math.pi), abs=1e-9)
    assert numpy.max(numpy.abs(result.errors)) < 1e-9


def test_closed_form_peak_is_1_13_percent():
    assert square_peak_pct() == pytest.approx(1.13, abs=0.005)


@pytest.mark.parametrize("count", [16, 64, 256])
def test_square_wave_peak_error_matches_the_closed_form(count):
    distances = numpy.linspace(0, RANGE, 400, endpoint=False)
    result = cyclic_error(grid(count), square(count), FREQUENCY, distances)
    assert result.error_pct == pytest.approx(square_peak_pct(), abs=0.01)
    assert result.offset == pytest.approx(0, abs=1e-9)


def test_offset_of_half_the_range_keeps_the_errors_together():
    distances = numpy.linspace(0, RANGE, 400, endpoint=False)
    result = cyclic_error(grid(64), numpy.roll(square(64), 32), FREQUENCY, distances)
    assert result.error_pct == pytest.approx(square_peak_pct(), abs=0.01)
    assert abs(result.offset) == pytest.approx(RANGE / 2, abs=1e-9)


def test_square_wave_error_follows_the_closed_form_at_every_distance():
    distances = numpy.linspace(0, RANGE, 400, endpoint=False)
    result = cyclic_error(grid(256), square(256), FREQUENCY, distances)
    expected = square_error(4 * math.pi * FREQUENCY * distances / LIGHT_SPEED) * RANGE / (2 * math.pi)
    assert numpy.max(numpy.abs(result.errors - expected)) < 1e-5 * RANGE


@pytest.mark.parametrize("make", [cosine, square])
@pytest.mark.parametrize("quarters", [1, 2, 3])
def test_delay_of_quarter_periods_reads_quarters_of_the_range(make, quarters):
    charges = demodulate(grid(64), make(64), FREQUENCY, quarters * PERIOD / 4)
    assert distance(charges, FREQUENCY) == pytest.approx(quarters * RANGE / 4, abs=1e-12)


def test_quarter_period_delay_fills_the_90_degree_gate():
    charges = demodulate(grid(64), square(64), FREQUENCY, PERIOD / 4)
    assert numpy.argmax(charges) == 1
    assert numpy.argmin(charges) == 3


def test_delay_between_samples_is_exact():
    delay = 0.37 * PERIOD / 16
    charges = demodulate(grid(16), cosine(16), FREQUENCY, delay)
    assert distance(charges, FREQUENCY) == pytest.approx(LIGHT_SPEED * delay / 2, abs=1e-12)


def test_low_pass_lowers_the_cyclic_error_as_its_pole_drops():
    count = 256
    distances = numpy.linspace(0, RANGE, 200, endpoint=False)
    poles = [2e9, 1e9, 500e6, 250e6]
    results = [cyclic_error(grid(count), filtered_square(count, pole), FREQUENCY, distances) for pole in poles]
    errors = [result.error_pct for result in results]
    assert 0 < errors[-1]
    assert errors[0] < square_peak_pct()
    assert all(later < earlier for earlier, later in zip(errors, errors[1:]))

    # The pole delays the fundamental by atan(f / pole), which shows as the offset.
    for pole, result in zip(poles, results):
        assert result.offset == pytest.approx(RANGE * math.atan(FREQUENCY / pole) / (2 * math.pi), rel=0.01)


def test_noise_with_a_fixed_seed_repeats_exactly():
    distances = numpy.linspace(0, RANGE, 20, endpoint=False)
    first = cyclic_error(grid(64), square(64), FREQUENCY, distances, NOISE, 4, seed=11)
    again = cyclic_error(grid(64), square(64), FREQUENCY, distances, NOISE, 4, seed=11)
    other = cyclic_error(grid(64), square(64), FREQUENCY, distances, NOISE, 4, seed=12)
    assert first.error_pct == again.error_pct
    assert numpy.array_equal(first.estimates, again.estimates)
    assert not numpy.array_equal(first.estimates, other.estimates)


def test_without_noise_the_record_length_makes_no_difference():
    distances = numpy.linspace(0, RANGE, 20, endpoint=False)
    short = cyclic_error(grid(64), square(64), FREQUENCY, distances)
    long = cyclic_error(grid(64), square(64), FREQUENCY, distances, 0.0, 9)
    assert numpy.array_equal(short.estimates, long.estimates)


def noise_spread(periods, seeds, count=64):
    """Standard deviation of the estimate at 0.3 m over seeds."""
    estimates = [
        cyclic_error(grid(count), cosine(count), FREQUENCY, [0.3], NOISE, periods, seed).estimates[0]
        for seed in range(seeds)
    ]
    return float(numpy.std(estimates))


def test_noise_spread_matches_the_gate_noise():
    count = 64
    step = PERIOD / count

    # Every sample but the two edge ones enters Q0 - Q180 with weight one.
    charge_noise = NOISE * math.sqrt(1 / (2 * step)) * step * math.sqrt(count - 2)
    signal = (HIGH - LOW) * step / math.tan(math.pi / count)
    expected = RANGE / (2 * math.pi) * charge_noise / signal
    assert noise_spread(1, 200, count) == pytest.approx(expected, rel=0.2)


def test_longer_record_averages_the_noise_down():
    ratio = noise_spread(1, 50) / noise_spread(16, 50)
    assert 2 < ratio < 8


def test_burst_of_settled_periods_is_the_settled_record():
    distances = numpy.linspace(0, RANGE, 40, endpoint=False)
    light = filtered_square(64, 1e9)
    settled = cyclic_error(grid(64), light, FREQUENCY, distances, NOISE, 50, seed=3)
    burst = burst_error(grid(64), numpy.tile(light, (7, 1)), light, FREQUENCY, distances, NOISE, 50, seed=3)
    assert numpy.allclose(burst.estimates, settled.estimates, rtol=0, atol=1e-12)
    assert burst.error_pct == pytest.approx(settled.error_pct, rel=1e-9)


@pytest.mark.parametrize("periods", [7, 8, 40])
def test_burst_periods_weigh_the_phase_of_the_record(periods):
    # At zero distance no period reaches into another, so the phasors add: six at 1 rad, then 0 rad.
    phase = 1.0
    burst = numpy.array([cosine(64, phase)] * 6 + [cosine(64)])
    result = burst_error(grid(64), burst, cosine(64, phase), FREQUENCY, [0.0], 0.0, periods)
    expected = math.atan2(6 * math.sin(phase), 6 * math.cos(phase) + periods - 6)
    assert result.estimates[0] == pytest.approx(RANGE * expected / (2 * math.pi), abs=1e-12)


def test_settling_swing_of_a_burst_keeps_the_phase():
    # A cosine whose swing grows as its low level settles keeps its phase.
    rows = [(LOW + HIGH) / 2 + (HIGH - LOW) / 2 * (1 - 0.5 * 0.7**row) * numpy.cos(2 * math.pi * numpy.arange(64) / 64) for row in range(12)]
    result = burst_error(grid(64), numpy.array(rows), numpy.full(64, rows[0][0]), FREQUENCY, [0.0], 0.0, 100)
    assert result.estimates[0] == pytest.approx(0, abs=1e-12)


def bad_inputs():
    """Calls that must fail, each with a word of the message."""
    time = grid(64)
    light = square(64)
    uneven = time.copy()
    uneven[5] += 0.3 * (time[1] - time[0])
    late = time + 0.3 * (time[1] - time[0])
    holed = light.copy()
    holed[3] = numpy.nan
    endless = time.copy()
    endless[7] = numpy.inf
    even_only = (LOW + HIGH) / 2 + (HIGH - LOW) / 2 * numpy.cos(4 * math.pi * time / PERIOD)
    return [
        ("uneven", lambda: demodulate(uneven, light, FREQUENCY, 0), "even"),
        ("late start", lambda: demodulate(late, light, FREQUENCY, 0), "not at 0"),
        ("one and a half periods", lambda: demodulate(1.5 * time, light, FREQUENCY, 0), "one period"),
        ("half a period", lambda: demodulate(time / 2, light, FREQUENCY, 0), "one period"),
        ("too short", lambda: demodulate(grid(12), square(12), FREQUENCY, 0), "too few"),
        ("not divisible by 4", lambda: demodulate(grid(66), cosine(66), FREQUENCY, 0), "divisible by 4"),
        ("lengths", lambda: demodulate(time, light[:-4], FREQUENCY, 0), "same length"),
        ("two-dimensional", lambda: demodulate(time[None, :], light[None, :], FREQUENCY, 0), "one-dimensional"),
        ("nan light", lambda: demodulate(time, holed, FREQUENCY, 0), "NaN"),
        ("infinite time", lambda: demodulate(endless, light, FREQUENCY, 0), "NaN or infinite"),
        ("nan delay", lambda: demodulate(time, light, FREQUENCY, numpy.nan), "delay"),
        ("flat light", lambda: demodulate(time, numpy.full(64, HIGH), FREQUENCY, 0), "flat"),
        ("zero light", lambda: demodulate(time, numpy.zeros(64), FREQUENCY, 0), "flat"),
        ("no odd harmonics", lambda: demodulate(time, even_only, FREQUENCY, 0), "no phase"),
        ("equal charges", lambda: distance([1.0, 1.0, 1.0, 1.0], FREQUENCY), "no phase"),
        ("zero charges", lambda: distance([0.0, 0.0, 0.0, 0.0], FREQUENCY), "no phase"),
        ("three charges", lambda: distance([1.0, 2.0, 3.0], FREQUENCY), "four"),
        ("nan charge", lambda: distance([1.0, numpy.nan, 3.0, 4.0], FREQUENCY), "NaN"),
        ("zero frequency", lambda: distance([2.0, 1.0, 0.0, 1.0], 0), "frequency"),
        ("negative frequency", lambda: demodulate(time, light, -FREQUENCY, 0), "frequency"),
        ("nan frequency", lambda: unambiguous_range(numpy.nan), "frequency"),
        ("no distances", lambda: cyclic_error(time, light, FREQUENCY, []), "no distances"),
        ("negative distance", lambda: cyclic_error(time, light, FREQUENCY, [0.1, -0.01]), "unambiguous range"),
        ("distance at the range", lambda: cyclic_error(time, light, FREQUENCY, [RANGE]), "unambiguous range"),
        ("nan distance", lambda: cyclic_error(time, light, FREQUENCY, [numpy.nan]), "NaN"),
        ("negative noise", lambda: cyclic_error(time, light, FREQUENCY, [0.1], -1e-12, 1, 0), "noise density"),
        ("no periods", lambda: cyclic_error(time, light, FREQUENCY, [0.1], 0.0, 0), "periods"),
        ("fractional periods", lambda: cyclic_error(time, light, FREQUENCY, [0.1], 0.0, 1.5), "periods"),
        ("noise without a seed", lambda: cyclic_error(time, light, FREQUENCY, [0.1], NOISE, 4), "seed"),
        ("burst of one row", lambda: burst_error(time, light, light, FREQUENCY, [0.1]), "one row of light per period"),
        ("empty burst", lambda: burst_error(time, numpy.empty((0, 64)), light, FREQUENCY, [0.1]), "one row of light per period"),
        ("burst rows too short", lambda: burst_error(time, numpy.tile(light[:-4], (3, 1)), light, FREQUENCY, [0.1], 0.0, 3), "same length"),
        ("rest too short", lambda: burst_error(time, numpy.tile(light, (3, 1)), light[:-4], FREQUENCY, [0.1], 0.0, 3), "64 samples"),
        ("nan in the burst", lambda: burst_error(time, numpy.stack([holed, light]), light, FREQUENCY, [0.1], 0.0, 3), "NaN"),
        ("nan rest", lambda: burst_error(time, numpy.tile(light, (3, 1)), holed, FREQUENCY, [0.1], 0.0, 3), "NaN"),
        ("record shorter than the burst", lambda: burst_error(time, numpy.tile(light, (3, 1)), light, FREQUENCY, [0.1], 0.0, 2), "shorter"),
        ("burst noise without a seed", lambda: burst_error(time, numpy.tile(light, (3, 1)), light, FREQUENCY, [0.1], NOISE, 4), "seed"),
        ("flat settled burst", lambda: burst_error(time, numpy.stack([light, numpy.full(64, HIGH)]), light, FREQUENCY, [0.1], 0.0, 3), "flat"),
    ]


@pytest.mark.parametrize("call, words", [case[1:] for case in bad_inputs()], ids=[case[0] for case in bad_inputs()])
def test_bad_input_fails(call, words):
    with pytest.raises(DepthError, match=words):
        call()


def test_depth_errors_are_value_errors():
    assert issubclass(DepthError, ValueError)
