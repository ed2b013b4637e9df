"""Reconstruction and SNDR of a 1-bit edge stream"""

import numpy as np
from scipy import signal

# Butterworth, 8th order at 6 MHz: 0.006 dB down at 4 MHz and 63.7 dB at 15 MHz, the lowest
# limit cycle at -6 dBFS in the slowest corner. Its slowest pole decays in 0.14 us.
FILTER_ORDER = 8
FILTER_CORNER_HZ = 6e6
BAND_HZ = 4e6
SAMPLE_RATE_HZ = 64e6


class SpectrumError(ValueError):
    """A record that can't give a clean spectrum."""


def _modes(order=FILTER_ORDER, corner_hz=FILTER_CORNER_HZ):
    # Split the all-pole filter into first-order modes, in units of microseconds.
    _, poles, gain = signal.butter(order, 2 * np.pi * corner_hz * 1e-6, analog=True, output="zpk")
    residues = np.array([gain / np.prod(np.delete(pole - poles, index)) for index, pole in enumerate(poles)])
    return poles, residues


def filter_gain_db(frequency_hz, order=FILTER_ORDER, corner_hz=FILTER_CORNER_HZ):
    """Magnitude of the reconstruction filter."""
    poles, residues = _modes(order, corner_hz)
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float) * 1e-6
    response = np.sum(residues[:, None] / (np.atleast_1d(s)[None, :] - poles[:, None]), axis=0)
    return 20 * np.log10(np.abs(response))


def reconstruct(edge_times, edge_kinds, sample_times, level_before=-1.0):
    """Exact low-pass output of a two-level wave at the sample times.

    The wave is +1 after a rising edge (kind +1) and -1 after a falling one, and level_before
    before the first edge. Each filter mode is carried exactly from event to event, so the edge
    times are never rounded to a time grid.
    """
    poles, residues = _modes()
    edges = np.asarray(edge_times, dtype=float) * 1e6
    kinds = np.asarray(edge_kinds, dtype=float)
    samples = np.asarray(sample_times, dtype=float) * 1e6
    if samples.size == 0 or np.any(np.diff(samples) <= 0):
        raise SpectrumError("sample times must rise")
    if edges.size and np.any(np.diff(edges) < 0):
        raise SpectrumError("edge times must rise")

    # Merge edges and samples, edges first at a tie.
    times = np.concatenate([edges, samples])
    order = np.lexsort((np.concatenate([np.zeros(edges.size), np.ones(samples.size)]), times))
    # Start every mode at rest on level_before.
    level = level_before
    state = -level / poles + 0j
    now = times.min()
    output = np.empty(samples.size)
    count = 0
    for index in order:
        moment = times[index]
        step = np.exp(poles * (moment - now))
        state = state * step + level * (step - 1) / poles
        now = moment
        if index < edges.size:
            level = kinds[index]
        else:
            output[count] = np.real(np.sum(residues * state))
            count += 1
    return output


def _tone_spectrum(samples, sample_rate, tone_hz):
    """Power of each rectangular FFT bin of the record less its mean, and the tone's bin."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    cycles = tone_hz * count / sample_rate
    if count < 16 or abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
        raise SpectrumError(f"the record holds {cycles:.6f} tone periods, not a whole number")
    return np.abs(np.fft.rfft(samples - samples.mean())) ** 2, int(round(cycles))


def sndr_db(samples, sample_rate, tone_hz, band_hz=BAND_HZ):
    """SNDR over (0, band]: the tone bin against every other bin above DC, from a rectangular FFT.

    The record must hold a whole number of tone periods, so that the tone and its harmonics sit
    on bins and the mean can be removed without leaking into the band.
    """
    power, tone_bin = _tone_spectrum(samples, sample_rate, tone_hz)
    count = np.asarray(samples).size
    band_bin = int(np.floor(band_hz * count / sample_rate + 1e-9))
    if not 1 <= tone_bin <= band_bin < count // 2:
        raise SpectrumError("the tone lies outside the band, or the band beyond half the sample rate")
    noise = power[1:band_bin + 1].sum() - power[tone_bin]
    if noise <= 0:
        raise SpectrumError("no noise or distortion at all in the band")
    return 10 * np.log10(power[tone_bin] / noise)


def harmonic_db(samples, sample_rate, tone_hz, order=3):
    """Power of one harmonic against the tone, in dBc, from the same rectangular FFT as sndr_db."""
    power, tone_bin = _tone_spectrum(samples, sample_rate, tone_hz)
    if tone_bin < 1 or order < 2 or order * tone_bin >= np.asarray(samples).size // 2:
        raise SpectrumError("the harmonic lies at or beyond half the sample rate")
    if power[tone_bin] <= 0:
        raise SpectrumError("no tone in the record")
    return 10 * np.log10(power[order * tone_bin] / power[tone_bin])


def band_power(samples, sample_rate, band_hz=BAND_HZ):
    """Mean square of the record over (0, band], from the same rectangular FFT as sndr_db."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    band_bin = int(np.floor(band_hz * count / sample_rate + 1e-9))
    if count < 16 or not 1 <= band_bin < count // 2:
        raise SpectrumError("the band lies beyond half the sample rate, or the record is too short")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    return 2 * power[1:band_bin + 1].sum() / count ** 2


def sndr_of_edges(rises, falls, tone_hz, start, periods, settle=1.5e-6, sample_rate=SAMPLE_RATE_HZ, band_hz=BAND_HZ):
    """SNDR of an edge stream over whole tone periods from start, after the filter has settled.

    The filter starts at start - settle from the level that the stream holds there.
    """
    times = np.concatenate([np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)])
    kinds = np.concatenate([np.ones(len(rises)), -np.ones(len(falls))])
    order = np.argsort(times, kind="stable")
    times, kinds = times[order], kinds[order]
    stop = start + periods / tone_hz
    if times.size == 0 or times[-1] < stop:
        raise SpectrumError("the edges end before the record does")
    count = int(round(periods * sample_rate / tone_hz))
    if abs(count - periods * sample_rate / tone_hz) > 1e-6:
        raise SpectrumError("the sample rate does not fit a whole number of samples in a tone period")
    sample_times = start + np.arange(count) / sample_rate

    # Start the filter from the level held at the start of its settling time.
    begin = start - settle
    held = times < begin
    level = kinds[held][-1] if held.any() else -kinds[0]
    keep = times >= begin
    samples = reconstruct(times[keep], kinds[keep], sample_times, level)
    return sndr_db(samples, sample_rate, tone_hz, band_hz), samples
