"""Edge measurement tests."""

import math

import numpy
import pytest

from cruvel.edges import EdgeError, EdgeInputError, measure, worst
from synthetic import PERIOD, bump, sagging_low, single_pole, trapezoid


STEP = 1e-12

LOW = 1e-3

HIGH = 31e-3


def grid(periods=6):
    """Even time grid over a number of periods."""
    return numpy.arange(0, periods * PERIOD + STEP / 2, STEP)


def per_period(time, builders):
    """Join periods, each made by its own builder, on one time grid."""

    # Fill each period's samples from its builder; the rest stays at the first builder.
    current = builders[0](time)
    for index, builder in enumerate(builders):
        inside = (time >= index * PERIOD) & (time < (index + 1) * PERIOD)
        current[inside] = builder(time)[inside]
    return current


def test_linear_ramp_of_100_ps_rises_in_60_ps_and_falls_in_120_ps():
    time = grid()
    current = trapezoid(time, LOW, HIGH, 0.3e-9, 100e-12, 200e-12, 2e-9)
    result = measure(time, current, 4e-9, PERIOD, 4)
    assert result.rise[0] == pytest.approx(60e-12, abs=0.2e-12)
    assert result.fall[0] == pytest.approx(120e-12, abs=0.2e-12)
    assert result.dcd[0] == pytest.approx(0, abs=0.5e-12)


def test_levels_keep_a_pre_bias_low_level_of_1_ma():
    time = grid()
    current = trapezoid(time, LOW, HIGH, 0.3e-9, 100e-12, 200e-12, 2e-9)
    result = measure(time, current, 4e-9, PERIOD, 4)
    for period in result.periods:
        assert period.low == pytest.approx(LOW, rel=1e-6)
        assert period.high == pytest.approx(HIGH, rel=1e-6)
    assert result.swing_min[0] == pytest.approx(30e-3, rel=1e-6)


def test_slow_linear_edges_of_400_ps_keep_their_levels():
    time = grid()
    current = trapezoid(time, LOW, HIGH, 0.3e-9, 400e-12 / 0.6, 400e-12 / 0.6, 2e-9)
    result = measure(time, current, 4e-9, PERIOD, 4)
    assert result.rise[0] == pytest.approx(400e-12, abs=0.5e-12)
    assert result.fall[0] == pytest.approx(400e-12, abs=0.5e-12)
    assert result.swing_min[0] == pytest.approx(30e-3, rel=1e-6)


def test_single_pole_edges_take_tau_times_ln_4():
    time = grid()
    current = single_pole(time, LOW, HIGH, 0.3e-9, 100e-12, 150e-12, 2e-9)
    result = measure(time, current, 4e-9, PERIOD, 4)
    assert result.rise[0] == pytest.approx(100e-12 * math.log(4), rel=0.005)
    assert result.fall[0] == pytest.approx(150e-12 * math.log(4), rel=0.005)


def test_high_time_of_2_1_ns_in_4_ns_gives_100_ps_distortion():
    time = grid()
    current = trapezoid(time, LOW, HIGH, 0.3e-9, 100e-12, 100e-12, 2.1e-9)
    result = measure(time, current, 4e-9, PERIOD, 4)
    assert result.dcd[0] == pytest.approx(100e-12, abs=0.5e-12)
    assert result.periods[0].high_time == pytest.approx(2.1e-9, abs=0.5e-12)


def test_short_high_time_of_1_9_ns_also_gives_100_ps_distortion():
    time = grid()
    current = trapezoid(time, LOW, HIGH, 0.3e-9, 100e-12, 100e-12, 1.9e-9)
    result = measure(time, current, 4e-9, PERIOD, 4)
    assert result.dcd[0] == pytest.approx(100e-12, abs=0.5e-12)
    assert result.periods[0].high_time == pytest.approx(1.9e-9, abs=0.5e-12)


def test_window_starting_in_the_high_half_finds_the_same_edges():
    time = grid()
    current = trapezoid(time, LOW, HIGH, 0.3e-9, 100e-12, 200e-12, 2.1e-9)
    result = measure(time, current, 5.3e-9, PERIOD, 4)
    assert result.rise[0] == pytest.approx(60e-12, abs=0.2e-12)
    assert result.fall[0] == pytest.approx(120e-12, abs=0.2e-12)
    assert result.dcd[0] == pytest.approx(100e-12, abs=0.5e-12)
    assert result.periods[0].low == pytest.approx(LOW, rel=1e-6)


