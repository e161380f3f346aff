import subprocess
import sys
from pathlib import Path

import pytest

from mosaic.capmat import HALVES, CapmatError, capmat, place, ports
from mosaic.geometry import new_layout
from mosaic.plan import read_plan

ROOT = Path(__file__).resolve().parent.parent
PLAN = read_plan()
PLANS = {
    **PLAN,
    "even": {"a": 4, "b": 8},
    "single": {"a": 1},
    "many_odd": {"a": 3, "b": 5, "c": 7, "d": 9, "e": 11, "f": 13},
    "crf_minus_two": {**PLAN["capmat_res1"], "crf": 15},
}


@pytest.mark.parametrize("name", sorted(PLANS))
def test_every_unit_placed(name):
    caps = PLANS[name]
    placement = place(caps)
    grid = placement.grid
    for capacitor, units in caps.items():
        for half in HALVES:
            assert len(placement.units(capacitor, half)) == units
    dummies = sum(entry is None for row in grid for entry in row)
    assert dummies == len(grid) * len(grid[0]) - 2 * sum(caps.values())


@pytest.mark.parametrize("name", sorted(PLANS))
def test_centroids_at_centre(name):
    caps = PLANS[name]
    placement = place(caps)
    for capacitor, units in caps.items():
        for half in HALVES:
            di, dj = placement.centroid(capacitor, half)
            assert abs(di) <= 1 and abs(dj) <= 1
            if units % 2 == 0:
                assert di == pytest.approx(0) and dj == pytest.approx(0)


@pytest.mark.parametrize("name", sorted(PLANS))
def test_halves_mirror(name):
    grid = place(PLANS[name]).grid
    swap = {"p": "n", "n": "p"}
    for row in grid:
        for j, entry in enumerate(row):
            mirror = row[len(row) - 1 - j]
            if entry is None:
                assert mirror is None
            else:
                assert mirror == (entry[0], swap[entry[1]])


@pytest.mark.parametrize("name", sorted(PLANS))
def test_dummy_ring_closed(name):
    grid = place(PLANS[name]).grid
    assert all(entry is None for entry in grid[0] + grid[-1])
    assert all(row[0] is None and row[-1] is None for row in grid)


def test_given_grid_size():
    placement = place({"a": 4, "b": 4}, rows=4, columns=4)
    assert (placement.rows, placement.columns) == (4, 4)


@pytest.mark.parametrize("caps", [
    {}, [], None, {"a": 0}, {"a": -3}, {"a": 2.5}, {"a": True}, {"a": "4"},
    {"": 4}, {"A": 4}, {"c s1": 4}, {3: 4},
])
def test_bad_plan_fails(caps):
    with pytest.raises(CapmatError):
        place(caps)


def test_plan_that_cannot_be_centred_fails():
    with pytest.raises(CapmatError, match="cannot centre"):
        place({f"c{k}": 1 for k in range(12)})


def test_centroid_limit_at_one_grid_step():
    # Ten capacitors of five units put the farthest odd pair 0.9 steps off, eleven put it 1.1 off
    inside = place({f"c{k}": 5 for k in range(10)})
    worst = max(max(abs(d) for d in inside.centroid(f"c{k}", half)) for k in range(10) for half in HALVES)
    assert worst == pytest.approx(0.9)
    with pytest.raises(CapmatError, match="cannot centre.*1.10 columns"):
        place({f"c{k}": 5 for k in range(11)})


@pytest.mark.parametrize("rows, columns", [(3, 4), (4, 3), (2, 2), (0, 8), (4, None)])
def test_bad_grid_size_fails(rows, columns):
    with pytest.raises(CapmatError):
        place({"a": 4, "b": 4}, rows=rows, columns=columns)


def test_layout_has_a_unit_at_every_position_and_every_pin():
    layout = new_layout()
    caps = PLAN["capmat_res2"]
    cell, placement = capmat(layout, "capmat_res2", caps)
    grid = placement.grid
    assert sum(1 for _ in cell.each_inst()) == len(grid) * len(grid[0])
    labels = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 5:
            labels |= {shape.text.string for shape in cell.shapes(index).each() if shape.is_text()}
    assert labels == set(ports(caps))


def test_unknown_cell_fails(tmp_path):
    result = subprocess.run([sys.executable, "design/capmats.py", "--out", str(tmp_path), "capmat_nothing"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "not in the capacitor plan" in result.stderr
