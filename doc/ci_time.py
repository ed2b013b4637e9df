#!/usr/bin/env python3
"""CPU time of the sign-off benches"""

import argparse
import re
import shlex
import statistics
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))

from juradm import post, rawfile, spectrum  # noqa: E402
from crossings import table  # noqa: E402

PAGE = Path("doc/ci_time.rst")
SINE_STARTS = (1.5e-6, 1.8e-6, 2.0e-6)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
SAMPLE = re.compile(r"_sample_\d+$")
COMPARED = ["f0_mhz", "duty", "offset_mv", "power_mw", "sndr_db", "t_osc_us"]


class TimeError(ValueError):
    pass


@dataclass
class Run:
    configuration: str
    bench: str
    origin: str
    point: str
    seconds: float
    birth: float
    end: float

    @property
    def kind(self):
        if self.origin:
            return "fault" if not self.origin.startswith("clean-") else "clean rerun"
        return "sample" if SAMPLE.search(self.point) else "corner"


class Folders:
    """Labels of the run folders, and the form in which the page shows each path.

    A path inside the project is shown relative to it. A path elsewhere is shown under the
    placeholder of the labelled folder that holds it (LANDED, NEW, RUN1, ...), so the page
    names no folder of the machine that made it.
    """

    def __init__(self, landed, new, others=()):
        self.entries = [("LANDED", Path(landed[0]), landed[1]), ("NEW", Path(new[0]), new[1])]
        for number, (label, folder) in enumerate(others, 1):
            self.entries.append((f"RUN{number}", Path(folder), label))

    def _holder(self, path):
        resolved = Path(path).resolve()
        found = [(placeholder, folder, label) for placeholder, folder, label in self.entries
                 if resolved == folder.resolve() or folder.resolve() in resolved.parents]
        return max(found, key=lambda entry: len(entry[1].resolve().parts), default=None)

    def label(self, path):
        holder = self._holder(path)
        if holder is None:
            raise TimeError(f"{path}: lies in no labelled folder; name it with --folder LABEL FOLDER")
        return holder[2]

    def show(self, path):
        resolved = Path(path).resolve()
        if resolved == ROOT or ROOT in resolved.parents:
            return str(resolved.relative_to(ROOT))
        holder = self._holder(path)
        if holder is None:
            raise TimeError(f"{path}: lies outside the project and in no labelled folder; name it with --folder")
        rest = resolved.relative_to(holder[1].resolve())
        return holder[0] if rest == Path(".") else f"{holder[0]}/{rest}"

    def placeholders(self):
        """(placeholder, label) of every labelled folder that lies outside the project."""
        return [(placeholder, label) for placeholder, folder, label in self.entries
                if not (folder.resolve() == ROOT or ROOT in folder.resolve().parents)]


def progress(message):
    print(message, file=sys.stderr, flush=True)


def times(paths):
    """Birth and last change of each file, in seconds."""
    if not paths:
        return {}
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


