import math
from pathlib import Path

import pytest

from loop import model, study
from tests.workers import jobs

CASES = Path(__file__).resolve().parent / "cases" / "loop_steps"
JOBS = jobs()


# COMMITTED DECK

def test_committed_step_covers_the_loop():
    best, peak = study.largest_steps(JOBS)
    _, largest = study.largest_step(best)
    study.check_step(study.read_step(), largest)
    assert set(best) == set(study.INTEGRATORS)
    assert peak < model.OTA_SWING


def test_a_step_just_past_the_committed_figure_fails():
    study.check_step(0.3042, 0.3042)
    with pytest.raises(study.StudyError, match="below"):
        study.check_step(0.3042, 0.30421)


@pytest.mark.parametrize("step, written", [(0.30411, "0.3042"), (0.3042, "0.3042"), (0.30420001, "0.3043"),
                                           (0.00001, "0.0001")])
def test_deck_rounds_up_to_a_tenth_of_a_millivolt(step, written):
    deck = study.step_deck(step)
    assert deck == f"{study.STEP_HEADER}\n.param loop_step={written}\n"
    assert float(written) >= step


def test_deck_reads_back(tmp_path):
    path = tmp_path / "settle_step.spice"
    path.write_text(study.step_deck(0.30411))
    assert study.read_step(path) == 0.3042
    assert study.read_step(CASES / "good.spice") == 0.3042


# GARBLED DECKS

@pytest.mark.parametrize("name", ["no_header", "two_params", "suffix", "short", "spaces", "no_newline", "zero",
                                  "misspelt", "empty"])
def test_garbled_deck_fails(name):
    with pytest.raises(study.StudyError):
        study.read_step(CASES / f"{name}.spice")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no such file"):
        study.read_step(tmp_path / "settle_step.spice")


# GREATEST OVER PHASES

@pytest.mark.parametrize("reverse", [False, True])
def test_greatest_step_over_phases(reverse):
    runs = [(0.0, {"w1": (0.20, 10), "x2": (0.31, 20)}, 0.4),
            (math.pi, {"w1": (0.22, 30), "x2": (0.29, 40)}, 0.4)]
    best = study.greatest_steps(runs[::-1] if reverse else runs)
    assert best == {"w1": (0.22, math.pi, 30), "x2": (0.31, 0.0, 20)}


def test_greatest_step_needs_a_run():
    with pytest.raises(study.StudyError):
        study.greatest_steps([])


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_step_over_integrators(reverse):
    best = {"w1": (0.228, 0.0, 5), "x2": (0.304, math.pi, 9), "w2": (0.229, 0.0, 7)}
    items = list(best.items())
    assert study.largest_step(dict(items[::-1] if reverse else items)) == ("x2", 0.304)


def test_largest_step_needs_a_step():
    with pytest.raises(study.StudyError):
        study.largest_step({})
