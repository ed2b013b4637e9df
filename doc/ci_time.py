#!/usr/bin/env python3
"""CPU time of two CI runs"""

import argparse
import re
import resource
import subprocess
import sys
import time
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

from crossings import table  # noqa: E402

PAGE = ROOT / "doc" / "ci_time.rst"
TIME_FILE = "ci_time.txt"
LOG_FILE = "ci_time.log"
TIME_KEYS = ("commit", "status", "user_s", "system_s", "wall_s")
TIME_LINE = re.compile(r"^(\w+) = (\S+)$")
PAIR_BENCHES = ("iq_gain", "iq_tone", "iq_idle")
PAIR_FAULTS = ("pair_coupling",)

ABOUT = """\
Both runs are the whole CI script, ``bash .ci/run``, in clean clones of commits {landed}
(landed) and {new} (new) with an empty HOME. They ran on one machine in one session, one
after the other, from ``make ci-time LANDED={landed}``. A total is the user and system CPU
time of the script and of every process below it, which getrusage counts for the children
that have ended, and the wall time of the script. The bench table reads each simulation's
CPU time from the sign-off's run folder instead. Every simulation is one ngspice process on
one thread, so its CPU time is the span from the birth of its run.log to its last change
(command.log for the model bench), plus the time that its post script ran after that, as
``stat -c '%W %Y'`` gives them. The tables, tests, layout, DRC, LVS and extraction are in
the totals only. Machines of one kind differ by up to 2 times from session to session, so
compare the two runs only as a ratio.
"""


class TimeError(ValueError):
    pass


@dataclass
class Run:
    configuration: str
    bench: str
    origin: str
    seconds: float

    @property
    def row(self):
        if not self.origin:
            return self.bench
        if self.origin.startswith("clean-"):
            return f"{self.bench}, clean rerun of the {self.origin.removeprefix('clean-')} check"
        return f"{self.bench}, fault {self.origin}"


def progress(message):
    print(f"ci_time: {message}", file=sys.stderr, flush=True)


# Timing of a whole CI run

def timed(command, folder, log):
    """Run command in folder with its output in log. Return (status, user s, system s, wall s) of all its processes."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as output:
        status = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT).returncode
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return status, after.ru_utime - before.ru_utime, after.ru_stime - before.ru_stime, wall


def commit_of(folder):
    done = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short=7", "HEAD"], capture_output=True, text=True)
    if done.returncode:
        raise TimeError(f"{folder}: no git commit: {done.stderr.strip()}")
    return done.stdout.strip()


def write_times(path, commit, status, user, system, wall):
    # Write the whole file under another name first, so a cut run leaves no partial record.
    text = (f"commit = {commit}\nstatus = {status}\nuser_s = {user:.2f}\n"
            f"system_s = {system:.2f}\nwall_s = {wall:.2f}\n")
    part = Path(f"{path}.part")
    part.write_text(text)
    part.replace(path)


def read_times(path):
    """The commit, status and seconds of one timed run. A missing, garbled or truncated file fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TimeError(f"{path}: no time file: {error}") from None
    if not text.endswith("\n"):
        raise TimeError(f"{path}: truncated time file")
    found = {}
    for line in text.splitlines():
        match = TIME_LINE.match(line)
        if not match or match[1] not in TIME_KEYS or match[1] in found:
            raise TimeError(f"{path}: unreadable line {line!r}")
        found[match[1]] = match[2]
    missing = [key for key in TIME_KEYS if key not in found]
    if missing:
        raise TimeError(f"{path}: truncated time file, no {', '.join(missing)}")
    try:
        record = {"commit": found["commit"], "status": int(found["status"]),
                  **{key: float(found[key]) for key in TIME_KEYS[2:]}}
    except ValueError as error:
        raise TimeError(f"{path}: {error}") from None
    if min(record["user_s"], record["system_s"], record["wall_s"]) < 0:
        raise TimeError(f"{path}: negative time")
    return record


# Simulations in the run folders

