import math
from dataclasses import dataclass, replace

import numpy as np

from mosaic.plan import read_plan

BOLTZMANN = 1.380649e-23
UNIT_F = 102e-15  # one 7 by 7 um cap_mim_m3_1 in ngspice at tt
FS = 640e3
VREF = 0.075  # differential DAC level, equal to full scale
OTA_SWING = 0.6  # V differential peak, the OTA's linear output swing at ss
DIVERGED = 1e3  # V, an integrator output past this stops the run as diverged
RESONATOR_CAPS = ("cs1", "ch1", "crf", "cs2", "ch2")
SWITCHED = ("cs1", "crf", "cs2")
SUMMER_CAPS = ("cff", "cr2")


class ModelError(ValueError):
    pass


class Divergence(ModelError):
    def __init__(self, sample):
        super().__init__(f"the loop diverged at sample {sample}")
        self.sample = sample


@dataclass(frozen=True)
class Loop:
    res1: dict
    res2: dict
    summer: dict
    unit_f: float = UNIT_F
    gain: float = math.inf  # OTA DC gain, V/V
    node_f: float = 0.0  # parasitic capacitance at each OTA summing node, each half
    summer_node_f: float = 0.0  # comparator input and wiring at the summer node, each half
    temperature: float = 300.15
    noisy: tuple = ()  # (resonator, capacitor) pairs that carry kT/C noise, ("summer", "node") for the summer reset
    ota_density: float = 0.0  # sampled input-referred OTA noise, V/sqrt(Hz) differential, one-sided over fs/2
    offset: float = 0.0  # comparator offset, V at the summer node
    clip: float = OTA_SWING  # every integrator output is held within +-clip, V differential
    vref: float = VREF
    fs: float = FS

    def __post_init__(self):
        for name, caps in (("res1", self.res1), ("res2", self.res2)):
            missing = [c for c in RESONATOR_CAPS if c not in caps]
            if missing:
                raise ModelError(f"{name} lacks {', '.join(missing)}")
            if any(not (isinstance(caps[c], (int, float)) and caps[c] > 0) for c in RESONATOR_CAPS):
                raise ModelError(f"{name}: every capacitor must be a positive count")
        missing = [c for c in SUMMER_CAPS if c not in self.summer]
        if missing:
            raise ModelError(f"summer lacks {', '.join(missing)}")
        if any(not (isinstance(self.summer[c], (int, float)) and self.summer[c] > 0) for c in SUMMER_CAPS):
            raise ModelError("summer: every capacitor must be a positive count")
        if not (self.gain > 1 and self.unit_f > 0 and self.temperature > 0 and self.vref > 0 and self.fs > 0):
            raise ModelError("gain, unit, temperature, vref and fs must be positive (gain above 1)")
        if self.node_f < 0 or self.summer_node_f < 0 or self.ota_density < 0:
            raise ModelError("parasitics and noise density must not be negative")
        if not self.clip > 0:
            raise ModelError("the clip level must be positive (math.inf for none)")


def from_plan(plan=None, **options):
    plan = plan if plan is not None else read_plan()
    for cell in ("capmat_res1", "capmat_res2", "capmat_ff"):
        if cell not in plan:
            raise ModelError(f"the capacitor plan has no {cell}")
    return Loop(res1=dict(plan["capmat_res1"]), res2=dict(plan["capmat_res2"]), summer=dict(plan["capmat_ff"]), **options)


def every_switched():
    return tuple((r, c) for r in ("res1", "res2") for c in SWITCHED) + (("summer", "node"),)


def coefficients(loop):
    """c1, c2, a (each resonator), a1 and a2 of the loop equations, from the counts."""
    r1, r2, s = loop.res1, loop.res2, loop.summer
    total = s["cff"] + s["cr2"] + loop.summer_node_f / loop.unit_f
    return {
        "c1": r1["cs1"] / r1["ch1"] * r1["cs2"] / r1["ch2"],
        "c2": r2["cs1"] / r2["ch1"] * r2["cs2"] / r2["ch2"],
        "a_res1": r1["crf"] / r1["ch1"] * r1["cs2"] / r1["ch2"],
        "a_res2": r2["crf"] / r2["ch1"] * r2["cs2"] / r2["ch2"],
        "a1": s["cff"] / total,
        "a2": -s["cr2"] / total,
    }


def referral_factor(caps):
    """F = 1 + a/c1 + (a/g1^2)(cs1/cs2) with g1 = cs1/ch1: in-band kT/C power of resonator 1 over that of cs1 alone.
    The third term is cs2's noise, which reaches the input through |1 - z^-1|^2 = a at the notch and g1."""
    return sum(referral_terms(caps))


