import json
import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from juradm import edges, model, spectrum

FULL_SCALE = 0.6
TONE = 1e6
TYPICAL_OTA = dict(ota_gain=1000.0, ota_gbw=150e6)


def loop(**changes):
    """Ideal loop near tt: ideal OTA, constant 1.5 ns delay, no noise."""
    values = dict(vdd=1.2, r_in=60e3, r_fb=60e3, c_int=1.8e-12, trip_high=0.025, trip_low=-0.025,
                  delay_slopes=(5e6,), delay_rise=(1.5e-9,), delay_fall=(1.5e-9,))
    values.update(changes)
    return model.LoopParameters(**values)


def ramp_period(params, dc):
    """Period of an ideal integrator between the trip points, with the delays read from the table."""
    vin = params.vdd / 2 + dc
    current = (vin - params.common_mode) / params.r_in
    up = -(current + (params.fb_low - params.common_mode) / params.r_fb) / params.c_int
    down = (current + (params.feedback_high - params.common_mode) / params.r_fb) / params.c_int
    slopes = np.log(params.delay_slopes)
    rise = np.interp(math.log(up), slopes, params.delay_rise) + params.fb_rise
    fall = np.interp(math.log(down), slopes, params.delay_fall) + params.fb_fall
    swing = params.trip_high - params.trip_low
    # each ramp runs on through its delay, so the next one has that much farther to go
    return rise + fall + (swing + up * rise) / down + (swing + down * fall) / up


@pytest.mark.parametrize("level", [-0.6, -0.2, 0.0, 0.3, 0.7])
def test_duty_follows_the_transfer(level):
    params = loop(delay_slopes=(2e6, 8e6), delay_rise=(2e-9, 1e-9), delay_fall=(3e-9, 1.2e-9))
    duty, frequency = model.duty_frequency(params, level * FULL_SCALE)
    print(f"input {level:+.1f} of full scale: 2 duty - 1 = {2 * duty - 1:+.6f} at {frequency / 1e6:.2f} MHz")
    assert 2 * duty - 1 == pytest.approx(model.duty_transfer(level), abs=1e-3)


def test_input_beyond_full_scale_stops_the_loop():
    print("DC input at 1.2 of full scale")
    with pytest.raises(model.ModelError, match="stops oscillating"):
        model.duty_frequency(loop(), 1.2 * FULL_SCALE)
    with pytest.raises(model.ModelError):
        model.duty_transfer(1.2)


@pytest.mark.parametrize("delay", [1.5e-9, 20e-9])
def test_idle_frequency_of_an_ideal_loop(delay):
    # 20 ns is twice the ramp across the hysteresis, so Q and FB edges interleave with crossings
    params = loop(delay_rise=(delay,), delay_fall=(delay,))
    expected = 1 / model.ideal_period(0.025, 60e3, 1.8e-12, 1.2, delay)
    found = model.idle_frequency(params)
    print(f"delay {delay * 1e9:.1f} ns: f0 {found / 1e6:.4f} MHz, ideal {expected / 1e6:.4f} MHz")
    assert found == pytest.approx(expected, rel=5e-3)


@pytest.mark.parametrize("slopes", [(2e6, 8e6), (4.5e6, 6e6)])
def test_delay_follows_the_ramp_slope(slopes):
    # at 0.2 V the ramps run at 3.7 and 7.4 mV/ns: inside the first table, beyond both ends of the second
    params = loop(delay_slopes=slopes, delay_rise=(2e-9, 1e-9), delay_fall=(3e-9, 1.2e-9))
    dc = 0.2
    _, frequency = model.duty_frequency(params, dc)
    expected = 1 / ramp_period(params, dc)
    print(f"table at {slopes} V/s: {frequency / 1e6:.4f} MHz, expected {expected / 1e6:.4f} MHz")
    assert frequency == pytest.approx(expected, rel=1e-6)


