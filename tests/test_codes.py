"""Delay, minimum and code-spread tests."""

import numpy
import pytest

from cruvel.edges import EdgeError, EdgeInputError, delays, measure, minimum, zero_crossings
from synthetic import PERIOD, trapezoid, write_raw
from test_post import SIGNAL, post


STEP = 1e-12

LOW = 1e-3

HIGH = 31e-3


def grid(periods=6):
    """Even time grid over a number of periods."""
    return numpy.arange(0, periods * PERIOD + STEP / 2, STEP)


def clock(time, delay=0.0):
    """Input difference of 200 mV crossing zero upwards at delay + k PERIOD, with 125 ps ramps."""
    return trapezoid(time, -0.1, 0.1, delay - 62.5e-12, 125e-12, 125e-12, PERIOD / 2)


def test_zero_crossings_of_the_clock_fall_on_its_edges():
    time = grid()
    rising, falling = zero_crossings(time, clock(time))
    assert rising == pytest.approx(PERIOD * numpy.arange(1, 6), abs=0.1e-12)
    assert falling == pytest.approx(PERIOD / 2 + PERIOD * numpy.arange(6), abs=0.1e-12)


def test_delays_read_each_edge_against_its_own_input_crossing():
    time = grid()
    current = trapezoid(time, LOW, HIGH, 0.3e-9, 100e-12, 200e-12, 2.1e-9)
    result = measure(time, current, 4e-9, PERIOD, 4)
    rising, falling = delays(result, *zero_crossings(time, clock(time)))
    assert rising == pytest.approx(numpy.full(4, 0.35e-9), abs=0.1e-12)
    assert falling == pytest.approx(numpy.full(4, 0.45e-9), abs=0.1e-12)


def test_delays_follow_a_later_pulse_and_not_an_earlier_one():
    time = grid()
    early = measure(time, trapezoid(time, LOW, HIGH, 0.3e-9, 100e-12, 200e-12, 2e-9), 4e-9, PERIOD, 4)
    late = measure(time, trapezoid(time, LOW, HIGH, 0.32e-9, 100e-12, 200e-12, 2e-9), 4e-9, PERIOD, 4)
    crossings = zero_crossings(time, clock(time))
    assert delays(late, *crossings)[0] - delays(early, *crossings)[0] == pytest.approx(numpy.full(4, 20e-12), abs=0.1e-12)


def test_delays_fail_without_an_input_crossing_before_the_edge():
    time = grid()
    result = measure(time, trapezoid(time, LOW, HIGH, 0.3e-9, 100e-12, 200e-12, 2e-9), 4e-9, PERIOD, 4)
    with pytest.raises(EdgeError):
        delays(result, numpy.array([30e-9]), numpy.array([30e-9]))


def test_zero_crossings_refuse_garbled_arrays():
    with pytest.raises(EdgeInputError):
        zero_crossings(numpy.arange(4.0), numpy.array([1.0, numpy.nan, -1.0, 1.0]))
    with pytest.raises(EdgeInputError):
        zero_crossings(numpy.arange(4.0), numpy.arange(3.0))


def test_minimum_finds_a_dip_and_reads_ends_by_interpolation():
    time = grid()
    current = numpy.full(time.size, LOW)
    current[(time > 5.1e-9) & (time < 5.11e-9)] = 0.4e-3
    assert minimum(time, current, 4e-9, 8e-9) == pytest.approx(0.4e-3)
    assert minimum(time, current, 6e-9, 8e-9) == pytest.approx(LOW)
    assert minimum(time, numpy.linspace(2.0, 1.0, time.size), 0.0, 12e-9) == pytest.approx(2.0 - 12e-9 / time[-1], rel=1e-9)


def test_minimum_refuses_a_window_past_the_data():
    time = grid()
    with pytest.raises(EdgeInputError):
        minimum(time, numpy.full(time.size, LOW), 20e-9, 30e-9)


def write_code(folder, code, delay, dip=None):
    """Write codes_CODE.raw: a pulse of the code's current at a delay after the clock, with an optional dip."""
    time = grid()
    current = trapezoid(time, LOW, LOW + code * 2e-3, delay, 100e-12, 200e-12, 2e-9)
    if dip is not None:
        current[(time > 7.0e-9) & (time < 7.02e-9)] = dip
    difference = clock(time)
    write_raw(folder / f"codes_{code}.raw", {"time": time, "v(inp)": 1.2 + difference / 2, "v(inn)": 1.2 - difference / 2, SIGNAL: current}, form="binary")


