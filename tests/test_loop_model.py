import functools
import math
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from loop import coefficients as co
from loop import model, snr, study
from tests.workers import jobs

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
PLAN = model.read_plan()
TT = study.kelvins()["tt"]
JOBS = jobs()


def six_dbfs(phase=0.0):
    return model.tone(model.VREF * 10 ** (-6 / 20), snr.TONE_CYCLES, snr.RECORD, phase)


def noise_power(loop, width, seed=1):
    bits = model.run(loop, six_dbfs(), seed=seed, keep_states=False)["bits"] * model.VREF
    return snr.snr(bits, bandwidth=width)[2]


# IDEAL LOOP

def test_ideal_loop_agrees_with_pydsm():
    for width, (ours, theirs) in study.pydsm_agreement(workers=JOBS).items():
        assert abs(ours - theirs) <= 1.0, f"{width} Hz: model {ours:.2f} dB, simulateDSM {theirs:.2f} dB"


def test_swapped_feedback_sign_disagrees_with_pydsm(tmp_path):
    copy = tmp_path / "tree"
    for folder in ("loop", "mosaic"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    for path in ("design/corners.py", "design/spec.py", "signoff/readout.limits.toml"):
        (copy / path).parent.mkdir(exist_ok=True)
        shutil.copy(ROOT / path, copy / path)
    applied = subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(CASES / "feedback_sign.patch")],
                             cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    script = ("from loop import study\n"
              f"for width, (a, b) in study.pydsm_agreement(workers={JOBS}).items(): print(width, a, b)\n")
    run = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True, text=True,
                         env={"PYTHONPATH": str(copy), "PATH": "/usr/bin:/bin"})
    if run.returncode != 0:
        assert "diverged" in run.stderr
        return
    differences = [abs(float(a) - float(b)) for _, a, b in (line.split() for line in run.stdout.splitlines())]
    assert max(differences) > 1.0


def test_resonator_path_is_r_of_z():
    caps = PLAN["capmat_res1"]
    kicked = model.kick(caps, periods=32)
    a = caps["crf"] / caps["ch1"] * caps["cs2"] / caps["ch2"]
    gain = caps["cs1"] / caps["ch1"] * caps["cs2"] / caps["ch2"]
    impulse = np.zeros(32)
    impulse[0] = 1e-3
    expected = gain * signal.lfilter([0.0, 1.0], co.resonator(a), impulse)
    assert np.allclose(kicked, expected, rtol=0, atol=1e-15)


def test_finite_gain_against_the_first_order_formula():
    gain = 1000.0
    stage = model.Integrator(hold=29, inputs=[29], gain=gain, node=0.0)
    assert stage.weights[0] == pytest.approx(1 - 2 / gain, abs=1e-5)
    assert stage.leak == pytest.approx(1 - 1 / gain, abs=1e-5)


def test_quantizer_gain_of_a_gaussian_input():
    sigma = 0.02
    y = np.random.default_rng(3).normal(0.0, sigma, 200000)
    assert model.quantizer_gain(y, 0.075) == pytest.approx(0.075 * math.sqrt(2 / math.pi) / sigma, rel=0.01)


@pytest.mark.parametrize("y", [np.array([]), np.zeros(8), np.array([0.1, np.nan])])
def test_quantizer_gain_refuses_garbled_input(y):
    with pytest.raises(model.ModelError):
        model.quantizer_gain(y)


# NOTCH

@pytest.mark.parametrize("crf", [17, 15])
def test_notch_against_the_formula(crf):
    caps = dict(PLAN["capmat_res1"], crf=crf)
    frequency, radius = model.fit_notch(model.kick(caps))
    assert frequency == pytest.approx(co.notch_hz(crf / 29, model.FS), abs=0.01)
    assert radius == pytest.approx(1.0, abs=1e-9)


def test_two_units_off_crf_move_the_notch_by_five_kilohertz():
    caps = PLAN["capmat_res1"]
    base, _ = model.fit_notch(model.kick(caps))
    short, _ = model.fit_notch(model.kick(dict(caps, crf=caps["crf"] - 2)))
    assert short - base == pytest.approx(-5095, abs=10)


def test_finite_gain_lowers_the_notch():
    caps = PLAN["capmat_res1"]
    ideal, _ = model.fit_notch(model.kick(caps))
    at_60, radius = model.fit_notch(model.kick(caps, gain=1000.0))
    at_70, _ = model.fit_notch(model.kick(caps, gain=10 ** 3.5))
    assert at_60 - ideal == pytest.approx(-138.7, abs=1.0)
    assert at_60 < at_70 < ideal
    assert radius < 1


@pytest.mark.parametrize("frequency", [79700.0, 80300.0])
def test_notch_fit_ignores_a_dc_offset(frequency):
    n = np.arange(32)
    theta = 2 * np.pi * frequency / model.FS
    ring = 0.999 ** n * np.cos(theta * n + 0.4)
    found, radius = model.fit_notch(ring + 0.5)
    assert found == pytest.approx(frequency, abs=1.0)
    assert radius == pytest.approx(0.999, abs=1e-6)


