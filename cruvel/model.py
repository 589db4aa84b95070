"""Cruvel driver model."""

import math
from dataclasses import dataclass

import numpy
from scipy import optimize, signal

from cruvel import edges
from cruvel.bandwidth import BandwidthError, upper_3db


CLOCK_FREQUENCY = 250e6

PERIOD = 1 / CLOCK_FREQUENCY

# Clock of the specification: 400 mV peak to peak differential, 100 ps 10-90% edges
INPUT_AMPLITUDE = 0.2

INPUT_EDGE = 100e-12

STEP = 2e-3

FULL_SCALE_CODE = 15

# Time grid of the large-signal model: 1 ps, a thousandth of the period
SAMPLES_PER_PERIOD = 4000

SETTLING_PERIODS = 6

MEASURED_PERIODS = 4

# Explicit tail steps: at most a fifth of the tail's time constant
TAIL_STEP_LIMIT = 0.2

# Main gate and main node solved by passes, until the switch current moves by a thousandth of full scale
# Each pass takes the mean of the last two main-node records, since the full record overshoots and the
# passes swing about the answer.
COUPLED_PASSES = 30

COUPLED_RELAXATION = 0.5

COUPLED_TOLERANCE = 1e-3

# Switch curve from the sweep: points 1 uV apart at least
DEVICE_RESOLUTION = 1e-6

# Switch curve from the sweep: dips under 100 nA are the solver's tolerance on the sweep
CURRENT_RESOLUTION = 1e-7

# Pole fits: levels against 50 MHz
FIT_REFERENCE = 50e6

# Input fit: from 200 MHz, where the coupling's phase lead is under a degree, to 5 GHz, about 8 dB down
INPUT_FIT_BOTTOM = 200e6

INPUT_FIT_TOP = 5e9

# Input fit: residue at most a tenth of the reference level
FIT_RESIDUE = 0.1


class ModelError(ValueError):
    """Inputs from which the model cannot be built."""


class FitError(ModelError):
    """A response that no pole fit describes."""


@dataclass(frozen=True)
class Model:
    """Parameters of the driver at one corner, each from a block simulation.

    The four steering cells, one a DAC bit and each in proportion to its current, run at one current
    density at full scale and move together, so the model takes them as one aggregate cell: one tail,
    one main node and one switch pair, with the cells' currents and capacitances summed.

    limiter_gain         differential small-signal gain of the limiter, loaded by the core (V/V)
    limiter_swing        differential limiter output at full input (V)
    input_frequency      natural frequency of the second-order response from the input to the switch gates (Hz)
    input_q              quality factor of that response
    follower_gain        gain from the limiter output to the switch gates, coupling included (V/V)
    steering_gate        gate difference of the steering transfer, increasing (V)
    steering_share       share of the DAC current in the laser at each gate difference (0 to 1)
    steering_tail        tail voltage at each gate difference, the cells' mean weighted by their units (V)
    gate_bias            common level of the switch gates, vmid (V)
    tail_capacitance     capacitance of the cells' tails together (F)
    output_pole_off      output pole with the laser off, which the rising edge starts from (Hz)
    output_pole_on       output pole with the laser on, which the falling edge starts from (Hz)
    output_pole_balance  output pole at balance, the small-signal state (Hz)
    code_on, code_off    laser current of codes 0 to 15 with the laser on and off (A)
    noise_frequency      frequencies of the noise density (Hz)
    noise_density        laser current noise density in the on state (A per root Hz)
    coupling_corner      high-pass corner of the gate coupling (Hz)
    sink_main            current that the main follower's sink draws as its gate starts to fall, input low (A)
    sink_dummy           the same for the dummy follower (A)
    load_main            capacitance that the main sink discharges, referred to the switch gate (F)
    load_dummy           the same for the dummy follower (F)
    main_voltage         main node levels of the held sweep, every cell's main node at the same level,
                         increasing (V)
    main_current         current that the main cascodes bring into the main nodes at each level, less
                         any sink on those nodes, with the switches off and the laser load on out (A)
    main_laser           laser current at each level (A)
    main_coupling        capacitance from the main nodes into the current that the chip draws from out,
                         out held, at each level (F)
    main_capacitance     capacitance of the main nodes together in the off state (F)
    main_gate_share      share of the main nodes' swing that reaches the main gate with the laser on
                         and the main follower's M1 off (V/V)
    """

    limiter_gain: float
    limiter_swing: float
    input_frequency: float
    input_q: float
    follower_gain: float
    steering_gate: numpy.ndarray
    steering_share: numpy.ndarray
    steering_tail: numpy.ndarray
    gate_bias: float
    tail_capacitance: float
    output_pole_off: float
    output_pole_on: float
    output_pole_balance: float
    code_on: numpy.ndarray
    code_off: numpy.ndarray
    noise_frequency: numpy.ndarray
    noise_density: numpy.ndarray
    coupling_corner: float
    sink_main: float
    sink_dummy: float
    load_main: float
    load_dummy: float
    main_voltage: numpy.ndarray
    main_current: numpy.ndarray
    main_laser: numpy.ndarray
    main_coupling: numpy.ndarray
    main_capacitance: float
    main_gate_share: float

    def to_record(self):
        """The parameters as plain lists and numbers, for a JSON record of the run."""
        return {name: (value.tolist() if isinstance(value, numpy.ndarray) else value) for name, value in vars(self).items()}

    @classmethod
    def from_record(cls, record):
        """Rebuild a model from to_record's output."""
        try:
            return cls(**{name: (numpy.asarray(value, dtype=float) if isinstance(value, list) else float(value)) for name, value in record.items()})
        except (TypeError, ValueError) as error:
            raise ModelError(f"not a model record: {error}") from None

    @property
    def pre_bias(self):
        """Laser current with the laser off at full scale, leakage included (A)."""
        return float(self.code_off[FULL_SCALE_CODE])

    @property
    def slew_rates(self):
        """Fastest fall of the main and the dummy gate, I_sink / C_load each (V/s)."""
        rates = []
        for side, sink, load in (("main", self.sink_main, self.load_main), ("dummy", self.sink_dummy, self.load_dummy)):
            if not (math.isfinite(sink) and math.isfinite(load) and sink > 0 and load > 0):
                raise ModelError(f"the {side} follower's sink of {sink:.3g} A and load of {load:.3g} F give no slew rate")
            rates.append(sink / load)
        return tuple(rates)

    @property
    def input_bandwidth(self):
        """3 dB frequency of the second-order input response: f0 sqrt(b + sqrt(b^2 + 1)), b = 1 - 1 / (2 Q^2) (Hz)."""
        damping = 1 - 1 / (2 * self.input_q**2)
        return self.input_frequency * math.sqrt(damping + math.sqrt(damping**2 + 1))

    @property
    def gain(self):
        """Small-signal gain from the input difference to the laser current at balance (A/V)."""
        slope = numpy.gradient(self.steering_share, self.steering_gate)
        middle = float(numpy.interp(0.0, self.steering_gate, slope))
        full_scale = self.code_on[FULL_SCALE_CODE] - self.code_off[FULL_SCALE_CODE]
        return self.limiter_gain * self.follower_gain * middle * full_scale