def test_uneven_samples_like_ngspice_give_the_same_rise():
    dense = grid()
    keep = (dense % PERIOD < 0.6e-9) | (dense % PERIOD > 2.1e-9) & (dense % PERIOD < 2.6e-9)
    sparse = numpy.unique(numpy.concatenate([dense[keep], numpy.arange(0, 6 * PERIOD, 97e-12)]))
    current = trapezoid(sparse, LOW, HIGH, 0.3e-9, 100e-12, 200e-12, 2e-9)
    result = measure(sparse, current, 4e-9, PERIOD, 4)
    assert result.rise[0] == pytest.approx(60e-12, abs=0.2e-12)
    assert result.fall[0] == pytest.approx(120e-12, abs=0.2e-12)


@pytest.mark.parametrize("slow", [0, 3])
def test_slow_rise_is_picked_first_or_last(slow):
    time = grid()
    rises = [100e-12] * 6
    rises[slow + 1] = 200e-12
    builders = [lambda times, ramp=ramp: trapezoid(times, LOW, HIGH, 0.3e-9, ramp, 100e-12, 2e-9) for ramp in rises]
    result = measure(time, per_period(time, builders), 4e-9, PERIOD, 4)
    assert result.rise == (pytest.approx(120e-12, abs=0.2e-12), slow)
    assert result.fall[0] == pytest.approx(60e-12, abs=0.2e-12)


@pytest.mark.parametrize("slow", [0, 3])
def test_slow_fall_is_picked_first_or_last(slow):
    time = grid()
    falls = [100e-12] * 6
    falls[slow + 1] = 250e-12
    builders = [lambda times, ramp=ramp: trapezoid(times, LOW, HIGH, 0.3e-9, 100e-12, ramp, 2e-9) for ramp in falls]
    result = measure(time, per_period(time, builders), 4e-9, PERIOD, 4)
    assert result.fall == (pytest.approx(150e-12, abs=0.2e-12), slow)
    assert result.rise[0] == pytest.approx(60e-12, abs=0.2e-12)


@pytest.mark.parametrize("order", [[2.15e-9, 2.0e-9, 2.03e-9, 2.0e-9], [2.0e-9, 1.97e-9, 2.0e-9, 1.85e-9]])
def test_largest_period_distortion_is_picked_first_or_last(order):
    time = grid()
    high_times = [2e-9] + order + [2e-9]
    builders = [lambda times, high=high: trapezoid(times, LOW, HIGH, 0.3e-9, 100e-12, 100e-12, high) for high in high_times]
    result = measure(time, per_period(time, builders), 4e-9, PERIOD, 4)
    expected = [abs(high - 2e-9) for high in order]
    assert result.dcd == (pytest.approx(150e-12, abs=0.5e-12), expected.index(max(expected)))
    assert [period.distortion for period in result.periods] == pytest.approx(expected, abs=0.5e-12)


@pytest.mark.parametrize("small", [0, 3])
def test_smallest_swing_is_picked_first_or_last(small):
    time = grid()
    highs = [HIGH] * 6
    highs[small + 1] = 25e-3
    builders = [lambda times, high=high: trapezoid(times, LOW, high, 0.3e-9, 100e-12, 100e-12, 2e-9) for high in highs]
    result = measure(time, per_period(time, builders), 4e-9, PERIOD, 4)
    assert result.swing_min == (pytest.approx(24e-3, rel=1e-6), small)


def test_overshoot_is_the_peak_over_the_high_level_in_percent_of_the_high_level():
    time = grid()
    current = trapezoid(time, LOW, HIGH, 0.3e-9, 100e-12, 200e-12, 2e-9) + bump(time, 3.1e-3, 0.6e-9, 30e-12)
    result = measure(time, current, 4e-9, PERIOD, 4)
    assert result.overshoot[0] == pytest.approx(10.0, abs=0.01)
    for period in result.periods:
        assert period.peak == pytest.approx(HIGH + 3.1e-3, rel=1e-6)
        assert period.high == pytest.approx(HIGH, rel=1e-6)


def test_ringing_low_level_is_no_overshoot():
    time = grid()
    current = trapezoid(time, LOW, HIGH, 0.3e-9, 100e-12, 200e-12, 2e-9) + bump(time, 5e-3, 3.2e-9, 30e-12)
    result = measure(time, current, 4e-9, PERIOD, 4)
    assert result.overshoot[0] == pytest.approx(0, abs=1e-9)


def test_window_starting_in_the_high_half_finds_the_same_overshoot_and_tail():
    time = grid()
    current = trapezoid(time, LOW, HIGH, 0.3e-9, 100e-12, 200e-12, 2e-9) + bump(time, 3.1e-3, 0.6e-9, 30e-12)
    result = measure(time, current, 5.3e-9, PERIOD, 4)
    assert result.overshoot[0] == pytest.approx(10.0, abs=0.01)
    assert result.fall_tail[0] == pytest.approx(98e-12, abs=0.2e-12)