def test_driver_delays_and_levels():
    params = loop(trip_high=0.035, trip_low=-0.015, fb_rise=0.3e-9, fb_fall=0.6e-9, out_rise=0.2e-9,
                  out_fall=0.5e-9, fb_high=1.15, fb_low=0.04, vcm=0.61)
    dc = 0.1
    record = model.simulate(params, 4e-6, dc=dc)
    count = record.q_falls.size - 1
    print(f"{count} periods, FB and OUT edges against Q")
    assert np.allclose(record.fb_rises[:count] - record.q_rises[:count], 0.3e-9, rtol=0, atol=1e-18)
    assert np.allclose(record.fb_falls[:count] - record.q_falls[:count], 0.6e-9, rtol=0, atol=1e-18)
    assert np.allclose(record.out_falls[:count] - record.q_rises[:count], 0.5e-9, rtol=0, atol=1e-18)
    assert np.allclose(record.out_rises[:count] - record.q_falls[:count], 0.2e-9, rtol=0, atol=1e-18)

    # Check the duties of FB and OUT over whole periods
    vin = 0.6 + dc
    fb_duty, frequency = edges.duty_frequency(record.fb_rises, record.fb_falls, 2e-6, 4e-6)
    out_duty, _ = edges.duty_frequency(record.out_rises, record.out_falls, 2e-6, 4e-6)
    expected = (2 * 0.61 - vin - 0.04) / (1.15 - 0.04)
    skew = (-0.3e-9 + 0.6e-9 - 0.2e-9 + 0.5e-9) * frequency
    print(f"FB duty {fb_duty:.6f} (expected {expected:.6f}), OUT duty {out_duty:.6f}, {frequency / 1e6:.3f} MHz")
    assert fb_duty == pytest.approx(expected, abs=1e-9)
    assert out_duty == pytest.approx(1 - expected + skew, abs=1e-9)
    assert frequency == pytest.approx(1 / ramp_period(params, dc), rel=1e-6)


def test_finite_ota_lowers_f0_and_limits_agree():
    ideal = model.idle_frequency(loop())
    typical = model.idle_frequency(loop(**TYPICAL_OTA))
    print(f"f0 ideal {ideal / 1e6:.3f} MHz, with A0 = 60 dB and GBW = 150 MHz {typical / 1e6:.3f} MHz")
    assert typical < 0.95 * ideal

    # Compare each special case of the integrator with the general one near it
    pairs = [
        (dict(ota_gain=1e12, ota_gbw=1e15), dict()),
        (dict(ota_gain=1e12, ota_gbw=150e6), dict(ota_gbw=150e6)),
        (dict(ota_gain=1000.0, ota_gbw=1e15), dict(ota_gain=1000.0)),
    ]
    for general, special in pairs:
        near, exact = model.idle_frequency(loop(**general)), model.idle_frequency(loop(**special))
        print(f"{general} gives {near / 1e6:.5f} MHz, {special or 'ideal'} {exact / 1e6:.5f} MHz")
        assert near == pytest.approx(exact, rel=1e-4)


def test_finite_ota_against_closed_forms():
    conductance, capacitance, half, delay = 2 / 60e3, 1.8e-12, 0.025, 1.5e-9

    # Gain alone leaks the integrator: exponential ramps toward +-s/k, symmetric at zero input
    gain = 10.0
    leak = conductance / (capacitance * (gain + 1))
    target = FULL_SCALE / 60e3 / (capacitance * (1 + 1 / gain)) / leak
    peak = target + (half - target) * math.exp(-leak * delay)
    expected = 2 * (delay + math.log((peak + target) / (target - half)) / leak)
    found = 1 / model.idle_frequency(loop(ota_gain=gain))
    print(f"A0 = 20 dB: period {found * 1e9:.6f} ns, closed form {expected * 1e9:.6f} ns")
    assert found == pytest.approx(expected, rel=1e-9)

    # Bandwidth alone slows the ramp and lags each turn by 1 / (wu + G/C)
    unity = 2 * math.pi * 150e6
    lag = 1 / (unity + conductance / capacitance)
    slow = 1 + conductance / (capacitance * unity)
    expected = 8 * half * 60e3 * capacitance * slow / 1.2 + 4 * (delay + lag)
    found = 1 / model.idle_frequency(loop(ota_gbw=150e6))
    print(f"GBW = 150 MHz: period {found * 1e9:.6f} ns, closed form {expected * 1e9:.6f} ns")
    assert found == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("ota", [dict(ota_gain=30.0, ota_gbw=2e6), dict(ota_gain=2.0), dict(ota_gbw=3e6)])
