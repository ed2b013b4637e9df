"""Tests of the latch-up tie distance check (LU.b at each part of N+Activ)"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import latchup  # noqa: E402

SCRIPT = ROOT / "layout" / "latchup.py"
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def write(path, name, shapes):
    """A one-cell GDS of boxes (layer, x0, y0, x1, y1) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, x0, y0, x1, y1 in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


def tie(x, y):
    """A 1 um p+ substrate tie with its lower left corner at (x, y)."""
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


def test_device_within_reach_passes(tmp_path):
    # N+Activ from x = 2 to 16 um beside a tie at x = 0 to 1: its far end is 15 um away
    write(tmp_path / "near.gds", "near", tie(0, 0) + [(ACTIV, 2, 0, 16, 1)])
    name, ties, points, worst = latchup.check(tmp_path / "near.gds")
    assert (name, ties, points) == ("near", 1, [])
    assert worst == pytest.approx(15.0, abs=0.01)


def test_far_end_of_long_device_fails(tmp_path):
    # The near end lies 1 um from the tie and the far end 29 um: the kit's deck, which asks
    # only whether some part of the shape reaches a grown tie, passes this shape
    write(tmp_path / "long.gds", "long", tie(0, 0) + [(ACTIV, 2, 0, 30, 1)])
    name, ties, points, worst = latchup.check(tmp_path / "long.gds")
    assert len(points) == 1
    assert points[0][0] == pytest.approx(30.0)
    assert worst == pytest.approx(29.0, abs=0.01)


def test_tie_on_each_side_covers_the_middle(tmp_path):
    # Ties 36 um apart cover a 34 um strip between them, whose middle is 17.5 um from both
    write(tmp_path / "both.gds", "both", tie(0, 0) + tie(37, 0) + [(ACTIV, 2, 0, 36, 1)])
    name, ties, points, worst = latchup.check(tmp_path / "both.gds")
    assert (ties, points) == (2, [])
    assert worst == pytest.approx(18.0, abs=0.01)


def test_distance_is_euclidean(tmp_path):
    # Small shapes on the diagonal off the tie's corner (1, 1): 14 um along both axes is
    # 19.8 um away, and 14.5 um along both is 20.5 um away, though under 20 um on each axis
    write(tmp_path / "in.gds", "inside", tie(0, 0) + [(ACTIV, 14.8, 14.8, 15, 15)])
    write(tmp_path / "out.gds", "outside", tie(0, 0) + [(ACTIV, 15.3, 15.3, 15.5, 15.5)])
    assert latchup.check(tmp_path / "in.gds")[2] == []
    assert latchup.check(tmp_path / "out.gds")[2] == [(15.5, 15.5)]


def test_activ_in_nwell_is_neither_device_nor_tie(tmp_path):
    # N+Activ in a well is an ntap, and p+ Activ in a well is a PMOS, not a substrate tie
    shapes = tie(0, 0) + [(ACTIV, 40, 0, 41, 1), (NWELL, 38, -2, 60, 3),
                          (ACTIV, 50, 0, 51, 1), (PSD, 49.8, -0.2, 51.2, 1.2)]
    write(tmp_path / "well.gds", "well", shapes)
    name, ties, points, worst = latchup.check(tmp_path / "well.gds")
    assert (ties, points) == (1, [])


def test_cell_without_n_activ_passes(tmp_path):
    write(tmp_path / "resistor.gds", "resistor", tie(0, 0))
    result = run("resistor", "--gds", str(tmp_path))
    assert result.returncode == 0
    assert "no N+Activ  pass" in result.stdout


def test_no_tie_fails(tmp_path):
    write(tmp_path / "bare.gds", "bare", [(ACTIV, 0, 0, 2, 1)])
    result = run("bare", "--gds", str(tmp_path))
    assert result.returncode == 1
    assert "FAIL, 1 of" in result.stdout
    assert "over 40" in result.stdout


def test_command_reports_each_cell(tmp_path):
    write(tmp_path / "near.gds", "near", tie(0, 0) + [(ACTIV, 2, 0, 16, 1)])
    write(tmp_path / "long.gds", "long", tie(0, 0) + [(ACTIV, 2, 0, 30, 1)])
    result = run("near", "long", "--gds", str(tmp_path))
    assert result.returncode == 1
    lines = {line.split()[1]: line for line in result.stdout.splitlines()[2:]}
    assert lines["near"].endswith("pass")
    assert "FAIL, 1 of 'Max. space from each part of N+Activ" in lines["long"]
    assert "(30.0, " in lines["long"]


def test_missing_layout_fails(tmp_path):
    result = run("juradm_cmp", "--gds", str(tmp_path))
    assert result.returncode == 1
    assert "cannot be checked" in result.stdout


def test_wrong_cell_fails(tmp_path):
    write(tmp_path / "juradm_cmp.gds", "other", tie(0, 0))
    result = run("juradm_cmp", "--gds", str(tmp_path))
    assert result.returncode == 1
    assert "holds cell other" in result.stdout