def equivalent_pole(frequency, response, reference=FIT_REFERENCE):
    """The real pole with the response's own 3 dB frequency: p such that |H(p)| = |H(f_ref)| / sqrt(2).

    A block response holds more than one pole, a delay (the laser line) and some peaking (the
    followers, about 2 dB); one real pole at its 3 dB frequency stands for it, so the peaking
    and the shape beyond the 3 dB point are left out.
    """
    try:
        return upper_3db(frequency, response, reference)
    except BandwidthError as error:
        raise FitError(f"no pole fits the response: {error}") from None


def response(model, frequency):
    """Small-signal response from the input difference to the laser current at balance.

    H(f) = K (j f / f_c) / (1 + j f / f_c) H2(f) / (1 + j f / p_out), with K the balance gain,
    f_c the coupling corner, H2 the second-order input response (second_order_response) and
    p_out the output pole at balance. The laser line's delay is left out.
    """
    jf = 1j * numpy.asarray(frequency, dtype=float)
    coupling = (jf / model.coupling_corner) / (1 + jf / model.coupling_corner)
    inner = second_order_response(frequency, model.input_frequency, model.input_q)
    return model.gain * coupling * inner / (1 + jf / model.output_pole_balance)


def second_order_response(frequency, natural, quality):
    """H2(f) = 1 / (1 - (f / f0)^2 + j f / (Q f0))."""
    ratio = numpy.asarray(frequency, dtype=float) / natural
    return 1 / (1 - ratio**2 + 1j * ratio / quality)


