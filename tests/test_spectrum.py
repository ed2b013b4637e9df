import numpy as np
import pytest
from scipy.optimize import brentq

from juradm import spectrum

TONE = 1e6
CARRIER = 40e6


def pwm_edges(signal, stop, carrier=CARRIER, change=np.inf, carrier_after=None):
    """Edges of naturally sampled double-edge PWM, whose baseband is exactly the signal.

    The carrier runs at carrier until change and at carrier_after from then on.
    """
    after = carrier if carrier_after is None else carrier_after

    def phase(time):
        return carrier * time if time < change else carrier * change + after * (time - change)

    def moment(half):
        cycles = half / 2
        return cycles / carrier if cycles < carrier * change else change + (cycles - carrier * change) / after

    def triangle(time):
        return 4 * abs(phase(time) % 1.0 - 0.5) - 1

    rises, falls = [], []
    index = 0
    while moment(index + 1) <= stop:
        start, end = moment(index), moment(index + 1)
        difference = lambda time: signal(time) - triangle(time)
        edge = brentq(difference, start + 1e-15, end - 1e-15, xtol=1e-18)
        # the carrier falls in the first half period, so the output rises there
        (rises if index % 2 == 0 else falls).append(edge)
        index += 1
    return np.array(rises), np.array(falls)


def sndr_of(signal):
    rises, falls = pwm_edges(signal, 7.5e-6)
    value, _ = spectrum.sndr_of_edges(rises, falls, TONE, 2e-6, 5)
    return value


def tone(time, dc=0.0):
    return 0.5 * np.sin(2 * np.pi * TONE * time) + 0.005 * np.sin(2 * np.pi * 3 * TONE * time) + dc


def test_filter_is_flat_in_band_and_steep_above():
    assert abs(spectrum.filter_gain_db(4e6)[0]) < 0.01
    assert spectrum.filter_gain_db(15e6)[0] < -60


def test_known_third_harmonic():
    print("HD3 at -40 dBc should give 40 dB")
    assert sndr_of(tone) == pytest.approx(40.0, abs=0.5)


def test_dc_does_not_count():
    # 10 mV against the 0.6 V full scale
    clean = sndr_of(tone)
    shifted = sndr_of(lambda time: tone(time, dc=0.010 / 0.6))
    assert shifted == pytest.approx(clean, abs=0.1)


def test_spur_beside_the_tone_counts_as_noise():
    spur = lambda time: tone(time) + 0.005 * np.sin(2 * np.pi * 1.2e6 * time)
    assert sndr_of(spur) == pytest.approx(37.0, abs=0.5)


def test_uniform_samples_with_known_noise():
    rate, count = 64e6, 320
    time = np.arange(count) / rate
    samples = np.sin(2 * np.pi * TONE * time) + 0.01 * np.sin(2 * np.pi * 2 * TONE * time) + 0.3
    assert spectrum.sndr_db(samples, rate, TONE) == pytest.approx(40.0, abs=1e-6)


def test_broken_record_fails():
    rate = 64e6
    with pytest.raises(spectrum.SpectrumError, match="whole number"):
        spectrum.sndr_db(np.ones(300), rate, TONE)
    with pytest.raises(spectrum.SpectrumError, match="end before"):
        spectrum.sndr_of_edges([1e-6], [2e-6], TONE, 2e-6, 5)


def test_known_harmonics():
    rate, count = 64e6, 640
    time = np.arange(count) / rate
    samples = np.sin(2 * np.pi * TONE * time) + 0.003 * np.sin(2 * np.pi * 2 * TONE * time)
    samples += 0.01 * np.cos(2 * np.pi * 3 * TONE * time) + 0.2
    print("HD3 at -40 dBc and HD2 at -50.5 dBc")
    assert spectrum.harmonic_db(samples, rate, TONE) == pytest.approx(-40.0, abs=1e-6)
    assert spectrum.harmonic_db(samples, rate, TONE, order=2) == pytest.approx(20 * np.log10(0.003), abs=1e-6)
    with pytest.raises(spectrum.SpectrumError, match="whole number"):
        spectrum.harmonic_db(samples[:-7], rate, TONE)
    with pytest.raises(spectrum.SpectrumError, match="half the sample rate"):
        spectrum.harmonic_db(samples, rate, 12e6)


def test_band_power_of_known_tones():
    rate, count = 64e6, 640
    time = np.arange(count) / rate
    inside = 0.5 * np.sin(2 * np.pi * TONE * time) + 0.2 * np.sin(2 * np.pi * 3 * TONE * time)
    outside = 0.7 * np.sin(2 * np.pi * 9 * TONE * time)
    print("two tones in band, one above it")
    assert spectrum.band_power(inside + outside + 0.1, rate) == pytest.approx((0.25 + 0.04) / 2, rel=1e-9)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.band_power(inside, rate, band_hz=40e6)
