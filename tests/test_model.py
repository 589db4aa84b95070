"""Driver model tests."""

import math

import numpy
import pytest
from scipy.optimize import brentq
from scipy.special import lambertw

from cruvel import depth, model


FREQUENCY = numpy.geomspace(1e5, 2e10, 2001)

INPUT_POLE = 1.4e9

# Input response: two equal poles at 2.2 GHz, 1.42 GHz at 3 dB
INPUT_FREQUENCY = 2.2e9

INPUT_Q = 0.5

OUTPUT_POLE = 3.6e9


def single_pole(pole):
    """Response of one real pole on the test sweep."""
    return 1 / (1 + 1j * FREQUENCY / pole)


# Square-law switches: i = k (v_gs - v_t)^2, 30 mA on 1 mA, gates at 1.07 V
TRANSCONDUCTANCE = 0.25

THRESHOLD = 0.45

GATE_BIAS = 1.07

FULL_SCALE = 30e-3


def device(gate_source):
    """Square-law switch current."""
    return TRANSCONDUCTANCE * numpy.maximum(numpy.asarray(gate_source) - THRESHOLD, 0) ** 2


def pair_sweep():
    """Steering sweep of a square-law pair on a fixed current: gate difference, share and tail."""
    gate = numpy.linspace(-0.9, 0.9, 361)
    tail = []
    for half in gate / 2:

        # Solve the tail so that both devices carry the full current.
        def excess(level):
            return float(device(GATE_BIAS + half - level) + device(GATE_BIAS - half - level)) - FULL_SCALE

        top = GATE_BIAS + abs(half) - THRESHOLD
        tail.append(brentq(excess, top - 2, top))
    tail = numpy.array(tail)
    return gate, device(GATE_BIAS + gate / 2 - tail) / FULL_SCALE, tail


# Main node: a cascode of 0.2 S below 1.5 V, off above it, and the 1 mA pre-bias in a cell of its own
MAIN_LEVELS = numpy.linspace(0.3, 1.8, 301)

MAIN_CONDUCTANCE = 0.2

MAIN_OFF = 1.5


def main_cascode(level):
    """Linear cascode current into the main node."""
    return MAIN_CONDUCTANCE * numpy.maximum(MAIN_OFF - numpy.asarray(level, dtype=float), 0)


def driver(**changes):
    """A model with round parameters on a square-law pair."""
    gate, share, tail = pair_sweep()
    parameters = dict(
        limiter_gain=4.0,
        limiter_swing=0.56,
        input_frequency=INPUT_FREQUENCY,
        input_q=INPUT_Q,
        follower_gain=0.9,
        steering_gate=gate,
        steering_share=share,
        steering_tail=tail,
        gate_bias=GATE_BIAS,
        tail_capacitance=4e-12,
        output_pole_off=4.5e9,
        output_pole_on=1.8e9,
        output_pole_balance=OUTPUT_POLE,
        code_on=1e-3 + 2e-3 * numpy.arange(16),
        code_off=numpy.full(16, 1e-3),
        noise_frequency=numpy.geomspace(1e6, 1e10, 81),
        noise_density=numpy.full(81, 100e-12),
        coupling_corner=1e3,
        sink_main=1.0,
        sink_dummy=1.0,
        load_main=1e-12,
        load_dummy=1e-12,
        main_voltage=MAIN_LEVELS,
        main_current=main_cascode(MAIN_LEVELS),
        main_laser=main_cascode(MAIN_LEVELS) + 1e-3,
        main_coupling=numpy.zeros(MAIN_LEVELS.size),
        main_capacitance=1e-18,
        main_gate_share=0.0,
    )
    parameters.update(changes)
    return model.Model(**parameters)


def rise_of_step(samples, step):
    """20-80% time of a rising step response sampled from zero to one."""
    low = numpy.interp(0.2, samples, numpy.arange(samples.size) * step)
    high = numpy.interp(0.8, samples, numpy.arange(samples.size) * step)
    return high - low


