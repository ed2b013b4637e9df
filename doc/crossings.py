#!/usr/bin/env python3
"""Crossings and headroom tables"""

import argparse
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIGURATION = Path("design/crossings.toml")
TAIL_LINES = 12
METHOD = (
    "Every run is one simulation with no mismatch. The headroom benches read devices, so "
    "they run on the schematic. The other benches simulate the extracted juradm_cmp, "
    "juradm_ota and juradm_rc, and the schematic with estimated wire loads of the other blocks. "
    "A limit is that of a row of the project's configuration, and met or missed is the "
    "verdict that signoff printed for that run. Given a corner, signoff judges every row "
    "there, also one that the project holds at fewer corners. A row that holds a sigma over "
    "mismatch samples cannot judge one run, so its figure is printed without a limit. "
    "A run that did not finish or printed no figure reads failed, and its log is listed "
    "under Failures."
)

PAGES = {
    "report": {
        "title": "Crossings of the ranges",
        "make": "make crossings",
        "about": (
            "Each block's shortest testbench runs once, outside CI, at the crossings "
            "of the specification's process, supply, temperature and passive ranges. "
            "The comparator has comp_step, the OTA ota_loop, the bias bias_up, and "
            "loop_idle covers the driver and the passives. The headroom benches "
            "cmp_headroom and ota_headroom run at the same crossings."
        ),
    },
    "headroom": {
        "title": "Headroom on the schematic",
        "make": "make headroom",
        "about": (
            "The headroom benches print VDS - VDS,sat of the comparator's and the "
            "OTA's devices at their operating point. They read device quantities, so "
            "they run on the schematic only, here at the four locked corners."
        ),
    },
}


class LogError(ValueError):
    pass


def git(*arguments):
    return subprocess.run(["git", *arguments], check=True, capture_output=True, text=True).stdout


def tree_state():
    """Commit and changed files of the working tree, with their blob hashes."""
    lines = git("status", "--porcelain", "--untracked-files=all").splitlines()
    changed = [line[3:] for line in lines if line.strip()]
    present = [path for path in changed if Path(path).is_file()]
    blobs = dict(zip(present, git("hash-object", *present).split())) if present else {}
    return {
        "commit": git("rev-parse", "--short", "HEAD").strip(),
        "changed": {path: blobs.get(path, "deleted")[:7] for path in changed},
    }


def blob(path, commit=None):
    """Short hash of a file in the tree, or at a commit."""
    if commit:
        found = subprocess.run(["git", "rev-parse", f"{commit}:{path}"], capture_output=True, text=True)
        return found.stdout.strip()[:7] if found.returncode == 0 else "deleted"
    return git("hash-object", path).strip()[:7] if Path(path).is_file() else "deleted"


def stamp(folder):
    """Record the tree that the runs will read."""
    record = tree_state()
    (Path(folder) / "source.json").write_text(json.dumps(record, indent=1) + "\n")
    state = f"{len(record['changed'])} changed files" if record["changed"] else "clean"
    print(f"crossings: tree at {record['commit']}, {state}")


def load_configuration(path):
    """Corners, rows and benches of a configuration and of everything it includes."""
    data = tomllib.loads(Path(path).read_text())
    merged = {"corner": [], "spec": [], "bench": []}
    if "include" in data:
        for key, entries in load_configuration(data["include"]).items():
            merged[key] += entries
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    else:
        text = f"at least {row['min']:g}{unit}"
    if row.get("corners"):
        text += ", held at " + " and ".join(row["corners"])
    return f"{row['name']}: {text}" + (" (stretch)" if row.get("stretch") else "")


def figure_line(body):
    """Figures of one summary line, as printed; anything else raises LogError."""
    figures = {}
    if re.search(r" and \d+ more$", body):
        raise LogError("signoff cut the figure line short after 30 figures")
    for chunk in body.split(", "):
        match = re.fullmatch(r"(\w+)=(\S+)", chunk)
        if not match:
            raise LogError(f"garbled figure line: {body}")
        try:
            value = float(match[2])
        except ValueError:
            raise LogError(f"garbled figure line: {body}") from None
        if not math.isfinite(value):
            raise LogError(f"figure {match[1]} is {match[2]}")
        figures[match[1]] = match[2]
    return figures


