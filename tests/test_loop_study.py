import subprocess
import sys
from pathlib import Path

import pytest

from loop import study

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "loop_limits"


# LIMITS

def test_limits_of_the_specification():
    assert study.limit("snr", "min") == 72
    assert study.limit("snr_1k", "min") == 80
    assert study.limit("ntf_peak", "max") == 1.6
    assert study.limit("ota_gain", "min") == 60
    assert (study.limit("notch1", "min"), study.limit("notch1", "max")) == (79700, 80300)


def test_limit_of_a_small_file():
    assert study.limit("snr", "min", CASES / "snr_only.toml") == 72


@pytest.mark.parametrize("name", ["garbled", "no_rows", "twice", "no_name"])
def test_garbled_limits_fail(name):
    with pytest.raises(study.StudyError):
        study.limits(CASES / f"{name}.toml")


@pytest.mark.parametrize("name, bound, path", [
    ("snr", "min", "text_bound.toml"),
    ("snr", "max", "snr_only.toml"),
    ("ntf_peak", "max", "snr_only.toml"),
])
def test_missing_or_textual_bound_fails(name, bound, path):
    with pytest.raises(study.StudyError):
        study.limit(name, bound, CASES / path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no such file"):
        study.limits(tmp_path / "readout.limits.toml")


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
