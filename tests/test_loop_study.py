import subprocess
import sys
from pathlib import Path

import pytest

from loop import study

ROOT = Path(__file__).resolve().parent.parent


# CORNERS

def test_corner_temperatures():
    temperatures = study.kelvins()
    assert list(temperatures) == ["tt", "ss", "ff"]
    assert temperatures["tt"] == pytest.approx(300.15, abs=1e-9)
    assert temperatures["ss"] == pytest.approx(358.15, abs=1e-9)
    assert temperatures["ff"] == pytest.approx(233.15, abs=1e-9)


# WORKERS

def test_workers_from_the_environment(monkeypatch):
    monkeypatch.delenv("JOBS", raising=False)
    assert study.jobs_from_environment() == 3
    monkeypatch.setenv("JOBS", "2")
    assert study.jobs_from_environment() == 2


@pytest.mark.parametrize("text", ["", "0", "-1", "two", "2.5"])
def test_garbled_workers_fail(monkeypatch, text):
    monkeypatch.setenv("JOBS", text)
    with pytest.raises(study.StudyError, match="JOBS"):
        study.jobs_from_environment()


def test_study_refuses_no_workers():
    run = subprocess.run([sys.executable, "-m", "loop.study", "ntf", "--jobs", "0"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "--jobs" in run.stderr


def test_part_prints_its_heading():
    run = subprocess.run([sys.executable, "-m", "loop.study", "plan"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout.startswith("== plan ==\n\n")
