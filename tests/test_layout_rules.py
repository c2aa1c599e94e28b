import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "layout_rules.py"

# Layers of the kit's layer map
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# Written out by the klayout module of $PYTHON_EXE, so plain python3 needs no klayout
DRAW = """
import json, sys
import klayout.db as db
spec = json.loads(sys.argv[1])
layout = db.Layout()
layout.dbu = 0.001
cells = {name: layout.create_cell(name) for name in spec["cells"]}
for name, shapes in spec["cells"].items():
    for layer, datatype, left, bottom, right, top in shapes:
        cells[name].shapes(layout.layer(layer, datatype)).insert(db.DBox(left, bottom, right, top))
for parent, child, dx, dy in spec.get("instances", []):
    cells[parent].insert(db.DCellInstArray(cells[child].cell_index(), db.DTrans(dx, dy)))
layout.write(spec["path"])
"""


@pytest.fixture(scope="module")
def python_exe():
    exe = os.environ.get("PYTHON_EXE")
    if not exe or not shutil.which(exe):
        pytest.fail("PYTHON_EXE must name the Python with the klayout module")
    return exe


@pytest.fixture
def draw(tmp_path, python_exe):
    def write(shapes, name="layout.gds", cells=None, instances=()):
        path = tmp_path / name
        spec = {"path": str(path), "cells": cells or {"TOP": flat(shapes)},
                "instances": list(instances)}
        subprocess.run([python_exe, "-c", DRAW, json.dumps(spec)], check=True)
        return path
    return write


@pytest.fixture
def check(python_exe):
    def run(path, *options):
        return subprocess.run([python_exe, str(SCRIPT), str(path), *options],
                              capture_output=True, text=True, timeout=300)
    return run


def flat(shapes):
    return [[*layer, *box] for layer, box in shapes]


def counts(output):
    return {rule: int(number) for rule, number in re.findall(r"^  (\S+): (\d+) violations$", output, re.M)}


def only(output, rule, number):
    found = counts(output)
    assert set(found) == {"LU.b", "M1.e", "M1.f", "Mn.e", "Mn.f", "TM2.bR"}
    assert found[rule] == number
    assert sum(found.values()) == number


# N+ square from 0 to 1 um and a P+ tie whose left edge is at `gap` um
def tie_layout(gap):
    return [(ACTIV, (0, 0, 1, 1)),
            (ACTIV, (gap, 0, gap + 1, 1)),
            (PSD, (gap - 0.1, -0.1, gap + 1.1, 1.1))]


def test_tie_within_reach_passes(draw, check):
    result = check(draw(tie_layout(19.99)))
    assert result.returncode == 0, result.stdout
    only(result.stdout, "LU.b", 0)
    assert result.stdout.strip().endswith("PASS")


def test_tie_out_of_reach_fails_at_the_far_part(draw, check):
    result = check(draw(tie_layout(20.01)))
    assert result.returncode == 1
    only(result.stdout, "LU.b", 1)

    # only the sliver beyond 20 um is flagged, so the place is at the N+ left edge
    match = re.search(r"^LU\.b at \(([-\d.]+), ([-\d.]+)\) um", result.stdout, re.M)
    assert match, result.stdout
    assert float(match.group(1)) == pytest.approx(0.005, abs=0.002)
    assert float(match.group(2)) == pytest.approx(0.5, abs=0.002)


def test_tie_diagonal_reach(draw, check):
    def corner(offset):
        return [(ACTIV, (-1, -1, 0, 0)), (PSD, (-1, -1, 0, 0)),
                (ACTIV, (offset - 0.1, offset - 0.1, offset, offset))]

    assert check(draw(corner(14.13), "near.gds")).returncode == 0     # 19.98 um
    assert check(draw(corner(14.16), "far.gds")).returncode == 1      # 20.03 um


def test_p_plus_inside_nwell_is_no_tie(draw, check):
    shapes = tie_layout(5) + [(NWELL, (4, -1, 7, 2))]
    result = check(draw(shapes))
    assert result.returncode == 1
    only(result.stdout, "LU.b", 1)


def test_n_plus_inside_nwell_needs_no_tie(draw, check):
    shapes = [(ACTIV, (0, 0, 1, 1)), (NWELL, (-1, -1, 2, 2))]
    result = check(draw(shapes))
    assert result.returncode == 0, result.stdout


# a wide line 5 um long from y = 0 to `width` and a narrow neighbour at `space` above it
# running from x = 0 to `run`
def wide_layout(layer, width, space, run, neighbour=0.2, length=5):
    return [(layer, (0, 0, length, width)),
            (layer, (0, width + space, run, width + space + neighbour))]


def test_metal1_wide_space(draw, check):
    assert check(draw(wide_layout(METAL1, 0.5, 0.22, 5), "ok.gds")).returncode == 0

    result = check(draw(wide_layout(METAL1, 0.5, 0.215, 5), "bad.gds"))
    assert result.returncode == 1
    only(result.stdout, "M1.e", 1)
    match = re.search(r"^M1\.e at \(([-\d.]+), ([-\d.]+)\) um: Metal1 space ([\d.]+) um", result.stdout, re.M)
    assert match, result.stdout
    assert float(match.group(1)) == pytest.approx(2.5, abs=0.002)
    assert float(match.group(2)) == pytest.approx(0.6075, abs=0.002)
    assert float(match.group(3)) == pytest.approx(0.215, abs=0.0005)