def second_order_fit(frequency, response, bottom=INPUT_FIT_BOTTOM, top=INPUT_FIT_TOP):
    """Natural frequency and Q of the second-order response nearest a measured one; returns (f0, Q).

    K H2(f) is fitted to the response, real and imaginary parts, by least squares between bottom
    and top, with a real gain K taken relative to the response's magnitude at FIT_REFERENCE. One
    real pole at the 3 dB frequency (equivalent_pole) rises too slowly through the middle of a
    limited edge, where the switches turn; two poles carry the delay and the steeper middle. A
    zero or a third pole shows only as the fit's residue, and a residue over a tenth of the
    reference level is refused.
    """

    # Normalise the response and take the band.
    frequency = numpy.asarray(frequency, dtype=float)
    response = numpy.asarray(response, dtype=complex)
    if frequency.ndim != 1 or response.shape != frequency.shape or not numpy.all(numpy.isfinite(response)):
        raise FitError("the response to fit must be finite and on its sweep")
    if not frequency[0] <= FIT_REFERENCE <= bottom < top <= frequency[-1]:
        raise FitError(f"the sweep does not cover {FIT_REFERENCE:.3g} Hz to {top:.3g} Hz")
    level = numpy.interp(FIT_REFERENCE, frequency, numpy.abs(response))
    band = (frequency >= bottom) & (frequency <= top)
    measured = response[band] / level

    # Fit from a start near the response's own 3 dB frequency, in GHz.
    def residue(parameters):
        error = parameters[2] * second_order_response(frequency[band], parameters[0] * 1e9, parameters[1]) - measured
        return numpy.concatenate([error.real, error.imag])

    start = 1.5 * equivalent_pole(frequency, response) / 1e9
    fit = optimize.least_squares(residue, [start, 0.6, 1.0], bounds=([1e-3, 0.05, 0.5], [1e3, 20.0, 2.0]))
    worst = float(numpy.max(numpy.abs(residue(fit.x))))
    if worst > FIT_RESIDUE:
        raise FitError(f"no second-order response fits within {FIT_RESIDUE:g} of the reference level (worst {worst:.3f})")
    return float(fit.x[0] * 1e9), float(fit.x[1])


def linear_rise(model, samples_per_period=SAMPLES_PER_PERIOD):
    """20-80% rise of the unit step through the input response and the laser-off output pole (s)."""
    step = PERIOD / samples_per_period
    samples = numpy.r_[0.0, numpy.ones(samples_per_period)]
    settled = low_pass(second_order(samples, model.input_frequency, model.input_q, step), model.output_pole_off, step)
    if not settled[-1] > edges.EDGE_HIGH:
        raise ModelError("the linear step does not settle within a period")
    time = numpy.arange(samples.size) * step
    crossings = [time[numpy.argmax(settled >= level)] for level in (edges.EDGE_LOW, edges.EDGE_HIGH)]
    return float(crossings[1] - crossings[0])


def clock(time, amplitude=INPUT_AMPLITUDE, edge=INPUT_EDGE):
    """Differential input clock: +-amplitude, linear edges of the given 10-90% time, rising at t = 0."""
    ramp = edge / 0.8
    phase = numpy.mod(numpy.asarray(time, dtype=float) + ramp / 2, PERIOD)
    rising = phase / ramp * 2 - 1
    falling = (PERIOD / 2 + ramp - phase) / ramp * 2 - 1
    return amplitude * numpy.clip(numpy.minimum(rising, falling), -1, 1)


def limit(voltage, gain, swing, amplitude=INPUT_AMPLITUDE):
    """Limiter: v_out = V_s tanh(A v_in / V_s), with A its small-signal gain.

    V_s is solved so that the full input amplitude gives the measured output swing,
    V_s tanh(A a / V_s) = V_full. A limiter that does not compress (A a at or under V_full) is linear.
    """
    if gain * amplitude <= swing:
        return gain * numpy.asarray(voltage, dtype=float)
    ceiling = optimize.brentq(lambda level: level * math.tanh(gain * amplitude / level) - swing, swing, 1e3 * swing)
    return ceiling * numpy.tanh(gain * numpy.asarray(voltage, dtype=float) / ceiling)


def low_pass(samples, pole, step):
    """First-order low-pass, y' = 2 pi p (x - y), held exactly over each step of a sampled input.

    y[n] = y[n-1] + (1 - exp(-2 pi p dt)) (x[n] - y[n-1]), started at x[0].
    """
    decay = math.exp(-2 * math.pi * pole * step)
    samples = numpy.asarray(samples, dtype=float)
    filtered, _ = signal.lfilter([1 - decay], [1, -decay], samples, zi=[decay * samples[0]])
    return filtered


def second_order(samples, frequency, quality, step):
    """Second-order low-pass, y'' + (w0 / Q) y' + w0^2 y = w0^2 x with w0 = 2 pi f0, started at rest at x[0].

    Discretised with the input held over each step (zero-order hold), which is exact for a
    piecewise-constant input and keeps the gain at DC exactly one.
    """
    frequency, quality = float(frequency), float(quality)
    if not (math.isfinite(frequency) and frequency > 0 and math.isfinite(quality) and quality > 0):
        raise ModelError(f"a second-order stage needs a positive frequency and Q, not {frequency:.3g} Hz and {quality:.3g}")
    radians = 2 * math.pi * frequency
    numerator, denominator, _ = signal.cont2discrete(([radians**2], [1, radians / quality, radians**2]), step, method="zoh")
    numerator = numerator.ravel()
    samples = numpy.asarray(samples, dtype=float)
    filtered, _ = signal.lfilter(numerator, denominator, samples, zi=signal.lfilter_zi(numerator, denominator) * samples[0])
    return filtered


