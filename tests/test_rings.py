import random
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from mosaic import layers
from mosaic.capmat import capmat
from mosaic.geometry import box, new_layout
from mosaic.guardring import double_ring, enclose, guard_ring
from mosaic.mos import inpair, mirror
from mosaic.plan import read_plan
from mosaic.tgate import tgate

ROOT = Path(__file__).resolve().parent.parent
SMALL = {"ca": 2, "cb": 2}   # a 2 by 4 active array in a 4 by 6 grid


def run(*paths):
    result = subprocess.run([sys.executable, "rules/rings.py", *map(str, paths)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def write(cell, path):
    cell.write(str(path))
    return path


# A klayout cell does not keep its layout alive, so each test holds its layout in this fixture.
@pytest.fixture
def layout():
    return new_layout()


def failures(output):
    return [line for line in output.splitlines() if line.startswith("FAIL ")]


def assert_pass(path):
    code, output = run(path)
    assert code == 0, output
    assert failures(output) == [], output
    assert "PASS " in output and output.splitlines()[-1] == "rings: 1 of 1 cells pass", output


def assert_fail(path, *phrases):
    code, output = run(path)
    assert code != 0, output
    assert failures(output), output
    assert output.splitlines()[-1] == "rings: 0 of 1 cells pass", output
    for phrase in phrases:
        assert phrase in output, output
    return output


# CAPACITOR MATRICES

def unit_grid(cell):
    """Unit instances by (row from the top, column from the left), from their transformed capm boxes."""
    capm = cell.layout().layer(*layers.CAPM)
    boxes = {instance: instance.cell.bbox_per_layer(capm).transformed(instance.trans)
             for instance in cell.each_inst()}
    columns = sorted({b.left for b in boxes.values()})
    rows = sorted({b.bottom for b in boxes.values()}, reverse=True)
    return {(rows.index(b.bottom), columns.index(b.left)): instance for instance, b in boxes.items()}


def small_matrix(layout, name="small"):
    return capmat(layout, name, SMALL)


def test_small_matrix_passes(tmp_path, layout):
    cell, placement = small_matrix(layout)
    assert len(placement.grid) == 4 and len(placement.grid[0]) == 6
    code, output = run(write(cell, tmp_path / "small.gds"))
    assert code == 0, output
    assert "PASS small: capacitor matrix of 24 units on a 4 by 6 grid (16 dummies, 8 active)" in output


def test_plan_matrix_passes(tmp_path, layout):
    caps = read_plan()["capmat_res1"]
    cell, placement = capmat(layout, "capmat_res1", caps)
    rows, columns = len(placement.grid), len(placement.grid[0])
    active = 2 * sum(caps.values())
    code, output = run(write(cell, tmp_path / "capmat_res1.gds"))
    assert code == 0, output
    assert (f"{rows * columns} units on a {rows} by {columns} grid "
            f"({rows * columns - active} dummies, {active} active)") in output


@pytest.mark.parametrize("side, position", [("top", (0, 2)), ("bottom", (3, 3)), ("left", (1, 0)),
                                            ("right", (2, 5)), ("corner", (0, 0))])
def test_missing_dummy_fails(tmp_path, layout, side, position):
    cell, placement = small_matrix(layout)
    assert placement.grid[position[0]][position[1]] is None
    unit_grid(cell)[position].delete()
    output = assert_fail(write(cell, tmp_path / f"{side}.gds"), "dummy ring broken")
    broken = [line for line in failures(output) if "dummy ring broken" in line]
    assert len(broken) == 1, output
    assert f"no unit in row {position[0]}, column {position[1]} at (" in broken[0], output


def test_matrix_without_dummy_ring_fails(tmp_path, layout):
    cell, placement = small_matrix(layout)
    for (i, j), instance in unit_grid(cell).items():
        if placement.grid[i][j] is None:
            instance.delete()
    output = assert_fail(write(cell, tmp_path / "bare.gds"), "dummy ring broken", "active unit in row 0, column 0")
    assert sum("active unit in" in line for line in failures(output)) == 8, output


def test_unit_that_is_no_rectangle_fails(tmp_path, layout):
    cell, _ = small_matrix(layout)
    capm = unit_grid(cell)[(1, 2)].bbox_per_layer(cell.layout().layer(*layers.CAPM))
    x, y = capm.left * 0.001, capm.top * 0.001
    box(cell, layers.CAPM, x, y, x + 1.0, y + 0.5)
    assert_fail(write(cell, tmp_path / "notch.gds"), "dummy ring broken", "is not a rectangle")


# GUARD RINGS

def test_inpair_passes(tmp_path, layout):
    cell, _ = inpair(layout, "pair", "pfet_01v8", 5.0, 0.5, 4, ring=True)
    assert_pass(write(cell, tmp_path / "pair.gds"))


def test_mirror_passes(tmp_path, layout):
    cell, _ = mirror(layout, "m", "nfet_01v8", 4.0, 2.0, (1, 4, 4), ring=True)
    assert_pass(write(cell, tmp_path / "m.gds"))


def test_tgate_passes(tmp_path, layout):
    cell, _, _ = tgate(layout, "tg", 8.0, 16.0)
    code, output = run(write(cell, tmp_path / "tg.gds"))
    assert code == 0, output
    assert "PASS tg: 2 diffusions checked in 1 p ring and 1 n ring" in output


def test_double_ring_passes(tmp_path, layout):
    cell = double_ring(layout, "gr", 10.0, 10.0)
    code, output = run(write(cell, tmp_path / "gr.gds"))
    assert code == 0, output
    assert "PASS gr: 1 p ring and 1 n ring with no diffusion" in output


@pytest.mark.parametrize("device, make", [("pfet_01v8", "inpair"), ("nfet_01v8", "mirror")])
def test_rows_with_body_strips_fail(tmp_path, layout, device, make):
    if make == "inpair":
        cell, _ = inpair(layout, "row", device, 5.0, 0.5, 4, ring=False)
    else:
        cell, _ = mirror(layout, "row", device, 4.0, 2.0, (1, 4, 4), ring=False)
    assert_fail(write(cell, tmp_path / "row.gds"), "outside every guard ring")


@pytest.mark.parametrize("kind", ["p", "n"])
@pytest.mark.parametrize("gap", [0.005, 0.0])
def test_ring_gap(tmp_path, layout, kind, gap):
    cell = double_ring(layout, "gr", 10.0, 10.0)
    tap = cell.layout().layer(*layers.TAP)
    rings = sorted(kdb.Region(cell.shapes(tap)).merged().each(), key=lambda polygon: polygon.bbox().area())
    ring = rings[1] if kind == "p" else rings[0]
    outer = ring.bbox()
    inner = kdb.Polygon(list(ring.each_point_hole(0))).bbox()
    if gap:
        # One cut across the bottom side of the chosen ring only, which opens it into a C.
        x = (outer.left + outer.right) // 2
        cut = kdb.Box(x, outer.bottom, x + round(gap / 0.001), inner.bottom)
        remaining = kdb.Region(cell.shapes(tap)).merged() - kdb.Region(cut)
        cell.shapes(tap).clear()
        cell.shapes(tap).insert(remaining)
    path = write(cell, tmp_path / f"gap_{kind}.gds")
    if gap:
        output = assert_fail(path, "open guard ring")
        assert sum("open guard ring" in line for line in failures(output)) == 1, output
    else:
        assert_pass(path)


def test_device_outside_ring_fails(tmp_path, layout):
    cell, _ = mirror(layout, "m", "nfet_01v8", 4.0, 2.0, (1, 4, 4), ring=True)
    right = cell.bbox().right * 0.001 + 2.0
    box(cell, layers.DIFF, right, 0.0, right + 1.0, 0.5)
    box(cell, layers.NSDM, right - 0.125, -0.125, right + 1.125, 0.625)
    box(cell, layers.POLY, right + 0.4, -0.2, right + 0.6, 0.7)
    output = assert_fail(write(cell, tmp_path / "extra.gds"), "outside every guard ring")
    outside = [line for line in failures(output) if "outside every guard ring" in line]
    assert len(outside) == 1, output
    assert f"n diffusion at ({right:.3f}, 0.000) to ({right + 1.0:.3f}, 0.500) um" in outside[0], output


def test_row_without_ring_beside_row_with_ring_fails(tmp_path, layout):
    pair, _ = inpair(layout, "pair", "pfet_01v8", 5.0, 0.5, 4, ring=True)
    row, _ = mirror(layout, "m", "nfet_01v8", 4.0, 2.0, (1, 4, 4), ring=False)
    cell = layout.create_cell("both")
    cell.insert(kdb.CellInstArray(pair.cell_index(), kdb.Trans()))
    cell.insert(kdb.CellInstArray(row.cell_index(), kdb.Trans(pair.bbox().right - row.bbox().left + 5000, 0)))
    output = assert_fail(write(cell, tmp_path / "both.gds"), "outside every guard ring")
    outside = [line for line in failures(output) if "outside every guard ring" in line]
    assert len(outside) == 1 and "n diffusion" in outside[0], output


def test_p_diffusion_in_p_ring_fails(tmp_path, layout):
    content = layout.create_cell("content")
    box(content, layers.DIFF, 0.0, 0.0, 2.0, 1.0)
    box(content, layers.PSDM, -0.125, -0.125, 2.125, 1.125)
    box(content, layers.NWELL, -0.18, -0.18, 2.18, 1.18)
    box(content, layers.POLY, 0.9, -0.15, 1.1, 1.15)
    cell = enclose(layout, "wrong", content, "p", "VSS")
    assert_fail(write(cell, tmp_path / "wrong.gds"), "outside every guard ring", "p diffusion at",
                "lies in a p ring only")


def test_plain_tap_strip_alone_fails(tmp_path, layout):
    cell = layout.create_cell("strip")
    box(cell, layers.TAP, 0.0, 0.0, 5.0, 0.41)
    box(cell, layers.PSDM, -0.125, -0.125, 5.125, 0.535)
    assert_fail(write(cell, tmp_path / "strip.gds"), "holds no closed guard ring")


# SEVERAL FILES

@pytest.fixture
def good_and_bad(tmp_path, layout):
    good = write(small_matrix(layout, "good")[0], tmp_path / "good.gds")
    cell, _ = small_matrix(layout, "bad")
    unit_grid(cell)[(0, 0)].delete()
    return good, write(cell, tmp_path / "bad.gds")


@pytest.mark.parametrize("order", ["good bad", "bad good"])
def test_one_bad_file_fails_the_run(good_and_bad, order):
    paths = dict(zip(("good", "bad"), good_and_bad))
    code, output = run(*(paths[name] for name in order.split()))
    assert code != 0, output
    assert "PASS good:" in output and "FAIL bad:" in output, output
    assert output.splitlines()[-1] == "rings: 1 of 2 cells pass", output


def test_two_good_files_pass(tmp_path, layout):
    first = write(small_matrix(layout, "first")[0], tmp_path / "first.gds")
    second = write(double_ring(layout, "gr", 10.0, 10.0), tmp_path / "second.gds")
    code, output = run(first, second)
    assert code == 0, output
    assert output.splitlines()[-1] == "rings: 2 of 2 cells pass", output


# FILES THAT CANNOT BE CHECKED

def test_missing_file_fails(tmp_path):
    assert_fail(tmp_path / "absent.gds", "not found")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert_fail(path, "cannot be read")


def test_random_bytes_fail(tmp_path):
    path = tmp_path / "noise.gds"
    path.write_bytes(random.Random(130).randbytes(4096))
    assert_fail(path, "cannot be read")


def test_truncated_file_fails(tmp_path, layout):
    whole = write(small_matrix(layout)[0], tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    assert_fail(path, "cannot be read")


def test_two_top_cells_fail(tmp_path, layout):
    double_ring(layout, "first", 10.0, 10.0)
    double_ring(layout, "second", 10.0, 10.0)
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert_fail(path, "holds 2 top cells")


def test_no_top_cell_fails(tmp_path):
    path = tmp_path / "none.gds"
    new_layout().write(str(path))
    assert_fail(path, "holds 0 top cells")


def test_nothing_to_check_fails(tmp_path, layout):
    cell = layout.create_cell("metal")
    box(cell, layers.MET1, 0.0, 0.0, 1.0, 1.0)
    assert_fail(write(cell, tmp_path / "metal.gds"), "FAIL metal: nothing to check")


def test_no_arguments_fail():
    code, output = run()
    assert code != 0
    assert "usage" in output


@pytest.mark.parametrize("kind", ["p", "n"])
def test_single_ring_passes(tmp_path, layout, kind):
    cell = layout.create_cell(f"ring_{kind}")
    guard_ring(cell, kind, 0.0, 0.0, 5.0, 5.0, "B")
    assert_pass(write(cell, tmp_path / f"ring_{kind}.gds"))


def test_p_ring_in_n_well_fails(tmp_path, layout):
    cell = layout.create_cell("wet")
    guard_ring(cell, "p", 0.0, 0.0, 5.0, 5.0, "VSS")
    box(cell, layers.NWELL, -1.0, -1.0, 6.0, 6.0)
    assert_fail(write(cell, tmp_path / "wet.gds"), "bad guard ring at")


def test_diffusion_across_n_well_edge_fails(tmp_path, layout):
    content = layout.create_cell("content")
    box(content, layers.DIFF, 0.0, 0.0, 2.0, 1.0)
    box(content, layers.NSDM, -0.125, -0.125, 2.125, 1.125)
    box(content, layers.POLY, 0.9, -0.15, 1.1, 1.15)
    cell = enclose(layout, "edge", content, "p", "VSS")
    box(cell, layers.NWELL, 1.0, -0.5, 1.5, 1.5)
    assert_fail(write(cell, tmp_path / "edge.gds"), "crosses the edge of an n-well")