@pytest.mark.parametrize("large", [0, 3])
def test_largest_overshoot_is_picked_first_or_last(large):
    time = grid()
    heights = [2e-3] * 6
    heights[large + 1] = 4e-3
    builders = [
        lambda times, height=height: trapezoid(times, LOW, HIGH, 0.3e-9, 100e-12, 100e-12, 2e-9)
        + bump(times, height, 0.6e-9, 30e-12)
        for height in heights
    ]
    result = measure(time, per_period(time, builders), 4e-9, PERIOD, 4)
    assert result.overshoot == (pytest.approx(100 * 4 / 31, abs=0.01), large)


def test_linear_fall_of_200_ps_has_a_tail_of_98_ps():
    time = grid()
    current = trapezoid(time, LOW, HIGH, 0.3e-9, 100e-12, 200e-12, 2e-9)
    result = measure(time, current, 4e-9, PERIOD, 4)
    assert result.fall_tail[0] == pytest.approx(98e-12, abs=0.2e-12)
    assert all(period.tail_settled for period in result.periods)


def test_single_pole_tail_is_tau_times_ln_of_half_the_swing_over_the_band():
    time = grid()
    current = single_pole(time, LOW, HIGH, 0.3e-9, 50e-12, 100e-12, 2e-9)
    result = measure(time, current, 4e-9, PERIOD, 4)
    assert result.fall_tail[0] == pytest.approx(100e-12 * math.log(50), abs=0.5e-12)


