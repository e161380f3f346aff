import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from mosaic import layers
from mosaic.capmat import UNIT, CapmatError, capmat, unit_cell
from mosaic.geometry import box, new_layout
from mosaic.plan import PlanError, read_plan

ROOT = Path(__file__).resolve().parent.parent
UNIT_NAME = f"capmat_unit{UNIT:g}"


def draw(*arguments):
    return subprocess.run([sys.executable, "design/capmats.py", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


# UNIT CELL ALREADY IN THE LAYOUT

def test_empty_cell_with_the_unit_name_fails():
    layout = new_layout()
    layout.create_cell(UNIT_NAME)
    with pytest.raises(CapmatError, match=f"{UNIT_NAME} that is not the"):
        capmat(layout, "capmat_x", {"a": 4})
    assert layout.cell("capmat_x") is None


def test_unit_cell_with_one_shape_more_fails():
    layout = new_layout()
    unit = unit_cell(layout)
    box(unit, layers.MET2, 0, 0, 1, 1)
    with pytest.raises(CapmatError, match="not the"):
        capmat(layout, "capmat_x", {"a": 4})


def test_unit_cell_with_a_moved_shape_fails():
    layout = new_layout()
    unit = unit_cell(layout)
    capm = layout.layer(*layers.CAPM)
    unit.shapes(capm).clear()
    box(unit, layers.CAPM, 0.005, 0, UNIT + 0.005, UNIT)
    with pytest.raises(CapmatError, match="not the"):
        capmat(layout, "capmat_x", {"a": 4})


def test_unit_cell_drawn_by_an_earlier_matrix_is_shared():
    layout = new_layout()
    first, _ = capmat(layout, "capmat_x", {"a": 4})
    second, _ = capmat(layout, "capmat_y", {"b": 2})
    units = {instance.cell.name for cell in (first, second) for instance in cell.each_inst()}
    assert units == {UNIT_NAME}


# PLAN FILE

def test_plan_that_is_not_utf8_fails(tmp_path):
    path = tmp_path / "plan.txt"
    path.write_bytes(b"capmat_x cs1 4\ncapmat_x c\xe9 4\n")
    with pytest.raises(PlanError, match="not UTF-8"):
        read_plan(path)


def test_plan_that_is_not_utf8_fails_in_the_generator(tmp_path):
    path = tmp_path / "plan.txt"
    path.write_bytes(b"\xff\xfecapmat_x cs1 4\n")
    result = draw("--plan", path, "--out", tmp_path)
    assert result.returncode != 0
    assert "not UTF-8" in result.stderr
    assert "Traceback" not in result.stderr


# GENERATOR

def test_plan_with_no_matrix_cell_fails(tmp_path):
    path = tmp_path / "plan.txt"
    path.write_text("summer cff 4\nsummer ca 8\n")
    result = draw("--plan", path, "--out", tmp_path)
    assert result.returncode != 0
    assert "names no matrix cell" in result.stderr
    assert list(tmp_path.glob("*.gds")) == []


def test_plan_with_one_matrix_cell_draws_it(tmp_path):
    path = tmp_path / "plan.txt"
    path.write_text("summer cff 4\ncapmat_x a 4\n")
    result = draw("--plan", path, "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    assert [gds.name for gds in tmp_path.glob("*.gds")] == ["capmat_x.gds"]


# UNIT SIDE

def test_unit_cell_of_another_side_under_the_name_fails():
    layout = new_layout()
    unit_cell(layout, 7.0).name = "capmat_unit4"
    with pytest.raises(CapmatError, match="capmat_unit4 that is not the 4 um unit"):
        capmat(layout, "capmat_x", {"a": 4}, unit=4.0)


def test_plan_unit_side_reaches_the_generator(tmp_path):
    path = tmp_path / "plan.txt"
    path.write_text("capmat_x unit 4\ncapmat_x a 4\ncapmat_y a 4\n")
    result = draw("--plan", path, "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "capmat_x: 2 by 4 active units of 4 um" in result.stdout
    assert "capmat_y: 2 by 4 active units of 7 um" in result.stdout
    for name, unit in (("capmat_x", "capmat_unit4"), ("capmat_y", "capmat_unit7")):
        layout = kdb.Layout()
        layout.read(str(tmp_path / f"{name}.gds"))
        assert {cell.name for cell in layout.each_cell()} == {name, unit}


@pytest.mark.parametrize("side, words", [("1.99", "a unit of 1.99 um is outside the 2 to 30 um"),
                                         ("30.01", "a unit of 30.01 um is outside"),
                                         ("4.005", "a unit of 4.005 um is not a multiple of 0.01 um")])
def test_plan_unit_side_the_kit_cannot_hold_fails_in_the_generator(tmp_path, side, words):
    path = tmp_path / "plan.txt"
    path.write_text(f"capmat_x unit {side}\ncapmat_x a 4\n")
    result = draw("--plan", path, "--out", tmp_path)
    assert result.returncode != 0
    assert f"capmats: capmat_x: {words}" in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "capmat_x.gds").exists()
