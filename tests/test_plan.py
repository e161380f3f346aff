import pytest

from mosaic.plan import PlanError, read_plan


def test_project_plan():
    plan = read_plan()
    assert plan["capmat_res1"] == {"cs1": 29, "ch1": 29, "crf": 17, "cs2": 29, "ch2": 29}
    assert plan["capmat_res2"] == {"cs1": 5, "ch1": 29, "crf": 17, "cs2": 29, "ch2": 29}
    assert list(plan["capmat_res2"]) == ["cs1", "ch1", "crf", "cs2", "ch2"]
    assert plan["capmat_ff"] == {"cff": 7, "cr2": 5}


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
])
def test_garbled_plan_fails(tmp_path, text):
    path = tmp_path / "plan.txt"
    path.write_text(text)
    with pytest.raises(PlanError):
        read_plan(path)


def test_missing_plan_fails(tmp_path):
    with pytest.raises(PlanError):
        read_plan(tmp_path / "absent.txt")
