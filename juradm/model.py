"""Event-driven model of the loop"""

import cmath
import dataclasses
import heapq
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from . import edges, spectrum

SETTLE = 2e-6
IDLE_STOP = 4e-6
TIME_TOLERANCE = 1e-18
GRID_POINTS = 32
BENCH_KEYS = ("corner", "f0_tran_mhz")


class ModelError(ValueError):
    """Parameters or a run that the model can't simulate."""


@dataclass(frozen=True)
class LoopParameters:
    """Loop parameters in SI units, as the block decks measure them at one corner.

    Both noise figures are estimates from .noise and not simulated device noise, because
    ngspice devices are silent in transient. comparator_noise moves every crossing by a seeded
    Gaussian error of the trip point, and input_noise is added to the reconstructed output.
    """

    vdd: float
    r_in: float
    r_fb: float
    c_int: float
    trip_high: float
    trip_low: float
    delay_slopes: tuple
    delay_rise: tuple
    delay_fall: tuple
    fb_rise: float = 0.0
    fb_fall: float = 0.0
    out_rise: float = 0.0
    out_fall: float = 0.0
    fb_high: float | None = None
    fb_low: float = 0.0
    vcm: float | None = None
    ota_gain: float = math.inf
    ota_gbw: float = math.inf
    comparator_noise: float = 0.0
    input_noise: float = 0.0

    def __post_init__(self):
        # Convert and check every value
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.name.startswith("delay_"):
                object.__setattr__(self, field.name, _table(field.name, value))
            elif value is None and field.name in ("fb_high", "vcm"):
                continue
            else:
                object.__setattr__(self, field.name, _number(field.name, value, field.name.startswith("ota_")))

        for name in ("vdd", "r_in", "r_fb", "c_int", "ota_gain", "ota_gbw"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive")
        for name in ("fb_rise", "fb_fall", "out_rise", "out_fall", "comparator_noise", "input_noise"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} can't be negative")
        if self.trip_low >= self.trip_high:
            raise ModelError("trip_low must lie below trip_high")
        if self.feedback_high <= self.fb_low:
            raise ModelError("fb_high must lie above fb_low")

        # Check the delay table
        count = len(self.delay_slopes)
        if not 1 <= count <= 4:
            raise ModelError("the delay table needs 1 to 4 slopes")
        if len(self.delay_rise) != count or len(self.delay_fall) != count:
            raise ModelError("delay_rise and delay_fall need one entry per slope")
        if min(self.delay_slopes) <= 0 or any(b <= a for a, b in zip(self.delay_slopes, self.delay_slopes[1:])):
            raise ModelError("delay_slopes must be positive and ascending")
        if min(self.delay_rise + self.delay_fall) < 0:
            raise ModelError("comparator delays can't be negative")

    @property
    def feedback_high(self):
        return self.vdd if self.fb_high is None else self.fb_high

    @property
    def common_mode(self):
        return self.vdd / 2 if self.vcm is None else self.vcm

    def to_dict(self):
        """Plain JSON values: tuples become lists and an ideal OTA's inf becomes None."""
        data = dataclasses.asdict(self)
        for name in ("delay_slopes", "delay_rise", "delay_fall"):
            data[name] = list(data[name])
        for name in ("ota_gain", "ota_gbw"):
            if math.isinf(data[name]):
                data[name] = None
        return data

    @classmethod
    def from_dict(cls, data):
        """Parameters from to_dict(); the model bench's own keys (corner, f0_tran_mhz) are ignored."""
        if not isinstance(data, dict):
            raise ModelError("parameters must be a mapping")
        names = {field.name for field in dataclasses.fields(cls)}
        unknown = set(data) - names - set(BENCH_KEYS)
        if unknown:
            raise ModelError(f"unknown parameters: {', '.join(sorted(unknown))}")
        missing = [field.name for field in dataclasses.fields(cls)
                   if field.name not in data and field.default is dataclasses.MISSING]
        if missing:
            raise ModelError(f"missing parameters: {', '.join(missing)}")
        values = {name: value for name, value in data.items() if name in names}
        for name in ("ota_gain", "ota_gbw"):
            if name in values and values[name] is None:
                values[name] = math.inf
        return cls(**values)


def _number(name, value, infinite_allowed=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ModelError(f"{name} is not a number: {value!r}")
    value = float(value)
    if math.isnan(value) or (math.isinf(value) and not (infinite_allowed and value > 0)):
        raise ModelError(f"{name} is not finite: {value}")
    return value


def _table(name, values):
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
        raise ModelError(f"{name} must be a list of numbers")
    return tuple(_number(name, value) for value in values)


@dataclass
class Record:
    """Edge times of one run, in seconds."""

    out_rises: np.ndarray
    out_falls: np.ndarray
    fb_rises: np.ndarray
    fb_falls: np.ndarray
    q_rises: np.ndarray
    q_falls: np.ndarray


class _Integrator:
    """VINT - VCM of the active-RC integrator in closed form between feedback edges.

    With x = X - VCM, v = VINT - VCM, G = 1/Rin + 1/Rfb and the current
    i = (VIN - VCM)/Rin + (FB - VCM)/Rfb = constant + swing sin(w t), the single-pole OTA
    A(s) = A0 / (1 + s A0 / wu) and Cint from X to VINT give

        (A0/wu) v' + v = -A0 x
        C (v' - x') = G x - i

    Each mode of that system obeys q' = rate q + input i(t), so from a segment start t0

        q(t) = q(t0) + H (exp(rate (t - t0)) - 1) + L (t - t0) + Im(P (exp(j w t) - exp(j w t0)))

    with P = input swing / (j w - rate), H = q(t0) + input constant / rate - Im(P exp(j w t0)),
    and L = input constant in place of H for a mode at rate 0 (an OTA of infinite gain).
    """

    def __init__(self, params, dc, amplitude, tone_hz):
        conductance = 1 / params.r_in + 1 / params.r_fb
        capacitance = params.c_int
        gain = params.ota_gain
        self.params = params
        self.omega = 2 * math.pi * tone_hz
        self.input_offset = params.vdd / 2 + dc - params.common_mode
        self.input_amplitude = amplitude if tone_hz else 0.0

        # Split the loaded integrator into its modes
        if math.isinf(params.ota_gbw):
            # memoryless OTA: X = -v/A0, so v' = -G v / (C (A0 + 1)) - i / (C (1 + 1/A0))
            self.rates = [0.0 if math.isinf(gain) else -conductance / (capacitance * (gain + 1))]
            self.inputs = [-1 / (capacitance * (1 + 1 / gain))]
            self.weights = [1.0]
        else:
            # state (x, v): v' = -v/tau - wu x, x' = v' - (G x - i) / C
            unity = 2 * math.pi * params.ota_gbw
            pole = unity / gain
            m11, m12, m21, m22 = -(unity + conductance / capacitance), -pole, -unity, -pole
            trace, determinant = m11 + m22, m11 * m22 - m12 * m21
            fast = (trace - math.sqrt(trace * trace - 4 * determinant)) / 2
            slow = determinant / fast
            vectors = np.array([[fast - m22, slow - m22], [m21, m21]])
            self.rates = [fast, slow]
            self.inputs = list(np.linalg.solve(vectors, [1 / capacitance, 0.0]))
            self.weights = list(vectors[1])

        self.state = [0.0] * len(self.rates)
        self.start = 0.0
        self.feedback = params.fb_low
        self._segment()

    def _source(self):
        params = self.params
        return (self.input_offset / params.r_in + (self.feedback - params.common_mode) / params.r_fb,
                self.input_amplitude / params.r_in)

    def _segment(self):
        # Solve each mode from the segment start
        constant, swing = self._source()
        self.transients, self.ramp, self.phasors = [], [], []
        phase = cmath.exp(1j * self.omega * self.start)
        for rate, drive, value in zip(self.rates, self.inputs, self.state):
            phasor = drive * swing / (1j * self.omega - rate) if swing else 0j
            if rate == 0.0:
                self.transients.append(0.0)
                self.ramp.append(drive * constant)
            else:
                self.transients.append(value + drive * constant / rate - (phasor * phase).imag)
                self.ramp.append(0.0)
            self.phasors.append(phasor)
        self.level = sum(weight * value for weight, value in zip(self.weights, self.state))
        self.decays = [weight * amount for weight, amount in zip(self.weights, self.transients)]
        self.line = sum(weight * amount for weight, amount in zip(self.weights, self.ramp))
        tone = sum(weight * phasor for weight, phasor in zip(self.weights, self.phasors))
        self.tone_sin, self.tone_cos = tone.real, tone.imag
        self.tone_start = (tone * phase).imag

    def value(self, time):
        elapsed = time - self.start
        total = self.level + self.line * elapsed
        for rate, amount in zip(self.rates, self.decays):
            total += amount * math.expm1(rate * elapsed)
        if self.omega:
            angle = self.omega * time
            total += self.tone_sin * math.sin(angle) + self.tone_cos * math.cos(angle) - self.tone_start
        return total

    def values(self, times):
        elapsed = times - self.start
        total = self.level + self.line * elapsed
        for rate, amount in zip(self.rates, self.decays):
            total = total + amount * np.expm1(rate * elapsed)
        if self.omega:
            angle = self.omega * times
            total = total + self.tone_sin * np.sin(angle) + self.tone_cos * np.cos(angle) - self.tone_start
        return total

    def slope(self, time):
        elapsed = time - self.start
        total = self.line
        for rate, amount in zip(self.rates, self.decays):
            total += amount * rate * math.exp(rate * elapsed)
        if self.omega:
            angle = self.omega * time
            total += self.omega * (self.tone_sin * math.cos(angle) - self.tone_cos * math.sin(angle))
        return total

    def advance(self, time, feedback=None):
        """Carry every mode to time, then start a new segment there with the given FB level."""
        elapsed = time - self.start
        new_phase = cmath.exp(1j * self.omega * time)
        old_phase = cmath.exp(1j * self.omega * self.start)
        for index, rate in enumerate(self.rates):
            self.state[index] += (self.transients[index] * math.expm1(rate * elapsed)
                                  + self.ramp[index] * elapsed
                                  + (self.phasors[index] * (new_phase - old_phase)).imag)
        self.start = time
        if feedback is not None:
            self.feedback = feedback
        self._segment()


def _delay(params, slope, rising):
    table = params.delay_rise if rising else params.delay_fall
    if slope <= 0:
        return table[0]
    return float(np.interp(math.log(slope), np.log(params.delay_slopes), table))


def _grid_step(params, tone_hz):
    # Sample a window finely enough that a ramp across the hysteresis spans 16 points.
    swing = params.feedback_high - params.fb_low
    ramp = swing / (2 * params.r_fb * params.c_int)
    step = (params.trip_high - params.trip_low) / ramp / 16
    if tone_hz:
        step = min(step, 1 / (64 * tone_hz))
    return step


def _crossing(integrator, start, limit, threshold, rising, step):
    """First time in [start, limit] at which v passes threshold in the armed direction, or None."""
    sign = 1.0 if rising else -1.0
    if sign * (integrator.value(start) - threshold) >= 0:
        return start
    left = start
    while left < limit:
        right = min(left + GRID_POINTS * step, limit)
        times = np.linspace(left, right, GRID_POINTS + 1)
        beyond = np.flatnonzero(sign * (integrator.values(times) - threshold) >= 0)
        if beyond.size:
            index = max(beyond[0], 1)
            return brentq(lambda time: integrator.value(time) - threshold, times[index - 1], times[index],
                          xtol=TIME_TOLERANCE, maxiter=200)
        left = right
    return None


def simulate(params, stop, dc=0.0, amplitude=0.0, tone_hz=0.0, seed=1):
    """Edges of the loop from rest up to stop, with VIN = vdd/2 + dc + amplitude sin(2 pi tone t).

    The integrator is solved exactly between events and every edge time comes from a root find
    on that solution. Each armed crossing draws its own trip point error from a generator
    seeded by seed, so a run repeats exactly. A crossing commits Q to switch, and the
    comparator watches the other trip point only once Q has switched, as its hysteresis does.
    """
    if not (math.isfinite(stop) and stop > 0):
        raise ModelError("stop must be a positive time")
    for name, value in (("dc", dc), ("amplitude", amplitude), ("tone_hz", tone_hz)):
        _number(name, value)
    generator = np.random.default_rng(seed)
    integrator = _Integrator(params, dc, amplitude, tone_hz)
    step = _grid_step(params, tone_hz)

    # Bound the crossings by the steepest possible ramp
    drive = (abs(integrator.input_offset) + abs(amplitude)) / params.r_in
    drive += max(abs(params.feedback_high - params.common_mode), abs(params.fb_low - params.common_mode)) / params.r_fb
    fastest = (params.trip_high - params.trip_low) * params.c_int / drive
    limit = 1000 + int(20 * stop / fastest)

    # Start from rest with Q low
    q = False
    events, sequence = [], 0
    edges_of = {name: [] for name in ("out_rises", "out_falls", "fb_rises", "fb_falls", "q_rises", "q_falls")}
    armed = True
    threshold = params.trip_high + params.comparator_noise * generator.standard_normal()
    now = 0.0
    crossings = 0

    while True:
        upcoming = events[0][0] if events else math.inf
        horizon = min(upcoming, stop)
        moment = _crossing(integrator, now, horizon, threshold, not q, step) if armed else None

        # Schedule Q after the comparator delay at the crossing's slope
        if moment is not None:
            crossings += 1
            if crossings > limit:
                raise ModelError("the comparator chatters: too many crossings")
            slope = abs(integrator.slope(moment))
            heapq.heappush(events, (moment + _delay(params, slope, not q), sequence, "q", not q))
            sequence += 1
            armed = False
            now = moment
            continue
        if upcoming > stop:
            break

        # Take the next pending edge
        moment, _, kind, high = heapq.heappop(events)
        now = moment
        if kind == "q":
            q = high
            edges_of["q_rises" if high else "q_falls"].append(moment)
            feedback_delay = params.fb_rise if high else params.fb_fall
            output_delay = params.out_fall if high else params.out_rise
            heapq.heappush(events, (moment + feedback_delay, sequence, "fb", high))
            heapq.heappush(events, (moment + output_delay, sequence + 1, "out", not high))
            sequence += 2
            # the hysteresis follows Q
            trip = params.trip_low if high else params.trip_high
            threshold = trip + params.comparator_noise * generator.standard_normal()
            armed = True
        elif kind == "fb":
            edges_of["fb_rises" if high else "fb_falls"].append(moment)
            integrator.advance(moment, params.feedback_high if high else params.fb_low)
        else:
            edges_of["out_rises" if high else "out_falls"].append(moment)

    return Record(**{name: np.array(times) for name, times in edges_of.items()})


def duty_frequency(params, dc, stop=IDLE_STOP, settle=SETTLE, seed=1):
    """Duty of OUT and its frequency in Hz over the whole periods between settle and stop, at VIN = vdd/2 + dc."""
    record = simulate(params, stop, dc=dc, seed=seed)
    try:
        return edges.duty_frequency(record.out_rises, record.out_falls, settle, stop)
    except edges.EdgeError as error:
        raise ModelError(f"the loop stops oscillating at dc = {dc:g} V: {error}") from error


def idle_frequency(params, seed=1):
    """Idle limit-cycle frequency in Hz."""
    return duty_frequency(params, 0.0, seed=seed)[1]


def tone_figures(params, level_dbfs=-6.0, tone_hz=1e6, periods=100, seed=1):
    """SNDR, HD3 and the lowest limit cycle with a tone at level_dbfs of the full scale vdd/2."""
    figures, _ = tone_record(params, level_dbfs, tone_hz, periods, seed)
    return figures


def tone_record(params, level_dbfs=-6.0, tone_hz=1e6, periods=100, seed=1):
    """The figures of tone_figures, and the reconstructed output samples that they come from.

    The record holds periods whole tone periods after SETTLE. input_noise is then added to the
    reconstructed output as white Gaussian noise whose power from DC to the band edge is
    input_noise squared. It is an estimate from .noise, not simulated noise. sndr_loop_db is
    the SNDR before that noise is added, and filter_lc_db the reconstruction filter's gain at
    the lowest limit cycle.
    """
    full_scale = params.vdd / 2
    amplitude = 10 ** (level_dbfs / 20) * full_scale
    span = periods / tone_hz
    tail = 20 * ideal_period((params.trip_high - params.trip_low) / 2, params.r_fb, params.c_int, params.vdd,
                             max(params.delay_rise + params.delay_fall) + max(params.fb_rise, params.fb_fall))
    record = simulate(params, SETTLE + span + tail, amplitude=amplitude, tone_hz=tone_hz, seed=seed)

    try:
        loop_sndr, samples = spectrum.sndr_of_edges(record.out_rises, record.out_falls, tone_hz, SETTLE, periods)

        # Add the input noise, white up to half the sample rate
        if params.input_noise:
            noise = np.random.default_rng([seed, 1]).standard_normal(samples.size)
            # scale the draw to exactly input_noise squared in band, so the figure does not scatter with the seed
            noise *= params.input_noise / full_scale / math.sqrt(spectrum.band_power(noise, spectrum.SAMPLE_RATE_HZ))
            samples = samples + noise

        sndr = spectrum.sndr_db(samples, spectrum.SAMPLE_RATE_HZ, tone_hz)
        hd3 = spectrum.harmonic_db(samples, spectrum.SAMPLE_RATE_HZ, tone_hz, 3)
    except spectrum.SpectrumError as error:
        raise ModelError(f"no spectrum from the tone run: {error}") from error

    # Find the lowest limit cycle, from rise to rise
    rises = record.out_rises[(record.out_rises >= SETTLE) & (record.out_rises <= SETTLE + span)]
    if rises.size < 2:
        raise ModelError("fewer than two rising edges in the tone record")
    lowest = 1 / np.max(np.diff(rises))
    return {
        "sndr_db": float(sndr),
        "sndr_loop_db": float(loop_sndr),
        "hd3_db": float(hd3),
        "lc_min_mhz": float(lowest / 1e6),
        "filter_lc_db": float(spectrum.filter_gain_db(lowest)[0]),
    }, samples


def duty_transfer(v):
    """2 alpha/T - 1 for a DC input v in units of the full scale.

    W. Hussain, "Providing Bi-Directional, Analog, and Differential Signal Transmission
    Capability to an Electronic Prototyping Platform", PhD thesis, Polytechnique Montreal,
    2015, section 2.3.4: the duty-cycle term equals the input for |v| < 1.
    """
    v = _number("v", v)
    if abs(v) >= 1:
        raise ModelError("a DC input at or beyond full scale stops the loop")
    return v


def third_harmonic_ratio(level, tone_hz, limit_hz):
    """Third harmonic against the tone, as an amplitude ratio, for a tone of level (full scale units).

    W. Hussain, "Providing Bi-Directional, Analog, and Differential Signal Transmission
    Capability to an Electronic Prototyping Platform", PhD thesis, Polytechnique Montreal,
    2015, eq. 2.22 in section 2.3.4 and Appendix A.1, with limit_hz the limit-cycle frequency.

    The approximation needs the limit cycle at the tone's peak, limit_hz = f0 (1 - level^2).
    Taken that way it agrees with this model within 0.6 dB at -6 dBFS. Taken at f0, it lies
    3.7 dB below the model at small levels and 5.5 dB below at -6 dBFS.
    """
    return math.pi ** 2 * tone_hz ** 2 * level ** 2 / (24 * limit_hz ** 2)


def ideal_period(half_hysteresis, r_fb, c_int, vdd, delay):
    """Idle period of a loop with an ideal integrator and a constant loop delay."""
    return 8 * half_hysteresis * r_fb * c_int / vdd + 4 * delay
