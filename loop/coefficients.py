import numpy as np

# LDI resonator at fs/8 (A Fourth Order Sigma-Delta Bandpass Modulator, section 3.2.1)
A_IDEAL = 2 - 2 * np.cos(np.pi / 4)

# Equation 3.3 as printed, in powers of z^-1 from z^0
EQ33_NUMERATOR = np.convolve([1, -1.42, 1], [1, -1.41, 1])
EQ33_DENOMINATOR = np.array([1, -2.28, 2.6, -1.5, 0.438])

# Table 3.1, both columns
TABLE31 = {
    "original": {"a1": 1.0, "a2": -0.13, "c1": 0.556, "c2": 1.0},
    "scaled": {"a1": 1.67, "a2": -0.27, "c1": 0.336, "c2": 1.0},
}
TABLE31_COUNT = 0.01  # one count of the last digit that Table 3.1 prints for a2

SYNTHESIS = {"order": 4, "osr": 200, "opt": 1, "H_inf": 1.6, "f0": 0.125}
DENSE_POINTS = 400001


class LoopError(ValueError):
    pass


def resonator(a):
    """Denominator 1 + (a - 2) z^-1 + z^-2 of one LDI resonator."""
    return np.array([1.0, a - 2.0, 1.0])


def numerator(a1=A_IDEAL, a2=A_IDEAL):
    return np.convolve(resonator(a1), resonator(a2))


def feedforward_terms(a2=A_IDEAL):
    """The parts of the NTF denominator that p and q multiply."""
    p_term = np.convolve([0.0, 1.0, -1.0], resonator(a2))
    q_term = np.array([0.0, 0.0, 1.0, 0.0, 0.0])
    return p_term, q_term


def denominator(p, q, a1=A_IDEAL, a2=A_IDEAL):
    """Table 3.2: D1 D2 + p z^-1 (1 - z^-1) D2 + q z^-2, with resonator 1 of a1 and resonator 2 of a2."""
    p_term, q_term = feedforward_terms(a2)
    return numerator(a1, a2) + p * p_term + q * q_term


def peak(num, den, points=DENSE_POINTS):
    """Largest |num/den| on the unit circle, both in powers of z^-1."""
    num = np.asarray(num, dtype=float)
    den = np.asarray(den, dtype=float)
    if num.ndim != 1 or den.ndim != 1 or len(den) == 0 or not np.all(np.isfinite(num)) or not np.all(np.isfinite(den)):
        raise LoopError("polynomials must be finite vectors")
    if den[0] == 0:
        raise LoopError("the denominator must start with a nonzero z^0 term")
    poles = np.roots(den)
    if len(poles) and np.max(np.abs(poles)) >= 1:
        raise LoopError(f"unstable NTF: pole radius {np.max(np.abs(poles)):.4f}")
    w = np.linspace(0, np.pi, points)
    zinv = np.exp(-1j * w)
    return float(np.max(np.abs(np.polyval(num[::-1], zinv) / np.polyval(den[::-1], zinv))))


def synthesize():
    """NTF of section 3.1.6 from pydsm, as (numerator, denominator) in powers of z^-1."""
    from pydsm.delsig import synthesizeNTF

    zeros, poles, gain = synthesizeNTF(**SYNTHESIS)
    return gain * np.real(np.poly(zeros)), np.real(np.poly(poles))


def solve_pq(target, a=A_IDEAL):
    """Least-squares p and q of Table 3.2 against a target denominator, with the residual per power."""
    target = np.asarray(target, dtype=float)
    if target.shape != (5,) or not np.all(np.isfinite(target)):
        raise LoopError("the target denominator needs five finite coefficients, z^0 to z^-4")
    if target[0] != 1:
        raise LoopError("the target denominator must be monic (z^0 coefficient 1)")
    p_term, q_term = feedforward_terms(a)
    base = numerator(a, a)
    matrix = np.column_stack([p_term, q_term])
    (p, q), *_ = np.linalg.lstsq(matrix, target - base, rcond=None)
    return float(p), float(q), denominator(p, q, a, a) - target


def recompute_table(p, q):
    """a1 and a2 of each Table 3.1 column from p and q with that column's c1 and c2."""
    rows = []
    for column, values in TABLE31.items():
        c1, c2 = values["c1"], values["c2"]
        implied_p = c1 * values["a1"]
        implied_q = c1 * c2 * values["a2"]
        for name, printed, computed in (("a1", values["a1"], p / c1), ("a2", values["a2"], q / (c1 * c2))):
            counts = abs(computed - printed) / TABLE31_COUNT
            rows.append({
                "column": column, "value": name, "printed": printed, "computed": computed,
                "difference_pct": 100 * (computed - printed) / abs(printed), "counts": counts,
                "recomputes": counts <= 1.0,
            })
        rows.append({"column": column, "value": "p", "printed": implied_p, "computed": p,
                     "difference_pct": 100 * (p - implied_p) / abs(implied_p), "counts": None, "recomputes": None})
        rows.append({"column": column, "value": "q", "printed": implied_q, "computed": q,
                     "difference_pct": 100 * (q - implied_q) / abs(implied_q), "counts": None, "recomputes": None})
    return rows


def loop_weights(c1, c2, a1, a2):
    return c1 * a1, c1 * c2 * a2


def fit_gain(p, q, design, a1=A_IDEAL, a2=A_IDEAL):
    """Common gain k so that the denominator of (k p, k q) best matches the designed one."""
    design = np.asarray(design, dtype=float)
    if design.shape != (5,) or not np.all(np.isfinite(design)):
        raise LoopError("the designed denominator needs five finite coefficients")
    if not (np.isfinite(p) and np.isfinite(q)) or (p == 0 and q == 0):
        raise LoopError("p and q must be finite and not both zero")
    p_term, q_term = feedforward_terms(a2)
    direction = p * p_term + q * q_term
    rest = design - numerator(a1, a2)
    return float(direction @ rest / (direction @ direction))


def ntf_peak(p, q, design_p, design_q, a1=A_IDEAL, a2=A_IDEAL):
    """Peak of the implemented NTF at unit quantizer gain after the common gain fit, and that gain."""
    design = denominator(design_p, design_q)
    k = fit_gain(p, q, design, a1, a2)
    if k <= 0:
        raise LoopError(f"the fitted common gain is {k:.4f}, so the feedforward signs are wrong")
    return peak(numerator(a1, a2), denominator(k * p, k * q, a1, a2)), k


def peak_at_gain(p, q, gain, a1=A_IDEAL, a2=A_IDEAL):
    """NTF peak of the loop when the quantizer has the given gain."""
    return peak(numerator(a1, a2), denominator(gain * p, gain * q, a1, a2))


def notch_hz(a, fs):
    return fs * np.arccos(1 - a / 2) / (2 * np.pi)