def stamps(paths):
    """Birth and last change of each file, in seconds."""
    done = subprocess.run(["stat", "-c", "%W %Y %n", "--", *map(str, paths)], capture_output=True, text=True)
    if done.returncode:
        raise TimeError(f"stat failed: {done.stderr.strip()[:300]}")
    found = {}
    for line in done.stdout.splitlines():
        birth, change, name = line.split(" ", 2)
        if birth in ("0", "-"):
            raise TimeError(f"{name}: the file system keeps no birth time")
        found[Path(name)] = (float(birth), float(change))
    return found


def configurations(folder):
    """The run folders of the configurations inside a sign-off folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise TimeError(f"{folder}: no such folder")
    found = sorted(path for path in folder.iterdir() if (path / ".signoff").exists())
    if not found:
        raise TimeError(f"{folder}: holds no sign-off run folder")
    return found


def bench_logs(folder):
    """(log, bench, origin) of every simulation and fault build below one configuration's run folder.

    A fault's run.log is the log of a nested sign-off run, whose simulations are counted below
    it in run/, so it is left out.
    """
    found = []
    for log in sorted(folder.rglob("*.log")):
        parts = log.relative_to(folder).parts
        origin = ""
        while len(parts) > 3 and parts[0] == "faults" and parts[2] == "run":
            origin, parts = parts[1], parts[3:]
        if log.name == "run.log" and (log.parent / "run" / ".signoff").exists():
            continue
        if parts[0] == "spec" and len(parts) == 4 and log.name in ("run.log", "command.log"):
            found.append((log, parts[1], origin))
        elif parts[0] == "faults" and len(parts) == 3 and log.name == "build.log":
            found.append((log, "fault build", parts[1]))
    return found


def post_seconds(times, log):
    """Seconds that the post script beside a log ran after the simulation had ended.

    signoff may start a point's post script only after the next simulation, so the time from
    the end of the run.log to the post.log's birth is left out.
    """
    post_log = log.parent / "post.log"
    if post_log not in times:
        return 0.0
    birth, change = times[post_log]
    return max(0.0, change - max(birth, times[log][1]))


def read_runs(folder):
    """Every simulation of every configuration in a sign-off folder."""
    runs = []
    for configuration in configurations(folder):
        logs = bench_logs(configuration)
        if not logs:
            raise TimeError(f"{configuration}: holds no run log")
        for log, *_ in logs:
            if not log.is_file():
                raise TimeError(f"{log}: unreadable log")
        posts = [log.parent / "post.log" for log, *_ in logs if (log.parent / "post.log").is_file()]
        times = stamps([log for log, *_ in logs] + posts)
        for log, bench, origin in logs:
            birth, end = times[log]
            if end < birth:
                raise TimeError(f"{log}: changed before it was made")
            runs.append(Run(configuration.name, bench, origin, end - birth + post_seconds(times, log)))
    return runs


def cpu(runs):
    return sum(run.seconds for run in runs)


def pair_runs(runs):
    """The runs of the I/Q pair's benches, and every run that its fault makes."""
    return [run for run in runs if run.bench in PAIR_BENCHES or run.origin in PAIR_FAULTS]


def bench_rows(landed, new):
    """Configuration, bench, runs and CPU minutes of both runs, the slowest of the new run first in each configuration."""
    groups = defaultdict(lambda: ([], []))
    for side, runs in enumerate((landed, new)):
        for run in runs:
            groups[(run.configuration, run.row)][side].append(run)
    rows = []
    for configuration, bench in sorted(groups, key=lambda key: (key[0], -cpu(groups[key][1]), -cpu(groups[key][0]))):
        old_runs, new_runs = groups[(configuration, bench)]
        rows.append([configuration, bench, f"{len(old_runs)}/{len(new_runs)}",
                     f"{cpu(old_runs) / 60:.1f}", f"{cpu(new_runs) / 60:.1f}"])
    return rows


# Page

def total_line(record):
    return f"Total: {(record['user_s'] + record['system_s']) / 60:.1f} CPU-min, {record['wall_s'] / 60:.1f} min wall"


