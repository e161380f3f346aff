import numpy as np
import pytest
from scipy import signal

from loop import coefficients as co


def dense_peak(num, den):
    _, response = signal.freqz(num, den, worN=2 ** 20)
    return np.max(np.abs(response))


def test_synthesized_ntf_meets_its_bound():
    num, den = co.synthesize()
    assert co.peak(num, den) == pytest.approx(1.6, abs=1e-3)
    assert np.allclose(num, co.numerator(), atol=1e-3)


def test_peaks_against_a_second_evaluation():
    num, den = co.synthesize()
    for n, d in ((num, den), (co.EQ33_NUMERATOR, co.EQ33_DENOMINATOR)):
        assert co.peak(n, d) == pytest.approx(dense_peak(n, d), abs=1e-4)
    assert co.peak(co.EQ33_NUMERATOR, co.EQ33_DENOMINATOR) == pytest.approx(1.4917, abs=1e-3)


def test_least_squares_against_equation_33():
    p, q, residual = co.solve_pq(co.EQ33_DENOMINATOR)
    assert p == pytest.approx(0.5515, abs=1e-4)
    assert q == pytest.approx(-0.0685, abs=1e-4)
    assert np.max(np.abs(residual)) < 0.02


@pytest.mark.parametrize("p, q", [(0.6, -0.1), (-0.1, 0.6)])
def test_least_squares_recovers_a_loop_denominator(p, q):
    found_p, found_q, residual = co.solve_pq(co.denominator(p, q))
    assert (found_p, found_q) == pytest.approx((p, q), abs=1e-12)
    assert np.max(np.abs(residual)) < 1e-12


@pytest.mark.parametrize("target", [
    [1, -2.28, 2.6, -1.5],
    [2, -2.28, 2.6, -1.5, 0.438],
    [1, -2.28, np.nan, -1.5, 0.438],
    [],
])
def test_least_squares_refuses_a_bad_target(target):
    with pytest.raises(co.LoopError):
        co.solve_pq(target)


def test_table_verdicts_at_one_count():
    c1 = co.TABLE31["original"]["c1"]
    just_inside = [r for r in co.recompute_table(c1 * (1.0 + 0.0099), -0.0685) if r["column"] == "original"]
    just_past = [r for r in co.recompute_table(c1 * (1.0 + 0.0101), -0.0685) if r["column"] == "original"]
    assert next(r for r in just_inside if r["value"] == "a1")["recomputes"]
    assert not next(r for r in just_past if r["value"] == "a1")["recomputes"]


def test_table_31_against_equation_33():
    p, q, _ = co.solve_pq(co.EQ33_DENOMINATOR)
    verdict = {(r["column"], r["value"]): r["recomputes"] for r in co.recompute_table(p, q) if r["recomputes"] is not None}
    assert verdict == {("original", "a1"): True, ("original", "a2"): True,
                       ("scaled", "a1"): False, ("scaled", "a2"): False}


@pytest.mark.parametrize("scale", [0.8, 1.2])
def test_ntf_peak_ignores_a_common_scale(scale):
    p, q, _ = co.solve_pq(co.EQ33_DENOMINATOR)
    base, _ = co.ntf_peak(0.5833, -0.0718, p, q)
    scaled, k = co.ntf_peak(0.5833 * scale, -0.0718 * scale, p, q)
    assert scaled == pytest.approx(base, abs=0.005)
    assert k * scale == pytest.approx(co.ntf_peak(0.5833, -0.0718, p, q)[1], rel=1e-9)


def test_unit_gain_peak_moves_with_scale():
    p, q, _ = co.solve_pq(co.EQ33_DENOMINATOR)
    assert co.peak_at_gain(p, q, 0.8) < co.peak_at_gain(p, q, 1.0) < co.peak_at_gain(p, q, 1.2)
    assert co.peak_at_gain(p, q, 1.0) == pytest.approx(co.ntf_peak(p, q, p, q)[0], abs=1e-9)


def test_fit_gain_finds_a_known_scale():
    p, q, _ = co.solve_pq(co.EQ33_DENOMINATOR)
    assert co.fit_gain(p / 0.7, q / 0.7, co.denominator(p, q)) == pytest.approx(0.7, rel=1e-9)


def test_fit_gain_refuses_swapped_signs():
    p, q, _ = co.solve_pq(co.EQ33_DENOMINATOR)
    with pytest.raises(co.LoopError):
        co.ntf_peak(-p, -q, p, q)


@pytest.mark.parametrize("p, q", [(0.0, 0.0), (np.nan, -0.07)])
def test_fit_gain_refuses_garbled_weights(p, q):
    with pytest.raises(co.LoopError):
        co.fit_gain(p, q, co.denominator(0.55, -0.07))


def test_peak_refuses_an_unstable_loop():
    with pytest.raises(co.LoopError, match="unstable"):
        co.peak(co.numerator(), co.denominator(2.5, 0.0))


def test_notch_formula():
    assert co.notch_hz(co.A_IDEAL, 640e3) == pytest.approx(80e3, abs=1e-6)
    assert co.notch_hz(17 / 29, 640e3) == pytest.approx(80030.3, abs=0.1)
