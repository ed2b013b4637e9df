"""I/Q pair records"""

import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("iq_records", ROOT / "doc" / "iq_records.py")
iq_records = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(iq_records)

FIGURES = {"sndr_i_db": 62.5, "sndr_q_db": 61.75, "iq_gain_ratio": 1.0021, "phase_err_deg": -0.012,
           "irr_db": 59.3, "f0_i_mhz": 36.9, "f0_q_mhz": 37.05}


def log_text(figures, extra=""):
    lines = ["Circuit: juradm pair", "Note: Simulation executed from .control section",
             "No. of Data Rows : 4", "iq_tone: record 1.5 to 6.5 us"]
    lines += [f"{name} = {value:g}" for name, value in figures.items()]
    return "\n".join(lines) + "\n" + extra


def point(folder, figures, extra="", seconds=30):
    """A run folder whose run.log lasted seconds."""
    folder.mkdir(parents=True)
    log = folder / "run.log"
    log.write_text(log_text(figures, extra))
    birth = log.stat().st_mtime
    os.utime(log, (birth + seconds, birth + seconds))
    return folder


def make_log(path, status=0, seconds=40):
    path.write_text(f"iq_tone tt: done\nexit = {status}\nseconds = {seconds}\n")


def test_known_figures():
    found = iq_records.read_figures(log_text(FIGURES, "sndr_db = 3\ngain_i = 1.0\n"))
    print(found)
    assert found == FIGURES


@pytest.mark.parametrize("extra, message", [
    ("sndr_i_db = 6x.5\n", "unreadable line"),
    ("irr_db = nan\n", "irr_db is nan"),
    ("f0_q_mhz = 38.1\n", "printed twice"),
    ("phase_err_deg =\n", "unreadable line"),
])
def test_garbled_figures_fail(extra, message):
    with pytest.raises(iq_records.RecordError, match=message):
        iq_records.read_figures(log_text(FIGURES, extra))


def test_garbled_point_is_a_failure(tmp_path):
    garbled = iq_records.read_point(point(tmp_path / "tt", FIGURES, "sndr_q_db = 61.7.5\n"))
    print(garbled)
    assert "unreadable line" in garbled["failure"]
    short = {name: value for name, value in FIGURES.items() if name != "irr_db"}
    missing = iq_records.read_point(point(tmp_path / "tt_sample_1", short, "Error: timestep too small\n"))
    assert missing["failure"] == "printed no irr_db (Error: timestep too small)"


def test_page(tmp_path):
    out = tmp_path / iq_records.MISMATCH_RUN / "spec" / iq_records.BENCH
    point(out / "tt", FIGURES, seconds=60)
    for index in range(1, iq_records.SAMPLES + 1):
        figures = dict(FIGURES, sndr_i_db=60 + index)
        point(out / f"tt_sample_{index}", figures if index != 4 else {}, "Error: aborted\n", seconds=120)
    make_log(tmp_path / f"{iq_records.MISMATCH_RUN}.log", seconds=500)
    point(tmp_path / "iq_tone.0.5" / "spec" / iq_records.BENCH / "tt_amplitude_0.5", FIGURES, seconds=90)
    make_log(tmp_path / "iq_tone.0.5.log", seconds=100)
    text, failed, cpu = iq_records.page_text(tmp_path, ["0.5", "0.9"])
    print(text)

    # sample 4 failed, the 0.9 run never ran, and both are listed
    assert failed == 2
    assert "iq_tone.mismatch, tt_sample_4: printed no sndr_i_db" in text
    assert "iq_tone.0.9: iq_tone.0.9.log is missing" in text
    assert "   * - tt_sample_4\n     - failed" in text
    assert "   * - tt_sample_3\n     - 63\n" in text
    assert "   * - 0.5\n     - -6.0\n     - 62.5\n" in text

    # nine samples of sndr_i_db from 61 to 70 without 64
    values = [60 + index for index in range(1, 11) if index != 4]
    mean = sum(values) / len(values)
    assert f"Over the 9 samples that finished" in text
    assert f"   * - SNDR I, dB\n     - {mean:.4g}\n" in text
    assert cpu == pytest.approx(60 + 10 * 120 + 90, abs=5)
