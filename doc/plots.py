#!/usr/bin/env python3
"""Datasheet curves and long records"""

import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from juradm import post, rawfile, spectrum  # noqa: E402
from crossings import table  # noqa: E402

CORNERS = ("tt", "slow", "slow_hot", "fast")
LEVELS_DBFS = [float(level) for level in range(-60, 1, 3)]
SPECTRUM_LEVEL_DBFS = -6.0
SPECTRUM_CORNER = "slow_hot"
TONE_HZ = 1e6
TONE_PERIODS = 100
SEED = 1
MODEL_DC = [round(0.05 * step, 2) for step in range(-16, 17)]
FIGURE_SIZE = (8, 5)
DPI = 100
OWN_LOGS = ("run.log", "post.log", "command.log")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class InputError(RuntimeError):
    """An input of the plots or the records that is missing or unreadable."""


def say(text):
    print(f"plots: {text}", flush=True)


# Source of the runs

def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, check=True, capture_output=True, text=True).stdout.strip()


def tree_label():
    """Short commit of the tree, with -dirty when a file differs from it or is not yet committed."""
    dirty = bool(git("status", "--porcelain"))
    return git("rev-parse", "--short", "HEAD") + ("-dirty" if dirty else "")


def stamp(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    label = tree_label()
    (folder / "source.json").write_text(json.dumps({"tree": label}) + "\n")
    say(f"runs in {folder} start on {label}")


def source_of(folder):
    path = Path(folder) / "source.json"
    if not path.is_file():
        raise InputError(f"{path} is missing, so the commit of these runs is unknown")
    return json.loads(path.read_text())["tree"]


def signoff_label(folder):
    """Name a sign-off run by the commit whose sources it read.

    GDS files carry a time stamp, so they are left out of the comparison, and the layouts are
    taken to follow the script of the same commit.
    """
    report = Path(folder) / "report.json"
    if not report.is_file():
        raise InputError(f"{report} is missing; give the folder of a sign-off run")
    inputs = {path: digest for path, digest in json.loads(report.read_text())["inputs"].items()
              if not path.startswith("build/")}
    # Take the oldest commit of the newest run of commits that hold these sources
    oldest = None
    for commit in git("log", "--format=%h", "-n", "30").split():
        if all(sha256_at(commit, path) == digest for path, digest in inputs.items()):
            oldest = commit
        elif oldest:
            break
    if oldest is None:
        return f"sign-off run in {folder}, sources of no recent commit"
    return f"sign-off run, sources of {oldest}"


def sha256_at(commit, path):
    found = subprocess.run(["git", "show", f"{commit}:{(ROOT / path).resolve().relative_to(ROOT)}"],
                           cwd=ROOT, capture_output=True)
    return hashlib.sha256(found.stdout).hexdigest() if found.returncode == 0 else None


# Run folders and their logs

def make_log(path):
    """Exit status and tail of a make rule's log."""
    path = Path(path)
    if not path.is_file():
        return {"status": None, "failure": f"{path.name} is missing, so the run did not finish", "tail": ""}
    lines = path.read_text(errors="replace").splitlines()
    status = [line.split("=", 1)[1].strip() for line in lines if line.startswith("exit =")]
    tail = "\n".join(lines[-8:])
    if not status or not status[-1].lstrip("-").isdigit():
        return {"status": None, "failure": "the log has no exit status", "tail": tail}
    missed = [line for line in lines if re.match(r"row \S+, missed", line)]
    return {"status": int(status[-1]), "failure": "", "tail": tail, "missed": missed}


def run_folder(out, bench):
    """The one run folder of a bench in a signoff sim output folder."""
    found = sorted(path for path in Path(out).glob(f"spec/{bench}/*") if path.is_dir())
    if len(found) != 1:
        raise InputError(f"expected one run of {bench} under {out}/spec, found {len(found)}")
    return found[0]


def printed_figures(folder):
    """Every 'name = number' line that a deck, its post script or a command bench printed."""
    figures = {}
    for log in [Path(folder) / name for name in OWN_LOGS if (Path(folder) / name).is_file()]:
        for line in log.read_text(errors="replace").splitlines():
            match = re.fullmatch(rf"(\w+)\s+=\s+({NUMBER})", line.strip())
            if match:
                figures[match[1]] = float(match[2])
    return figures


def bench_run(log, bench, names=()):
    """Figures of one signoff sim run, or its failure; names lists the figures it must print.

    The run's --out folder is the log's path without .log.
    """
    run = make_log(log)
    run["figures"] = {}
    if run["failure"]:
        return run
    try:
        run["figures"] = printed_figures(run_folder(Path(log).with_suffix(""), bench))
    except InputError as error:
        run["failure"] = str(error)
        return run
    absent = [name for name in names if name not in run["figures"]]
    if absent:
        run["failure"] = "printed no " + ", ".join(absent)
    elif run["status"] != 0 and not run.get("missed"):
        run["failure"] = f"signoff exited with status {run['status']}"
    return run


def required(run, label):
    if run["failure"]:
        raise InputError(f"{label} failed: {run['failure']}")
    return run["figures"]


def signoff_values(folder):
    """Rows of a sign-off run's values.csv as {row: {where: value}}."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise InputError(f"{path} is missing; give the folder of a sign-off run")
    values = {}
    with open(path, newline="") as stream:
        for row in csv.DictReader(stream):
            values.setdefault(row["row"], {})[row["where"]] = float(row["value"])
    return values


def offset_samples(folder):
    """Offset of each mismatch sample of loop_idle, read from its post script."""
    samples = []
    for post_log in sorted(Path(folder).glob("spec/loop_idle/tt_sample_*/post.log")):
        figures = printed_figures(post_log.parent)
        if "offset_mv" not in figures:
            raise InputError(f"{post_log} prints no offset_mv")
        samples.append(figures["offset_mv"])
    if not samples:
        raise InputError(f"{folder} holds no mismatch samples of loop_idle")
    return np.array(samples)


# Model sweeps

def model_parameters(folder):
    from juradm import model

    found = sorted(Path(folder).glob("spec/model/*/model_parameters.json"))
    if len(found) != 1:
        raise InputError(f"expected one model_parameters.json under {folder}/spec/model, found {len(found)}")
    data = json.loads(found[0].read_text())
    return model.LoopParameters.from_dict(data), data


def tone_with_samples(model, parameters, level_dbfs):
    """tone_figures of the model, and the reconstructed record behind its SNDR."""
    return model.tone_record(parameters, level_dbfs=level_dbfs, tone_hz=TONE_HZ, periods=TONE_PERIODS, seed=SEED)


def sweep(folder, corner):
    """Run the model over the input levels and DC inputs at one corner, and keep the results."""
    from juradm import model

    folder = Path(folder)
    result = {"corner": corner, "failure": "", "levels": [], "dc": []}
    bench = make_log(folder / f"model-{corner}.log")
    try:
        if bench["failure"]:
            raise InputError(f"model bench: {bench['failure']}")
        parameters, data = model_parameters(folder / f"model-{corner}")
        result["parameters"] = data
    except (InputError, model.ModelError, KeyError, TypeError, ValueError) as error:
        result["failure"] = str(error)
        (folder / f"sweep.{corner}.json").write_text(json.dumps(result, indent=1) + "\n")
        say(f"{corner}: no sweep, {error}")
        return

    # Sweep the tone level, keeping the record of the datasheet level
    for level in LEVELS_DBFS:
        entry = {"level_dbfs": level}
        try:
            figures, samples = tone_with_samples(model, parameters, level)
            entry.update({name: float(value) for name, value in figures.items() if np.isscalar(value)})
            if level == SPECTRUM_LEVEL_DBFS:
                np.save(folder / f"spectrum.{corner}.npy", samples)
        except (model.ModelError, ValueError) as error:
            entry["failure"] = str(error)
        result["levels"].append(entry)
        say(f"{corner}: {level:+.0f} dBFS, " + (entry.get("failure") or f"SNDR {entry.get('sndr_db', math.nan):.1f} dB"))

    # Sweep the DC input
    for fraction in MODEL_DC:
        entry = {"dc": fraction}
        try:
            duty, frequency = model.duty_frequency(parameters, fraction * parameters.vdd / 2, seed=SEED)
            entry.update({"duty": float(duty), "f0_mhz": float(frequency) / 1e6})
        except (model.ModelError, ValueError) as error:
            entry["failure"] = str(error)
        result["dc"].append(entry)
    say(f"{corner}: DC sweep, {sum('failure' not in entry for entry in result['dc'])} of {len(MODEL_DC)} points")
    (folder / f"sweep.{corner}.json").write_text(json.dumps(result, indent=1) + "\n")


def read_sweep(folder, corner):
    path = Path(folder) / f"sweep.{corner}.json"
    if not path.is_file():
        raise InputError(f"{path} is missing; run make long-records")
    return json.loads(path.read_text())


# Long records page

def number(value, digits=4):
    return f"{value:.{digits}g}" if isinstance(value, (int, float)) and math.isfinite(value) else "none"


def sweep_rows(sweeps, part, key, points, label, failures, cell):
    """One table row a point of a model sweep, one cell a corner; failed points join failures."""
    rows = []
    for point in points:
        cells = [f"{point:g}"]
        for corner in CORNERS:
            entry = next((entry for entry in sweeps[corner][part] if entry[key] == point), None)
            if sweeps[corner]["failure"] or entry is None:
                cells.append("failed" if sweeps[corner]["failure"] else "not run")
            elif "failure" in entry:
                cells.append("failed")
                failures.append((f"model at {corner}, {label.format(point)}", {"failure": entry["failure"], "tail": ""}))
            else:
                cells.append(cell(entry))
        rows.append(cells)
    return rows


def literal(text):
    return ["::", ""] + ["   " + line for line in text.splitlines()] + [""] if text else []


def records(folder, output, amplitudes):
    folder = Path(folder)
    label = source_of(folder)
    failures = []
    lines = [
        f".. Generated by doc/plots.py from `make long-records` on commit {label}. Do not edit this file by hand.",
        "",
        "Long records",
        "============",
        "",
        "These records are too long for CI. The model bench runs once at each locked corner and "
        "writes the parameters that it measured on the block decks. The event-driven model then "
        f"takes those parameters and plays a {TONE_HZ / 1e6:g} MHz tone for {TONE_PERIODS} tone periods "
        f"after the model's settling time, at input levels from {LEVELS_DBFS[0]:g} to "
        f"{LEVELS_DBFS[-1]:g} dBFS in 3 dB steps, with seed {SEED} and the model's own defaults "
        "otherwise. The transistor records are loop_sine at tt with the drawn blocks extracted, "
        "at the levels listed below, over the bench's own 5 tone periods. They hold no device noise.",
        "",
        "Run ``make long-records`` to regenerate this page.",
        "",
        "Full scale is the nominal VDD/2 of the corner. A level in dBFS is the peak of the tone "
        "against it, so 0 dBFS swings the input from rail to rail. A run that failed is listed "
        "with its reason under Failures.",
        "",
    ]

    # Model bench at each corner
    runs = {corner: bench_run(folder / f"model-{corner}.log", "model")
            for corner in CORNERS}
    names = list(dict.fromkeys(name for run in runs.values() for name in run["figures"]))
    lines += ["Model bench", "-----------", ""]
    if names:
        rows = [[name] + ["failed" if runs[corner]["failure"] else number(runs[corner]["figures"].get(name, math.nan))
                          for corner in CORNERS] for name in names]
        lines += table(["Figure", *CORNERS], rows)
    else:
        lines += ["No run of the model bench printed a figure.", ""]
    failures += [(f"model bench at {corner}", run) for corner, run in runs.items() if run["failure"]]
    for corner, run in runs.items():
        failures += [(f"model bench at {corner}", {"failure": line, "tail": ""}) for line in run.get("missed", [])]

    # Model SNDR against level
    sweeps = {}
    for corner in CORNERS:
        try:
            sweeps[corner] = read_sweep(folder, corner)
        except InputError as error:
            sweeps[corner] = {"failure": str(error), "levels": [], "dc": []}
        if sweeps[corner]["failure"]:
            failures.append((f"model sweep at {corner}", {"failure": sweeps[corner]["failure"], "tail": ""}))
    lines += ["Model, SNDR against input level", "-------------------------------", "",
              "SNDR over 4 MHz in dB, and in parentheses the lowest limit cycle in the record in MHz.", ""]
    rows = sweep_rows(sweeps, "levels", "level_dbfs", LEVELS_DBFS, "{:g} dBFS", failures,
                      lambda entry: f"{number(entry.get('sndr_db'), 3)} ({number(entry.get('lc_min_mhz'), 3)})")
    lines += table(["Level, dBFS", *CORNERS], rows)

    # Figures of the datasheet level
    rows = []
    for corner in CORNERS:
        entry = next((entry for entry in sweeps[corner]["levels"] if entry["level_dbfs"] == SPECTRUM_LEVEL_DBFS), {})
        if sweeps[corner]["failure"] or "sndr_db" not in entry:
            rows.append([corner, *["failed"] * 5])
            continue
        rows.append([corner, *(number(entry.get(name, math.nan)) for name in
                               ("sndr_db", "sndr_loop_db", "hd3_db", "lc_min_mhz", "filter_lc_db"))])
    heading = f"Model at {SPECTRUM_LEVEL_DBFS:g} dBFS"
    lines += [heading, "-" * len(heading), "",
              "Both noise figures are estimates from .noise. The comparator noise moves every trip point "
              "in both columns, and the first SNDR also adds the input-referred noise to the "
              "reconstructed output.", ""]
    lines += table(["Corner", "SNDR, dB", "SNDR with comparator noise only, dB", "HD3, dBc", "Lowest limit cycle, MHz",
                    "Filter at that limit cycle, dB"], rows)

    # Model DC sweep
    lines += ["Model, DC input", "---------------", "",
              "Duty of OUT and, in parentheses, its frequency in MHz, with a DC input given as a "
              "fraction of full scale. The curves of the datasheet read the tt column.", ""]
    rows = sweep_rows(sweeps, "dc", "dc", MODEL_DC, "DC input {:g}", failures,
                      lambda entry: f"{entry['duty']:.4f} ({entry['f0_mhz']:.3g})")
    lines += table(["DC input", *CORNERS], rows)

    # Transistor records
    lines += ["Transistors, loop_sine at tt", "----------------------------", ""]
    rows = []
    for amplitude in amplitudes:
        run = bench_run(folder / f"loop_sine.{amplitude}.log", "loop_sine", ["sndr_db"])
        level = 20 * math.log10(float(amplitude))
        if run["failure"]:
            failures.append((f"loop_sine at tt, amplitude {amplitude}", run))
            rows.append([f"{level:.1f}", amplitude, "failed", "failed"])
        else:
            rows.append([f"{level:.1f}", amplitude, number(run["figures"]["sndr_db"]),
                         number(run["figures"].get("lc_min_mhz", math.nan))])
    lines += table(["Level, dBFS", "Peak, fraction of full scale", "SNDR, dB", "Lowest limit cycle, MHz"], rows)

    lines += ["Failures", "--------", ""]
    if not failures:
        lines += ["Every run finished and printed its figures.", ""]
    for name, run in failures:
        lines += [f"{name}: {run['failure']}.", ""] + literal(run.get("tail", ""))
    Path(output).write_text("\n".join(lines))
    say(f"wrote {output}, {len(failures)} failures")


# Curves

def save(figure, name):
    path = ROOT / "doc" / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    say(f"wrote doc/{name} ({path.stat().st_size // 1024} kB)")


def sine_record(raw, vdd):
    plot = rawfile.read(raw)
    rises, falls = post.output_edges(plot, vdd)
    _, samples = spectrum.sndr_of_edges(rises, falls, post.TONE_HZ, post.SETTLE, post.TONE_PERIODS)
    return plot, samples


def draw_spectrum(samples, title, name, labels=None):
    """Spectrum of one reconstructed record, or of several given as a list with their labels."""
    records = samples if labels else [samples]
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for index, record in enumerate(records):
        count = record.size
        frequency = np.fft.rfftfreq(count, 1 / spectrum.SAMPLE_RATE_HZ)
        power = np.abs(np.fft.rfft(record - record.mean())) ** 2

        # Refer the bins to a full-scale sine, which reconstructs to a peak of 1
        full_scale = (count / 2) ** 2
        axes.plot(frequency[1:] / 1e6, 10 * np.log10(power[1:] / full_scale + 1e-30), lw=0.8,
                  label=labels[index] if labels else None)
    if labels:
        axes.legend(fontsize=8, loc="upper right")
    axes.axvline(spectrum.BAND_HZ / 1e6, color="grey", ls="--", lw=0.8)
    axes.set_xlim(0, 12)
    axes.set_ylim(-140, 0)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBFS")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    save(figure, name)


def draw_waveform(plot, samples, vdd, title, name):
    time = plot["time"].real
    shown = (time >= post.SETTLE) & (time <= post.SETTLE + 1e-6)
    sample_times = post.SETTLE + np.arange(samples.size) / spectrum.SAMPLE_RATE_HZ
    kept = sample_times <= post.SETTLE + 1e-6
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot((time[shown] - post.SETTLE) * 1e9, plot["v(out)"].real[shown] / vdd * 2 - 1, lw=0.5, color="0.6",
              label="OUT")
    axes.plot((sample_times[kept] - post.SETTLE) * 1e9, samples[kept], lw=1.5, label="filtered")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("fraction of full scale")
    axes.set_title(title, fontsize=9)
    axes.legend(loc="upper right", fontsize=8)
    save(figure, name)


def draw_sndr(long_folder, signoff, signoff_name, amplitudes):
    label = source_of(long_folder)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    failed = []
    for corner in CORNERS:
        result = read_sweep(long_folder, corner)
        points = [(entry["level_dbfs"], entry["sndr_db"]) for entry in result["levels"] if "sndr_db" in entry]
        if result["failure"] or not points:
            failed.append(corner)
            continue
        levels, sndr = zip(*points)
        axes.plot(levels, sndr, marker=".", lw=1, label=f"model, {corner}")
        if corner == "tt":
            alone = [(entry["level_dbfs"], entry["sndr_loop_db"]) for entry in result["levels"] if "sndr_loop_db" in entry]
            axes.plot(*zip(*alone), color="C0", ls=":", lw=1, label="model, tt, comparator noise only")

    # Add the transistor records at tt
    transistor = []
    for amplitude in amplitudes:
        run = bench_run(long_folder / f"loop_sine.{amplitude}.log", "loop_sine", ["sndr_db"])
        if run["failure"]:
            failed.append(f"loop_sine at {amplitude} of full scale")
        else:
            transistor.append((20 * math.log10(float(amplitude)), run["figures"]["sndr_db"]))
    if transistor:
        axes.plot(*zip(*transistor), "ks", ms=5, label=f"extracted, tt, long records {label}")
    tone = signoff.get("sndr_tran_tt", {}).get("tt")
    if tone is None:
        raise InputError("the sign-off run has no sndr_tran_tt figure at tt")
    axes.plot([20 * math.log10(0.5)], [tone], "kD", ms=5, label=f"extracted, tt, {signoff_name}")
    axes.axhline(46, color="grey", ls="--", lw=0.8)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR over 4 MHz (dB)")
    note = f"; failed: {', '.join(failed)}" if failed else ""
    axes.set_title(f"SNDR against input level, 1 MHz tone\nModel: long records {label}{note}", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, "sndr_level.png")


def draw_model_spectrum(long_folder):
    label = source_of(long_folder)
    result = read_sweep(long_folder, SPECTRUM_CORNER)
    entry = next((entry for entry in result["levels"] if entry["level_dbfs"] == SPECTRUM_LEVEL_DBFS), {})
    path = Path(long_folder) / f"spectrum.{SPECTRUM_CORNER}.npy"
    if result["failure"] or "sndr_db" not in entry or not path.is_file():
        raise InputError(f"the model record at {SPECTRUM_CORNER} and {SPECTRUM_LEVEL_DBFS:g} dBFS failed or is missing: "
                         f"{result['failure'] or entry.get('failure') or path}")
    title = (f"Model, {SPECTRUM_CORNER}, 1 MHz at {SPECTRUM_LEVEL_DBFS:g} dBFS, {TONE_PERIODS} tone periods\n"
             f"SNDR {entry['sndr_db']:.1f} dB with the .noise estimate, long records {label}")
    draw_spectrum(np.load(path), title, "spectrum_model.png")


def draw_dc(long_folder, dc_folder, points):
    long_label, dc_label = source_of(long_folder), source_of(dc_folder)
    result = read_sweep(long_folder, "tt")
    if result["failure"]:
        raise InputError(f"the model sweep at tt failed: {result['failure']}")
    model_points = [entry for entry in result["dc"] if "duty" in entry]
    measured = []
    for point in points:
        run = bench_run(Path(dc_folder) / f"loop_idle.{point}.log", "loop_idle", ["duty", "f0_mhz"])
        figures = required(run, f"loop_idle at dc = {point}")
        measured.append((float(point), figures["duty"], figures["f0_mhz"]))
    measured = np.array(measured)

    # Refer the duty error to the input, in millivolts of the tt full scale
    full_scale_mv = result["parameters"]["vdd"] / 2 * 1e3
    figure, (transfer, frequency) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    dc = np.array([entry["dc"] for entry in model_points])
    model_error = (2 * np.array([entry["duty"] for entry in model_points]) - 1 - dc) * full_scale_mv
    transfer.plot(dc, model_error, lw=1, label="model, tt")
    transfer.plot(measured[:, 0], (2 * measured[:, 1] - 1 - measured[:, 0]) * full_scale_mv, "ks", ms=4,
                  label="extracted, tt")
    transfer.axhline(0, color="grey", ls="--", lw=0.8)
    transfer.set_xlabel("DC input (fraction of full scale)")
    transfer.set_ylabel("(2α/T - 1 - input) x VDD/2 (mV)")
    frequency.plot(dc, [entry["f0_mhz"] for entry in model_points], lw=1, label="model, tt")
    frequency.plot(measured[:, 0], measured[:, 2], "ks", ms=4, label="extracted, tt")
    idle = measured[np.argmin(np.abs(measured[:, 0])), 2]
    span = np.linspace(-0.8, 0.8, 81)
    frequency.plot(span, idle * (1 - span ** 2), color="grey", ls="--", lw=0.8, label="f0 (1 - x²)")
    frequency.set_xlabel("DC input (fraction of full scale)")
    frequency.set_ylabel("limit cycle (MHz)")
    for axes in (transfer, frequency):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
    figure.suptitle(f"Duty and limit cycle of OUT against DC input at tt\nModel: long records {long_label}. "
                    f"Extracted: loop_idle, make dc-sweep {dc_label}", fontsize=9)
    save(figure, "dc_transfer.png")
    return measured


def mismatch_delays(values, corner):
    """Comparator delay of each mismatch sample at one corner, from the sign-off's values."""
    samples = values.get("comp_delay_mismatch", {})
    delays = np.array([value for where, value in samples.items() if where.startswith(f"{corner} sample ")])
    if delays.size == 0:
        raise InputError(f"the sign-off run has no comp_delay_mismatch samples at {corner}")
    return delays


def draw_mismatch(folder, values, signoff_name):
    offsets = offset_samples(folder)
    figure, (offset, delay) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    offset.hist(offsets, bins=10, color="C0", edgecolor="white")
    offset.set_xlabel("input offset at tt (mV)")
    offset.set_ylabel("samples")
    offset.set_title(f"{offsets.size} samples, mean {offsets.mean():.2f} mV, sigma {np.std(offsets, ddof=1):.2f} mV",
                     fontsize=9)

    # Delay histograms of both corners on one axis
    worst = []
    for corner, colour in (("tt", "C1"), ("slow_hot", "C3")):
        delays = mismatch_delays(values, corner)
        delay.hist(delays, bins=10, color=colour, edgecolor="white", alpha=0.8,
                   label=f"{corner}: {delays.size} samples, worst {delays.max():.3f} ns")
        worst.append(delays.max())
    delay.axvline(1.0, color="grey", ls="--", lw=0.8)
    delay.set_xlabel("comparator delay at 10 mV (ns)")
    delay.legend(fontsize=7, loc="upper left")
    for axes in (offset, delay):
        axes.grid(alpha=0.3)
    figure.suptitle(f"Mismatch, extracted: loop_idle at tt and comp_step at tt and slow_hot\n{signoff_name}",
                    fontsize=9)
    save(figure, "mismatch.png")
    return offsets, worst


def draw_corners(schematic_folder, values, signoff_name):
    schematic_label = source_of(schematic_folder)
    rows = {"f0": ("loop_idle", "f0_mhz", "f0_idle"), "delay": ("comp_step", "delay_ns", "comp_delay")}
    found = {}
    for key, (bench, name, row) in rows.items():
        schematic, extracted = [], []
        for corner in CORNERS:
            run = bench_run(Path(schematic_folder) / f"{bench}.{corner}.log", bench, [name])
            schematic.append(required(run, f"{bench} on the schematic at {corner}")[name])
            if corner not in values.get(row, {}):
                raise InputError(f"the sign-off run has no {row} figure at {corner}")
            extracted.append(values[row][corner])
        found[key] = (schematic, extracted)

    figure, axes = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    place = np.arange(len(CORNERS))
    for panel, key, unit, limits in ((axes[0], "f0", "idle limit cycle f0 (MHz)", (20, 70)),
                                     (axes[1], "delay", "comparator delay at 10 mV (ns)", (1.0,))):
        schematic, extracted = found[key]
        panel.bar(place - 0.2, schematic, 0.4, label=f"schematic, make schematic-corners {schematic_label}")
        panel.bar(place + 0.2, extracted, 0.4, label=f"extracted, {signoff_name}")
        for limit in limits:
            panel.axhline(limit, color="grey", ls="--", lw=0.8)
        panel.set_xticks(place, CORNERS)
        panel.set_ylabel(unit)
        panel.grid(alpha=0.3, axis="y")
    axes[0].legend(fontsize=7, loc="upper left")
    figure.suptitle("Schematic and extraction at each corner, no mismatch", fontsize=9)
    save(figure, "corners.png")
    return found


def check_inputs(arguments):
    """Raise on the first missing input, before any picture is redrawn."""
    needed = [ROOT / "doc" / f"layout_{cell}.png" for cell in ("juradm_rc", "juradm_ota", "juradm_cmp")]
    needed += [arguments.signoff / "report.json", arguments.signoff / "spec/values.csv",
               arguments.signoff / "spec/loop_sine/tt/loop_sine.raw"]
    needed += [folder / "source.json" for folder in (arguments.long, arguments.dc, arguments.schematic)]
    needed += [arguments.long / f"sweep.{corner}.json" for corner in CORNERS]
    needed += [arguments.long / f"loop_sine.{amplitude}.log" for amplitude in arguments.amplitudes]
    needed += [arguments.dc / f"loop_idle.{point}.log" for point in arguments.dc_points]
    needed += [arguments.schematic / f"{bench}.{corner}.log" for bench in ("loop_idle", "comp_step") for corner in CORNERS]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        raise InputError("missing inputs, so no curve was redrawn: " + ", ".join(missing))


def curves(arguments):
    check_inputs(arguments)
    signoff_name = signoff_label(arguments.signoff)
    say(f"sign-off figures from {arguments.signoff} ({signoff_name})")
    values = signoff_values(arguments.signoff)

    raw = Path(arguments.signoff) / "spec/loop_sine/tt/loop_sine.raw"
    plot, samples = sine_record(raw, 1.2)
    sndr = spectrum.sndr_db(samples, spectrum.SAMPLE_RATE_HZ, post.TONE_HZ)
    draw_spectrum(samples, f"Extracted, loop_sine at tt, 1 MHz at -6 dBFS, SNDR {sndr:.1f} dB\n{signoff_name}",
                  "spectrum.png")
    draw_waveform(plot, samples, 1.2, f"Extracted, loop_sine at tt: OUT and its 6 MHz reconstruction\n{signoff_name}",
                  "waveform.png")

    draw_sndr(arguments.long, values, signoff_name, arguments.amplitudes)
    draw_model_spectrum(arguments.long)
    draw_dc(arguments.long, arguments.dc, arguments.dc_points)
    draw_mismatch(arguments.signoff, values, signoff_name)
    draw_corners(arguments.schematic, values, signoff_name)


def main():
    parser = argparse.ArgumentParser(description="datasheet curves and long records")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("stamp").add_argument("folder", type=Path)
    command = commands.add_parser("sweep")
    command.add_argument("folder", type=Path)
    command.add_argument("corner", choices=CORNERS)
    command = commands.add_parser("records")
    command.add_argument("folder", type=Path)
    command.add_argument("output", type=Path)
    command.add_argument("--amplitudes", nargs="+", required=True)
    command = commands.add_parser("curves")
    command.add_argument("--signoff", type=Path, required=True, help="folder of a sign-off run")
    command.add_argument("--long", type=Path, required=True, help="folder of make long-records")
    command.add_argument("--amplitudes", nargs="+", required=True, help="loop_sine amplitudes of the long records")
    command.add_argument("--dc", type=Path, required=True, help="folder of make dc-sweep")
    command.add_argument("--dc-points", nargs="+", required=True)
    command.add_argument("--schematic", type=Path, required=True, help="folder of make schematic-corners")
    arguments = parser.parse_args()

    try:
        if arguments.command == "stamp":
            stamp(arguments.folder)
        elif arguments.command == "sweep":
            sweep(arguments.folder, arguments.corner)
        elif arguments.command == "records":
            records(arguments.folder, arguments.output, arguments.amplitudes)
        else:
            curves(arguments)
    except (InputError, OSError, ValueError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