def output_stage(samples, rising_pole, falling_pole, step):
    """First-order output whose pole follows the edge: p_off while the current rises, p_on while it falls.

    y[n] = y[n-1] + (1 - exp(-2 pi p dt)) (x[n] - y[n-1]), with p = p_off where x[n] > y[n-1].
    A rising edge starts with the laser off and the cascode saturated, a falling one with the
    cascode in triode and the switch drain joined to out. The laser line and the laser's own
    capacitance are folded into the two poles.
    """
    rising = 1 - math.exp(-2 * math.pi * rising_pole * step)
    falling = 1 - math.exp(-2 * math.pi * falling_pole * step)
    samples = numpy.asarray(samples, dtype=float)
    output = numpy.empty_like(samples)
    level = samples[0]
    for index, sample in enumerate(samples):
        level += (rising if sample > level else falling) * (sample - level)
        output[index] = level
    return output


def gate_drive(model, voltage, step):
    """Linear gate difference for a sampled input difference: v_g = a_f H2_in(V_s tanh(A v_in / V_s))."""
    limited = limit(voltage, model.limiter_gain, model.limiter_swing)
    return model.follower_gain * second_order(limited, model.input_frequency, model.input_q, step)


def slew(samples, rate, step):
    """Follower output that falls no faster than its sink discharges its load.

    y[n] = max(x[n], y[n-1] - S dt), started at x[0], which unrolls to
    y[n] = max over k <= n of (x[k] - S (n - k) dt). S = I_sink / C_load is the gate's slew rate.
    A rising target is followed at once, because M1 sources the charging current. Left out: M1's
    own pole while it conducts, its gate-source capacitance, through which the falling input pulls
    the source down, the sink's current moving with nbias and with its own drain voltage, and the
    load's change through the edge, since the load is read with the switch in its starting state.
    """
    rate = float(rate)
    if not (math.isfinite(rate) and rate > 0):
        raise ModelError(f"slew rate {rate} V/s must be positive and finite")
    samples = numpy.asarray(samples, dtype=float)
    ramp = rate * step * numpy.arange(samples.size)
    return numpy.maximum.accumulate(samples + ramp) - ramp


def follow(model, drive, step, main_node=None):
    """Main and dummy follower outputs for a linear gate difference, before the coupling.

    u_p = SL_p(v_g / 2 - k dv_m) + k dv_m, u_n = SL_n(-v_g / 2)

    Each is slew-limited at its own follower's rate. k is the share of the main node's swing
    that reaches the main gate (main_gate_share) and dv_m the main node from its first sample, or
    zero without a main-node record. While the main follower slews, its sink must also take the
    charge that a rising main node pushes through the main switch, which holds gp up (the
    switch's Miller plateau at the laser's fall); while M1 conducts, the follower holds its gate.
    """
    main_rate, dummy_rate = model.slew_rates
    drive = numpy.asarray(drive, dtype=float)
    share = float(model.main_gate_share)
    if not (math.isfinite(share) and 0 <= share < 1):
        raise ModelError(f"a main-gate share of {share:.3g} of the main node must lie from 0 to 1")
    pushed = numpy.zeros(drive.size) if main_node is None else share * (numpy.asarray(main_node, dtype=float) - main_node[0])
    if pushed.shape != drive.shape:
        raise ModelError("the main node and the gate drive must be sampled on one grid")
    return slew(drive / 2 - pushed, main_rate, step) + pushed, slew(-drive / 2, dummy_rate, step)


def settled_gates(model, drive, step, samples_per_period=SAMPLES_PER_PERIOD, main_node=None):
    """Switch gates under a settled clock: v = V_mid + u - <u>, the mean taken over the measured periods.

    The gate bias resistor carries no average current once the clock has run for many coupling
    time constants, so each gate's mean sits at vmid. Slewing raises a follower's mean, and the
    coupling moves its gate down by as much. The shift of vmid itself under the clock is left out.
    """
    window = slice(-MEASURED_PERIODS * samples_per_period - 1, -1)
    if len(drive) < MEASURED_PERIODS * samples_per_period + 1:
        raise ModelError(f"a gate record of {len(drive)} samples is shorter than the measured periods")
    return tuple(model.gate_bias + output - numpy.mean(output[window]) for output in follow(model, drive, step, main_node))