def test_equivalent_pole_of_one_pole_is_the_pole():
    # The level at 50 MHz is 0.006 dB down already, so the pole reads 0.13% high.
    assert model.equivalent_pole(FREQUENCY, single_pole(INPUT_POLE)) == pytest.approx(INPUT_POLE, rel=2e-3)


@pytest.mark.parametrize("quality", [INPUT_Q, 0.64, 1.2])
def test_second_order_fit_recovers_frequency_and_q(quality):
    known = model.second_order_response(FREQUENCY, INPUT_FREQUENCY, quality) * 3.0
    assert model.second_order_fit(FREQUENCY, known) == pytest.approx((INPUT_FREQUENCY, quality), rel=1e-3)


def test_second_order_fit_refuses_a_response_it_cannot_describe():
    # Four real poles at 1 GHz fall far steeper than two can follow.
    with pytest.raises(model.FitError, match="fits within"):
        model.second_order_fit(FREQUENCY, single_pole(1e9) ** 4)


def test_input_bandwidth_is_the_3db_frequency_of_the_input_response():
    fitted = driver()
    bandwidth = model.equivalent_pole(FREQUENCY, model.second_order_response(FREQUENCY, INPUT_FREQUENCY, INPUT_Q))
    assert fitted.input_bandwidth == pytest.approx(bandwidth, rel=2e-3)
    assert driver(input_q=1 / math.sqrt(2)).input_bandwidth == pytest.approx(INPUT_FREQUENCY, rel=1e-9)


def test_response_is_the_product_of_the_block_fits_and_its_bandwidth():
    # Fit each block, then compare the model's response with the known one.
    input_frequency, input_q = model.second_order_fit(FREQUENCY, model.second_order_response(FREQUENCY, INPUT_FREQUENCY, INPUT_Q))
    output_pole = model.equivalent_pole(FREQUENCY, single_pole(OUTPUT_POLE))
    fitted = driver(input_frequency=input_frequency, input_q=input_q, output_pole_balance=output_pole)
    known = fitted.gain * model.second_order_response(FREQUENCY, INPUT_FREQUENCY, INPUT_Q) * single_pole(OUTPUT_POLE)
    assert numpy.allclose(model.response(fitted, FREQUENCY[FREQUENCY > 1e7]), known[FREQUENCY > 1e7], rtol=3e-3)

    # Check the 3 dB bandwidth of two equal poles: f sqrt(sqrt(2) - 1).
    equal = driver(input_frequency=OUTPUT_POLE, input_q=0.5, output_pole_balance=1e15)
    assert model.equivalent_pole(FREQUENCY, model.response(equal, FREQUENCY)) == pytest.approx(OUTPUT_POLE * math.sqrt(math.sqrt(2) - 1), rel=4e-3)


def test_balance_gain_is_the_product_of_the_stages():
    # A square-law pair at balance gives gm / 2 per volt of gate difference, gm = 2 sqrt(k I / 2).
    transconductance = 2 * math.sqrt(TRANSCONDUCTANCE * FULL_SCALE / 2)
    assert driver().gain == pytest.approx(4.0 * 0.9 * transconductance / 2, rel=1e-3)


def test_switch_curve_from_the_sweep_is_the_device():
    gate_source, current = model.switch_device(driver())
    conducting = (current > 0.01 * FULL_SCALE) & (current < 0.99 * FULL_SCALE)
    assert numpy.count_nonzero(conducting) > 20
    assert numpy.allclose(current[conducting], device(gate_source[conducting]), rtol=1e-6)


def test_tail_holds_its_balance_without_a_gate_signal():
    time, current = model.laser_current(driver(follower_gain=0.0))
    assert numpy.allclose(current, 1e-3 + FULL_SCALE / 2, rtol=1e-6)


def test_tail_capacitance_speeds_the_rise():
    assert model.edges_of(driver(tail_capacitance=8e-12)).rise[0] < model.edges_of(driver(tail_capacitance=2e-12)).rise[0]


