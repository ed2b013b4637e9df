"""CPU time of two CI runs"""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("ci_time", ROOT / "doc" / "ci_time.py")
ci_time = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ci_time)

# A child that starts a grandchild, which burns one second of CPU
BURN = ("import time\nstart = time.process_time()\n"
        "while time.process_time() - start < 1.0:\n    pass\n")
PARENT = f"import subprocess, sys\nsubprocess.run([sys.executable, '-c', {BURN!r}], check=True)\n"


def log(path, seconds, text="done\n"):
    """Write a log now and date its last change seconds after its birth."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    birth = int(path.stat().st_mtime)
    os.utime(path, (birth + seconds, birth + seconds))
    return path


def clone(base, commit, seconds, cpu_s=600.0, wall_s=300.0, status=0):
    """A fake clone with a time file and a sign-off folder of two configurations."""
    signoff = base / commit / "build" / "signoff"
    for name, times in seconds.items():
        (signoff / name).mkdir(parents=True)
        (signoff / name / ".signoff").touch()
        for relative, length in times.items():
            log(signoff / name / relative, length)
    ci_time.write_times(base / commit / ci_time.TIME_FILE, commit, status, cpu_s - 60, 60, wall_s)
    return base / commit


def pair(tmp_path, landed_idle, new_idle, landed_cpu, new_cpu):
    landed = clone(tmp_path, "aaaaaaa", {
        "juradm": {"spec/loop_idle/tt/run.log": landed_idle, "spec/loop_idle/tt_sample_1/run.log": landed_idle,
                   "spec/model/tt/command.log": 120},
        "juradm_core": {"spec/ota_loop/fast/run.log": 30},
    }, landed_cpu)
    new = clone(tmp_path, "bbbbbbb", {
        "juradm": {"spec/loop_idle/tt/run.log": new_idle, "spec/loop_idle/tt_sample_1/run.log": new_idle,
                   "spec/model/tt/command.log": 120,
                   "faults/ota_cc_diode/build.log": 60,
                   "faults/ota_cc_diode/run/spec/ota_loop/fast/run.log": 90,
                   "faults/ota_cc_diode/run.log": 7000,
                   "faults/clean-spec/run/spec/loop_idle/tt/run.log": 45},
        "juradm_core": {"spec/ota_loop/fast/run.log": 30},
    }, new_cpu)
    for fault in ("ota_cc_diode", "clean-spec"):
        (new / f"build/signoff/juradm/faults/{fault}/run/.signoff").touch()
    return landed, new


def test_runs_read_from_folders(tmp_path):
    # A post script extends its run by 60 s, and a fault's nested run.log is not counted
    _, new = pair(tmp_path, 300, 600, 600, 600)
    point = new / "build/signoff/juradm/spec/loop_idle/tt"
    post = log(point / "post.log", 0)
    end = (point / "run.log").stat().st_mtime + 60
    os.utime(post, (end, end))
    runs = ci_time.read_runs(new / "build" / "signoff")
    print([(run.configuration, run.row, run.seconds) for run in runs])
    assert sorted(run.row for run in runs if run.origin) == ["fault build, fault ota_cc_diode",
                                                               "loop_idle, clean rerun of the spec check",
                                                               "ota_loop, fault ota_cc_diode"]
    assert ci_time.cpu(runs) == pytest.approx(660 + 600 + 120 + 60 + 90 + 45 + 30, abs=10)


def test_page_landed_larger(tmp_path):
    landed, new = pair(tmp_path, 600, 300, 1200, 600)
    text, ratio = ci_time.page_text(landed, new)
    print(text)
    assert ratio == pytest.approx(0.5)
    assert "Total: 20.0 CPU-min, 5.0 min wall" in text and "Total: 10.0 CPU-min, 5.0 min wall" in text
    assert "The new run takes 0.50 of the landed run's CPU time." in text
    assert "   * - juradm\n     - loop_idle\n     - 2/2\n     - 20.0\n     - 10.0" in text
    assert "     - ota_loop, fault ota_cc_diode\n     - 0/1\n     - 0.0\n     - 1.5" in text
    assert "slowest bench of the new run is loop_idle in juradm, 10.0 CPU-min" in text


def test_page_new_larger(tmp_path):
    landed, new = pair(tmp_path, 300, 900, 600, 1500)
    text, ratio = ci_time.page_text(landed, new)
    assert ratio == pytest.approx(2.5)
    assert "The new run takes 2.50 of the landed run's CPU time." in text
    assert "   * - juradm\n     - loop_idle\n     - 2/2\n     - 10.0\n     - 30.0" in text


def test_page_note_follows_the_method(tmp_path):
    landed, new = pair(tmp_path, 600, 300, 1200, 600)
    text, _ = ci_time.page_text(landed, new, "The first new run stopped and was made again.")
    assert "compare the two runs only as a ratio" in text.split("The first new run stopped")[0]
    assert "The first new run stopped and was made again.\n\nLanded run" in text
    plain, _ = ci_time.page_text(landed, new)
    assert "stopped" not in plain


@pytest.mark.parametrize("text, message", [
    ("commit = aaaaaaa\nstatus = 0\nuser_s = 540.00\nsystem_s = 60.00\nwall_s = 30", "truncated"),
    ("commit = aaaaaaa\nstatus = 0\nuser_s = 540.00\n", "truncated time file, no system_s, wall_s"),
    ("commit = aaaaaaa\nstatus = 0\nuser_s = five\nsystem_s = 60.00\nwall_s = 300.00\n", "could not convert"),
    ("commit = aaaaaaa\nstatus: 0\nuser_s = 540.00\nsystem_s = 60.00\nwall_s = 300.00\n", "unreadable line"),
])
def test_garbled_time_file_fails(tmp_path, text, message):
    landed, new = pair(tmp_path, 600, 300, 1200, 600)
    (landed / ci_time.TIME_FILE).write_text(text)
    with pytest.raises(ci_time.TimeError, match=message):
        ci_time.page_text(landed, new)


def test_failed_or_missing_run_fails(tmp_path):
    landed, new = pair(tmp_path, 600, 300, 1200, 600)
    ci_time.write_times(new / ci_time.TIME_FILE, "bbbbbbb", 2, 540, 60, 300)
    with pytest.raises(ci_time.TimeError, match="failed with status 2"):
        ci_time.page_text(landed, new)
    (new / ci_time.TIME_FILE).unlink()
    with pytest.raises(ci_time.TimeError, match="no time file"):
        ci_time.page_text(landed, new)
    with pytest.raises(ci_time.TimeError, match="no time file"):
        ci_time.page_text(landed, tmp_path / "absent")


def test_missing_run_folder_fails(tmp_path):
    landed, new = pair(tmp_path, 600, 300, 1200, 600)
    subprocess.run(["rm", "-r", str(new / "build" / "signoff")], check=True)
    with pytest.raises(ci_time.TimeError, match="no such folder"):
        ci_time.page_text(landed, new)


def test_timer_counts_grandchildren(tmp_path):
    status, user, system, wall = ci_time.timed([sys.executable, "-c", PARENT], tmp_path, tmp_path / "run.log")
    print(status, user, system, wall)
    assert status == 0
    assert 1.0 <= user + system < 3.0
    assert wall >= 1.0


def test_timer_command_writes_record(tmp_path):
    subprocess.run(["git", "init", "--quiet", str(tmp_path)], check=True)
    subprocess.run(["git", "-C", str(tmp_path), "-c", "user.name=ci", "-c", "user.email=ci@localhost",
                    "commit", "--quiet", "--allow-empty", "-m", "empty"], check=True)
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "ci_time.py"), "time", str(tmp_path),
                           sys.executable, "-c", PARENT + "raise SystemExit(3)\n"], capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode == 3
    record = ci_time.read_times(tmp_path / ci_time.TIME_FILE)
    assert record["status"] == 3 and record["user_s"] + record["system_s"] >= 1.0


def test_page_pair_share(tmp_path):
    # 300 s of iq_tone, 120 s of iq_idle and 90 s under the pair's fault, against 1200 CPU-s landed
    landed, new = pair(tmp_path, 600, 300, 1200, 900)
    signoff = new / "build/signoff/juradm"
    log(signoff / "spec/iq_tone/tt/run.log", 300)
    log(signoff / "spec/iq_idle/tt/run.log", 120)
    log(signoff / "faults/pair_coupling/run/spec/iq_idle/tt/run.log", 90)
    (signoff / "faults/pair_coupling/run/.signoff").touch()
    text, _ = ci_time.page_text(landed, new)
    print(text)
    assert "take 8.5 CPU-min over 3 simulations in the new run, 0.42 of the landed run's CPU time." in text


def test_page_without_pair_has_no_share(tmp_path):
    landed, new = pair(tmp_path, 600, 300, 1200, 600)
    text, _ = ci_time.page_text(landed, new)
    assert "I/Q pair" not in text
