#!/usr/bin/env python3
"""Datasheet plots from a sign-off run"""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from juradm import post, rawfile, spectrum

ROOT = Path(__file__).resolve().parent.parent


def sine_record(raw, vdd):
    plot = rawfile.read(raw)
    rises, falls = post.output_edges(plot, vdd)
    _, samples = spectrum.sndr_of_edges(rises, falls, post.TONE_HZ, post.SETTLE, post.TONE_PERIODS)
    return plot, samples


def draw_spectrum(samples, title, path):
    count = samples.size
    frequency = np.fft.rfftfreq(count, 1 / spectrum.SAMPLE_RATE_HZ)
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2

    # Refer the bins to a full-scale sine, which reconstructs to a peak of 1
    full_scale = (count / 2) ** 2
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(frequency[1:] / 1e6, 10 * np.log10(power[1:] / full_scale + 1e-30), lw=0.8)
    axes.axvline(spectrum.BAND_HZ / 1e6, color="grey", ls="--", lw=0.8)
    axes.set_xlim(0, 12)
    axes.set_ylim(-120, 0)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBFS")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def draw_waveform(plot, samples, vdd, title, path):
    time = plot["time"].real
    shown = (time >= post.SETTLE) & (time <= post.SETTLE + 1e-6)
    sample_times = post.SETTLE + np.arange(samples.size) / spectrum.SAMPLE_RATE_HZ
    kept = sample_times <= post.SETTLE + 1e-6
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot((time[shown] - post.SETTLE) * 1e9, plot["v(out)"].real[shown] / vdd * 2 - 1, lw=0.5, color="0.6",
              label="OUT")
    axes.plot((sample_times[kept] - post.SETTLE) * 1e9, samples[kept], lw=1.5, label="filtered")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("fraction of full scale")
    axes.set_title(title, fontsize=9)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots of the loop_sine run")
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/juradm/spec/loop_sine/tt",
                        help="run folder of loop_sine")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--label", default="loop_sine at tt, schematic")
    arguments = parser.parse_args()

    print(f"plots: reading {arguments.run / 'loop_sine.raw'}")
    plot, samples = sine_record(arguments.run / "loop_sine.raw", arguments.vdd)
    sndr = spectrum.sndr_db(samples, spectrum.SAMPLE_RATE_HZ, post.TONE_HZ)
    draw_spectrum(samples, f"{arguments.label}: 1 MHz at -6 dBFS, SNDR {sndr:.1f} dB", ROOT / "doc/spectrum.png")
    draw_waveform(plot, samples, arguments.vdd, f"{arguments.label}: output and its 6 MHz reconstruction",
                  ROOT / "doc/waveform.png")
    print("plots: wrote doc/spectrum.png and doc/waveform.png")


if __name__ == "__main__":
    main()
