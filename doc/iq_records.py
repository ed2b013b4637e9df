#!/usr/bin/env python3
"""I/Q pair records"""

import argparse
import json
import math
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))

import ci_time  # noqa: E402
import crossings  # noqa: E402
import plots  # noqa: E402

BENCH = "iq_tone"
CORNER = "tt"
SAMPLES = 10
MISMATCH_RUN = "iq_tone.mismatch"
VDD = 1.2
PAGE = ROOT / "doc" / "iq_records.rst"
PLOT = "iq_spectrum.png"
RUN_LOGS = ("run.log", "post.log")
TAIL_LINES = 8
FIGURE_LINE = re.compile(r"(\w+)\s*=\s*(.*)")
POINT = re.compile(rf"{CORNER}(?:_sample_(\d+)|_amplitude_\S+)?")

# figures of each run, in table order, with their significant digits
FIGURES = (
    ("sndr_i_db", "SNDR I, dB", 4),
    ("sndr_q_db", "SNDR Q, dB", 4),
    ("iq_gain_ratio", "Gain Q/I", 6),
    ("phase_err_deg", "Phase error, deg", 3),
    ("irr_db", "IRR, dB", 4),
    ("f0_i_mhz", "f0 I, MHz", 4),
    ("f0_q_mhz", "f0 Q, MHz", 4),
)
NAMES = tuple(name for name, _, _ in FIGURES)
DIGITS = {name: digits for name, _, digits in FIGURES}

ABOUT = """\
These runs are too long for CI. Each is iq_tone at tt on juradm_iq, with juradm_rc, juradm_ota
and juradm_cmp extracted and the bias and the driver as schematics with estimated wire loads,
as in the sign-off. VDD comes through the bench's damped package model, I is a cosine and Q a
sine of 1 MHz, and no record holds device noise. The mismatch run plays both tones at -6 dBFS
and draws {samples} fixed seeds beside the nominal run. The level runs give the peak of both
tones as a fraction of full scale, the nominal VDD/2.
"""

CPU_NOTE = """\
Each simulation is one ngspice process on one thread, so its CPU time is the span from the birth
of its run.log to its last change, plus the time that the post script ran after it, as doc/ci_time.py
reads them from the run folder. Wall time is that of the whole ``signoff sim`` command.
"""


class RecordError(ValueError):
    """A log or a run folder that can't be read."""


def say(text):
    print(f"iq_records: {text}", flush=True)


# Figures of one run

