import csv
import importlib.util
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "fbnet_gradient.py"
CASES = ROOT / "tests" / "cases"
GDS = ROOT / "build" / "gds" / "jda_fbnet.gds"
LIMIT_PCT = 0.05

spec = importlib.util.spec_from_file_location("fbnet_gradient", SCRIPT)
gradient = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gradient)

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
POLYRES = (128, 0)
LABEL = (10, 25)

GATES = {"rin1": "sw_rin1", "rin2": "sw_rin2", "rf4": "sw_rf4", "rf8": "sw_rf8"}
SUMMING = {"p": "ip", "n": "in"}
PINS = {("rin1", "p"): "inp", ("rin2", "p"): "inp", ("rf4", "p"): "outn", ("rf8", "p"): "outn",
        ("rin1", "n"): "inn", ("rin2", "n"): "inn", ("rf4", "n"): "outp", ("rf8", "n"): "outp"}
PORTS = set(GATES.values()) | set(SUMMING.values()) | set(PINS.values())


# MADE-UP NETWORKS
# Each unit is a 2 x 10 um PolyRes body with GatPoly heads, each switch an Activ square
# cut by a gate stripe. Every terminal climbs on Metal3, at an x of its own, to a Metal2
# track of its net above the whole drawing, so no two nets touch.

def read_case(name):
    with open(CASES / name) as handle:
        rows = [line for line in handle if not line.startswith("#")]
    strings = defaultdict(list)
    for row in csv.DictReader(rows):
        strings[(row["branch"], row["side"])].append((float(row["x_um"]), float(row["y_um"])))
    return strings


def draw_case(strings, path, leave_out=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("fbnet_case")
    terminals = []
    columns = defaultdict(int)

    def box(spec, x1, y1, x2, y2):
        top.shapes(layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))

    def pad(net, x, y, width):
        box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        box(METAL1, x - width / 2, y - 0.2, x + width / 2, y + 0.2)
        column = round(x, 3)
        terminals.append((net, x - width / 2 + 0.1 + 0.05 * columns[column], y))
        columns[column] += 1

    for (branch, side), units in strings.items():
        nets = [f"{branch}{side}_start"] + [f"{branch}{side}_{index}" for index in range(1, len(units))]
        nets.append(PINS[(branch, side)])
        for index, (x, y) in enumerate(units):
            box(POLYRES, x - 1, y - 5, x + 1, y + 5)
            box(GATPOLY, x - 1, y - 5.4, x + 1, y - 5)
            box(GATPOLY, x - 1, y + 5, x + 1, y + 5.4)
            pad(nets[index], x, y - 5.2, 2.0)
            pad(nets[index + 1], x, y + 5.2, 2.0)

    for index, (branch, side) in enumerate(sorted(strings)):
        if (branch, side) in leave_out:
            continue
        x, y = 200.0 + 5.0 * index, 0.0
        box(ACTIV, x, y, x + 2, y + 2)
        box(GATPOLY, x + 0.8, y - 0.3, x + 1.2, y + 2.6)
        pad(SUMMING[side], x + 0.35, y + 1, 0.5)
        pad(f"{branch}{side}_start", x + 1.65, y + 1, 0.5)
        pad(GATES[branch], x + 1.0, y + 2.4, 0.4)

    names = sorted({net for net, _, _ in terminals})
    height = max(y for _, _, y in terminals) + 10
    spans = defaultdict(list)
    for net, x, y in terminals:
        track = height + 2 * names.index(net)
        box(VIA1, x - 0.01, y - 0.01, x + 0.01, y + 0.01)
        box(METAL2, x - 0.015, y - 0.015, x + 0.015, y + 0.015)
        box(VIA2, x - 0.01, y - 0.01, x + 0.01, y + 0.01)
        box(METAL3, x - 0.015, y - 0.015, x + 0.015, track + 0.015)
        box(VIA2, x - 0.01, track - 0.01, x + 0.01, track + 0.01)
        spans[net].append(x)
    for net, xs in spans.items():
        track = height + 2 * names.index(net)
        box(METAL2, min(xs) - 0.1, track - 0.1, max(xs) + 0.1, track + 0.1)
        if net in PORTS:
            top.shapes(layout.layer(*LABEL)).insert(db.DText(net, db.DTrans(db.DVector(min(xs), track))))
    layout.write(str(path))
    return path


def flagged(table):
    return {(gain, side, axis) for (gain, side), errors in table.items()
            for axis, error in zip("xy", errors) if abs(error) >= LIMIT_PCT}


# THE DRAWN CELL

def test_drawn_cell_holds_every_gain_under_gradients():
    assert GDS.is_file(), f"{GDS} is missing; run make layout first"
    result = subprocess.run([sys.executable, str(SCRIPT), str(GDS)], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout + result.stderr
    table = gradient.measure(GDS)
    assert sorted(table) == [(gain, side) for gain in (2, 4, 8) for side in ("n", "p")]
    assert not flagged(table)


# MADE-UP ARRANGEMENTS

def test_centroid_arrangement_passes(tmp_path):
    table = gradient.measure(draw_case(read_case("fbnet_centroid.csv"), tmp_path / "centroid.gds"))
    for errors in table.values():
        assert errors == pytest.approx((0.0, 0.0), abs=1e-9)


def test_swapped_unit_is_caught_on_its_side_only(tmp_path):
    table = gradient.measure(draw_case(read_case("fbnet_swapped.csv"), tmp_path / "swapped.gds"))
    # the 4-unit centroid moves by 22.8 / 4 um, the 8-unit one by -22.8 / 8 um
    assert table[(4, "p")][0] == pytest.approx(0.057, abs=1e-4)
    assert table[(2, "p")][0] == pytest.approx(0.057, abs=1e-4)
    assert table[(8, "p")][0] == pytest.approx(-0.0285, abs=1e-4)
    assert flagged(table) == {(2, "p", "x"), (4, "p", "x")}


def test_sequential_arrangement_fails_both_sides(tmp_path):
    path = draw_case(read_case("fbnet_sequential.csv"), tmp_path / "sequential.gds")
    table = gradient.measure(path)
    assert {(gain, side) for gain, side, _ in flagged(table)} == {(gain, side) for gain in (2, 4, 8)
                                                                  for side in ("p", "n")}
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1


def test_gradient_along_y_is_seen(tmp_path):
    strings = read_case("fbnet_centroid.csv")
    x, y = strings[("rf4", "n")][-1]
    strings[("rf4", "n")][-1] = (x, y - 30.0)
    table = gradient.measure(draw_case(strings, tmp_path / "lowered.gds"))
    assert table[(4, "n")][1] == pytest.approx(-30.0 / 4 * 1e-2, abs=1e-3)
    assert table[(4, "p")] == pytest.approx((0.0, 0.0), abs=1e-9)


# BROKEN INPUTS

def test_missing_switch_fails(tmp_path):
    path = draw_case(read_case("fbnet_centroid.csv"), tmp_path / "no_switch.gds", leave_out={("rf8", "n")})
    with pytest.raises(gradient.LayoutError, match="no switch found for branch rf8 of side n"):
        gradient.measure(path)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.gds")], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(gradient.LayoutError):
        gradient.measure(path)