@pytest.mark.parametrize("samples", [np.zeros(4), np.array([1.0, np.nan] * 8), np.ones(16)])
def test_notch_fit_refuses_garbled_samples(samples):
    with pytest.raises(model.ModelError):
        model.fit_notch(samples)


# NOISE

@functools.cache
def referral(plan):
    res1 = dict(PLAN["capmat_res1"], **study.REFERRAL_PLANS[plan])
    return res1, study.referral(res1, JOBS)


@pytest.mark.parametrize("plan, factor", [("drawn", 2.172), ("cs2 20, crf 24.65", 2.700)])
def test_noise_referral_factor(plan, factor):
    res1, terms = referral(plan)
    assert model.referral_factor(res1) == pytest.approx(factor, abs=5e-4)
    for term, (measured, formula) in terms.items():
        assert measured == pytest.approx(formula, abs=0.3), term


def test_referral_factor_without_g1_fails_off_the_drawn_plan():
    res1, terms = referral("cs2 20, crf 24.65")
    c1 = res1["cs1"] / res1["ch1"] * res1["cs2"] / res1["ch2"]
    a = res1["crf"] / res1["ch1"] * res1["cs2"] / res1["ch2"]
    measured, _ = terms["cs2"]
    assert abs(measured - 10 * math.log10(a / c1 ** 2 * res1["cs1"] / res1["cs2"])) > 1.0


def test_ktc_floor_against_the_hand_figure():
    loop = replace(model.from_plan(), temperature=TT, noisy=model.every_switched())
    wide = noise_power(loop, 1000.0)
    narrow = noise_power(loop, 100.0)
    assert 10 * math.log10(wide / model.ktc_floor(loop, 1000.0)) == pytest.approx(0.0, abs=0.5)
    assert 10 * math.log10(narrow / model.ktc_floor(loop, 100.0)) == pytest.approx(0.0, abs=1.5)


def test_ota_noise_against_its_referral():
    density = 100e-9
    loop = replace(model.from_plan(), temperature=TT, ota_density=density)
    measured = noise_power(loop, 1000.0)
    hand = model.ota_referral(loop) * density ** 2 * 1000.0
    assert 10 * math.log10(measured / hand) == pytest.approx(0.0, abs=0.5)


# STABILITY AND SWINGS

def result(dbfs, snr1k, diverged=False):
    return {"dbfs": dbfs, "snr1k": snr1k, "diverged": diverged}


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_stable_walks_up_from_the_best(reverse):
    runs = [result(-6, 93.0), result(-2, 99.0), result(0, 96.5), result(0.5, 96.0), result(1, 95.9), result(2, 0, True)]
    msa, best = study.largest_stable(runs[::-1] if reverse else runs)
    assert (msa, best) == (0.5, 99.0)


def test_largest_stable_stops_at_divergence():
    assert study.largest_stable([result(-2, 99.0), result(0, 0, True), result(1, 98.5)])[0] == -2


def test_largest_stable_needs_a_bounded_run():
    with pytest.raises(model.ModelError):
        study.largest_stable([result(0, 0, True)])
    with pytest.raises(model.ModelError):
        study.largest_stable([])


def test_swings_stay_below_half_a_volt_up_to_the_largest_stable_input():
    levels = [level for level in study.LEVELS if level >= -12]
    with study.processes(JOBS) as pool:
        runs = list(pool.map(study.level_run, [(level, TT, (), 0.0, math.inf) for level in levels]))
    msa, _ = study.largest_stable(runs)
    assert msa == study.LARGEST_STABLE_DBFS
    for run in runs:
        if run["dbfs"] <= msa:
            assert max(run["swing"].values()) < study.SWING_LIMIT, run


# INPUTS

def test_plan_without_the_summer_fails():
    plan = {cell: caps for cell, caps in PLAN.items() if cell != "capmat_ff"}
    with pytest.raises(model.ModelError, match="capmat_ff"):
        model.from_plan(plan)


def test_zero_count_fails():
    plan = dict(PLAN, capmat_res1=dict(PLAN["capmat_res1"], crf=0))
    with pytest.raises(model.ModelError, match="positive"):
        model.from_plan(plan)


def test_summer_without_a_positive_count_fails():
    plan = dict(PLAN, capmat_ff=dict(PLAN["capmat_ff"], cr2=-5))
    with pytest.raises(model.ModelError, match="summer"):
        model.from_plan(plan)


@pytest.mark.parametrize("u", [np.array([]), np.array([0.0, np.inf])])
def test_garbled_input_fails(u):
    with pytest.raises(model.ModelError):
        model.run(model.from_plan(), u)


def test_ota_allowance_ends_where_ktc_alone_meets_the_target():
    loop = replace(model.from_plan(), temperature=study.kelvins()["ss"])
    ktc_only = 10 * math.log10(study.SIX_DBFS ** 2 / 2 / model.ktc_floor(loop))
    assert study.ota_allowed(loop, ktc_only - 0.01) > 0
    with pytest.raises(model.ModelError, match="kT/C alone"):
        study.ota_allowed(loop, ktc_only + 0.01)