def read_log(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise TimeError(f"{path}: unreadable log: {error}") from None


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
    """(log, bench, origin, point) of every simulation and fault build below one configuration's run folder.

    A fault's run.log is the log of a nested sign-off run, whose own simulations are counted
    below it in run/, so it is left out.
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
            found.append((log, parts[1], origin, parts[2]))
        elif parts[0] == "faults" and len(parts) == 3 and log.name == "build.log":
            found.append((log, "fault build", parts[1], ""))
    return found


def read_runs(folder):
    """Every run of every configuration in a sign-off folder."""
    runs = []
    for configuration in configurations(folder):
        logs = bench_logs(configuration)
        if not logs:
            raise TimeError(f"{configuration}: holds no run log")
        extra = [log.parent / "post.log" for log, *_ in logs if (log.parent / "post.log").is_file()]
        stamps = times([log for log, *_ in logs] + extra)
        for log, bench, origin, point in logs:
            read_log(log)
            birth, end = stamps[log]
            if end < birth:
                raise TimeError(f"{log}: changed before it was made")
            seconds = end - birth + post_seconds(stamps, log)
            end = max(end, stamps.get(log.parent / "post.log", (0, end))[1])
            runs.append(Run(configuration.name, bench, origin, point, seconds, birth, end))
    return runs


def post_seconds(stamps, log):
    """Seconds that the post script beside a log ran after the simulation had ended.

    signoff sim with one job may start a point's post script only after the next
    simulation, so the time from the end of the run.log to the post.log's birth is left out.
    """
    post_log = log.parent / "post.log"
    if post_log not in stamps:
        return 0.0
    birth, change = stamps[post_log]
    return max(0.0, change - max(birth, stamps[log][1]))


def wall(runs):
    return max(run.end for run in runs) - min(run.birth for run in runs)


def cpu(runs):
    return sum(run.seconds for run in runs)


def total_line(runs):
    return f"Total: {cpu(runs) / 60:.1f} CPU-min, {wall(runs) / 60:.1f} min wall"


def breakdown(runs):
    """{(configuration, bench): {kind: [runs]}}"""
    groups = defaultdict(lambda: defaultdict(list))
    for run in runs:
        groups[(run.configuration, run.bench)][run.kind].append(run)
    return groups


def bench_rows(landed, new):
    old_groups, new_groups = breakdown(landed), breakdown(new)
    rows = []
    for key in sorted(set(old_groups) | set(new_groups), key=lambda key: (key[0], -cpu(sum(old_groups[key].values(), [])))):
        old_runs, new_runs = sum(old_groups[key].values(), []), sum(new_groups[key].values(), [])
        kinds = ", ".join(f"{len(group)} {kind}" for kind, group in sorted(new_groups[key].items()))
        ratio = f"{cpu(new_runs) / cpu(old_runs):.2f}" if old_runs and cpu(old_runs) > 0 else "new"
        rows.append([key[0], key[1], len(old_runs), f"{cpu(old_runs) / 60:.1f}", len(new_runs), kinds or "none",
                     f"{cpu(new_runs) / 60:.1f}", ratio])
    return rows


def configuration_rows(runs):
    rows = []
    for name in sorted({run.configuration for run in runs}):
        chosen = [run for run in runs if run.configuration == name]
        rows.append([name, len(chosen), f"{cpu(chosen) / 60:.1f}", f"{wall(chosen) / 60:.1f}"])
    return rows


# Comparison of a long and a short record

def figures_of(folder):
    text = read_log(folder / "run.log")
    if (folder / "post.log").is_file():
        text += "\n" + read_log(folder / "post.log")
    return {name: float(value) for name, value in FIGURE.findall(text)}


def only_bench(folder):
    """(bench, {point: folder}) of a signoff sim output folder that ran one bench, or of one spec/BENCH folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise TimeError(f"{folder}: no such folder")
    if (folder / "spec").is_dir():
        benches = [path for path in (folder / "spec").iterdir() if path.is_dir()]
        if len(benches) != 1:
            raise TimeError(f"{folder}: holds runs of {len(benches)} benches, not one")
        folder = benches[0]
    points = {path.name: path for path in folder.iterdir() if (path / "run.log").is_file()}
    if not points:
        raise TimeError(f"{folder}: holds no run")
    return folder.name, points


def run_seconds(folder):
    stamps = times([folder / "run.log"] + ([folder / "post.log"] if (folder / "post.log").is_file() else []))
    birth, end = stamps[folder / "run.log"]
    return end - birth + post_seconds(stamps, folder / "run.log")


def compare_rows(long_folder, short_folder, largest=None):
    """Figures and CPU seconds of two records of one bench, point by point.

    Given the spreads, each row ends with whether its change lies within the spread. The
    spread of t_osc_us is one steady limit-cycle period of the long record.
    """
    bench, long_points = only_bench(long_folder)
    _, short_points = only_bench(short_folder)
    rows = []
    for point in sorted(set(long_points) & set(short_points)):
        old, new = figures_of(long_points[point]), figures_of(short_points[point])
        old_seconds, new_seconds = run_seconds(long_points[point]), run_seconds(short_points[point])
        for name in [name for name in COMPARED if name in old and name in new]:
            change = new[name] - old[name]
            row = [point, name, f"{old[name]:.6g}", f"{new[name]:.6g}", f"{change:+.3g}",
                   f"{old_seconds:.0f}", f"{new_seconds:.0f}"]
            if largest is not None:
                spread = 1 / old["f_steady_mhz"] if name == "t_osc_us" and "f_steady_mhz" in old else largest.get(name)
                row += [f"{spread:.3g}" if spread else "none", "yes" if spread and abs(change) <= spread * 1.000001 else "no"]
            rows.append(row)

    # Add the sample sigma of the offset, the figure of its row
    samples = [point for point in sorted(set(long_points) & set(short_points)) if SAMPLE.search(point)]
    offsets = [(figures_of(long_points[point]).get("offset_mv"), figures_of(short_points[point]).get("offset_mv"))
               for point in samples]
    if len(samples) > 1 and all(None not in pair for pair in offsets):
        old, new = (statistics.stdev(values) for values in zip(*offsets))
        row = [f"sigma of {len(samples)} samples", "offset_mv", f"{old:.6g}", f"{new:.6g}", f"{new - old:+.3g}", "", ""]
        if largest is not None:
            spread = largest.get("offset_mv")
            row += [f"{spread:.3g}" if spread else "none", "yes" if spread and abs(new - old) <= spread else "no"]
        rows.append(row)
    if not rows:
        raise TimeError(f"{long_folder} and {short_folder} share no figure of {bench}")
    return rows


def supply_of(folder):
    values = re.findall(r"(?m)^\.param vdd=(\S+)", read_log(folder / "run.sp"))
    if not values:
        raise TimeError(f"{folder}: run.sp sets no vdd")
    return float(values[-1])


def sine_spread(folder):
    """Largest difference of SNDR between the windows of each loop_sine record in a spec/loop_sine folder."""
    _, points = only_bench(folder)
    largest = 0.0
    for point, path in sorted(points.items()):
        plot = rawfile.read(path / "loop_sine.raw")
        rises, falls = post.output_edges(plot, supply_of(path))
        values = [spectrum.sndr_of_edges(rises, falls, post.TONE_HZ, start, post.TONE_PERIODS)[0] for start in SINE_STARTS]
        progress(f"ci_time: {point} sndr_db " + ", ".join(f"{value:.2f}" for value in values))
        largest = max(largest, max(values) - min(values))
    return largest


def spreads(pairs, sine_folders):
    """Largest change of each figure over the spread comparisons."""
    largest = defaultdict(float)
    for long_folder, short_folder in pairs:
        for _, name, _, _, change, _, _ in compare_rows(long_folder, short_folder):
            largest[name] = max(largest[name], abs(float(change)))
    for folder in sine_folders:
        largest["sndr_db"] = max(largest["sndr_db"], sine_spread(folder))
    return largest


ABOUT = """\
The sign-off runs every simulation as one ngspice process on one thread, so the CPU time
of a run is the time from the birth of its run.log to its last change, plus the time that
the post.log beside it was written after that, as ``stat -c '%W %Y'`` gives them. A post
script that starts only after the next simulation is counted from the post.log's own
birth. The model bench writes command.log in place of run.log and is read the same way. A
configuration's run folder holds spec/BENCH/POINT for each corner and mismatch sample, and
faults/NAME for each planted fault, with the fault's build.log (its ``make layout``) and a
nested run folder in faults/NAME/run. The simulations in the nested folder are counted,
and the nested run.log around them is not. DRC, LVS and extraction are left out, and so
are the tables, tests and layout that CI builds before the sign-off. The wall time spans
the first and the last of the counted logs. These are wall seconds of single-thread runs
on a shared machine, so compare two runs only as a ratio, and only when both ran on one
machine in one session.
"""

COMPARISON = """\
Each shortened record ran at the same corners and on the same mismatch samples as the long
one, on the extraction of the drawn cells. Runs made apart from a sign-off used ``signoff
sim signoff/juradm.toml BENCH --corner CORNER --samples N -j 1 --out build/sim-NAME``, at
most two at a time. Unless both sides of a table ran in one session, their CPU seconds
come from two different loads.

The spread is how closely the simulator itself fixes a figure, the largest change of each
figure between the pairs of records listed below it. For sndr_db it is the largest
difference between the 5-period windows that start at 1.5, 1.8 and 2.0 us in each
loop_sine record named there. t_osc_us is read at a rising edge of OUT, so it moves in
whole limit-cycle periods, and its spread is one steady period of the long record. A
change within the spread is marked yes. Long s and Short s are each run's CPU seconds.
"""


def capital(text):
    return text[:1].upper() + text[1:]


def command_line(folders, landed, new, others, comparisons, spread_pairs, sine_folders, how, out):
    """The command that made the page, with every folder in the form the page shows."""
    words = ["python3", "doc/ci_time.py", "--landed", folders.show(landed[0]), landed[1],
             "--new", folders.show(new[0]), new[1]]
    for label, folder in others:
        words += ["--folder", label, folders.show(folder)]
    for label, long_folder, short_folder in comparisons:
        words += ["--compare", label, folders.show(long_folder), folders.show(short_folder)]
    for label, fine, coarse in spread_pairs:
        words += ["--spread", label, folders.show(fine), folders.show(coarse)]
    for folder in sine_folders:
        words += ["--sine-spread", folders.show(folder)]
    for option, text in zip(("--landed-how", "--new-how"), how):
        words += [option, text] if text else []
    if out is not None and Path(out).resolve() != (ROOT / PAGE).resolve():
        try:
            words += ["--out", folders.show(out)]
        except TimeError:
            words += ["--out", "PAGE.rst"]
    return shlex.join(words)


def write_page(path, landed, new, comparisons, spread_pairs, sine_folders=(), others=(), how=("", ""), show_command=True):
    """Write the page from the landed and new runs, each given as (FOLDER, LABEL)."""
    folders = Folders(landed, new, others)
    command = command_line(folders, landed, new, others, comparisons, spread_pairs, sine_folders, how, path) if show_command else ""
    old_runs, new_runs = read_runs(landed[0]), read_runs(new[0])
    ratio = cpu(new_runs) / cpu(old_runs)
    lines = [".. Generated by doc/ci_time.py (make ci-time). Do not edit this file by hand.", "",
             "CI time", "=======", "",
             "This page is generated by doc/ci_time.py from the run folders of two sign-off runs."
             + (f" It was made by ``{command}``." if command else ""), ""]
    placeholders = folders.placeholders()
    if placeholders:
        lines += ["The command names the folders of runs made outside the project by these placeholders:", ""]
        lines += table(["Placeholder", "Folder"], [[name, label] for name, label in placeholders])
    lines += [*ABOUT.strip().split("\n"), ""]

    # Totals of both runs
    for title, (folder, label), runs, text in (("Landed run", landed, old_runs, how[0]), ("New run", new, new_runs, how[1])):
        lines += [title, "-" * len(title), "", f"{capital(label)}, in {folders.show(folder)}, {len(runs)} runs." + (f" {text}" if text else ""),
                  "", total_line(runs), ""]
        lines += table(["Configuration", "Runs", "CPU-min", "Wall min"], configuration_rows(runs))
    lines += ["Ratio", "-----", "", f"The new run takes {ratio:.2f} of the landed run's CPU time. A run's seconds grow "
              "with the load on the machine, which was not held equal between the runs here or between the long and "
              "short runs of the tables below, so read each bench's ratio as approximate.", ""]

    # Each bench
    lines += ["Benches", "-------", "",
              "A fault reruns its row at every corner of the row, and a clean rerun repeats a check without "
              "the fault where the copy of the project lacks some built files.", ""]
    lines += table(["Configuration", "Bench", "Landed runs", "Landed CPU-min", "New runs", "New runs by kind",
                    "New CPU-min", "New/landed"], bench_rows(old_runs, new_runs))

    # Long against short records
    if comparisons:
        largest = spreads([(fine, coarse) for _, fine, coarse in spread_pairs], sine_folders)
        lines += ["Shortened records", "-----------------", "", *COMPARISON.strip().split("\n"), ""]
        sources = [f"- {label}: {folders.show(fine)} against {folders.show(coarse)}" for label, fine, coarse in spread_pairs]
        sources += [f"- sndr_db: {folders.label(folder)}, {folders.show(folder)}" for folder in sine_folders]
        if sources:
            lines += ["The spread comes from:", "", *sources, ""]
        if largest:
            lines += table(["Figure", "Spread"], [[name, f"{value:.3g}"] for name, value in sorted(largest.items())])
        tables = [(label, long_folder, short_folder, compare_rows(long_folder, short_folder, largest))
                  for label, long_folder, short_folder in comparisons]
        outside = [(label, row) for label, _, _, rows in tables for row in rows if row[-1] == "no"]
        count = sum(len(rows) for *_, rows in tables)
        if outside:
            lines += [f"{len(outside)} of {count} changes lie outside the spread:", ""]
            lines += [f"- {label}: {row[1]} at {row[0]}, {row[4]} against {row[7]}" for label, row in outside]
            lines.append("")
        else:
            lines += [f"All {count} changes lie within the spread.", ""]
        for label, long_folder, short_folder, rows in tables:
            lines += [label, "~" * len(label), "",
                      f"Long record: {folders.label(long_folder)} ({folders.show(long_folder)}). "
                      f"Short record: {folders.label(short_folder)} ({folders.show(short_folder)}).", ""]
            lines += table(["Point", "Figure", "Long", "Short", "Change", "Long s", "Short s", "Spread", "Within spread"], rows)
    Path(path).write_text("\n".join(lines).rstrip() + "\n")
    return old_runs, new_runs, ratio


def main():
    parser = argparse.ArgumentParser(description="CPU time of two sign-off runs")
    parser.add_argument("--landed", nargs=2, metavar=("FOLDER", "LABEL"), required=True,
                        help="the landed run's build/signoff folder and its label, such as 'landed CI run of 8c0aac5'")
    parser.add_argument("--new", nargs=2, metavar=("FOLDER", "LABEL"), required=True)
    parser.add_argument("--folder", nargs=2, action="append", default=[], metavar=("LABEL", "FOLDER"),
                        help="label of a folder of other runs, which the page names by label and placeholder")
    parser.add_argument("--compare", nargs=3, action="append", default=[], metavar=("LABEL", "LONG", "SHORT"),
                        help="signoff sim folders of a long and a short record of one bench")
    parser.add_argument("--spread", nargs=3, action="append", default=[], metavar=("LABEL", "FINE", "COARSE"),
                        help="signoff sim folders of one record at two print steps")
    parser.add_argument("--sine-spread", action="append", default=[], metavar="FOLDER",
                        help="spec/loop_sine folder whose records give the spread of sndr_db")
    parser.add_argument("--landed-how", default="", help="how the landed run was made, a sentence or two")
    parser.add_argument("--new-how", default="", help="how the new run was made, a sentence or two")
    parser.add_argument("--out", type=Path, default=PAGE)
    arguments = parser.parse_args()
    try:
        progress(f"ci_time: reading the {arguments.landed[1]} and the {arguments.new[1]}")
        old_runs, new_runs, ratio = write_page(arguments.out, arguments.landed, arguments.new, arguments.compare,
                                               arguments.spread, arguments.sine_spread, arguments.folder,
                                               (arguments.landed_how, arguments.new_how))
    except (TimeError, OSError, ValueError) as error:
        print(f"Error: ci_time: {error}", file=sys.stderr)
        return 1
    progress(f"ci_time: landed {total_line(old_runs)}")
    progress(f"ci_time: new {total_line(new_runs)}")
    progress(f"ci_time: new/landed CPU time {ratio:.2f}, written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
