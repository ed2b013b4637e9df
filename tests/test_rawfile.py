import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from juradm import rawfile

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def small(tmp_path):
    time = np.linspace(0, 1e-6, 101)
    path = tmp_path / "small.raw"
    rawfile.write(path, "Transient Analysis", {"time": time, "v(out)": np.sin(2e6 * np.pi * time)})
    return path, time


@pytest.mark.parametrize("binary", [True, False])
def test_round_trip(tmp_path, binary):
    time = np.linspace(0, 1e-6, 57)
    value = np.cos(3e6 * time)
    path = tmp_path / "round.raw"
    rawfile.write(path, "Transient Analysis", {"time": time, "v(out)": value}, binary=binary)
    plot = rawfile.read(path)
    assert np.array_equal(plot["time"], time)
    assert np.allclose(plot["V(OUT)"], value, rtol=0, atol=1e-15)


def test_truncated_binary_fails(small, tmp_path):
    path, _ = small
    cut = tmp_path / "cut.raw"
    cut.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(cut)


def test_truncated_ascii_fails(tmp_path):
    time = np.linspace(0, 1e-6, 20)
    path = tmp_path / "ascii.raw"
    rawfile.write(path, "Transient Analysis", {"time": time, "v(out)": time}, binary=False)
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


@pytest.mark.parametrize("old,new", [
    (b"No. Points: 101", b"No. Points: 1o1"),
    (b"Variables:\n", b"Variablez\n"),
    (b"\t1\tv(out)", b"\t7\tv(out)"),
    (b"Flags: real", b"Flags: odd"),
    (b"Binary:", b"Garbage"),
])
def test_garbled_header_fails(small, old, new):
    path, _ = small
    blob = path.read_bytes()
    assert old in blob
    path.write_bytes(blob.replace(old, new, 1))
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_garbled_values_fail(small):
    path, _ = small
    blob = bytearray(path.read_bytes())
    start = blob.index(b"Binary:\n") + len(b"Binary:\n")
    blob[start + 800:start + 808] = np.array([np.nan]).tobytes()
    path.write_bytes(bytes(blob))
    with pytest.raises(rawfile.RawFileError, match="not finite"):
        rawfile.read(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_missing_vector_fails(small):
    path, _ = small
    with pytest.raises(rawfile.RawFileError, match="no vector"):
        rawfile.read(path)["v(in)"]


def test_reads_ngspice_output(tmp_path):
    shutil.copy(CASES / "rc_pulse.spice", tmp_path)
    done = subprocess.run(["ngspice", "-b", "rc_pulse.spice"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    plot = rawfile.read(tmp_path / "rc_pulse.raw")
    time, out = plot["time"].real, plot["v(out)"].real
    assert time[-1] == pytest.approx(5e-6)
    assert out[-1] == pytest.approx(1 - np.exp(-5), abs=2e-3)
