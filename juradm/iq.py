"""Figures of the I/Q pair benches"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import edges, rawfile, spectrum
from .post import output_edges, print_figures

TONE_HZ = 1e6
TONE_PERIODS = 3
TONE_START = 1.0e-6
TONE_FILTER_SETTLE = 1.0e-6

IDLE_STEADY = 0.1e-6
STEP_SETTLE = 0.2e-6
BEAT_PERIODS = 3
DETUNING_MIN = 0.01
MIN_PERIODS = 10
FLOOR = 1e-10


class WindowError(edges.EdgeError):
    """A window that holds fewer whole periods than its figure needs."""


def channel_edges(plot, vdd, channel):
    """Rising and falling edges of OUTI or OUTQ."""
    return output_edges(plot, vdd, f"v(out{channel})")


def counted_window(rises, falls, start, stop, name):
    """Duty and frequency over the whole limit-cycle periods inside [start, stop], of which there must be MIN_PERIODS."""
    times, _ = edges.whole_periods(rises, falls, start, stop)
    periods = (len(times) - 1) // 2
    if periods < MIN_PERIODS:
        raise WindowError(f"{name}: {periods} whole periods between {start * 1e6:.3f} and {stop * 1e6:.3f} us, {MIN_PERIODS} needed")
    return edges.duty_frequency(rises, falls, start, stop)


def tone_phasor(samples, start, sample_rate, tone_hz=TONE_HZ):
    """Complex peak amplitude of the tone in a record of whole tone periods, with its phase referred to time zero."""
    samples = np.asarray(samples, dtype=float)
    moments = start + np.arange(samples.size) / sample_rate
    return 2 * np.mean(samples * np.exp(-2j * np.pi * tone_hz * moments))


def gain_phase(phasor_i, phasor_q):
    """Gain of Q over I, and the phase of Q against its ideal 90 degree lag behind I, in degrees."""
    ratio = phasor_q / (phasor_i * -1j)
    return float(np.abs(ratio)), float(np.degrees(np.angle(ratio)))


def image_rejection_db(gain, phase_deg):
    """Image rejection of a quadrature pair with gain ratio gain and phase error phase_deg."""
    term = 2 * gain * np.cos(np.radians(phase_deg))
    wanted = 1 + term + gain ** 2
    image = 1 - term + gain ** 2
    return float(10 * np.log10(max(wanted, FLOOR) / max(image, FLOOR)))


def tone_figures(plot, vdd, start=TONE_START, settle=TONE_FILTER_SETTLE):
    """SNDR of each channel, and gain, phase and image rejection of Q against I, over TONE_PERIODS from start."""
    stop = start + TONE_PERIODS / TONE_HZ
    end = plot["time"].real[-1]
    if end < stop:
        raise WindowError(f"the record ends at {end * 1e6:.3f} us, before the window ends at {stop * 1e6:.3f} us")
    if start - settle < 0:
        raise WindowError("the filter would start before the record does")

    figures, phasors = {}, {}
    for channel in ("i", "q"):
        rises, falls = channel_edges(plot, vdd, channel)
        _, frequency = counted_window(rises, falls, start, stop, f"out{channel}")
        sndr, samples = spectrum.sndr_of_edges(rises, falls, TONE_HZ, start, TONE_PERIODS, settle)
        phasors[channel] = tone_phasor(samples, start, spectrum.SAMPLE_RATE_HZ)
        figures[f"sndr_{channel}_db"] = sndr
        figures[f"f0_{channel}_mhz"] = frequency / 1e6
        figures[f"tone_{channel}_dbfs"] = 20 * np.log10(np.abs(phasors[channel]))

    gain, phase = gain_phase(phasors["i"], phasors["q"])
    figures["iq_gain_ratio"] = gain
    figures["phase_err_deg"] = phase
    figures["irr_db"] = image_rejection_db(gain, phase)
    return figures


def beat_window(frequency_i, frequency_q, start, end, periods=BEAT_PERIODS):
    """The end of the most whole beat periods from start that fit before end, the beat frequency and the count."""
    beat = abs(frequency_i - frequency_q)
    held = (end - start) * beat
    if held < periods:
        raise WindowError(f"the record after the step holds {held:.2f} beat periods of {beat / 1e6:.3f} MHz, {periods} needed")
    count = int(np.floor(held))
    return start + count / beat, beat, count


def largest_spur(rises, falls, start, stop, filter_start, level):
    """Peak amplitude and frequency of the largest spur in (0, BAND_HZ] of a reconstructed edge stream.

    The record over [start, stop] must hold whole periods of every spur, so that each one sits on
    a bin. A Hann window then confines each spur to its own bin and the two beside it, and
    keeps what is left of the filter's start, at filter_start from rest on level, out of the
    band. Its coherent gain of one half is divided out.
    """
    times = np.concatenate([np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)])
    kinds = np.concatenate([np.ones(len(rises)), -np.ones(len(falls))])
    order = np.argsort(times, kind="stable")
    keep = times[order] >= filter_start
    times, kinds = times[order][keep], kinds[order][keep]
    if np.any(kinds[1:] == kinds[:-1]):
        raise edges.EdgeError("rising and falling edges do not alternate")
    duration = stop - start
    count = int(np.ceil(duration * spectrum.SAMPLE_RATE_HZ))
    samples = spectrum.reconstruct(times, kinds, start + np.arange(count) * duration / count, level)
    band_bin = int(np.floor(spectrum.BAND_HZ * duration + 1e-9))
    if band_bin < 2:
        raise WindowError("the window is too short to resolve the band")

    # Remove the weighted mean, so that DC leaves no trace beside bin 0.
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    centred = samples - np.sum(window * samples) / np.sum(window)
    amplitude = 2 * np.abs(np.fft.rfft(window * centred)) / np.sum(window)
    peak = 1 + int(np.argmax(amplitude[1:band_bin + 1]))
    return amplitude[peak], peak / duration


def step_time(plot, vdd):
    """Moment at which VINI crosses the middle of its step from VDD/2 to 0.2 of full scale above it."""
    time, value = plot["time"].real, plot["v(vini)"].real
    above = np.flatnonzero(value > 1.1 * vdd / 2)
    if above.size == 0 or above[0] == 0:
        raise WindowError("VINI does not step inside the record")
    index = above[0]
    return float(np.interp(1.1 * vdd / 2, value[index - 1:index + 1], time[index - 1:index + 1]))


def idle_figures(plot, vdd, steady=IDLE_STEADY, settle=STEP_SETTLE):
    """Frequencies and duties of both channels before and after the step of VINI, pull, crosstalk and spur."""
    end = plot["time"].real[-1]
    step = step_time(plot, vdd)
    if end <= step + settle:
        raise WindowError(f"the record ends at {end * 1e6:.3f} us, before the step has settled")
    stream = {channel: channel_edges(plot, vdd, channel) for channel in ("i", "q")}

    # Measure both loops before the step.
    duty_q_before, frequency_q_before = counted_window(*stream["q"], steady, step, "outq before the step")
    _, frequency_i_before = counted_window(*stream["i"], steady, step, "outi before the step")

    # Fit whole beat periods after the step, then measure in them.
    start = step + settle
    _, rough_i = counted_window(*stream["i"], start, end, "outi after the step")
    _, rough_q = counted_window(*stream["q"], start, end, "outq after the step")
    if abs(rough_i - frequency_i_before) < DETUNING_MIN * frequency_i_before:
        raise WindowError(f"f0 of I moved by {abs(rough_i / frequency_i_before - 1):.2%} at the step, {DETUNING_MIN:.0%} needed")
    stop, beat, beats = beat_window(rough_i, rough_q, start, end)
    _, frequency_i = counted_window(*stream["i"], start, stop, "outi after the step")
    duty_q, frequency_q = counted_window(*stream["q"], start, stop, "outq after the step")

    detuning = frequency_i - frequency_q_before
    shift = 2 * (duty_q - duty_q_before)
    spur, spur_frequency = largest_spur(*stream["q"], start, stop, steady, 2 * duty_q - 1)
    return {
        "f0_i_before_mhz": frequency_i_before / 1e6,
        "f0_q_before_mhz": frequency_q_before / 1e6,
        "f0_i_after_mhz": frequency_i / 1e6,
        "f0_q_after_mhz": frequency_q / 1e6,
        "step_us": step * 1e6,
        "detuning_mhz": detuning / 1e6,
        "beat_mhz": beat / 1e6,
        "beat_periods": beats,
        "pull": abs(frequency_q - frequency_q_before) / abs(detuning),
        "duty_q_before": duty_q_before,
        "duty_q_after": duty_q,
        "crosstalk_dbfs": 20 * np.log10(max(abs(shift), FLOOR)),
        "spur_dbfs": 20 * np.log10(max(spur, FLOOR)),
        "spur_mhz": spur_frequency / 1e6,
    }


def main():
    parser = argparse.ArgumentParser(description="figures of an I/Q pair bench")
    parser.add_argument("bench", choices=("tone", "idle"))
    parser.add_argument("--raw", type=Path, help="raw file (default: the bench's own in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=None)
    arguments = parser.parse_args()
    name = f"iq_{arguments.bench}"
    raw = arguments.raw or Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{name}.raw"

    def measure():
        if arguments.vdd is None and "SIGNOFF_VDD" not in os.environ:
            raise ValueError("SIGNOFF_VDD is not set and --vdd is not given")
        vdd = arguments.vdd if arguments.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        print(f"{name}: reading {raw}", file=sys.stderr)
        return {"tone": tone_figures, "idle": idle_figures}[arguments.bench](rawfile.read(raw), vdd)

    print_figures(name, measure)


if __name__ == "__main__":
    main()
