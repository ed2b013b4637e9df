"""Tests of the net capacitance table"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "net_capacitance.py"
CASE = ROOT / "tests" / "cases" / "net_capacitance.spice"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


def test_known_table():
    result = run(str(CASE), "--nets", "left", "right", "a3p", "a3n", "tail")
    assert result.returncode == 0, result.stderr
    rows = {line.split("|")[1].strip(): [float(field) for field in line.split("|")[2:5]]
            for line in result.stdout.splitlines() if line.startswith("| ") and "Net" not in line}
    assert rows["left"] == [1.5, 0.25, 1.75]
    assert rows["right"] == [2.0, 0.25, 2.25]
    assert rows["a3p"] == [1.2, 0.0, 1.2]
    assert rows["a3n"] == [0.0, 0.0, 0.0]
    assert rows["tail"] == [3.0, 0.0, 3.0]


def test_missing_netlist_fails(tmp_path):
    result = run(str(tmp_path / "juradm_cmp.spice"))
    assert result.returncode != 0
    assert "no extracted netlist" in result.stderr


def test_missing_net_fails():
    result = run(str(CASE), "--nets", "left", "middle")
    assert result.returncode != 0
    assert "no net middle" in result.stderr


def test_missing_cell_fails():
    result = run(str(CASE), "--cell", "juradm_ota")
    assert result.returncode != 0
    assert "no .subckt juradm_ota" in result.stderr
