import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from design import gmid, ota_sizing
from design.corners import FILES, Corner, CornerError, corners, tables

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "corners"
CROSSINGS = ["ss_cold", "ff_hot", "ss_lowrc", "ff_highrc", "sf", "fs"]


def tree(tmp_path, spec="spec.toml", crossings="crossings.toml"):
    """A project root whose two corner files are copied from the cases, None leaving one out."""
    (tmp_path / "signoff").mkdir(exist_ok=True)
    for which, case in (("spec", spec), ("crossings", crossings)):
        if case is not None:
            shutil.copy(CASES / case, tmp_path / FILES[which])
    return tmp_path


# THE PROJECT'S FILES

def test_spec_corners_in_order():
    found = corners()
    assert list(found) == ["tt", "ss", "ff"]
    assert found["tt"] == Corner("tt", "tt", 1.8, 27, None, None)
    assert found["ss"] == Corner("ss", "ss", 1.71, 85, "high", "high")
    assert found["ff"] == Corner("ff", "ff", 1.89, -40, "low", "low")


def test_crossings_in_order():
    found = corners("crossings")
    assert list(found) == ["tt"] + CROSSINGS
    assert found["ff_hot"] == Corner("ff_hot", "ff", 1.71, 85, "low", "low")
    assert found["ss_lowrc"] == Corner("ss_lowrc", "ss", 1.71, 85, "low", "low")


def test_all_takes_spec_first_then_the_crossings_it_lacks():
    found = corners("all")
    assert list(found) == ["tt", "ss", "ff"] + CROSSINGS
    assert found["tt"] == corners()["tt"] == corners("crossings")["tt"]


def test_corner_is_frozen():
    with pytest.raises(AttributeError):
        corners()["tt"].vdd = 1.9


def test_each_pair_of_process_and_temperature_has_one_table():
    assert tables() == {"tt": "tt", "ss": "ss", "ff": "ff", "ss_cold": "ss_cold", "ff_hot": "ff_hot",
                        "ss_lowrc": "ss", "ff_highrc": "ff", "sf": "sf", "fs": "fs"}


def test_table_is_named_after_the_first_corner_of_its_pair():
    first = Corner("b", "ss", 1.71, 85)
    second = Corner("a", "ss", 1.89, 85)
    assert tables({"b": first, "a": second}) == {"b": "b", "a": "b"}
    assert tables({"a": second, "b": first}) == {"a": "a", "b": "a"}


def test_same_process_at_another_temperature_has_its_own_table():
    found = {"hot": Corner("hot", "ss", 1.71, 85), "warm": Corner("warm", "ss", 1.71, 84.9)}
    assert tables(found) == {"hot": "hot", "warm": "warm"}


def test_gmid_sweeps_the_committed_tables():
    assert gmid.sweeps() == {"tt": ("tt", 27), "ss": ("ss", 85), "ff": ("ff", -40), "ss_cold": ("ss", -40),
                             "ff_hot": ("ff", 85), "sf": ("sf", 27), "fs": ("fs", 27)}
    assert sorted(gmid.sweeps()) == sorted(path.stem for path in gmid.TABLES.glob("*.txt"))


def test_sizing_takes_each_corner_table_and_vdd():
    plan = ota_sizing.corner_plan()
    assert list(plan) == ["tt", "ss", "ff"] + CROSSINGS
    assert plan["ss_lowrc"] == ("ss", 1.71)
    assert plan["ff_hot"] == ("ff_hot", 1.71)
    assert plan["ff_highrc"] == ("ff", 1.89)