def test_metal1_width_limit(draw, check):
    assert check(draw(wide_layout(METAL1, 0.3, 0.2, 5), "edge.gds")).returncode == 0
    assert check(draw(wide_layout(METAL1, 0.305, 0.2, 5), "over.gds")).returncode == 1


def test_metal1_run_limit(draw, check):
    assert check(draw(wide_layout(METAL1, 0.5, 0.2, 1.0), "edge.gds")).returncode == 0
    assert check(draw(wide_layout(METAL1, 0.5, 0.2, 1.005), "over.gds")).returncode == 1


def test_run_is_measured_beside_the_wide_part(draw, check):
    # 0.5 um of the line is wide and the rest 0.2 um, so the run beside it is 0.5 um
    shapes = [(METAL1, (0, 0, 0.5, 0.5)), (METAL1, (0.5, 0, 5, 0.2)), (METAL1, (0, 0.7, 5, 0.86))]
    assert check(draw(shapes)).returncode == 0


def test_notch_of_one_polygon_counts(draw, check):
    shapes = [(METAL1, (0, 0, 5, 0.5)), (METAL1, (0, 0.7, 5, 1.0)), (METAL1, (4.5, 0, 5, 1.0))]
    result = check(draw(shapes))
    assert result.returncode == 1
    only(result.stdout, "M1.e", 1)


@pytest.mark.parametrize("layer", [METAL2, METAL3, METAL4, METAL5])
def test_upper_metal_wide_space(draw, check, layer):
    assert check(draw(wide_layout(layer, 0.5, 0.24, 5), "ok.gds")).returncode == 0
    assert check(draw(wide_layout(layer, 0.39, 0.2, 5), "narrow.gds")).returncode == 0

    result = check(draw(wide_layout(layer, 0.395, 0.235, 5), "bad.gds"))
    assert result.returncode == 1
    only(result.stdout, "Mn.e", 1)


def test_two_wide_lines_count_once(draw, check):
    result = check(draw(wide_layout(METAL2, 0.5, 0.2, 5, neighbour=0.5)))
    only(result.stdout, "Mn.e", 1)


@pytest.mark.parametrize("layer, rule", [(METAL1, "M1.f"), (METAL3, "Mn.f")])
def test_very_wide_space(draw, check, layer, rule):
    assert check(draw(wide_layout(layer, 10.005, 0.6, 12, length=12), "ok.gds")).returncode == 0
    assert check(draw(wide_layout(layer, 10.0, 0.55, 12, length=12), "width.gds")).returncode == 0
    assert check(draw(wide_layout(layer, 10.005, 0.55, 10.0, length=12), "run.gds")).returncode == 0

    result = check(draw(wide_layout(layer, 10.005, 0.595, 10.005, length=12), "bad.gds"))
    assert result.returncode == 1
    only(result.stdout, rule, 1)


def test_topmetal2_wide_space(draw, check):
    assert check(draw(wide_layout(TOPMETAL2, 6, 5, 60, 2, 60), "ok.gds")).returncode == 0
    assert check(draw(wide_layout(TOPMETAL2, 5, 4, 60, 2, 60), "width.gds")).returncode == 0
    assert check(draw(wide_layout(TOPMETAL2, 6, 4, 50, 2, 60), "run.gds")).returncode == 0

    result = check(draw(wide_layout(TOPMETAL2, 6, 4.995, 50.005, 2, 60), "bad.gds"))
    assert result.returncode == 1
    only(result.stdout, "TM2.bR", 1)


def test_shapes_in_placed_cells_count(draw, check):
    cells = {"TOP": flat([(METAL1, (0, 0, 5, 0.5))]),
             "NEIGHBOUR": flat([(METAL1, (0, 0, 5, 0.2))])}
    path = draw(None, cells=cells, instances=[("TOP", "NEIGHBOUR", 0, 0.7)])
    result = check(path)
    assert result.returncode == 1
    only(result.stdout, "M1.e", 1)


def test_top_cell_choice(draw, check):
    cells = {"GOOD": flat(wide_layout(METAL1, 0.5, 0.3, 5)),
             "BAD": flat(wide_layout(METAL1, 0.5, 0.2, 5))}
    path = draw(None, cells=cells)
    assert check(path).returncode == 2
    assert check(path, "--top", "GOOD").returncode == 0
    assert check(path, "--top", "BAD").returncode == 1
    assert check(path, "--top", "MISSING").returncode == 2


def test_missing_file_is_an_error(check, tmp_path):
    result = check(tmp_path / "none.gds")
    assert result.returncode == 2
    assert "PASS" not in result.stdout


def test_unreadable_file_is_an_error(check, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    result = check(path)
    assert result.returncode == 2
    assert "PASS" not in result.stdout


def test_empty_layout_is_an_error(draw, check):
    result = check(draw(None, cells={"TOP": []}))
    assert result.returncode == 2
    assert "PASS" not in result.stdout
