import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "latchup.py"

# KIT LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

INTERPRETERS = list(dict.fromkeys(filter(None, [sys.executable, os.environ.get("PYTHON_EXE")])))


# DRAWING

def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def draw(path, *groups, cell="lu_case"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    # shapes sit in a child cell, so the script has to flatten
    child = layout.create_cell("rows")
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans()))
    for group in groups:
        for (layer, datatype), box in group:
            child.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(*paths, python=sys.executable):
    result = subprocess.run([python, str(SCRIPT), *map(str, paths)], cwd=ROOT,
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def distance_um(output, words):
    match = re.search(words + r" ([0-9.]+) um", output)
    assert match, output
    return float(match.group(1))


# CLEAN AND FAR

@pytest.mark.parametrize("python", INTERPRETERS)
def test_clean_area(tmp_path, python):
    # farthest points (15, 0) and (15, 2), 13 um from the tie's right edge
    path = draw(tmp_path / "clean.gds", tie(0, 0, 2, 2), nplus(5, 0, 15, 2))
    code, output = run(path, python=python)
    assert code == 0, output
    assert "cell lu_case: 1 N+ area," in output and "VIOLATION" not in output
    assert 13.0 <= distance_um(output, "largest distance to a substrate tie") <= 13.02


@pytest.mark.parametrize("python", INTERPRETERS)
def test_far_part_of_near_area(tmp_path, python):
    # near end 12 um from the tie, far end 27 um: the kit's LU.b passes it
    path = draw(tmp_path / "far.gds", tie(0, 0, 2, 10), nplus(14, 0, 29, 10))
    code, output = run(path, python=python)
    assert code == 1, output
    assert "VIOLATION" in output and "1 part farther than 20 um" in output
    assert "(22.000,0.000;29.000,10.000)" in output
    assert 27.0 <= distance_um(output, "up to") <= 27.02


@pytest.mark.parametrize("angle_deg", [0.0, 22.5, 45.0])
@pytest.mark.parametrize("distance, clean", [(19.95, True), (20.05, False)])
def test_limit_in_every_direction(tmp_path, angle_deg, distance, clean):
    # The tie's corner is at the origin and the area's far corner lies at the
    # given distance from it. Square sizing reaches 28.3 um at 45 degrees and
    # octagonal sizing 21.6 um at 22.5 degrees.
    x = round(distance * math.cos(math.radians(angle_deg)), 3)
    y = round(distance * math.sin(math.radians(angle_deg)), 3)
    path = draw(tmp_path / "limit.gds", tie(-1, -1, 0, 0), nplus(x - 0.5, y - 0.5, x, y))
    code, output = run(path)
    if clean:
        assert code == 0, output
        found = distance_um(output, "largest distance to a substrate tie")
    else:
        assert code == 1 and "VIOLATION" in output, output
        found = distance_um(output, "up to")
    assert distance <= found <= distance + 0.02


# RING TIES

def ring(inner_x1, inner_y1, inner_x2, inner_y2, width):
    return (tie(inner_x1 - width, inner_y1 - width, inner_x2 + width, inner_y1)
            + tie(inner_x1 - width, inner_y2, inner_x2 + width, inner_y2 + width)
            + tie(inner_x1 - width, inner_y1, inner_x1, inner_y2)
            + tie(inner_x2, inner_y1, inner_x2 + width, inner_y2))


def test_inside_small_ring(tmp_path):
    # centre (20, 20) is 15 um from every inner edge
    path = draw(tmp_path / "ring.gds", ring(5, 5, 35, 35, 2), nplus(10, 10, 30, 30))
    code, output = run(path)
    assert code == 0, output
    assert 15.0 <= distance_um(output, "largest distance to a substrate tie") <= 15.02


def test_inside_large_ring(tmp_path):
    # centre (50, 50) is 45 um from every inner edge, though the ring's outline is near
    path = draw(tmp_path / "ring.gds", ring(5, 5, 95, 95, 2), nplus(30, 30, 70, 70))
    code, output = run(path)
    assert code == 1 and "VIOLATION" in output, output
    assert 45.0 <= distance_um(output, "up to") <= 45.02


# KIT DERIVATIONS

def test_area_in_nwell_not_counted(tmp_path):
    far_in_nwell = [(NWELL, (60, -5, 90, 10))] + nplus(65, 0, 85, 5)
    path = draw(tmp_path / "nwell.gds", tie(0, 0, 2, 2), nplus(5, 0, 15, 2), far_in_nwell)
    code, output = run(path)
    assert code == 0, output
    assert "1 N+ area," in output


def test_tie_in_pwell_block_not_counted(tmp_path):
    path = draw(tmp_path / "block.gds", tie(0, 0, 2, 2), [(PWELL_BLOCK, (-1, -1, 3, 3))],
                tie(40, 0, 42, 2), nplus(5, 0, 15, 2))
    code, output = run(path)
    # the other tie is 25 to 35 um away
    assert code == 1 and "VIOLATION" in output, output
    assert "(5.000,0.000;15.000,2.000)" in output
    assert 35.0 <= distance_um(output, "up to") <= 35.02


def test_active_under_nsd_block_not_counted(tmp_path):
    path = draw(tmp_path / "nsd_block.gds", tie(0, 0, 2, 2), nplus(5, 0, 15, 2),
                nplus(60, 0, 70, 2), [(NSD_BLOCK, (59, -1, 71, 3))])
    code, output = run(path)
    assert code == 0, output
    assert "1 N+ area," in output


def test_no_tie(tmp_path):
    path = draw(tmp_path / "no_tie.gds", nplus(0, 0, 10, 2))
    code, output = run(path)
    assert code == 1 and "VIOLATION" in output and "no substrate tie" in output, output


# FILES THAT CANNOT BE CHECKED

def test_no_nplus_area(tmp_path):
    path = draw(tmp_path / "nwell_only.gds", tie(0, 0, 2, 2), [(NWELL, (5, -5, 30, 10))],
                nplus(10, 0, 20, 5))
    code, output = run(path)
    assert code == 2, output
    assert "no N+ area" in output


def test_missing_file(tmp_path):
    code, output = run(tmp_path / "absent.gds")
    assert code == 2, output
    assert "absent.gds: no such file" in output


def test_unreadable_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\n")
    code, output = run(path)
    assert code == 2, output
    assert "garbled.gds: KLayout cannot read it" in output


def test_no_top_cell(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    code, output = run(path)
    assert code == 2, output
    assert "no top cell" in output


def test_no_file_given():
    code, output = run()
    assert code == 2 and "usage" in output


def test_one_line_per_file(tmp_path):
    clean = draw(tmp_path / "clean.gds", tie(0, 0, 2, 2), nplus(5, 0, 15, 2))
    far = draw(tmp_path / "far.gds", tie(0, 0, 2, 10), nplus(14, 0, 29, 10))
    code, output = run(clean, far)
    assert code == 1, output
    lines = output.splitlines()
    assert len(lines) == 2
    assert lines[0].startswith(f"{clean}: ") and lines[1].startswith(f"VIOLATION {far}: ")

    code, output = run(clean, tmp_path / "absent.gds", far)
    assert code == 2 and len(output.splitlines()) == 3, output