def test_codes_prints_spreads_and_depth_offsets(tmp_path):
    write_code(tmp_path, 1, 0.36e-9)
    write_code(tmp_path, 7, 0.31e-9, dip=0.6e-3)
    write_code(tmp_path, 15, 0.30e-9)
    status, figures, _ = post(tmp_path, "codes", "--codes", "1,7,15", "--signal", SIGNAL, "--start", "4n", "--period", "4n", "--count", "4")
    assert status == 0
    assert figures["rise_delay_ps_15"] == pytest.approx(350, abs=0.2)
    assert figures["rise_delay_spread_ps"] == pytest.approx(60, abs=0.2)
    assert figures["centre_spread_ps"] == pytest.approx(60, abs=0.2)
    assert figures["depth_offset_mm_1"] == pytest.approx(299792458 * 60e-12 / 2 * 1e3, rel=1e-3)
    assert figures["depth_offset_mm_15"] == 0
    assert figures["laser_min_ma"] == pytest.approx(0.6, rel=1e-6)
    assert figures["min_ma_15"] == pytest.approx(1.0, rel=1e-6)


def test_codes_fails_on_a_missing_code_or_a_reference_not_run(tmp_path):
    write_code(tmp_path, 1, 0.36e-9)
    status, _, error = post(tmp_path, "codes", "--codes", "1,7", "--signal", SIGNAL, "--start", "4n", "--period", "4n", "--count", "4")
    assert status == 2
    status, _, error = post(tmp_path, "codes", "--codes", "1", "--signal", SIGNAL, "--start", "4n", "--period", "4n", "--count", "4")
    assert status == 2 and "reference code 15" in error


@pytest.mark.parametrize("codes", ["1,16", "1,1", "a,2", ""])
def test_codes_refuses_a_bad_code_list(tmp_path, codes):
    status, _, _ = post(tmp_path, "codes", "--codes", codes, "--signal", SIGNAL, "--start", "4n", "--period", "4n", "--count", "4")
    assert status == 2


def write_width(folder, code, high_time, pattern="dac_{code}.raw"):
    """Write one code's run: a pulse of the code's current held high for high_time in each period."""
    time = grid()
    current = trapezoid(time, LOW, LOW + code * 2e-3, 0.3e-9, 100e-12, 100e-12, high_time)
    write_raw(folder / pattern.format(code=code), {"time": time, SIGNAL: current}, form="binary")


def duty(folder, codes):
    """Run the duty kind on the dac bench's files."""
    return post(folder, "duty", "--codes", codes, "--pattern", "dac_{code}.raw", "--signal", SIGNAL, "--start", "4n", "--period", "4n", "--count", "3")


def test_duty_reads_each_code_and_picks_the_widest_error(tmp_path):
    write_width(tmp_path, 1, 1.78e-9)
    write_width(tmp_path, 2, 2.05e-9)
    write_width(tmp_path, 15, 2.0e-9)
    status, figures, _ = duty(tmp_path, "1,2,15")
    assert status == 0
    assert figures["dcd_ps_1"] == pytest.approx(220, abs=0.2)
    assert figures["dcd_ps_2"] == pytest.approx(50, abs=0.2)
    assert figures["dcd_ps_15"] == pytest.approx(0, abs=0.2)
    assert figures["dcd_max_ps"] == pytest.approx(220, abs=0.2)
    assert figures["dcd_worst_code"] == 1


@pytest.mark.parametrize("widths, worst", [((1.9e-9, 2.16e-9), 2), ((2.16e-9, 1.9e-9), 1)])
def test_duty_picks_the_worst_code_in_either_order(tmp_path, widths, worst):
    for code, width in zip((1, 2), widths):
        write_width(tmp_path, code, width)
    status, figures, _ = duty(tmp_path, "1,2")
    assert status == 0
    assert figures["dcd_worst_code"] == worst
    assert figures["dcd_max_ps"] == pytest.approx(160, abs=0.2)


def test_duty_fails_on_a_missing_or_garbled_code(tmp_path):
    write_width(tmp_path, 1, 2.0e-9)
    status, _, error = duty(tmp_path, "1,2")
    assert status == 2 and "dac_2.raw" in error
    (tmp_path / "dac_2.raw").write_bytes((tmp_path / "dac_1.raw").read_bytes()[:3000])
    status, _, _ = duty(tmp_path, "1,2")
    assert status == 2
