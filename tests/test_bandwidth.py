"""Bandwidth tests."""

import math

import numpy
import pytest

from cruvel.bandwidth import BandwidthError, BandwidthInputError, upper_3db


REFERENCE = 50e6

FREQUENCY = numpy.logspace(6, 10.5, 46)


def one_pole(frequency, corner):
    """Complex response of a single-pole low-pass."""
    return 1 / (1 + 1j * frequency / corner)


def test_single_pole_corner_of_1_ghz_is_found_within_1_percent():
    bandwidth = upper_3db(FREQUENCY, one_pole(FREQUENCY, 1e9), REFERENCE)
    assert bandwidth == pytest.approx(1e9, rel=0.01)


def test_single_pole_matches_the_exact_crossing_relative_to_50_mhz():
    exact = 1e9 * math.sqrt(1 + 2 * (REFERENCE / 1e9) ** 2)
    assert upper_3db(FREQUENCY, one_pole(FREQUENCY, 1e9), REFERENCE) == pytest.approx(exact, rel=0.002)


def test_two_equal_poles_at_1_ghz_fall_3_db_at_644_mhz():
    response = one_pole(FREQUENCY, 1e9) ** 2
    exact = 1e9 * math.sqrt(math.sqrt(2) * (1 + (REFERENCE / 1e9) ** 2) - 1)
    assert exact == pytest.approx(0.6436e9, rel=0.01)
    assert upper_3db(FREQUENCY, response, REFERENCE) == pytest.approx(exact, rel=0.01)


def test_real_magnitude_gives_the_same_answer_as_complex():
    response = one_pole(FREQUENCY, 2e9) * one_pole(FREQUENCY, 5e9)
    assert upper_3db(FREQUENCY, numpy.abs(response)) == upper_3db(FREQUENCY, response)


def test_lowest_crossing_above_the_reference_is_taken():
    magnitude = numpy.ones_like(FREQUENCY)
    magnitude[(FREQUENCY > 3e8) & (FREQUENCY < 5e8)] = 0.5
    magnitude[FREQUENCY > 3e9] = 0.1
    assert 2e8 < upper_3db(FREQUENCY, magnitude) < 3.2e8


def test_reference_outside_the_sweep_fails():
    with pytest.raises(BandwidthInputError, match="outside the sweep"):
        upper_3db(FREQUENCY[FREQUENCY > 1e8], one_pole(FREQUENCY[FREQUENCY > 1e8], 1e9))


def test_response_that_never_falls_3_db_fails():
    with pytest.raises(BandwidthError, match="does not fall"):
        upper_3db(FREQUENCY, one_pole(FREQUENCY, 1e12))


@pytest.mark.parametrize("bad", [numpy.nan, 0.0, -1.0])
def test_nan_or_non_positive_magnitude_fails(bad):
    magnitude = numpy.abs(one_pole(FREQUENCY, 1e9))
    magnitude[20] = bad
    with pytest.raises(BandwidthInputError):
        upper_3db(FREQUENCY, magnitude)


def test_bandwidth_errors_are_value_errors():
    assert issubclass(BandwidthError, ValueError)
    assert issubclass(BandwidthInputError, BandwidthError)