def test_tail_too_small_for_the_time_step_is_refused():
    with pytest.raises(model.ModelError, match="too small"):
        model.laser_current(driver(tail_capacitance=1e-14))


def test_switch_curve_that_falls_is_refused():
    with pytest.raises(model.ModelError, match="falls"):
        model.switch_device(driver(steering_share=numpy.linspace(1, 0, 361)))


@pytest.mark.parametrize("dip, refused", [(0.5e-7, False), (2e-7, True)])
def test_switch_curve_dip_under_the_resolution_is_flattened(dip, refused):
    gate, share, tail = pair_sweep()
    share = share.copy()
    share[100] -= dip / FULL_SCALE
    if refused:
        with pytest.raises(model.ModelError, match="falls"):
            model.switch_device(driver(steering_share=share))
        return
    gate_source, current = model.switch_device(driver(steering_share=share))
    assert numpy.all(numpy.diff(current) >= 0)
    assert numpy.max(current) == pytest.approx(FULL_SCALE, rel=1e-6)


def test_second_order_at_q_one_half_rises_as_two_equal_poles():
    # 1 - (1 + x) exp(-x) = y gives x = -1 - W_-1(-(1 - y) / e).
    step = 0.1e-12
    samples = model.second_order(numpy.r_[0.0, numpy.ones(40000)], INPUT_POLE, 0.5, step)
    tau = 1 / (2 * math.pi * INPUT_POLE)
    crossing = [-1 - lambertw(-(1 - level) / math.e, -1).real for level in (0.2, 0.8)]
    assert rise_of_step(samples, step) == pytest.approx((crossing[1] - crossing[0]) * tau, rel=1e-3)
    assert samples[-1] == pytest.approx(1.0, rel=1e-9)


def test_second_order_starts_at_rest_on_its_first_sample():
    samples = model.second_order(numpy.full(100, 0.7), INPUT_FREQUENCY, INPUT_Q, 1e-12)
    assert numpy.allclose(samples, 0.7, rtol=1e-12)


def test_linear_rise_of_a_fast_input_is_the_output_pole():
    fast = driver(input_frequency=1e12, input_q=0.5)
    assert model.linear_rise(fast) == pytest.approx(math.log(4) / (2 * math.pi * 4.5e9), rel=2e-3)


def test_low_pass_step_rises_in_ln4_tau():
    step = 0.1e-12
    samples = model.low_pass(numpy.r_[0.0, numpy.ones(20000)], OUTPUT_POLE, step)
    assert rise_of_step(samples, step) == pytest.approx(math.log(4) / (2 * math.pi * OUTPUT_POLE), rel=1e-3)


def test_output_stage_takes_the_off_pole_rising_and_the_on_pole_falling():
    step = 0.1e-12
    up = model.output_stage(numpy.r_[0.0, numpy.ones(40000)], 4.5e9, 1.8e9, step)
    down = 1 - model.output_stage(numpy.r_[1.0, numpy.zeros(40000)], 4.5e9, 1.8e9, step)
    assert rise_of_step(up, step) == pytest.approx(math.log(4) / (2 * math.pi * 4.5e9), rel=1e-3)
    assert rise_of_step(down, step) == pytest.approx(math.log(4) / (2 * math.pi * 1.8e9), rel=1e-3)


def test_slew_passes_a_ramp_at_exactly_its_rate():
    step = 1e-12
    ramp = 0.4 - 1.5e9 * step * numpy.arange(500)
    assert numpy.allclose(model.slew(ramp, 1.5e9, step), ramp, rtol=0, atol=1e-12)


