import pytest

from mosaic.plan import PlanError, read_plan, read_plan_and_sides, read_sides


def test_project_plan():
    plan = read_plan()
    assert plan["capmat_res1"] == {"cs1": 29, "ch1": 29, "crf": 17, "cs2": 29, "ch2": 29}
    assert plan["capmat_res2"] == {"cs1": 5, "ch1": 29, "crf": 17, "cs2": 29, "ch2": 29}
    assert list(plan["capmat_res2"]) == ["cs1", "ch1", "crf", "cs2", "ch2"]
    assert plan["capmat_ff"] == {"cff": 7, "cr2": 5}
    assert plan["capmat_cm"] == {"cc": 2, "cs": 1}
    assert list(plan) == ["capmat_res1", "capmat_res2", "capmat_ff", "capmat_cm"]


def test_project_unit_sides():
    assert read_sides() == {"capmat_cm": 4.0}


@pytest.mark.parametrize("text", [
    "capmat_x cs1\n",
    "capmat_x cs1 0\n",
    "capmat_x cs1 -2\n",
    "capmat_x cs1 2.5\n",
    "capmat_x cs1 twelve\n",
    "capmat_x CS1 4\n",
    "capmat_x cs1 4 extra\n",
    "capmat_x cs1 4\ncapmat_x cs1 5\n",
    "capmat_x cs1 \u0664\n",
    "capmat_x c\u00e9 4\n",
    "# nothing but a comment\n",
    "capmat_x unit 4\n",
    "capmat_x unit 4\ncapmat_y a 4\n",
    "capmat_x a 4\ncapmat_x unit 4\ncapmat_x unit 5\n",
    "capmat_x a 4\ncapmat_x unit four\n",
    "capmat_x a 4\ncapmat_x unit 0\n",
    "capmat_x a 4\ncapmat_x unit 0.0\n",
    "capmat_x a 4\ncapmat_x unit -4\n",
    "capmat_x a 4\ncapmat_x unit 4.\n",
    "capmat_x a 4\ncapmat_x unit .5\n",
    "capmat_x a 4\ncapmat_x unit 4e0\n",
    "capmat_x a 4\ncapmat_x unit 4 um\n",
    "capmat_x a 4\ncapmat_x unit\n",
])
def test_garbled_plan_fails(tmp_path, text):
    path = tmp_path / "plan.txt"
    path.write_text(text)
    with pytest.raises(PlanError):
        read_plan(path)


def test_missing_plan_fails(tmp_path):
    with pytest.raises(PlanError):
        read_plan(tmp_path / "absent.txt")


# UNIT ROWS

def test_unit_row_gives_the_side_and_no_capacitor(tmp_path):
    path = tmp_path / "plan.txt"
    path.write_text("capmat_x unit 4.25   # side in um\ncapmat_x a 2\ncapmat_y b 3\n")
    plan, sides = read_plan_and_sides(path)
    assert plan == {"capmat_x": {"a": 2}, "capmat_y": {"b": 3}}
    assert sides == {"capmat_x": 4.25}
    assert read_plan(path) == plan and read_sides(path) == sides


def test_plan_without_unit_rows_has_no_sides(tmp_path):
    path = tmp_path / "plan.txt"
    path.write_text("capmat_x a 2\n")
    assert read_sides(path) == {}


@pytest.mark.parametrize("text, words", [
    ("capmat_x a 4\ncapmat_x unit 4\ncapmat_x unit 4\n", "second unit row"),
    ("capmat_x a 4\ncapmat_y unit 4\n", "capmat_y has a unit side but no capacitors"),
    ("capmat_x a 4\ncapmat_x unit 4mm\n", "positive number of um, got '4mm'"),
])
def test_bad_unit_row_names_its_fault(tmp_path, text, words):
    path = tmp_path / "plan.txt"
    path.write_text(text)
    for reader in (read_plan, read_sides):
        with pytest.raises(PlanError, match=words):
            reader(path)