def coupled_switch(model, gates, step, code=FULL_SCALE_CODE):
    """Switch current with the main gate and the main node solved together.

    gates(v_m) gives both gates for a main-node record, or without one for None. The first pass
    takes no main node, and each further pass moves the main-node record half way to the one that
    the pass before gives (main_node), until the switch current moves by under COUPLED_TOLERANCE
    of the code's current.
    """
    switched = steer(model, *gates(None), step, code)
    if model.main_gate_share == 0:
        return switched
    limit = COUPLED_TOLERANCE * (model.code_on[code] - model.code_off[code])
    levels, _ = main_node(model, switched, step)
    for _ in range(COUPLED_PASSES):
        following = steer(model, *gates(levels), step, code)
        if numpy.max(numpy.abs(following - switched)) <= limit:
            return following
        switched = following
        levels = levels + COUPLED_RELAXATION * (main_node(model, switched, step)[0] - levels)
    raise ModelError(f"the main gate and the main node do not settle together in {COUPLED_PASSES} passes")


def switch_device(model, side="main"):
    """Drain current of one switch against its gate-source voltage, from the steering sweep.

    At half gate difference x the laser-side device carries S(x) (I_on - I_off) at full scale
    with v_gs = V_mid + x - T(x), and the dummy device carries (1 - S(x)) (I_on - I_off) with
    v_gs = V_mid - x - T(x), so the sweep traces each device's own curve at its own drain: the
    main switch's drain follows the main node, in triode at the slow corners while the laser is
    on, and the dummy's sits under its cascode at vld. Returns v_gs (increasing) and the current.
    """
    full_scale = model.code_on[FULL_SCALE_CODE] - model.code_off[FULL_SCALE_CODE]
    if side == "main":
        gate_source = model.gate_bias + model.steering_gate / 2 - model.steering_tail
        current = model.steering_share * full_scale
    elif side == "dummy":
        gate_source = (model.gate_bias - model.steering_gate / 2 - model.steering_tail)[::-1]
        current = ((1 - model.steering_share) * full_scale)[::-1]
    else:
        raise ModelError(f"no switch {side}")

    # Keep the points where the gate voltage still rises; fully on, the tail follows the gate.
    kept = gate_source > numpy.maximum.accumulate(numpy.concatenate([[-numpy.inf], gate_source[:-1]])) + DEVICE_RESOLUTION
    gate_source, current = gate_source[kept], current[kept]
    if gate_source.size < 8:
        raise ModelError(f"the steering sweep gives fewer than 8 points of the {side} switch's curve")
    # The sweep can dip by the solver's tolerance where the switch is off; such dips are flattened,
    # larger ones refused.
    rising = numpy.maximum.accumulate(current)
    if numpy.any(rising - current > CURRENT_RESOLUTION):
        raise ModelError(f"the steering sweep gives a {side} switch current that falls as its gate-source voltage rises")
    return gate_source, rising


def switch_current(model, code=FULL_SCALE_CODE, samples_per_period=SAMPLES_PER_PERIOD):
    """Laser-side switch current under the clock, before the output stage; returns time and current.

    v_lim = V_s tanh(A v_in / V_s)
    v_g = a_f H2_in(v_lim), u_p = SL_p(v_g / 2 - k dv_m) + k dv_m, u_n = SL_n(-v_g / 2)
    v_p = V_mid + u_p - <u_p>, v_n = V_mid + u_n - <u_n>
    C_t dv_t/dt = i_p(v_p - v_t) + i_n(v_n - v_t) - (I_on - I_off)
    i_sw = i_p(v_p - v_t)

    H2_in is the second-order response from the input to the gates (second_order), SL each
    follower's falling-edge slew (slew), and <u> its mean over the measured periods
    (settled_gates). v_m is the main node (main_node), solved with the gates by passes
    (coupled_switch). i_p and i_n are the main and the dummy switch's own curves from the
    steering sweep (switch_device), and the tail node's
    capacitance C_t holds the common source through a fast edge, which the DC steering transfer
    does not show. I_on and I_off are the code's DC levels. Left out: the followers' own pole
    while they conduct, apart from its share in H2_in, and the limiting inside the limiter,
    which the model takes at the input, ahead of the whole response.
    """
    _check_code(code)

    # Drive the limiter and the gates.
    step = PERIOD / samples_per_period
    count = (SETTLING_PERIODS + MEASURED_PERIODS) * samples_per_period + 1
    time = numpy.arange(count) * step
    drive = gate_drive(model, clock(time), step)
    return time, coupled_switch(model, lambda levels: settled_gates(model, drive, step, samples_per_period, levels), step, code)