def read_figures(text, names=NAMES):
    """The named figures in the 'name = value' lines of a log.

    A named figure printed with a value that is not a finite number, or twice with two
    values, raises RecordError. Lines of other names are left alone.
    """
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match or match[1] not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise RecordError(f"unreadable line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"{match[1]} is {match[2]}")
        if found.get(match[1], value) != value:
            raise RecordError(f"{match[1]} printed twice, as {found[match[1]]:g} and {value:g}")
        found[match[1]] = value
    return found


def error_line(text):
    """The last line of a log that reports an error, if any."""
    lines = [line.strip() for line in text.splitlines() if re.search(r"error|abort|too small", line, re.I)]
    return lines[-1] if lines else ""


def read_point(folder, names=NAMES):
    """Figures of one run folder (tt or tt_sample_N), or the reason it failed."""
    folder = Path(folder)
    logs = [folder / name for name in RUN_LOGS if (folder / name).is_file()]
    point = {"name": folder.name, "figures": {}, "failure": "", "tail": ""}
    if not logs:
        point["failure"] = f"{folder} holds no run.log"
        return point
    text = "\n".join(log.read_text(errors="replace") for log in logs)
    point["tail"] = "\n".join(text.splitlines()[-TAIL_LINES:])
    try:
        point["figures"] = read_figures(text, names)
    except RecordError as error:
        point["failure"] = str(error)
        return point
    missing = [name for name in names if name not in point["figures"]]
    if missing:
        reason = error_line(text)
        point["failure"] = f"printed no {', '.join(missing)}" + (f" ({reason})" if reason else "")
    return point


def point_order(name):
    match = POINT.fullmatch(name)
    return (0, 0, name) if match is None else (1, int(match[1] or 0), name)


def cpu_seconds(out):
    """CPU seconds of every simulation in one signoff sim output folder, by run folder name."""
    logs = [(log, bench) for log, bench, _ in ci_time.bench_logs(Path(out)) if bench == BENCH]
    if not logs:
        return {}
    posts = [log.parent / "post.log" for log, _ in logs if (log.parent / "post.log").is_file()]
    times = ci_time.stamps([log for log, _ in logs] + posts)
    return {log.parent.name: times[log][1] - times[log][0] + ci_time.post_seconds(times, log) for log, _ in logs}


def read_run(folder, label, expected):
    """One make rule's signoff sim: its exit, wall time, run folders and CPU time.

    expected lists the run folders that the command must leave; one that is missing is a
    failed point.
    """
    log = Path(folder) / f"{label}.log"
    run = plots.make_log(log)
    run.update(label=label, points=[], wall_s=math.nan, cpu_s={})
    if log.is_file():
        seconds = [line.split("=", 1)[1].strip() for line in log.read_text(errors="replace").splitlines()
                   if line.startswith("seconds =")]
        if seconds and seconds[-1].isdigit():
            run["wall_s"] = float(seconds[-1])
    out = Path(folder) / label
    found = {path.name: path for path in sorted((out / "spec" / BENCH).glob("*")) if path.is_dir()}
    for name in sorted(set(expected) | set(found), key=point_order):
        if name in found:
            run["points"].append(read_point(found[name]))
        else:
            run["points"].append({"name": name, "figures": {}, "tail": "", "absent": True,
                                  "failure": "no run folder; the simulation did not start or was cut"})
    try:
        run["cpu_s"] = cpu_seconds(out) if out.is_dir() else {}
    except ci_time.TimeError as error:
        run["failure"] = run["failure"] or f"no CPU time: {error}"
    if run["status"] not in (None, 0) and not run.get("missed") and not run["failure"]:
        run["failure"] = f"signoff exited with status {run['status']}"
    failed = sum(1 for point in run["points"] if point["failure"])
    say(f"{label}: {len(run['points'])} runs, {failed} failed" + (f", {run['failure']}" if run["failure"] else ""))
    return run


# Page

def cells(point, names=NAMES):
    if point["failure"]:
        return ["failed"] * len(names)
    return [plots.number(point["figures"][name], DIGITS.get(name, 4)) for name in names]


def seconds_text(value):
    return f"{value:.0f}" if math.isfinite(value) else "none"


def mismatch_summary(points):
    """Mean, sigma and worst of each figure over the samples that finished."""
    finished = [point for point in points if point["name"] != CORNER and not point["failure"]]
    if len(finished) < 2:
        return [], len(finished)
    rows = []
    for name, heading, digits in FIGURES:
        values = [point["figures"][name] for point in finished]
        rows.append([heading, *(plots.number(value, digits) for value in
                                (statistics.mean(values), statistics.stdev(values), min(values), max(values)))])
    return rows, len(finished)


def command_of(label, amplitude=None, jobs="N"):
    if amplitude is None:
        return f"signoff sim signoff/juradm.toml {BENCH} --corner {CORNER} --samples {SAMPLES} -j {jobs}"
    return f"signoff sim signoff/juradm.toml {BENCH} --corner {CORNER} --at amplitude={amplitude} --samples 0 -j 1"


def page_text(folder, amplitudes):
    """The page and the count of failures."""
    folder = Path(folder)
    headings = [heading for _, heading, _ in FIGURES]
    failures = []

    def note_failures(run):
        if run["failure"]:
            failures.append((f"{run['label']}", run["failure"], run.get("tail", "")))
        for point in run["points"]:
            if point["failure"] and not (run["failure"] and point.get("absent")):
                failures.append((f"{run['label']}, {point['name']}", point["failure"], point["tail"]))
        for line in run.get("missed", []):
            failures.append((run["label"], line, ""))

    lines = [".. Generated by doc/iq_records.py from `make iq-records`. Do not edit this file by hand.", "",
             "I/Q pair records", "================", "",
             *ABOUT.format(samples=SAMPLES).strip().split("\n"), "",
             "Run ``make iq-records`` to regenerate this page and doc/iq_spectrum.png. ``JOBS`` (default 2) "
             "sets the number of simulations at once.", "",
             *crossings.source_text(folder)]

    # Mismatch samples
    expected = [CORNER] + [f"{CORNER}_sample_{index}" for index in range(1, SAMPLES + 1)]
    mismatch = read_run(folder, MISMATCH_RUN, expected)
    note_failures(mismatch)
    lines += ["Mismatch at tt", "--------------", "",
              f"Run ``{command_of(MISMATCH_RUN)}``. The row tt holds no mismatch.", ""]
    rows = [[point["name"], *cells(point), seconds_text(mismatch["cpu_s"].get(point["name"], math.nan))]
            for point in mismatch["points"]]
    lines += crossings.table(["Run", *headings, "CPU-s"], rows)
    summary, count = mismatch_summary(mismatch["points"])
    if summary:
        lines += [f"Over the {count} samples that finished:", ""]
        lines += crossings.table(["Figure", "Mean", "Sigma", "Lowest", "Highest"], summary)
    else:
        lines += ["Fewer than two samples finished, so there is no summary.", ""]

    # Input level
    levels = []
    rows = []
    for amplitude in amplitudes:
        label = f"{BENCH}.{amplitude}"
        run = read_run(folder, label, [f"{CORNER}_amplitude_{amplitude}"])
        note_failures(run)
        levels.append(run)
        point = run["points"][0]
        rows.append([amplitude, f"{20 * math.log10(float(amplitude)):.1f}", *cells(point),
                     seconds_text(sum(run["cpu_s"].values()) if run["cpu_s"] else math.nan)])
    lines += ["Input level at tt", "-----------------", "",
              "Each level is one run, ``" + command_of("", "X") + "`` with X the peak as a fraction "
              "of full scale, with no mismatch.", ""]
    lines += crossings.table(["Peak", "Level, dBFS", *headings, "CPU-s"], rows)

    # CPU time
    rows = []
    total_cpu, total_wall = 0.0, 0.0
    for run in [mismatch, *levels]:
        cpu = sum(run["cpu_s"].values())
        total_cpu += cpu
        total_wall += run["wall_s"] if math.isfinite(run["wall_s"]) else 0.0
        rows.append([run["label"], str(len(run["cpu_s"])), f"{cpu / 60:.1f}", seconds_text(run["wall_s"])])
    rows.append(["Total", str(sum(len(run["cpu_s"]) for run in [mismatch, *levels])), f"{total_cpu / 60:.1f}",
                 seconds_text(total_wall)])
    lines += ["CPU time", "--------", "", *CPU_NOTE.strip().split("\n"), ""]
    lines += crossings.table(["Command", "Simulations", "CPU-min", "Wall, s"], rows)

    lines += ["Failures", "--------", ""]
    if not failures:
        lines += ["Every run finished and printed its figures.", ""]
    for label, reason, tail in failures:
        lines += [f"{label}: {reason}.", ""] + plots.literal(tail)
    return "\n".join(lines).rstrip() + "\n", len(failures), total_cpu


def report(folder, output, amplitudes):
    text, failed, total_cpu = page_text(folder, amplitudes)
    Path(output).write_text(text)
    say(f"wrote {output}, {failed} failures, {total_cpu / 60:.1f} CPU-min in all")
    return 1 if failed else 0


# Spectrum plot

def spectrum_plot(folder):
    """Both outputs' spectra from the nominal run of the mismatch command."""
    from juradm import iq, rawfile, spectrum

    run_folder = Path(folder) / MISMATCH_RUN / "spec" / BENCH / CORNER
    point = read_point(run_folder)
    if point["failure"]:
        raise RecordError(f"the nominal run in {run_folder} failed: {point['failure']}")
    plot = rawfile.read(run_folder / f"{BENCH}.raw")
    records = []
    for channel in ("i", "q"):
        rises, falls = iq.channel_edges(plot, VDD, channel)
        _, samples = spectrum.sndr_of_edges(rises, falls, iq.TONE_HZ, iq.TONE_START, iq.TONE_PERIODS,
                                            iq.TONE_FILTER_SETTLE)
        records.append(samples)

    figures = point["figures"]
    title = (f"Extracted, iq_tone at tt, cos and sin of 1 MHz at -6 dBFS, SNDR {figures['sndr_i_db']:.1f} (I) and "
             f"{figures['sndr_q_db']:.1f} dB (Q)\nmake iq-records, {source_label(folder)}, nominal run")
    plots.draw_spectrum(records, title, PLOT, labels=["OUTI", "OUTQ"])


def source_label(folder):
    """Commit of the runs, marked when files differed from it."""
    path = Path(folder) / "source.json"
    if not path.is_file():
        raise RecordError(f"{path} is missing, so the commit of these runs is unknown")
    record = json.loads(path.read_text())
    return record["commit"] + (" with changed files" if record["changed"] else "")


def main():
    parser = argparse.ArgumentParser(description="I/Q pair records")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("stamp").add_argument("folder", type=Path)
    command = commands.add_parser("report")
    command.add_argument("folder", type=Path)
    command.add_argument("--out", type=Path, default=PAGE)
    command.add_argument("--amplitudes", nargs="+", required=True)
    commands.add_parser("spectrum").add_argument("folder", type=Path)
    arguments = parser.parse_args()

    try:
        if arguments.command == "stamp":
            arguments.folder.mkdir(parents=True, exist_ok=True)
            crossings.stamp(arguments.folder)
            return 0
        if arguments.command == "spectrum":
            spectrum_plot(arguments.folder)
            return 0
        return report(arguments.folder, arguments.out, arguments.amplitudes)
    except (RecordError, plots.InputError, OSError, ValueError) as error:
        print(f"iq_records: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