def test_integrator_against_a_numerical_solution(ota):
    # a slow OTA puts its poles near the tone, where a wrong particular solution shows
    params = loop(**ota)
    dc, amplitude, switch = 0.05, 0.2, 120e-9
    integrator = model._Integrator(params, dc, amplitude, TONE)
    gain, unity = params.ota_gain, 2 * math.pi * params.ota_gbw
    conductance, capacitance = 1 / params.r_in + 1 / params.r_fb, params.c_int

    # Write the node equations at X and the OTA output directly
    def derivative(time, state):
        x, v = state
        feedback = (1.2 if time >= switch else 0.0) - 0.6
        current = (dc + amplitude * math.sin(2 * math.pi * TONE * time)) / params.r_in + feedback / params.r_fb
        if math.isinf(unity):
            v_slope = -(conductance * v / gain + current) / (capacitance * (1 + 1 / gain))
            return [-v_slope / gain, v_slope]
        v_slope = -unity * (v / gain + x)
        return [v_slope - (conductance * x - current) / capacitance, v_slope]

    # Integrate both segments numerically, the second from the end of the first
    times = np.linspace(0, 300e-9, 61)
    before, after = times[times <= switch], times[times > switch]
    options = dict(method="DOP853", rtol=1e-12, atol=1e-15, dense_output=True)
    first = solve_ivp(derivative, (0, switch), [0.0, 0.0], **options)
    second = solve_ivp(derivative, (switch, times[-1]), first.y[:, -1], **options)
    reference = np.concatenate([first.sol(before)[1], second.sol(after)[1]])

    found = [integrator.value(time) for time in before]
    integrator.advance(switch, 1.2)
    found += [integrator.value(time) for time in after]
    error = np.max(np.abs(np.array(found) - reference))
    print(f"{ota}: VINT swings {np.ptp(reference) * 1e3:.1f} mV, largest error {error * 1e9:.3f} nV")
    assert error < 1e-9 * np.ptp(reference) + 1e-12

    # Compare the slope that the delay table is read at
    slopes = np.array([integrator.slope(time) for time in after])
    expected = np.array([derivative(time, second.sol(time))[1] for time in after])
    assert np.max(np.abs(slopes - expected)) < 1e-6 * np.max(np.abs(expected))


def test_third_harmonic_against_the_approximation():
    # Eq. 2.22 is a describing-function estimate. Taken at f0, it lies 3.7 dB below this model at
    # -18 dBFS and 5.5 dB below at -6 dBFS. Taken at the limit cycle of the tone's peak,
    # f0 (1 - v^2), it agrees within 0.6 dB at -6 dBFS for f0 of 28 to 56 MHz and delays of 0 and
    # 1.5 ns, but only within 3 to 4 dB at -12 and -3 dBFS. The test holds 1 dB at -6 dBFS,
    # where the bench reads HD3, and the square law of the level within 0.5 dB.
    params = loop()
    f0 = model.idle_frequency(params)
    level = 10 ** (-6 / 20)
    found = model.tone_figures(params, -6.0, TONE)["hd3_db"]
    expected = 20 * math.log10(model.third_harmonic_ratio(level, TONE, f0 * (1 - level ** 2)))
    print(f"HD3 at -6 dBFS: {found:.2f} dBc, eq. 2.22 at the peak's limit cycle {expected:.2f} dBc")
    assert found == pytest.approx(expected, abs=1.0)

    low = model.tone_figures(params, -18.0, TONE)["hd3_db"]
    high = model.tone_figures(params, -12.0, TONE)["hd3_db"]
    print(f"HD3 at -18 and -12 dBFS: {low:.2f} and {high:.2f} dBc")
    assert high - low == pytest.approx(12.0, abs=0.5)


def test_input_noise_lowers_sndr_by_its_power():
    clean = model.tone_figures(loop())["sndr_db"]
    noisy = model.tone_figures(loop(input_noise=1e-3))["sndr_db"]
    signal = 10 ** (-6 / 10) / 2
    noise = (1e-3 / FULL_SCALE) ** 2
    expected = -10 * math.log10(10 ** (-clean / 10) + noise / signal)
    print(f"SNDR {clean:.2f} dB clean, {noisy:.2f} dB with 1 mV rms, expected {expected:.2f} dB")
    assert noisy == pytest.approx(expected, abs=0.5)