def test_names_on_the_command_line():
    result = subprocess.run([sys.executable, "-m", "design.corners", "crossings", "--names"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["tt"] + CROSSINGS


# BAD INPUTS

def test_case_tree_reads(tmp_path):
    found = corners("all", tree(tmp_path))
    assert list(found) == ["tt", "ss", "ff", "hot"]


@pytest.mark.parametrize("which", ["spec", "crossings", "all"])
def test_missing_file_fails(tmp_path, which):
    root = tree(tmp_path, crossings=None) if which == "crossings" else tree(tmp_path, spec=None)
    with pytest.raises(CornerError, match="no such file"):
        corners(which, root)


@pytest.mark.parametrize("case, words", [
    ("garbled.toml", "not valid TOML"),
    ("no_corner.toml", "holds no"),
    ("missing_vdd.toml", "vdd is missing"),
    ("missing_name.toml", "name must be a word"),
    ("vdd_text.toml", "vdd must be a finite number"),
    ("vdd_bool.toml", "vdd must be a finite number"),
    ("vdd_zero.toml", "vdd must be above zero"),
    ("temp_text.toml", "temp must be a finite number"),
    ("temp_nan.toml", "temp must be a finite number"),
    ("process_unknown.toml", "process must be one of"),
    ("res_unknown.toml", "res must be low or high"),
    ("cap_number.toml", "cap must be low or high"),
    ("unknown_key.toml", "unknown key params"),
    ("duplicate.toml", "corner ss is given twice"),
])
def test_bad_spec_fails(tmp_path, case, words):
    with pytest.raises(CornerError, match=words):
        corners("spec", tree(tmp_path, spec=case))


def test_bad_crossings_fail_all(tmp_path):
    with pytest.raises(CornerError, match="given twice"):
        corners("all", tree(tmp_path, crossings="duplicate.toml"))


@pytest.mark.parametrize("case", ["disagree_vdd.toml", "disagree_res.toml"])
def test_disagreeing_duplicate_fails_all(tmp_path, case):
    root = tree(tmp_path, crossings=case)
    assert "ss" in corners("crossings", root)
    with pytest.raises(CornerError, match="corner ss differs"):
        corners("all", root)


def test_unknown_set_fails():
    with pytest.raises(CornerError, match="unknown set of corners"):
        corners("typical")


def test_command_line_fails_on_a_bad_file(tmp_path):
    root = tree(tmp_path, crossings="garbled.toml")
    shutil.copytree(ROOT / "design", root / "design", ignore=shutil.ignore_patterns("gmid", "__pycache__"))
    result = subprocess.run([sys.executable, "-m", "design.corners", "crossings", "--names"], cwd=root,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not valid TOML" in result.stderr


# CROSSINGS SCRIPT

def crossings_run(tmp_path, spec="spec.toml", crossings="crossings.toml"):
    """signoff/crossings.sh in a copy of the tree, with a signoff that only prints its arguments."""
    root = tree(tmp_path, spec, crossings)
    (root / "design").mkdir()
    for module in ("corners.py", "spec.py"):
        shutil.copy(ROOT / "design" / module, root / "design")
    shutil.copy(ROOT / "signoff" / "crossings.sh", root / "signoff")
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "signoff").write_text("#!/bin/sh\necho \"$*\"\n")
    (tools / "signoff").chmod(0o755)
    (tools / "python3").symlink_to(sys.executable)
    environment = os.environ | {"PATH": f"{tools}:{os.environ['PATH']}", "JOBS": "1"}
    return subprocess.run(["bash", str(root / "signoff" / "crossings.sh")], env=environment,
                          capture_output=True, text=True)


def test_crossings_script_runs_the_corners_outside_the_spec(tmp_path):
    result = crossings_run(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    runs = [line.split()[1:5] for line in result.stdout.splitlines()]
    assert runs == [["signoff/crossings.toml", bench, "--corner", "hot"]
                    for bench in ("ota_loop", "ota_settle", "ota_bias", "comparator")]


@pytest.mark.parametrize("spec, crossings", [("spec.toml", "garbled.toml"), ("garbled.toml", "crossings.toml"),
                                             ("spec.toml", None), ("spec.toml", "spec.toml")])
def test_crossings_script_fails_when_it_cannot_read_its_corners(tmp_path, spec, crossings):
    result = crossings_run(tmp_path, spec, crossings)
    assert result.returncode != 0
    assert "--corner" not in result.stdout