def test_slew_turns_a_falling_step_into_its_ramp_and_follows_a_rising_one():
    # A 0.5 V fall at 1 V/ns takes 500 ps; the rise that follows is taken at once.
    step = 1e-12
    target = numpy.r_[numpy.full(100, 0.25), numpy.full(700, -0.25), numpy.full(200, 0.25)]
    output = model.slew(target, 1e9, step)
    assert output[100] == pytest.approx(0.25 - 1e-3, abs=1e-12)
    assert numpy.allclose(numpy.diff(output[100:599]), -1e-3, rtol=0, atol=1e-12)
    assert output[599] == pytest.approx(-0.25, abs=1e-12) and output[650] == pytest.approx(-0.25, abs=1e-12)
    assert numpy.allclose(output[800:], 0.25, rtol=0, atol=1e-12)


@pytest.mark.parametrize("rate", [0.0, -1e9, numpy.nan, numpy.inf])
def test_slew_refuses_a_rate_that_is_not_positive_and_finite(rate):
    with pytest.raises(model.ModelError, match="slew rate"):
        model.slew(numpy.zeros(10), rate, 1e-12)


@pytest.mark.parametrize("changes", [dict(load_main=0.0), dict(sink_dummy=-1e-3), dict(load_dummy=numpy.nan)])
def test_follower_without_a_sink_or_a_load_is_refused(changes):
    with pytest.raises(model.ModelError, match="slew rate"):
        model.laser_current(driver(**changes))


