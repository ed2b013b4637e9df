"""Figures of the loop benches from their raw files"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import edges, rawfile, spectrum

SETTLE = 1.5e-6
IDLE_SETTLE = 0.25e-6
FIRST_EDGE_MAX = 0.1e-6
F0_SETTLE = 0.7e-6
SUPPLY_MIN = 1.08
STEADY_WINDOW = 1e-6
STEADY_BAND = 0.1
TONE_HZ = 1e6
TONE_PERIODS = 5


class StartError(ValueError):
    """A loop bench that did not start from a solved operating point with Q decided."""


def output_edges(plot, vdd, node="v(out)"):
    """Rising and falling edges of OUT at half the supply."""
    return edges.crossings(plot["time"].real, plot[node].real, vdd / 2, band=0.1 * vdd)


def mean(plot, name, start, stop):
    """Time average of one vector between start and stop."""
    time = plot["time"].real
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    values = np.interp(grid, time, plot[name].real)
    return np.trapezoid(values, grid) / (stop - start)


def supply_power(plot, vdd, start, stop, source="i(vdd)"):
    """Average power drawn from the supply source between start and stop."""
    return -vdd * mean(plot, source, start, stop)


def offset_terms(plot, vdd, duty, start, stop, settle=IDLE_SETTLE):
    """Split the systematic offset into its sources, in volts.

    With Rin = Rfb the loop balances the currents into X, so the mean of FB is 2X - VIN. The
    offset then splits into twice the error of X (the OTA), the part of FB's mean that its duty
    does not explain (its levels and edges), and the amount by which the duties of OUT and FB
    fail to add to one (the OUT against FB path). What the three leave over comes from the
    resistors' own mismatch and nonlinearity.
    """
    rises, falls = output_edges(plot, vdd, "v(xdut.fb)")
    duty_fb, _ = edges.duty_frequency(rises, falls, settle)
    feedback = mean(plot, "v(xdut.fb)", start, stop)
    return {
        "offset_ota_mv": 2 * (mean(plot, "v(xdut.x)", start, stop) - vdd / 2) * 1e3,
        "offset_fb_mv": -(feedback - duty_fb * vdd) * 1e3,
        "offset_path_mv": -(duty + duty_fb - 1) * vdd * 1e3,
    }


def check_log(path):
    """Raise unless the simulator's log shows an operating point solved without its transient fallback."""
    text = path.read_text(errors="replace")
    if re.search(r"skipped by 'uic'", text, re.I):
        raise StartError(f"{path}: the run skipped its operating point")
    if re.search(r"transient op", text, re.I):
        raise StartError(f"{path}: the operating point converged only through the transient fallback, "
                         "which can leave the latch metastable")


def check_start(plot, vdd, rises, falls):
    """Raise unless Q starts at a rail and OUT has its first edge within FIRST_EDGE_MAX."""
    start = plot["v(xdut.q)"].real[0]
    if min(abs(start), abs(vdd - start)) > 0.1 * vdd:
        raise StartError(f"Q starts at {start:.3f} V, between the rails")
    first = min([*rises[:1], *falls[:1]], default=np.inf)
    if first > FIRST_EDGE_MAX:
        raise StartError(f"the first edge of OUT comes at {first * 1e6:.3f} us, after {FIRST_EDGE_MAX * 1e6:.2f} us")


def idle_figures(plot, vdd, settle=IDLE_SETTLE):
    """Figures over the whole periods from settle to the end of the record, once the start is checked."""
    rises, falls = output_edges(plot, vdd)
    check_start(plot, vdd, rises, falls)
    duty, frequency = edges.duty_frequency(rises, falls, settle)
    first, last = edges.period_window(rises, falls, settle)
    full_scale = vdd / 2
    return {
        "f0_mhz": frequency / 1e6,
        "duty": duty,
        "offset_mv": -(2 * duty - 1) * full_scale * 1e3,
        "power_mw": supply_power(plot, vdd, first, last) * 1e3,
        **offset_terms(plot, vdd, duty, first, last, settle),
    }


def f0_figures(plot, vdd, settle=F0_SETTLE):
    """Limit-cycle frequency and duty alone, over the whole periods from settle to the end."""
    rises, falls = output_edges(plot, vdd)
    duty, frequency = edges.duty_frequency(rises, falls, settle)
    return {"f0_mhz": frequency / 1e6, "duty": duty}


def sine_figures(plot, vdd, settle=SETTLE):
    rises, falls = output_edges(plot, vdd)
    sndr, _ = spectrum.sndr_of_edges(rises, falls, TONE_HZ, settle, TONE_PERIODS)

    # Lowest limit cycle inside the record, from rise to rise
    inside = rises[(rises >= settle) & (rises <= settle + TONE_PERIODS / TONE_HZ)]
    if inside.size < 2:
        raise edges.EdgeError("fewer than two rising edges in the record")
    lowest = 1 / np.max(np.diff(inside))
    return {
        "sndr_db": sndr,
        "lc_min_mhz": lowest / 1e6,
        "filter_lc_db": float(spectrum.filter_gain_db(lowest)[0]),
    }


def power_up_figures(plot, vdd):
    time, supply = plot["time"].real, plot["v(vdd)"].real
    reached = np.flatnonzero(supply >= min(SUPPLY_MIN, vdd) - 1e-3)
    if reached.size == 0:
        raise ValueError("the supply never reaches its minimum")
    crossing = time[reached[0]]

    # Take the steady period from the end of the run.
    rises, _ = output_edges(plot, vdd)
    late = rises[rises >= time[-1] - STEADY_WINDOW]
    if late.size < 5:
        raise edges.EdgeError("the loop is not oscillating at the end of the run")
    periods = np.diff(rises)
    steady = np.median(np.diff(late))

    # Find the first rise after which every period stays near the steady one.
    outside = np.flatnonzero(np.abs(periods / steady - 1) > STEADY_BAND)
    start = rises[outside[-1] + 1] if outside.size else rises[0]
    return {
        "t_osc_us": max(0.0, start - crossing) * 1e6,
        "t_steady_us": start * 1e6,
        "vdd_steady": float(np.interp(start, time, supply)),
        "f_steady_mhz": 1e-6 / steady,
    }


def print_figures(name, measure):
    """Print the figures that measure returns as name = value, or exit non-zero with the reason it failed."""
    try:
        figures = measure()
    except (OSError, ValueError) as error:
        print(f"Error: {name}: {error}", file=sys.stderr)
        sys.exit(1)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description="figures of a loop bench")
    parser.add_argument("bench", choices=("idle", "f0", "sine", "power_up"))
    parser.add_argument("--raw", type=Path, help="raw file (default: the bench's own in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--settle", type=float, default=None, help="start of the measured window, in seconds")
    parser.add_argument("--log", type=Path, help="simulator log of the idle bench (default: run.log in $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    name = "power_up" if arguments.bench == "power_up" else f"loop_{arguments.bench}"
    raw = arguments.raw or folder / f"{name}.raw"
    vdd = arguments.vdd if arguments.vdd is not None else float(os.environ["SIGNOFF_VDD"])

    measure = {"idle": idle_figures, "f0": f0_figures, "sine": sine_figures, "power_up": power_up_figures}[arguments.bench]
    settle = {} if arguments.settle is None or arguments.bench == "power_up" else {"settle": arguments.settle}

    def figures():
        if arguments.bench == "idle":
            check_log(arguments.log or folder / "run.log")
        return measure(rawfile.read(raw), vdd, **settle)

    print_figures(name, figures)


if __name__ == "__main__":
    main()