def steer(model, main_gate, dummy_gate, step, code=FULL_SCALE_CODE):
    """Laser-side switch current for sampled gate voltages, with the tail node integrated.

    The tail starts where the steering sweep puts it for the first gate difference, moved with
    the gates' common level.
    """
    _check_code(code)
    main_gate = numpy.asarray(main_gate, dtype=float)
    dummy_gate = numpy.asarray(dummy_gate, dtype=float)
    if main_gate.shape != dummy_gate.shape or main_gate.ndim != 1 or main_gate.size == 0:
        raise ModelError("the two gates must be sampled on one grid")

    # Check that the tail's explicit steps are short against its time constant.
    main_source, main_device = switch_device(model, "main")
    dummy_source, dummy_device = switch_device(model, "dummy")
    steepest = max(float(numpy.max(numpy.diff(device) / numpy.diff(source))) for source, device in ((main_source, main_device), (dummy_source, dummy_device)))
    if not model.tail_capacitance > 0 or 2 * steepest * step / model.tail_capacitance > TAIL_STEP_LIMIT:
        raise ModelError(f"a tail capacitance of {model.tail_capacitance:.3g} F is too small for steps of {step:.3g} s")

    # Integrate the tail node and take the laser-side current.
    dac = model.code_on[code] - model.code_off[code]
    first_difference = main_gate[0] - dummy_gate[0]
    common = (main_gate[0] + dummy_gate[0]) / 2 - model.gate_bias
    tail = float(numpy.interp(first_difference, model.steering_gate, model.steering_tail)) + common
    laser_side = numpy.empty(main_gate.size)
    for index, (main_level, dummy_level) in enumerate(zip(main_gate.tolist(), dummy_gate.tolist())):
        main = numpy.interp(main_level - tail, main_source, main_device)
        dummy = numpy.interp(dummy_level - tail, dummy_source, dummy_device)
        tail += step * (main + dummy - dac) / model.tail_capacitance
        laser_side[index] = main
    return laser_side


def burst_gates(model, time, main_node=None):
    """Main and dummy gates after the clock restarts from rest, the first rising edge crossing at t = 0.

    v_in = -a until t = -T/4, within the clock's low half before its first edge, then the clock
    v_g = a_f H2_in(V_s tanh(A v_in / V_s)), u_p = SL_p(v_g / 2), u_n = SL_n(-v_g / 2)
    v_p = V_mid + u_p - LP_c(u_p), v_n = V_mid + u_n - LP_c(u_n)

    LP_c is a low-pass at the coupling corner started at the rest level, so at rest both gates sit
    at vmid (balance) and, once the clock runs, each is offset by half the swing toward its own rest
    level. The offset decays with the coupling corner, and so does the shift of each gate's mean by
    its own slewing. The time grid must start at least half a period before zero and be even.
    """

    # Check the corner and the grid.
    time = numpy.asarray(time, dtype=float)
    corner = float(model.coupling_corner)
    if not (math.isfinite(corner) and corner > 0):
        raise ModelError(f"coupling corner {corner} Hz must be positive and finite")
    if time.ndim != 1 or time.size < 2 or time[0] > -PERIOD / 2:
        raise ModelError("the burst grid must be one-dimensional and start half a period or more before the first edge")
    step = (time[-1] - time[0]) / (time.size - 1)
    if not step > 0 or numpy.any(numpy.abs(numpy.diff(time) - step) > 1e-6 * step):
        raise ModelError("the burst grid is not even and increasing")

    # Hold the input low, then run the clock and drive the gates through the coupling.
    driven = numpy.where(time < -PERIOD / 4, -INPUT_AMPLITUDE, clock(time))
    drive = gate_drive(model, driven, step)
    return tuple(model.gate_bias + output - low_pass(output, corner, step) for output in follow(model, drive, step, main_node))


def settling_periods(corner, residue):
    """Whole clock periods until a coupling offset has fallen to residue: exp(-2 pi f_c n T) <= residue."""
    corner, residue = float(corner), float(residue)
    if not (math.isfinite(corner) and corner > 0):
        raise ModelError(f"coupling corner {corner} Hz must be positive and finite")
    if not 0 < residue < 1:
        raise ModelError(f"residue {residue} must lie between 0 and 1")
    return math.ceil(math.log(1 / residue) / (2 * math.pi * corner * PERIOD))