def read_run(path, bench, corner, stretch=()):
    """Figures, row verdicts and failure of one run's log; stretch rows gate nothing."""
    run = {"figures": {}, "rows": {}, "failure": "", "tail": ""}
    if not path.is_file():
        run["failure"] = "no log; the run did not finish"
        return run
    lines = path.read_text(errors="replace").splitlines()
    run["tail"] = "\n".join(lines[-TAIL_LINES:])

    # read the exit status that the make rule wrote
    status = [line.split("=", 1)[1].strip() for line in lines if line.startswith("exit =")]
    if not status or not status[-1].lstrip("-").isdigit():
        run["failure"] = "the log has no exit status"
        return run

    # collect the verdicts of the rows
    for line in lines:
        match = re.match(r"row (\S+), ([a-z ]+?)(?: on the \w+)?: ", line)
        if match:
            run["rows"][match[1]] = match[2]

    # read the figures from the summary line
    prefix = f"{bench} {corner}: "
    summary = [line[len(prefix):] for line in lines if line.startswith(prefix)]
    try:
        if not summary:
            raise LogError("no figure line")
        if "=" not in summary[-1]:
            raise LogError(summary[-1])
        run["figures"] = figure_line(summary[-1])
    except LogError as error:
        run["failure"] = str(error)
        run["figures"] = {}
        return run
    binding = [verdict for name, verdict in run["rows"].items() if name not in stretch]
    if int(status[-1]) != 0 and "missed" not in binding:
        run["failure"] = f"signoff exited with status {status[-1]}"
    return run


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append("   * - " + str(row[0]))
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def source_text(folder):
    path = Path(folder) / "source.json"
    if not path.is_file():
        return ["The runs left no record of their commit, so their source is unknown.", ""]
    record = json.loads(path.read_text())
    if not record["changed"]:
        lines = [f"The figures come from commit {record['commit']} on a clean tree.", ""]
    else:
        lines = [f"The figures come from commit {record['commit']} with these files changed:", ""]
        lines += [f"- {name} (blob {short})" for name, short in record["changed"].items()]
        lines.append("")

    # list files that changed during the runs or since
    now = tree_state()
    candidates = set(record["changed"]) | set(now["changed"])
    candidates |= set(git("diff", "--name-only", record["commit"]).split())
    moved = [name for name in sorted(candidates) if blob(name) != record["changed"].get(name, blob(name, record["commit"]))]
    if moved:
        lines += ["These files changed while the runs went on or since, so the figures may not "
                  "belong to their present version: " + ", ".join(moved) + ".", ""]
    return lines


def corner_rows(configuration, corners):
    known = {corner["name"]: corner for corner in configuration["corner"]}
    rows = []
    for name in corners:
        corner = known.get(name)
        if corner is None:
            rows.append([name, "unknown", "", "", ""])
            continue
        passives = corner.get("res", "typical")
        rows.append([name, corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", passives])
    return rows


def bench_section(bench, corners, runs, limits):
    """Table of one bench, and the failures that it adds."""
    names = list(dict.fromkeys(
        [name for corner in corners for name in runs[corner]["figures"]]
        + [figure.split(".", 1)[1] for figure in limits if figure.startswith(bench + ".")]
    ))
    failures = [(f"{bench} at {corner}", runs[corner]) for corner in corners if runs[corner]["failure"]]
    rows = []
    for name in names:
        judged = limits.get(f"{bench}.{name}", [])
        cells = [name, "; ".join(limit_text(row) for row in judged) or "no row"]
        for corner in corners:
            run = runs[corner]
            if run["failure"]:
                cells.append("failed")
            elif name not in run["figures"]:
                cells.append("missing")
                failures.append((f"{bench} at {corner}", {"failure": f"printed no {name}", "tail": run["tail"]}))
            else:
                verdicts = [run["rows"].get(row["name"], "not judged") for row in judged]
                if len(judged) > 1:
                    verdicts = [f"{row['name']} {verdict}" for row, verdict in zip(judged, verdicts)]
                cells.append(", ".join([run["figures"][name], *verdicts]))
        rows.append(cells)
    lines = [bench, "-" * len(bench), ""]
    if rows:
        lines += table(["Figure", "Limit", *corners], rows)
    else:
        lines += [f"No run of {bench} printed a figure.", ""]
    return lines, failures


def write_page(page, folder, output, corners, benches, configuration_path=CONFIGURATION):
    text = PAGES[page]
    configuration = load_configuration(configuration_path)
    stretch = {row["name"] for row in configuration["spec"] if row.get("stretch")}
    limits = {}
    for row in configuration["spec"]:
        if not row.get("samples"):
            limits.setdefault(row["figure"], []).append(row)

    lines = [
        f".. Generated by doc/crossings.py from `{text['make']}`. Do not edit this file by hand.",
        "",
        text["title"],
        "=" * len(text["title"]),
        "",
        text["about"],
        f"Run ``{text['make']}`` to regenerate this page.",
        "",
        *source_text(folder),
        METHOD,
        "",
        *table(["Corner", "Process", "VDD", "Temperature", "Passives"], corner_rows(configuration, corners)),
    ]

    failures = []
    for bench in benches:
        runs = {corner: read_run(Path(folder) / f"{bench}.{corner}.log", bench, corner, stretch) for corner in corners}
        section, found = bench_section(bench, corners, runs, limits)
        lines += section
        failures += found
        print(f"crossings: {bench}, {sum(not run['failure'] for run in runs.values())} of {len(corners)} runs read")

    lines += ["Failures", "--------", ""]
    if not failures:
        lines += ["Every run finished and printed its figures.", ""]
    for label, run in failures:
        lines += [f"{label}: {run['failure']}.", ""]
        if run["tail"]:
            lines += ["::", ""] + ["   " + line for line in run["tail"].splitlines()] + [""]
    Path(output).write_text("\n".join(lines))
    print(f"crossings: wrote {output}, {len(failures)} failures")
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("stamp").add_argument("folder")
    for page in PAGES:
        command = commands.add_parser(page)
        command.add_argument("folder")
        command.add_argument("output")
        command.add_argument("--corners", nargs="+", required=True)
        command.add_argument("--benches", nargs="+", required=True)
    arguments = parser.parse_args()
    if arguments.command == "stamp":
        stamp(arguments.folder)
    else:
        write_page(arguments.command, arguments.folder, arguments.output, arguments.corners, arguments.benches)


if __name__ == "__main__":
    sys.exit(main())