def clone_figures(clone):
    """The time record and the simulations of one clone's CI run. A failed run fails here."""
    record = read_times(Path(clone) / TIME_FILE)
    if record["status"]:
        raise TimeError(f"{clone}: .ci/run failed with status {record['status']}; see {Path(clone) / LOG_FILE}")
    return record, read_runs(Path(clone) / "build" / "signoff")


def pair_line(landed, new_runs):
    """The share of the I/Q pair's simulations in the new run, against the landed run's total."""
    runs = pair_runs(new_runs)
    if not runs:
        return []
    share = cpu(runs) / (landed["user_s"] + landed["system_s"])
    return [f"The I/Q pair's benches ({', '.join(PAIR_BENCHES)}) and its fault ({', '.join(PAIR_FAULTS)}) "
            f"take {cpu(runs) / 60:.1f} CPU-min over {len(runs)} simulations in the new run, {share:.2f} of the "
            "landed run's CPU time.", ""]


def page_text(landed_clone, new_clone, note=""):
    landed, landed_runs = clone_figures(landed_clone)
    new, new_runs = clone_figures(new_clone)
    ratio = (new["user_s"] + new["system_s"]) / (landed["user_s"] + landed["system_s"])
    rows = bench_rows(landed_runs, new_runs)
    slowest = max(rows, key=lambda row: float(row[4]))
    lines = [".. Generated by doc/ci_time.py from make ci-time. Do not edit this file by hand.", "",
             "CI time", "=======", "",
             *ABOUT.format(landed=landed["commit"], new=new["commit"]).strip().split("\n"), "",
             *([note.strip(), ""] if note.strip() else []),
             f"Landed run, commit {landed['commit']}:", "", total_line(landed), "",
             f"New run, commit {new['commit']}:", "", total_line(new), "",
             f"The new run takes {ratio:.2f} of the landed run's CPU time.", "",
             *pair_line(landed, new_runs),
             "Benches", "-------", "",
             "Runs gives the count of the landed and of the new run. A fault reruns its row at every corner "
             "of the row and has rows of its own, and a clean rerun repeats a check without the fault where "
             "the copy of the project lacks some built files. "
             f"The slowest bench of the new run is {slowest[1]} in {slowest[0]}, {slowest[4]} CPU-min.", ""]
    lines += table(["Configuration", "Bench", "Runs", "Landed CPU-min", "New CPU-min"], rows)
    return "\n".join(lines).rstrip() + "\n", ratio


def main():
    parser = argparse.ArgumentParser(description="CPU time of two CI runs")
    actions = parser.add_subparsers(dest="action", required=True)
    run = actions.add_parser("time", help="run a command in a clone and record its CPU and wall time there")
    run.add_argument("clone", type=Path)
    run.add_argument("command", nargs=argparse.REMAINDER)
    page = actions.add_parser("page", help="write the page from the clones of the landed and the new run")
    page.add_argument("landed", type=Path)
    page.add_argument("new", type=Path)
    page.add_argument("--out", type=Path, default=PAGE)
    page.add_argument("--note", default="", help="a paragraph on how these two runs departed from the usual order")
    arguments = parser.parse_args()

    try:
        if arguments.action == "time":
            if not arguments.command:
                parser.error("time needs a command")
            commit = commit_of(arguments.clone)
            progress(f"running {' '.join(arguments.command)} in {arguments.clone} ({commit}), log in {LOG_FILE}")
            status, user, system, wall = timed(arguments.command, arguments.clone, arguments.clone / LOG_FILE)
            write_times(arguments.clone / TIME_FILE, commit, status, user, system, wall)
            progress(f"{commit}: status {status}, {(user + system) / 60:.1f} CPU-min, {wall / 60:.1f} min wall")
            return status

        progress(f"reading {arguments.landed} and {arguments.new}")
        text, ratio = page_text(arguments.landed, arguments.new, arguments.note)
        arguments.out.write_text(text)
        progress(f"new/landed CPU time {ratio:.2f}, written to {arguments.out}")
        return 0
    except (TimeError, OSError) as error:
        print(f"Error: ci_time: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