def burst_current(model, periods, code=FULL_SCALE_CODE, samples_per_period=SAMPLES_PER_PERIOD):
    """Laser current at a clock restart from rest; returns its rest level, and time and current from the first edge.

    The rest lasts one period before the first rising edge at t = 0, and the current is returned over
    whole periods from t = 0. The code is held through the rest, so the rest current is the balance
    level, about half the code's current above the pre-bias.
    """
    if isinstance(periods, bool) or not isinstance(periods, (int, numpy.integer)) or periods < 1:
        raise ModelError(f"periods {periods} must be a whole number, one or more")
    _check_code(code)

    # Run one period of rest and then the burst.
    step = PERIOD / samples_per_period
    time = numpy.arange(-samples_per_period, periods * samples_per_period) * step
    current = output_current(model, time, coupled_switch(model, lambda levels: burst_gates(model, time, levels), step, code))
    return float(current[0]), time[samples_per_period:], current[samples_per_period:]


def _check_code(code):
    """Refuse every code but full scale.

    Below full scale the off cells carry only their keepers' current, so the aggregate of all four
    cells, whose tail and main node the parameters describe, no longer switches as one.
    """
    if code != FULL_SCALE_CODE:
        raise ModelError(f"no code {code} in the model, which holds the steering cells at full scale ({FULL_SCALE_CODE}) only")


def main_curve(model):
    """The held sweep of the main node, checked; returns v, i_n, i_L and C_x on its levels.

    i_n must not rise with v: where the cascode turns off its current falls, and dips of the
    node current under CURRENT_RESOLUTION, the solver's tolerance, are flattened.
    """
    voltage = numpy.asarray(model.main_voltage, dtype=float)
    curves = [numpy.asarray(values, dtype=float) for values in (model.main_current, model.main_laser, model.main_coupling)]
    if voltage.ndim != 1 or voltage.size < 8 or any(curve.shape != voltage.shape for curve in curves):
        raise ModelError("the main node's sweep needs 8 or more levels, each with its node current, laser current and coupling")
    if not all(numpy.all(numpy.isfinite(values)) for values in (voltage, *curves)):
        raise ModelError("the main node's sweep holds NaN or infinite values")
    if numpy.any(numpy.diff(voltage) <= 0):
        raise ModelError("the main node's levels must increase")
    node, laser, coupling = curves
    falling = numpy.minimum.accumulate(node)
    if numpy.any(node - falling > CURRENT_RESOLUTION):
        raise ModelError("the main node's current rises with its voltage, so the cascode's curve is not a cascode's")
    capacitance = float(model.main_capacitance)
    if not (math.isfinite(capacitance) and capacitance > 0):
        raise ModelError(f"a main-node capacitance of {capacitance:.3g} F must be positive and finite")
    return voltage, falling, laser, coupling


def main_node(model, switched, step):
    """Main node through each edge; returns its voltage and the current that the chip draws from out.

    C_m dv_m/dt = i_n(v_m) - i_sw
    i_out = i_L(v_m) - C_x(v_m) dv_m/dt

    i_n is the current that the cascode brings into the main node at v_m, less any sink on that
    node, and i_L the laser current at v_m, both from the held sweep with the laser load on out,
    so out is taken at its settled level for each current. C_m is the node's capacitance in the
    off state, and C_x the capacitance from the main node into out's current (the MIM to out and
    the cascode's drain share of its channel charge). The node is integrated by backward Euler on
    the piecewise-linear i_n, which stays stable however small C_m is. It starts where i_n meets
    the first switch current. Left out: out's own motion, which moves i_n through the cascode's
    drain, and the rise of C_m as the cascode turns on.
    """
    voltage, node, laser, coupling = main_curve(model)
    switched = numpy.asarray(switched, dtype=float)
    if switched.ndim != 1 or switched.size == 0 or not numpy.all(numpy.isfinite(switched)):
        raise ModelError("the switch current must be finite and sampled on one grid")
    if not numpy.max(switched) <= node[0]:
        raise ModelError(f"the main node's sweep reaches {node[0] * 1e3:.3f} mA, short of the switch's {numpy.max(switched) * 1e3:.3f} mA")

    # Write i_n as a + b v on each segment, held flat beyond the sweep.
    inner = numpy.diff(node) / numpy.diff(voltage)
    slopes = numpy.r_[0.0, inner, 0.0].tolist()
    offsets = numpy.r_[node[0], node[:-1] - inner * voltage[:-1], node[-1]].tolist()
    bounds = [-math.inf, *voltage.tolist(), math.inf]

    # Start where the cascode carries the first switch current.
    level = float(numpy.interp(switched[0], node[::-1], voltage[::-1]))
    segment = int(numpy.searchsorted(voltage, level, side="right"))
    rate = model.main_capacitance / step

    # Step each sample implicitly, moving to the segment that holds the new level.
    levels = numpy.empty(switched.size)
    for index, current in enumerate(switched.tolist()):
        direction = 0
        while True:
            following = (rate * level + offsets[segment] - current) / (rate - slopes[segment])
            if following < bounds[segment] and direction <= 0:
                segment, direction = segment - 1, -1
            elif following > bounds[segment + 1] and direction >= 0:
                segment, direction = segment + 1, 1
            else:
                break
        # A level that rounding puts just past a segment's end is held on it.
        level = min(max(following, bounds[segment]), bounds[segment + 1])
        levels[index] = level
    change = numpy.diff(numpy.r_[levels[0], levels]) / step
    drawn = numpy.interp(levels, voltage, laser) - numpy.interp(levels, voltage, coupling) * change
    return levels, drawn