def test_tone_record_holds_the_judged_samples():
    params = loop(input_noise=1e-3)
    figures, samples = model.tone_record(params)
    again = spectrum.sndr_db(samples, spectrum.SAMPLE_RATE_HZ, 1e6)
    print(f"SNDR {figures['sndr_db']:.3f} dB from the figures, {again:.3f} dB from the samples")
    assert again == figures["sndr_db"]
    assert model.tone_figures(params) == figures


def test_comparator_noise_moves_the_edges():
    params = loop(comparator_noise=1e-3)
    first = model.simulate(params, 1e-6, seed=7)
    again = model.simulate(params, 1e-6, seed=7)
    other = model.simulate(params, 1e-6, seed=8)
    quiet = model.simulate(loop(), 1e-6, seed=7)
    count = min(first.fb_rises.size, quiet.fb_rises.size)
    moved = np.max(np.abs(first.fb_rises[:count] - quiet.fb_rises[:count]))
    print(f"{first.fb_rises.size} FB rises, largest shift against a quiet comparator {moved * 1e12:.1f} ps")
    for name in ("out_rises", "out_falls", "fb_rises", "fb_falls"):
        assert np.array_equal(getattr(first, name), getattr(again, name))
        size = min(getattr(first, name).size, getattr(other, name).size)
        assert not np.array_equal(getattr(first, name)[:size], getattr(other, name)[:size])
    # 1 mV on a 5.6 mV/ns ramp moves a crossing by about 180 ps
    assert moved > 50e-12


def test_half_rin_overloads_the_loop():
    nominal = model.tone_figures(loop(**TYPICAL_OTA, comparator_noise=0.3e-3, input_noise=90e-6))
    faulty = model.tone_figures(loop(**TYPICAL_OTA, comparator_noise=0.3e-3, input_noise=90e-6, r_in=30e3))
    for name, figures in (("nominal", nominal), ("half Rin", faulty)):
        print(f"{name}: SNDR {figures['sndr_db']:.1f} dB, lowest limit cycle {figures['lc_min_mhz']:.1f} MHz, "
              f"filter there {figures['filter_lc_db']:.1f} dB")
    assert nominal["sndr_db"] > 55
    assert nominal["filter_lc_db"] < -60
    assert faulty["sndr_db"] < nominal["sndr_db"] - 20


def test_parameters_survive_json():
    params = loop(**TYPICAL_OTA, delay_slopes=(2e6, 8e6), delay_rise=(2e-9, 1e-9), delay_fall=(3e-9, 1.2e-9))
    text = json.dumps({**params.to_dict(), "corner": "tt", "f0_tran_mhz": 35.8}, allow_nan=False)
    print(f"{len(text)} characters of JSON")
    assert model.LoopParameters.from_dict(json.loads(text)) == params
    ideal = loop()
    assert model.LoopParameters.from_dict(json.loads(json.dumps(ideal.to_dict(), allow_nan=False))) == ideal


def garbled(change):
    data = loop().to_dict()
    change(data)
    return data


BROKEN = {
    "missing key": lambda data: data.pop("c_int"),
    "NaN": lambda data: data.update(r_fb=float("nan")),
    "infinite delay": lambda data: data.update(fb_rise=float("inf")),
    "text": lambda data: data.update(vdd="1.2"),
    "trip points equal": lambda data: data.update(trip_low=0.025),
    "trip points swapped": lambda data: data.update(trip_low=0.025, trip_high=-0.025),
    "empty delay table": lambda data: data.update(delay_slopes=[], delay_rise=[], delay_fall=[]),
    "short delay table": lambda data: data.update(delay_slopes=[2e6, 8e6]),
    "slopes descending": lambda data: data.update(delay_slopes=[8e6, 2e6], delay_rise=[1e-9] * 2,
                                                  delay_fall=[1e-9] * 2),
    "negative resistor": lambda data: data.update(r_in=-60e3),
    "unknown key": lambda data: data.update(r_inn=60e3),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_parameters_fail(case):
    print(f"parameters with {case}")
    with pytest.raises(model.ModelError):
        model.LoopParameters.from_dict(garbled(BROKEN[case]))
