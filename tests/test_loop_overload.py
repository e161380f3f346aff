import math
from dataclasses import replace

import numpy as np
import pytest

from loop import model, study
from tests.workers import jobs

JOBS = jobs()
IDEAL = "ideal parts"


@pytest.fixture(scope="module")
def runs():
    return study.overload(JOBS)


# RECOVERY

def test_every_burst_recovers_within_the_count(runs):
    assert len(runs) == len(study.overload_loops()) * len(study.BURSTS_DBFS) * study.OVERLOAD_PHASES
    for label, dbfs, phase, clocks, burst, _ in runs:
        assert clocks <= study.RECOVERY_CLOCKS, (label, dbfs, phase, clocks)
        assert max(burst.values()) == model.OTA_SWING, (label, dbfs, phase, burst)


def test_ideal_loop_without_the_clip_diverges(runs):
    ideal = [run for run in runs if run[0] == IDEAL]
    assert ideal
    for _, dbfs, phase, _, _, (verdict, sample) in ideal:
        assert verdict == "diverged", (dbfs, phase, sample)
        assert sample < study.BURST_CLOCKS


def test_unclipped_run_raises_past_the_divergence_level():
    loop = replace(model.ideal(model.from_plan()), clip=math.inf)
    u = model.VREF * 10 ** (2.5 / 20) * study.carrier(study.BURST_CLOCKS, 0.0)
    with pytest.raises(model.Divergence) as error:
        model.run(loop, u)
    assert 0 < error.value.sample < study.BURST_CLOCKS


def test_clipped_outputs_stay_within_the_swing():
    loop = model.ideal(model.from_plan())
    states = model.run(loop, model.VREF * 10 ** (6 / 20) * study.carrier(study.BURST_CLOCKS, 0.0))
    for name in study.INTEGRATORS:
        assert np.max(np.abs(states[name])) <= model.OTA_SWING


def test_clip_changes_nothing_up_to_the_largest_stable_input():
    for label, dbfs, same, difference, peak in study.clip_effect(JOBS):
        assert same and difference == 0.0, (label, dbfs, difference)
        assert peak < model.OTA_SWING


# RECOVERY COUNT

def states_with(name, clock, value, n=64):
    states = {key: np.full(n, 0.1) for key in study.INTEGRATORS}
    states[name][clock] = value
    return states


def test_recovery_counts_the_last_clock_past_the_margin():
    normal = {key: 0.1 for key in study.INTEGRATORS}
    margin = study.SWING_MARGIN
    assert study.recovered_after(states_with("x2", 20, 0.1 * margin * 1.001), normal, 8) == 13
    assert study.recovered_after(states_with("x2", 20, 0.1 * margin * 0.999), normal, 8) == 0
    assert study.recovered_after(states_with("w1", 63, -0.5), normal, 8) == 56
    assert study.recovered_after(states_with("w1", 4, -0.5), normal, 8) == 0


@pytest.mark.parametrize("reverse", [False, True])
def test_recovery_takes_the_latest_integrator(reverse):
    normal = {key: 0.1 for key in study.INTEGRATORS}
    states = states_with("w1", 30, 0.5)
    states["x2"][40] = -0.5
    if reverse:
        states = {key: states[key] for key in reversed(study.INTEGRATORS)}
    assert study.recovered_after(states, normal, 10) == 31


# CLIP FIELD

@pytest.mark.parametrize("clip", [0.0, -0.6, math.nan])
def test_clip_must_be_positive(clip):
    with pytest.raises(model.ModelError, match="clip"):
        replace(model.from_plan(), clip=clip)


def test_clip_defaults_to_the_ota_swing_and_may_be_infinite():
    assert model.from_plan().clip == model.OTA_SWING == 0.6
    assert replace(model.from_plan(), clip=math.inf).clip == math.inf