def output_current(model, time, switched, poles=None):
    """Laser current from the switch current: the main-node stage, then the output stage.

    i_laser = OUT(i_out), with i_out from main_node. OUT is the output stage with out's own pole,
    the off-state pole from an AC current into out with the cascode off, on both edges, since
    the main node that the on-state pole reads through the cascode in triode is integrated in
    main_node. poles gives (rising, falling) in its place. The laser line's delay is left out.
    """
    rising, falling = (model.output_pole_off, model.output_pole_off) if poles is None else poles
    step = time[1] - time[0]
    _, drawn = main_node(model, switched, step)
    return output_stage(drawn, rising, falling, step)


def laser_current(model, code=FULL_SCALE_CODE, poles=None, samples_per_period=SAMPLES_PER_PERIOD):
    """Large-signal laser current under the clock over whole periods: switch_current, then output_current."""
    time, switched = switch_current(model, code, samples_per_period)
    return time, output_current(model, time, switched, poles)


def measure_edges(time, current):
    """Rise, fall and duty distortion of a modelled laser current over the measured periods."""
    return edges.measure(time, current, SETTLING_PERIODS * PERIOD, PERIOD, MEASURED_PERIODS)


def edges_of(model, code=FULL_SCALE_CODE, poles=None):
    """Rise, fall and duty distortion of the modelled laser current over the measured periods."""
    return measure_edges(*laser_current(model, code, poles))


def dac_errors(code_on, code_off, step=STEP):
    """Error of each code in percent: 100 (I_on - I_off - n I_step) / (n I_step); code 0 against one step.

    The levels are operating points, so a code's settling and the units' mismatch are left out.
    """
    code_on = numpy.asarray(code_on, dtype=float)
    code_off = numpy.asarray(code_off, dtype=float)
    if code_on.shape != (16,) or code_off.shape != (16,):
        raise ModelError("the DAC levels must hold the 16 codes")
    if not (numpy.all(numpy.isfinite(code_on)) and numpy.all(numpy.isfinite(code_off))):
        raise ModelError("a DAC level is NaN or infinite")
    steered = code_on - code_off
    codes = numpy.arange(16)
    target = numpy.where(codes == 0, step, codes * step)
    return numpy.where(codes == 0, 100 * steered / step, 100 * (steered - codes * step) / target)


def noise_in_band(frequency, density, low, high):
    """Root-mean-square density between two frequencies: sqrt(integral S(f) df / (f_high - f_low)) (A per root Hz).

    ngspice has no periodic noise analysis and its devices are silent in transient, so this is
    an estimate from a .noise run at one operating point (the on state), not the noise of the
    switching circuit.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if not (numpy.all(numpy.isfinite(density)) and numpy.all(density >= 0)):
        raise ModelError("the noise density holds NaN or negative values")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ModelError(f"the band {low:.3g} Hz to {high:.3g} Hz is outside the noise sweep")
    grid = numpy.geomspace(low, high, 400)
    power = numpy.interp(numpy.log10(grid), numpy.log10(frequency), density**2)
    return math.sqrt(numpy.trapezoid(power, grid) / (high - low))


def coupling_corner(frequency, response, reference=FIT_REFERENCE):
    """Lower 3 dB frequency of the gate response: highest frequency below the reference 3 dB down (Hz)."""
    frequency = numpy.asarray(frequency, dtype=float)
    magnitude = numpy.abs(numpy.asarray(response))
    level = numpy.interp(reference, frequency, magnitude)
    below = numpy.flatnonzero((frequency < reference) & (magnitude < level / math.sqrt(2)))
    if below.size == 0:
        raise ModelError(f"the response does not fall 3 dB below its level at {reference:.3g} Hz within the sweep")
    index = below[-1]
    target = 20 * math.log10(level / math.sqrt(2))
    decibels = 20 * numpy.log10(magnitude[index : index + 2])
    share = (target - decibels[0]) / (decibels[1] - decibels[0])
    decades = numpy.log10(frequency[index : index + 2])
    return float(10 ** (decades[0] + share * (decades[1] - decades[0])))