def referral_terms(caps):
    """The three terms of F: cs1, crf and cs2 of resonator 1."""
    c1 = caps["cs1"] / caps["ch1"] * caps["cs2"] / caps["ch2"]
    g1 = caps["cs1"] / caps["ch1"]
    a = caps["crf"] / caps["ch1"] * caps["cs2"] / caps["ch2"]
    return 1.0, a / c1, a / g1 ** 2 * caps["cs1"] / caps["cs2"]


def ktc_floor(loop, bandwidth=100.0):
    """Hand figure F 4kT/(Cs OSR) of resonator 1, V^2 differential in the band."""
    cs = loop.res1["cs1"] * loop.unit_f
    osr = loop.fs / (2 * bandwidth)
    return referral_factor(loop.res1) * 4 * BOLTZMANN * loop.temperature / (cs * osr)


class Integrator:
    """Charge balance of one SC integrator with finite OTA gain, a node parasitic and OTA noise."""

    def __init__(self, hold, inputs, gain, node):
        total = hold + sum(inputs) + node
        scale = hold + total / gain
        self.leak = (hold + (hold + node) / gain) / scale
        self.weights = [c / scale for c in inputs]
        self.noise_now = total / scale
        self.noise_before = (hold + node) / scale


def run(loop, u, seed=1, keep_states=True):
    """Run the loop on the differential input u (V, one sample per clock period). Returns the bits (+1 or -1)."""
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or len(u) == 0 or not np.all(np.isfinite(u)):
        raise ModelError("the input must be a nonempty finite vector")
    n = len(u)
    unit = loop.unit_f
    rng = np.random.default_rng(seed)
    kt = BOLTZMANN * loop.temperature

    def noise(resonator, capacitor, farads):
        # two phases per period, two halves: 4kT/C on the differential sample
        if (resonator, capacitor) not in loop.noisy:
            return None
        return rng.normal(0.0, math.sqrt(4 * kt / farads), n).tolist()

    def ota_noise():
        if loop.ota_density == 0:
            return None
        return rng.normal(0.0, loop.ota_density * math.sqrt(loop.fs / 2), n + 1).tolist()

    r1, r2, s = loop.res1, loop.res2, loop.summer
    node = loop.node_f / unit
    i11 = Integrator(r1["ch1"], [r1["cs1"], r1["crf"]], loop.gain, node)
    i12 = Integrator(r1["ch2"], [r1["cs2"]], loop.gain, node)
    i21 = Integrator(r2["ch1"], [r2["cs1"], r2["crf"]], loop.gain, node)
    i22 = Integrator(r2["ch2"], [r2["cs2"]], loop.gain, node)
    summer_total = s["cff"] + s["cr2"] + loop.summer_node_f / unit
    w_ff = s["cff"] / summer_total
    w_r2 = s["cr2"] / summer_total

    n_cs1 = noise("res1", "cs1", r1["cs1"] * unit)
    n_crf = noise("res1", "crf", r1["crf"] * unit)
    n_cs2 = noise("res1", "cs2", r1["cs2"] * unit)
    m_cs1 = noise("res2", "cs1", r2["cs1"] * unit)
    m_crf = noise("res2", "crf", r2["crf"] * unit)
    m_cs2 = noise("res2", "cs2", r2["cs2"] * unit)
    n_sum = noise("summer", "node", summer_total * unit)
    e11, e12, e21, e22 = (ota_noise() for _ in range(4))

    zeros = [0.0] * n
    n_cs1, n_crf, n_cs2 = (x or zeros for x in (n_cs1, n_crf, n_cs2))
    m_cs1, m_crf, m_cs2, n_sum = (x or zeros for x in (m_cs1, m_crf, m_cs2, n_sum))
    zeros1 = [0.0] * (n + 1)
    e11, e12, e21, e22 = (x or zeros1 for x in (e11, e12, e21, e22))

    uu = u.tolist()
    vref = loop.vref
    clip = loop.clip
    offset = loop.offset
    w1 = x1 = w2 = x2 = 0.0
    bits = [0.0] * n
    if keep_states:
        s_w1, s_x1, s_w2, s_x2, s_y = ([0.0] * n for _ in range(5))
    g11s, g11r = i11.weights
    g12s, = i12.weights
    g21s, g21r = i21.weights
    g22s, = i22.weights

    for k in range(n):
        # phase 1: integrator 2 of each resonator transfers, the summer reads, the comparator latches
        x1_before = x1
        x1 = (i12.leak * x1 + g12s * (w1 + n_cs2[k])
              + i12.noise_now * e12[k + 1] - i12.noise_before * e12[k])
        x2 = (i22.leak * x2 + g22s * (w2 + m_cs2[k])
              + i22.noise_now * e22[k + 1] - i22.noise_before * e22[k])
        if not -clip <= x1 <= clip:
            x1 = clip if x1 > 0 else -clip
        if not -clip <= x2 <= clip:
            x2 = clip if x2 > 0 else -clip
        y = w_ff * (x1 - x1_before) - w_r2 * x2 + n_sum[k]
        v = vref if y > offset else -vref
        bits[k] = 1.0 if v > 0 else -1.0

        # phase 2: integrator 1 of each resonator transfers, cs1 of resonator 1 carries the DAC level
        w1 = (i11.leak * w1 + g11s * (uu[k] + n_cs1[k] - v) - g11r * (x1 + n_crf[k])
              + i11.noise_now * e11[k + 1] - i11.noise_before * e11[k])
        w2 = (i21.leak * w2 + g21s * (x1 + m_cs1[k]) - g21r * (x2 + m_crf[k])
              + i21.noise_now * e21[k + 1] - i21.noise_before * e21[k])
        if not -clip <= w1 <= clip:
            w1 = clip if w1 > 0 else -clip
        if not -clip <= w2 <= clip:
            w2 = clip if w2 > 0 else -clip
        if keep_states:
            s_w1[k], s_x1[k], s_w2[k], s_x2[k], s_y[k] = w1, x1, w2, x2, y
        if not (abs(w1) < DIVERGED and abs(x1) < DIVERGED and abs(w2) < DIVERGED and abs(x2) < DIVERGED):
            raise Divergence(k)

    result = {"bits": np.array(bits)}
    if keep_states:
        result.update({"w1": np.array(s_w1), "x1": np.array(s_x1), "w2": np.array(s_w2),
                       "x2": np.array(s_x2), "y": np.array(s_y)})
    return result