def test_wider_band_shortens_the_single_pole_tail():
    time = grid()
    current = single_pole(time, LOW, HIGH, 0.3e-9, 50e-12, 100e-12, 2e-9)
    result = measure(time, current, 4e-9, PERIOD, 4, band=0.6e-3)
    assert result.fall_tail[0] == pytest.approx(100e-12 * math.log(25), abs=0.5e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_tail_ends_after_the_last_excursion_from_the_band(sign):
    time = grid()
    excursion = bump(time, sign * 1e-3, 3.3e-9, 30e-12)
    current = trapezoid(time, LOW, HIGH, 0.3e-9, 100e-12, 200e-12, 2e-9) + excursion
    result = measure(time, current, 4e-9, PERIOD, 4)
    leaving = 30e-12 * math.sqrt(2 * math.log(1 / 0.3))
    assert result.fall_tail[0] == pytest.approx(3.3e-9 + leaving - 2.35e-9, abs=0.2e-12)
    assert all(period.tail_settled for period in result.periods)


@pytest.mark.parametrize("slow", [0, 3])
def test_longest_fall_tail_is_picked_first_or_last(slow):
    time = grid()
    taus = [100e-12] * 6
    taus[slow + 1] = 150e-12
    builders = [lambda times, tau=tau: single_pole(times, LOW, HIGH, 0.3e-9, 50e-12, tau, 2e-9) for tau in taus]
    result = measure(time, per_period(time, builders), 4e-9, PERIOD, 4)
    assert result.fall_tail == (pytest.approx(150e-12 * math.log(50), abs=0.5e-12), slow)


def test_low_level_that_never_settles_reports_the_whole_low_stretch():
    time = grid()
    current = sagging_low(time, LOW, HIGH, 1.5e-3)
    result = measure(time, current, 4e-9, PERIOD, 4)
    for period in result.periods:
        assert not period.tail_settled
        assert period.tail == pytest.approx(period.rising.first + PERIOD - period.falling.middle, abs=1e-15)
    assert result.fall_tail[0] == pytest.approx(1.948e-9, abs=3e-12)


def test_dip_after_the_clock_crossing_is_not_taken_for_the_tail():
    time = grid()
    dip = bump(time, -0.6e-3, 4.15e-9, 30e-12)
    current = trapezoid(time, LOW, HIGH, 0.3e-9, 100e-12, 200e-12, 2e-9) + dip
    result = measure(time, current, 4e-9, PERIOD, 4, clock_rise=0.0)
    assert result.fall_tail[0] == pytest.approx(98e-12, abs=0.2e-12)
    assert all(period.tail_settled for period in result.periods)


def test_tail_is_read_to_the_given_clock_crossing():
    time = grid()
    dip = bump(time, -0.6e-3, 4.15e-9, 30e-12)
    current = trapezoid(time, LOW, HIGH, 0.3e-9, 100e-12, 200e-12, 2e-9) + dip
    result = measure(time, current, 4e-9, PERIOD, 4, clock_rise=4.25e-9)
    leaving = 30e-12 * math.sqrt(2 * math.log(0.6 / 0.3))
    assert result.fall_tail[0] == pytest.approx(4.15e-9 + leaving - 2.35e-9, abs=0.2e-12)


def test_excursion_through_the_clock_crossing_is_unsettled():
    time = grid()
    excursion = bump(time, 1e-3, 4e-9, 30e-12)
    current = trapezoid(time, LOW, HIGH, 0.3e-9, 100e-12, 200e-12, 2e-9) + excursion
    result = measure(time, current, 4e-9, PERIOD, 4)
    for period in result.periods:
        assert not period.tail_settled
        assert period.tail == pytest.approx(period.rising.first + PERIOD - period.falling.middle, abs=1e-15)


def test_clock_crossing_that_is_not_a_time_fails():
    time = grid()
    current = trapezoid(time, LOW, HIGH, 0.3e-9, 100e-12, 100e-12, 2e-9)
    with pytest.raises(EdgeInputError, match="rising crossing"):
        measure(time, current, 4e-9, PERIOD, 4, clock_rise=float("nan"))


@pytest.mark.parametrize("band", [0, -0.3e-3, float("nan"), float("inf")])
def test_tail_band_that_is_not_a_positive_current_fails(band):
    time = grid()
    current = trapezoid(time, LOW, HIGH, 0.3e-9, 100e-12, 100e-12, 2e-9)
    with pytest.raises(EdgeInputError, match="tail band"):
        measure(time, current, 4e-9, PERIOD, 4, band=band)


def test_worst_returns_the_largest_value_and_its_index():
    assert worst([5, 1, 2]) == (5, 0)
    assert worst([1, 2, 5]) == (5, 2)
    assert worst([1, 5, 5]) == (5, 1)


def test_worst_refuses_empty_and_nan_values():
    with pytest.raises(EdgeError):
        worst([])
    with pytest.raises(EdgeError):
        worst([1.0, float("nan")])


def test_window_past_the_data_fails():
    time = grid(5)
    current = trapezoid(time, LOW, HIGH, 0.3e-9, 100e-12, 100e-12, 2e-9)
    with pytest.raises(EdgeInputError, match="runs past the data"):
        measure(time, current, 4.1e-9, PERIOD, 4)


def test_nan_in_the_current_fails():
    time = grid()
    current = trapezoid(time, LOW, HIGH, 0.3e-9, 100e-12, 100e-12, 2e-9)
    current[9000] = numpy.nan
    with pytest.raises(EdgeInputError, match="NaN"):
        measure(time, current, 4e-9, PERIOD, 4)


def test_flat_current_has_no_distinct_levels():
    time = grid()
    with pytest.raises(EdgeError, match="not distinct"):
        measure(time, numpy.full_like(time, 20e-3), 4e-9, PERIOD, 4)


def test_swing_under_5_percent_of_the_current_fails():
    time = grid()
    current = trapezoid(time, 30e-3, 31e-3, 0.3e-9, 100e-12, 100e-12, 2e-9)
    with pytest.raises(EdgeError, match="not distinct"):
        measure(time, current, 4e-9, PERIOD, 4)


def test_current_stuck_high_in_a_period_has_a_missing_edge():
    time = grid()
    current = trapezoid(time, LOW, HIGH, 0.3e-9, 100e-12, 100e-12, 2e-9)
    current[(time > 10e-9) & (time < 14.2e-9)] = HIGH
    with pytest.raises(EdgeError, match="one expected"):
        measure(time, current, 4e-9, PERIOD, 4)


def test_negative_laser_current_is_refused():
    time = grid()
    current = -trapezoid(time, LOW, HIGH, 0.3e-9, 100e-12, 100e-12, 2e-9)
    with pytest.raises(EdgeInputError, match="positive"):
        measure(time, current, 4e-9, PERIOD, 4)


def test_edge_cut_off_by_the_end_of_the_data_fails():
    time = grid()
    time = time[time <= 20.36e-9 + STEP / 2]
    current = trapezoid(time, LOW, HIGH, 0.3e-9, 100e-12, 100e-12, 2e-9)
    with pytest.raises(EdgeInputError, match="rising edge at 2.035e-08 s runs past the data"):
        measure(time, current, 4.36e-9, PERIOD, 4)


def test_edge_cut_off_by_the_start_of_the_data_fails():
    time = grid()
    time = time[time >= 4.34e-9 - STEP / 2]
    current = trapezoid(time, LOW, HIGH, 0.3e-9, 100e-12, 100e-12, 2e-9)
    with pytest.raises(EdgeInputError, match="rising edge at 4.35e-09 s runs past the data"):
        measure(time, current, 4.34e-9, PERIOD, 4)


def test_edge_errors_are_value_errors():
    assert issubclass(EdgeError, ValueError)
    assert issubclass(EdgeInputError, EdgeError)