def test_settled_gates_sit_at_vmid_on_average_and_the_slewed_one_moves_down():
    # A square gate difference of +-0.5 V: the main gate falls 0.5 V at 1 V/ns, which raises its mean
    # by 0.5^2 / (2 S T) = 31.25 mV, so the coupling lowers both its levels by as much.
    fitted = driver(sink_main=1e-3, load_main=1e-12)
    samples = model.SAMPLES_PER_PERIOD
    step = model.PERIOD / samples
    index = numpy.arange((model.SETTLING_PERIODS + model.MEASURED_PERIODS) * samples + 1)
    drive = numpy.where(index % samples < samples // 2, 0.5, -0.5)
    main, dummy = model.settled_gates(fitted, drive, step)
    last = slice(-samples - 1, -1)
    assert numpy.mean(main[last]) == pytest.approx(GATE_BIAS, abs=1e-9)
    assert numpy.mean(dummy[last]) == pytest.approx(GATE_BIAS, abs=1e-9)
    assert numpy.max(main[last]) == pytest.approx(GATE_BIAS + 0.25 - 0.03125, abs=2e-4)
    assert numpy.min(main[last]) == pytest.approx(GATE_BIAS - 0.25 - 0.03125, abs=2e-4)
    assert numpy.max(dummy[last]) == pytest.approx(GATE_BIAS + 0.25, abs=2e-4)


def test_settled_gates_need_the_measured_periods():
    with pytest.raises(model.ModelError, match="shorter"):
        model.settled_gates(driver(), numpy.zeros(model.SAMPLES_PER_PERIOD), model.PERIOD / model.SAMPLES_PER_PERIOD)


def test_slow_dummy_slows_the_rise_and_slow_main_the_fall():
    poles = (4.5e9, 1.8e9)
    fast = model.edges_of(driver(), poles=poles)
    slow_dummy = model.edges_of(driver(sink_dummy=1e-3, load_dummy=1e-12), poles=poles)
    slow_main = model.edges_of(driver(sink_main=1e-3, load_main=1e-12), poles=poles)
    assert slow_dummy.rise[0] > 1.5 * fast.rise[0]
    assert slow_dummy.fall[0] < 1.1 * fast.fall[0]
    assert slow_main.fall[0] > 1.15 * fast.fall[0]
    assert slow_main.rise[0] == pytest.approx(fast.rise[0], rel=0.02)


def test_model_record_without_the_followers_is_refused():
    record = driver().to_record()
    del record["load_dummy"]
    with pytest.raises(model.ModelError, match="not a model record"):
        model.Model.from_record(record)


def test_limiter_reaches_its_swing_at_full_input_with_its_gain_at_zero():
    assert model.limit(model.INPUT_AMPLITUDE, 4.0, 0.56) == pytest.approx(0.56, rel=1e-9)
    assert model.limit(1e-6, 4.0, 0.56) == pytest.approx(4e-6, rel=1e-6)
    assert model.limit(-model.INPUT_AMPLITUDE, 4.0, 0.56) == pytest.approx(-0.56, rel=1e-9)


def test_limiter_that_does_not_compress_is_linear():
    assert model.limit(0.2, 2.0, 0.56) == pytest.approx(0.4, rel=1e-12)


def test_clock_edges_period_and_phase():
    step = 0.1e-12
    time = numpy.arange(-model.PERIOD / 4, model.PERIOD / 4, step)
    rising = model.clock(time)
    assert numpy.interp(0.0, rising, time) == pytest.approx(0.0, abs=step)
    assert numpy.interp(0.16, rising, time) - numpy.interp(-0.16, rising, time) == pytest.approx(100e-12, rel=1e-3)
    whole = model.clock(numpy.arange(0, model.PERIOD, step))
    assert whole.max() == pytest.approx(0.2) and whole.min() == pytest.approx(-0.2)
    assert numpy.mean(whole) == pytest.approx(0.0, abs=1e-6)


def test_modelled_edges_follow_the_output_poles_when_the_input_is_fast():
    fast = driver(input_frequency=1e12, limiter_gain=100.0)
    result = model.edges_of(fast, poles=(4.5e9, 1.8e9))
    assert result.rise[0] == pytest.approx(math.log(4) / (2 * math.pi * 4.5e9), rel=0.05)
    assert result.fall[0] == pytest.approx(math.log(4) / (2 * math.pi * 1.8e9), rel=0.05)
    assert result.periods[0].high == pytest.approx(31e-3, rel=1e-3)
    assert result.periods[0].low == pytest.approx(1e-3, rel=1e-3)


def test_modelled_edges_slow_down_with_the_input_frequency():
    assert model.edges_of(driver(input_frequency=0.8e9)).rise[0] > 1.2 * model.edges_of(driver()).rise[0]


def depth_error(fitted):
    """Cyclic depth error of a model's last period, without noise."""
    time, current = model.laser_current(fitted)
    grid = numpy.arange(model.SAMPLES_PER_PERIOD) * (model.PERIOD / model.SAMPLES_PER_PERIOD)
    distances = numpy.linspace(0, 0.59, 60)
    return depth.cyclic_error(grid, current[-model.SAMPLES_PER_PERIOD - 1 : -1], model.CLOCK_FREQUENCY, distances).error_pct


def test_fast_model_gives_the_square_wave_depth_error():
    # A square wave gives 1.13% of the range; only a band limit well under the third harmonic lowers it.
    assert depth_error(driver(input_frequency=1e12, limiter_gain=100.0, output_pole_off=1e12, output_pole_on=1e12)) == pytest.approx(1.13, abs=0.02)
    assert depth_error(driver(input_frequency=1e12, limiter_gain=100.0, output_pole_off=0.3e9, output_pole_on=0.3e9)) < 1.0


def test_dac_errors_against_code_steps():
    on = 1e-3 + 2e-3 * numpy.arange(16) * 1.02
    on[0] = 1.1e-3
    errors = model.dac_errors(on, numpy.full(16, 1e-3))
    assert errors[0] == pytest.approx(5.0)
    assert numpy.allclose(errors[1:], 2.0)


@pytest.mark.parametrize("levels", [numpy.zeros(15), numpy.full(16, numpy.nan)])
def test_dac_errors_refuse_bad_levels(levels):
    with pytest.raises(model.ModelError):
        model.dac_errors(levels, numpy.zeros(levels.size))


def test_noise_in_band_of_white_and_flicker_densities():
    frequency = numpy.geomspace(1e6, 1e10, 401)
    assert model.noise_in_band(frequency, numpy.full(401, 1e-10), 1e8, 2.5e9) == pytest.approx(1e-10, rel=1e-6)
    flicker = numpy.sqrt(1e-12 / frequency)
    closed = math.sqrt(1e-12 * math.log(2.5e9 / 1e8) / (2.5e9 - 1e8))
    assert model.noise_in_band(frequency, flicker, 1e8, 2.5e9) == pytest.approx(closed, rel=1e-3)


@pytest.mark.parametrize("density", [numpy.full(5, numpy.nan), -numpy.ones(5)])
def test_noise_in_band_refuses_nan_and_negative_densities(density):
    with pytest.raises(model.ModelError):
        model.noise_in_band(numpy.geomspace(1e6, 1e10, 5), density, 1e8, 1e9)


def test_noise_band_outside_the_sweep_fails():
    with pytest.raises(model.ModelError):
        model.noise_in_band(numpy.geomspace(1e6, 1e9, 5), numpy.ones(5), 1e8, 2.5e9)


def test_coupling_corner_of_a_high_pass():
    high_pass = (1j * FREQUENCY / 2.3e6) / (1 + 1j * FREQUENCY / 2.3e6)
    assert model.coupling_corner(FREQUENCY, high_pass) == pytest.approx(2.3e6, rel=5e-3)


def test_coupling_corner_fails_without_a_low_frequency_drop():
    with pytest.raises(model.ModelError):
        model.coupling_corner(FREQUENCY, single_pole(INPUT_POLE))


def test_pole_fit_fails_on_a_response_that_does_not_fall():
    with pytest.raises(model.FitError, match="no pole fits"):
        model.equivalent_pole(FREQUENCY, numpy.ones(FREQUENCY.size))


def test_pole_fit_fails_on_nan():
    response = single_pole(INPUT_POLE)
    response[100] = numpy.nan
    with pytest.raises(model.FitError):
        model.equivalent_pole(FREQUENCY, response)


@pytest.mark.parametrize("code", [16, 7, 0])
def test_no_such_code(code):
    # Below full scale the off cells carry only their keepers, so the aggregate cell does not hold.
    with pytest.raises(model.ModelError, match=f"no code {code}"):
        model.laser_current(driver(), code=code)


def test_burst_gate_offset_decays_with_the_coupling_corner():
    # Settled, the limiter and follower give +-0.9 * 0.56 V; after the restart the low half
    # sits at -0.504 (1 - exp(-2 pi fc t)) V, because the capacitors start from the rest level.
    fitted = driver(coupling_corner=2e6)
    step = model.PERIOD / 400
    time = numpy.arange(-400, 100 * 400) * step
    main, dummy = model.burst_gates(fitted, time)
    gate = main - dummy
    assert main[0] == pytest.approx(GATE_BIAS, abs=1e-12) and dummy[0] == pytest.approx(GATE_BIAS, abs=1e-12)
    for period in (0, 5, 20, 60, 99):
        low_end = period * model.PERIOD + 0.95 * model.PERIOD
        settling = math.exp(-2 * math.pi * 2e6 * low_end)
        assert numpy.interp(low_end, time, gate) == pytest.approx(-0.504 * (1 - settling), abs=0.012)
        high_end = period * model.PERIOD + 0.45 * model.PERIOD
        assert numpy.interp(high_end, time, gate) == pytest.approx(0.504 * (1 + math.exp(-2 * math.pi * 2e6 * high_end)), abs=0.012)


def test_burst_current_starts_at_balance_and_settles_to_the_model():
    fitted = driver(coupling_corner=5e6)
    rest, time, current = model.burst_current(fitted, 80)
    assert rest == pytest.approx(1e-3 + FULL_SCALE / 2, rel=1e-6)
    assert time[0] == 0 and time.size == 80 * model.SAMPLES_PER_PERIOD
    assert numpy.all(numpy.diff(time) > 0)

    # The first low half stays near balance, the last period's levels are the settled model's.
    def levels(period):
        return period[int(0.3 * period.size) : period.size // 2].mean(), period[int(0.8 * period.size) :].mean()

    first_high, first_low = levels(current[: model.SAMPLES_PER_PERIOD])
    assert first_high == pytest.approx(1e-3 + FULL_SCALE, rel=1e-3)
    assert first_low > 1e-3 + 0.3 * FULL_SCALE
    _, settled = model.laser_current(fitted)
    last = levels(current[-model.SAMPLES_PER_PERIOD :])
    assert last == pytest.approx(levels(settled[-model.SAMPLES_PER_PERIOD - 1 : -1]), abs=1e-4 * FULL_SCALE)


def test_slower_coupling_holds_the_low_level_up_longer():
    lows = []
    for corner in (2e6, 4e6):
        _, time, current = model.burst_current(driver(coupling_corner=corner), 30)
        lows.append(current[(time > 29.8 * model.PERIOD)].mean())
    assert lows[0] > lows[1] > 1e-3


@pytest.mark.parametrize("periods", [0, -1, 1.5, True])
def test_burst_needs_whole_periods(periods):
    with pytest.raises(model.ModelError, match="periods"):
        model.burst_current(driver(coupling_corner=2e6), periods)


@pytest.mark.parametrize("corner", [0.0, -2e6, numpy.nan, numpy.inf])
def test_burst_needs_a_coupling_corner(corner):
    with pytest.raises(model.ModelError, match="coupling corner"):
        model.burst_current(driver(coupling_corner=corner), 2)


def test_burst_grid_must_start_at_rest_and_be_even():
    fitted = driver(coupling_corner=2e6)
    step = model.PERIOD / 400
    with pytest.raises(model.ModelError, match="half a period"):
        model.burst_gates(fitted, numpy.arange(-100, 400) * step)
    uneven = numpy.arange(-400, 400) * step
    uneven[500] += 0.3 * step
    with pytest.raises(model.ModelError, match="even"):
        model.burst_gates(fitted, uneven)


def test_burst_of_no_such_code():
    with pytest.raises(model.ModelError, match="no code"):
        model.burst_current(driver(coupling_corner=2e6), 2, code=-1)


def test_settling_periods_of_the_coupling_corner():
    # exp(-2 pi 2.5 MHz 4 ns n) = 1e-4 at n = 146.6.
    assert model.settling_periods(2.5e6, 1e-4) == 147
    assert model.settling_periods(5e6, 1e-4) == 74
    assert model.settling_periods(2.5e6, math.exp(-2 * math.pi * 2.5e6 * 4e-9 * 10)) == 10


@pytest.mark.parametrize("corner, residue", [(0.0, 1e-4), (numpy.nan, 1e-4), (2e6, 0.0), (2e6, 1.0), (2e6, -1e-4)])
def test_settling_periods_refuse_bad_inputs(corner, residue):
    with pytest.raises(model.ModelError):
        model.settling_periods(corner, residue)


def main_step(fitted, current=30e-3, samples=3000, step=0.05e-12):
    """Main node and drawn current for a switch current that steps from nothing to current."""
    switched = numpy.r_[0.0, numpy.full(samples, current)]
    return model.main_node(fitted, switched, step)


def test_main_node_settles_with_its_time_constant():
    # A linear cascode of 0.2 S on 1.5 pF: the node falls by I / G with tau = C / G = 7.5 ps, and
    # backward Euler at tau / 150 holds the 20-80% time to tau ln 4 within 1%.
    step = 0.05e-12
    fitted = driver(main_capacitance=1.5e-12)
    levels, drawn = main_step(fitted, step=step)
    assert levels[0] == pytest.approx(MAIN_OFF, abs=1e-9)
    assert levels[-1] == pytest.approx(MAIN_OFF - 30e-3 / MAIN_CONDUCTANCE, abs=1e-9)
    assert drawn[-1] == pytest.approx(31e-3, rel=1e-6)
    rise = rise_of_step((drawn[1:] - drawn[0]) / 30e-3, step)
    assert rise == pytest.approx(1.5e-12 / MAIN_CONDUCTANCE * math.log(4), rel=0.01)


def test_main_node_coupling_adds_its_charge_to_the_rising_edge():
    # The node falls by 0.15 V, so 0.2 pF from it into out draws 30 fC more from out on a rising edge.
    step = 0.05e-12
    coupled = driver(main_capacitance=1.5e-12, main_coupling=numpy.full(MAIN_LEVELS.size, 0.2e-12))
    plain = driver(main_capacitance=1.5e-12)
    levels, drawn = main_step(coupled, step=step)
    _, without = main_step(plain, step=step)
    extra = drawn - without
    assert numpy.all(extra[1:] >= 0)
    assert numpy.sum(extra) * step == pytest.approx(0.2e-12 * 0.15, rel=1e-6)


def test_tiny_main_node_follows_the_cascode_at_once():
    levels, drawn = main_step(driver(main_capacitance=1e-18), samples=20)
    assert numpy.allclose(drawn[1:], 31e-3, rtol=1e-3)


@pytest.mark.parametrize(
    "changes, message",
    [
        (dict(main_voltage=MAIN_LEVELS[::-1]), "increase"),
        (dict(main_current=-main_cascode(MAIN_LEVELS)), "rises"),
        (dict(main_capacitance=0.0), "capacitance"),
        (dict(main_capacitance=numpy.nan), "capacitance"),
        (dict(main_laser=numpy.zeros(5)), "8 or more"),
        (dict(main_coupling=numpy.full(MAIN_LEVELS.size, numpy.nan)), "NaN"),
    ],
)
def test_main_node_refuses_a_bad_sweep(changes, message):
    with pytest.raises(model.ModelError, match=message):
        main_step(driver(**changes), samples=10)


def test_main_node_refuses_a_switch_current_beyond_its_sweep():
    with pytest.raises(model.ModelError, match="short of"):
        main_step(driver(), current=0.5)


def test_dummy_curve_of_a_symmetric_pair_is_the_same_device():
    gate_source, current = model.switch_device(driver(), "dummy")
    conducting = (current > 0.01 * FULL_SCALE) & (current < 0.99 * FULL_SCALE)
    assert numpy.count_nonzero(conducting) > 20
    assert numpy.allclose(current[conducting], device(gate_source[conducting]), rtol=1e-6)
    with pytest.raises(model.ModelError, match="no switch"):
        model.switch_device(driver(), "other")


def test_rising_main_node_slows_the_slewing_main_gate_by_its_share():
    # The main gate slews at 1 V/ns; a main node rising at 2 V/ns with a share of 0.25 leaves 0.5 V/ns.
    step = 1e-12
    fitted = driver(sink_main=1e-3, load_main=1e-12, main_gate_share=0.25)
    drive = numpy.r_[0.8, numpy.full(300, -0.8)]
    main_node = 0.6 + 2e9 * step * numpy.arange(drive.size)
    main, dummy = model.follow(fitted, drive, step, main_node)
    assert numpy.allclose(numpy.diff(main[1:200]), -0.5e9 * step, rtol=0, atol=1e-12)
    alone, same_dummy = model.follow(fitted, drive, step)
    assert numpy.allclose(numpy.diff(alone[1:200]), -1e9 * step, rtol=0, atol=1e-12)
    assert numpy.array_equal(dummy, same_dummy)


@pytest.mark.parametrize("share", [-0.1, 1.0, numpy.nan])
def test_main_gate_share_out_of_range_is_refused(share):
    with pytest.raises(model.ModelError, match="share"):
        model.follow(driver(main_gate_share=share), numpy.zeros(10), 1e-12, numpy.zeros(10))


def test_main_gate_share_slows_the_fall_and_not_the_rise():
    plain = model.edges_of(driver(main_capacitance=1.5e-12, sink_main=3e-3, load_main=1.5e-12))
    held = model.edges_of(driver(main_capacitance=1.5e-12, sink_main=3e-3, load_main=1.5e-12, main_gate_share=0.4))
    assert held.fall[0] > 1.05 * plain.fall[0]
    assert held.rise[0] == pytest.approx(plain.rise[0], rel=0.02)