def quantizer_gain(y, vref=VREF):
    """Least-squares gain of the one-bit quantizer, Vref E|y| / E[y^2]."""
    y = np.asarray(y, dtype=float)
    if y.ndim != 1 or len(y) == 0 or not np.all(np.isfinite(y)) or not np.any(y):
        raise ModelError("the quantizer input must be a nonempty finite vector, not all zero")
    return vref * float(np.mean(np.abs(y)) / np.mean(y ** 2))


def tone(amplitude, cycles, n, phase=0.0):
    """Coherent differential sine of the given peak amplitude, cycles whole periods in n samples."""
    if n <= 0 or cycles <= 0 or cycles >= n / 2:
        raise ModelError("the tone needs 0 < cycles < n/2")
    k = np.arange(n)
    return amplitude * np.sin(2 * np.pi * cycles * k / n + phase)


def ideal(loop):
    return replace(loop, gain=math.inf, node_f=0.0, summer_node_f=0.0, noisy=(), ota_density=0.0, offset=0.0)


def kick(caps, gain=math.inf, node_f=0.0, unit_f=UNIT_F, periods=64):
    """Integrator-2 output of one resonator after a one-period input kick, samples at the end of each transfer."""
    node = node_f / unit_f
    first = Integrator(caps["ch1"], [caps["cs1"], caps["crf"]], gain, node)
    second = Integrator(caps["ch2"], [caps["cs2"]], gain, node)
    g_in, g_rf = first.weights
    g_s2, = second.weights
    w = x = 0.0
    out = []
    for k in range(periods):
        x = second.leak * x + g_s2 * w
        w = first.leak * w + g_in * (1e-3 if k == 0 else 0.0) - g_rf * x
        out.append(x)
    return np.array(out)


def fit_notch(samples, fs=FS):
    """Fit x[n] = b1 x[n-1] - b2 x[n-2] + b0 and return (frequency in Hz, pole radius)."""
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or len(x) < 8 or not np.all(np.isfinite(x)):
        raise ModelError("the fit needs at least eight finite samples")
    matrix = np.column_stack([x[1:-1], -x[:-2], np.ones(len(x) - 2)])
    (b1, b2, _), *_ = np.linalg.lstsq(matrix, x[2:], rcond=None)
    if b2 <= 0 or abs(b1) >= 2 * math.sqrt(b2):
        raise ModelError("the samples do not ring as one pole pair")
    return fs * math.acos(b1 / (2 * math.sqrt(b2))) / (2 * math.pi), math.sqrt(b2)


def ota_referral(loop, frequency=80e3):
    """In-band power gain from the folded density at each OTA input to the modulator input, at the notch.
    Resonator 2's OTAs are divided by resonator 1's gain, which has a pole there, so only resonator 1 counts."""
    r1 = loop.res1
    node = loop.node_f / loop.unit_f
    zinv = np.exp(-2j * math.pi * frequency / loop.fs)
    g1 = r1["cs1"] / r1["ch1"]
    g2 = r1["cs2"] / r1["ch2"]
    first = (r1["ch1"] + r1["cs1"] + r1["crf"] + node - (r1["ch1"] + node) * zinv) / r1["cs1"]
    second = (r1["ch2"] + r1["cs2"] + node - (r1["ch2"] + node) * zinv) / r1["ch2"]
    second *= abs(1 - zinv) / (g1 * g2)
    return float(abs(first) ** 2 + abs(second) ** 2)
