import argparse
import math
import multiprocessing
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from design.corners import CornerError, corners
from design.spec import SpecError, limit
from loop import coefficients as co
from loop import model, snr

ROOT = Path(__file__).resolve().parent.parent
STEP_FILE = Path(__file__).resolve().with_name("settle_step.spice")
STEP_HEADER = "* Written by python -m loop.study steps; do not edit"
LEVELS = (-100, -90, -80, -70, -60, -50, -40, -30, -20, -12, -9, -6, -4.5, -3, -2, -1.5, -1, -0.5, 0, 0.5, 1, 1.5, 2)
SWING_LIMIT = 0.5  # V differential peak at every OTA output
OVERLOAD_DB = 3.0  # an input is stable while its 1 kHz SQNR stays within this of the sweep's best
LARGEST_STABLE_DBFS = 0.5  # the sweep's finding, which the steps and overload parts take as given
SEED = 1
SIX_DBFS = model.VREF * 10 ** (-6 / 20)  # peak of the -6 dBFS input, V differential
MARGIN_DB = 3.0  # over the snr row at ss, for the OTA's noise allowance
AGREEMENT_PHASES = 8
NOISE_SEEDS = 16
SENSITIVITY_SEEDS = 4
INTEGRATORS = ("w1", "x1", "w2", "x2")


class StudyError(ValueError):
    pass


# A pytest-xdist worker runs threads, and forking a process that runs threads can deadlock the child,
# so the pools fork their workers from a server process instead.
def processes(workers):
    return ProcessPoolExecutor(workers, mp_context=multiprocessing.get_context("forkserver"))


# SPECIFICATION AND CORNERS

def kelvins():
    """Temperature of every corner of the specification, K."""
    try:
        return {name: corner.temp + 273.15 for name, corner in corners("spec").items()}
    except CornerError as error:
        raise StudyError(str(error)) from None


def budget_gain():
    """OTA gain of the budget, V/V: the least that the ota_gain row allows."""
    return 10 ** (limit("ota_gain", "min") / 20)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def design_pq():
    p, q, _ = co.solve_pq(co.EQ33_DENOMINATOR)
    return p, q


def implemented(loop):
    """Coefficients, p and q of the drawn loop, with its NTF peak at unit gain and the fitted common gain k."""
    c = model.coefficients(loop)
    p, q = co.loop_weights(c["c1"], c["c2"], c["a1"], c["a2"])
    dp, dq = design_pq()
    peak, k = co.ntf_peak(p, q, dp, dq, c["a_res1"], c["a_res2"])
    return c, p, q, peak, k


# NTF

def show_ntf():
    num, den = co.synthesize()
    synthesized = co.peak(num, den)
    printed = co.peak(co.EQ33_NUMERATOR, co.EQ33_DENOMINATOR)
    call = ", ".join(f"{key}={value}" for key, value in co.SYNTHESIS.items())
    print(f"pydsm synthesizeNTF({call})\n")
    print(table(["", "z^0", "z^-1", "z^-2", "z^-3", "z^-4"], [
        ["synthesized numerator"] + [f"{x:.4f}" for x in num],
        ["synthesized denominator"] + [f"{x:.4f}" for x in den],
        ["equation 3.3 numerator"] + [f"{x:.4f}" for x in co.EQ33_NUMERATOR],
        ["equation 3.3 denominator"] + [f"{x:.4f}" for x in co.EQ33_DENOMINATOR],
    ]))
    print()
    zeros = np.roots(num)
    offsets = sorted({round(abs(np.angle(z)) / (2 * np.pi) * model.FS - 80e3, 1) for z in zeros})
    print(f"synthesized zeros sit at 80 kHz {', '.join(f'{x:+.1f}' for x in offsets)} Hz")
    print()
    bound = limit("ntf_peak", "max")
    print(table(["NTF", "out-of-band peak", "dB", f"against ntf_peak, at most {bound:g} ({20 * math.log10(bound):.2f} dB)"], [
        ["synthesized", f"{synthesized:.4f}", f"{20 * math.log10(synthesized):.2f}", f"{synthesized - bound:+.4f}"],
        ["equation 3.3 as printed", f"{printed:.4f}", f"{20 * math.log10(printed):.2f}", f"{printed - bound:+.4f}"],
    ]))


# COEFFICIENTS

def show_coefficients():
    _, synthesized = co.synthesize()
    fits = []
    for name, target in (("equation 3.3", co.EQ33_DENOMINATOR), ("synthesized NTF", synthesized)):
        p, q, residual = co.solve_pq(target)
        fits.append((name, p, q, residual))
    print(table(["target", "p = c1 a1", "q = c1 c2 a2", "largest residual", "peak of the loop with both zeros at a"], [
        [name, f"{p:.4f}", f"{q:.4f}", f"{np.max(np.abs(residual)):.4f}",
         f"{co.peak(co.numerator(), co.denominator(p, q)):.4f}"] for name, p, q, residual in fits]))
    print()
    for index, (name, p, q, _) in enumerate(fits):
        if index:
            print()
        print(f"Table 3.1 against the least-squares fit to {name} (p {p:.4f}, q {q:.4f}); "
              f"a1 and a2 recompute when within one count ({co.TABLE31_COUNT}) of the printed value\n")
        rows = []
        for row in co.recompute_table(p, q):
            verdict = "" if row["recomputes"] is None else ("recomputes" if row["recomputes"] else "does not recompute")
            counts = "" if row["counts"] is None else f"{row['counts']:.1f}"
            rows.append([row["column"], row["value"], f"{row['printed']:.4f}", f"{row['computed']:.4f}",
                         f"{row['difference_pct']:+.1f}%", counts, verdict])
        print(table(["column", "value", "table", "fit", "fit against table", "counts", "verdict"], rows))


# PLAN

def show_plan():
    loop = model.from_plan()
    c, p, q, peak, k = implemented(loop)
    dp, dq = design_pq()
    ratio = loop.summer["cff"] / loop.summer["cr2"]
    wanted = dp * c["c2"] / abs(dq)
    bound = limit("ntf_peak", "max")
    low = [limit(row, "min") for row in ("notch1", "notch2")]
    high = [limit(row, "max") for row in ("notch1", "notch2")]
    if low[0] != low[1] or high[0] != high[1]:
        raise StudyError("the notch1 and notch2 rows differ, so one column cannot hold both")
    print(table(["coefficient", "capacitors", "value"], [
        ["c1", "(cs1/ch1)(cs2/ch2) of capmat_res1", f"{c['c1']:.4f}"],
        ["c2", "(cs1/ch1)(cs2/ch2) of capmat_res2", f"{c['c2']:.4f}"],
        ["a, resonator 1", "(cs2/ch2)(crf/ch1) of capmat_res1", f"{c['a_res1']:.5f}"],
        ["a, resonator 2", "(cs2/ch2)(crf/ch1) of capmat_res2", f"{c['a_res2']:.5f}"],
        ["a1", "cff/(cff + cr2) of capmat_ff", f"{c['a1']:.4f}"],
        ["a2", "-cr2/(cff + cr2) of capmat_ff", f"{c['a2']:.4f}"],
    ]))
    print()
    print(table(["figure", "value"], [
        ["p = c1 a1, q = c1 c2 a2 as drawn", f"{p:.4f}, {q:.4f}"],
        ["designed p, q (fit to equation 3.3)", f"{dp:.4f}, {dq:.4f}"],
        ["cff/cr2 drawn, wanted", f"{ratio:.4f}, {wanted:.4f} ({100 * (ratio / wanted - 1):+.2f}%)"],
        ["common gain k", f"{k:.4f}"],
        ["NTF peak at unit quantizer gain with k", f"{peak:.4f} (ntf_peak, at most {bound:g})"],
        ["F of resonator 1", f"{model.referral_factor(loop.res1):.3f}"],
        ["notch of resonator 1, 2 (ideal parts)",
         f"{co.notch_hz(c['a_res1'], model.FS):.1f}, {co.notch_hz(c['a_res2'], model.FS):.1f} Hz "
         f"(notch1, notch2, {low[0]:.0f} to {high[0]:.0f} Hz)"],
    ]))


# IDEAL LOOP AGAINST PYDSM

def agreement_run(args):
    dbfs, phase = args
    from pydsm.delsig import simulateDSM

    loop = model.ideal(model.from_plan())
    c, p, q, _, k = implemented(loop)
    num = co.numerator(c["a_res1"], c["a_res2"])
    den = co.denominator(k * p, k * q, c["a_res1"], c["a_res2"])
    u = model.tone(10 ** (dbfs / 20), snr.TONE_CYCLES, snr.RECORD, phase)
    ours = model.run(loop, u * model.VREF, keep_states=False)["bits"]
    theirs = simulateDSM(u, (np.roots(num), np.roots(den), 1.0))[0]
    return [(width, snr.snr(ours, bandwidth=width)[1:], snr.snr(theirs, bandwidth=width)[1:]) for width in (100.0, 1000.0)]


def pydsm_agreement(dbfs=-6.0, phases=AGREEMENT_PHASES, workers=1):
    """SQNR of the ideal model and of pydsm's simulateDSM on the NTF that the plan's ratios realize, from the
    signal and noise powers summed over records with the tone at several phases, in 100 Hz and 1 kHz."""
    jobs = [(dbfs, 2 * math.pi * j / phases) for j in range(phases)]
    with processes(workers) as pool:
        runs = list(pool.map(agreement_run, jobs))
    result = {}
    for index, width in enumerate((100.0, 1000.0)):
        ours = np.sum([run[index][1] for run in runs], axis=0)
        theirs = np.sum([run[index][2] for run in runs], axis=0)
        result[width] = (10 * math.log10(ours[0] / ours[1]), 10 * math.log10(theirs[0] / theirs[1]))
    return result


def show_ideal(workers):
    rows = [[f"{width:.0f} Hz", f"{a:.2f}", f"{b:.2f}", f"{a - b:+.2f}"]
            for width, (a, b) in pydsm_agreement(workers=workers).items()]
    print(f"ideal parts, -6 dBFS, 2^19 samples, {AGREEMENT_PHASES} phases of the tone\n")
    print(table(["band", "model SQNR, dB", "simulateDSM SQNR, dB", "difference, dB"], rows))


# SWEEP

def level_run(args):
    dbfs, temperature, noisy, ota_density, gain = args
    loop = replace(model.from_plan(), temperature=temperature, noisy=noisy, ota_density=ota_density, gain=gain)
    u = model.tone(model.VREF * 10 ** (dbfs / 20), snr.TONE_CYCLES, snr.RECORD)
    try:
        result = model.run(loop, u, seed=SEED)
    except model.ModelError:
        return {"dbfs": dbfs, "diverged": True}
    bits = result["bits"] * model.VREF
    y = result["y"]
    return {
        "dbfs": dbfs, "diverged": False,
        "snr100": snr.snr(bits, bandwidth=100.0)[0], "snr1k": snr.snr(bits, bandwidth=1000.0)[0],
        "swing": {name: float(np.max(np.abs(result[name]))) for name in ("w1", "x1", "w2", "x2")},
        "gain": model.quantizer_gain(y, model.VREF),
    }


def largest_stable(results):
    """Highest level, walking up from the best 1 kHz SQNR, at which every run is bounded and within OVERLOAD_DB of it."""
    runs = sorted(results, key=lambda r: r["dbfs"])
    bounded = [r for r in runs if not r["diverged"]]
    if not bounded:
        raise model.ModelError("no level is stable")
    top = max(bounded, key=lambda r: r["snr1k"])
    best = top["snr1k"]
    stable = top
    for r in runs[runs.index(top) + 1:]:
        if r["diverged"] or r["snr1k"] < best - OVERLOAD_DB:
            break
        stable = r
    return stable["dbfs"], best


def ota_budget(loop):
    """Folded OTA density (V/sqrt(Hz) at each OTA input) whose in-band term equals the kT/C term of every capacitor."""
    return math.sqrt(model.ktc_floor(loop) / (model.ota_referral(loop) * 100.0))


def ota_allowed(loop, target_db):
    """Folded OTA density at which kT/C of every capacitor and the OTAs together leave target_db at -6 dBFS in 100 Hz,
    by hand."""
    signal = SIX_DBFS ** 2 / 2
    room = signal / 10 ** (target_db / 10) - model.ktc_floor(loop)
    if room <= 0:
        raise model.ModelError(f"kT/C alone leaves less than {target_db} dB")
    return math.sqrt(room / (model.ota_referral(loop) * 100.0))


def run_all(jobs, workers):
    with processes(workers) as pool:
        return list(pool.map(level_run, jobs))


def show_sweep(workers):
    base = model.from_plan()
    noisy = model.every_switched()
    tt = kelvins()["tt"]
    gain = budget_gain()
    density = ota_budget(replace(base, temperature=tt))
    ideal = run_all([(d, tt, (), 0.0, math.inf) for d in LEVELS], workers)
    noisy_tt = run_all([(d, tt, noisy, density, gain) for d in LEVELS], workers)
    msa, best = largest_stable(ideal)
    if msa != LARGEST_STABLE_DBFS:
        raise StudyError(f"the largest stable input is {msa:+.1f} dBFS, but the steps and overload parts take "
                         f"{LARGEST_STABLE_DBFS:+.1f} dBFS")
    rows = []
    for clean, real in zip(ideal, noisy_tt):
        if clean["diverged"]:
            rows.append([f"{clean['dbfs']:+.1f}", "diverged", "", "", "", "", "", "", ""])
            continue
        s = clean["swing"]
        tt = "diverged" if real["diverged"] else f"{real['snr100']:.1f}"
        rows.append([f"{clean['dbfs']:+.1f}", f"{clean['snr100']:.1f}", f"{clean['snr1k']:.1f}", tt,
                     f"{s['w1']:.3f}", f"{s['x1']:.3f}", f"{s['w2']:.3f}", f"{s['x2']:.3f}", f"{clean['gain']:.3f}"])
    print(table(["input, dBFS", "SQNR 100 Hz", "SQNR 1 kHz", "SNR 100 Hz, tt", "w1 peak, V", "x1 peak, V",
                 "w2 peak, V", "x2 peak, V", "quantizer gain"], rows))
    print()
    below = [r for r in ideal if not r["diverged"] and r["dbfs"] <= msa]
    worst = {name: max(r["swing"][name] for r in below) for name in ("w1", "x1", "w2", "x2")}
    at_six = next(r for r in ideal if r["dbfs"] == -6)
    at_six_tt = next(r for r in noisy_tt if r["dbfs"] == -6)
    c, p, q, _, k = implemented(base)
    effective = at_six["gain"]
    print(table(["figure", "value"], [
        ["largest stable input (ideal loop)", f"{msa:+.1f} dBFS (best 1 kHz SQNR {best:.1f} dB)"],
        ["largest peak up to it: w1, x1, w2, x2",
         ", ".join(f"{worst[n]:.3f}" for n in ("w1", "x1", "w2", "x2")) + f" V, against {SWING_LIMIT} V"],
        ["effective quantizer gain at -6 dBFS, drawn scale", f"{effective:.3f}"],
        ["the same on the designed scale (divided by k)", f"{effective / k:.3f}"],
        ["NTF peak at the effective gain", f"{co.peak_at_gain(p, q, effective, c['a_res1'], c['a_res2']):.3f}"],
        ["OTA density in the tt column (folded, each OTA input)", f"{density * 1e9:.1f} nV/sqrt(Hz)"],
        ["SNR 100 Hz at -6 dBFS in the tt column", f"{at_six_tt['snr100']:.1f} dB (snr, at least {limit('snr', 'min'):g} dB)"],
    ]))


# NOISE

def noise_run(args):
    name, noisy, temperature, ota_density, gain, seed = args
    loop = replace(model.from_plan(), temperature=temperature, noisy=noisy, ota_density=ota_density, gain=gain)
    u = model.tone(SIX_DBFS, snr.TONE_CYCLES, snr.RECORD)
    bits = model.run(loop, u, seed=seed, keep_states=False)["bits"] * model.VREF
    return name, seed, [snr.snr(bits, bandwidth=b) for b in (100.0, 1000.0)]


REFERRAL_UNIT_F = model.UNIT_F / 10  # kT/C then stands about 27 dB over quantization noise in 1 kHz
REFERRAL_SEEDS = (1, 2, 3)
REFERRAL_PLANS = {"drawn": {}, "cs2 20, crf 24.65": {"cs2": 20, "crf": 24.65}}  # resonator 1, a kept at 17/29


def referral_run(args):
    res1, noisy, seed, temperature = args
    loop = replace(model.from_plan(), res1=res1, unit_f=REFERRAL_UNIT_F, temperature=temperature, noisy=noisy)
    u = model.tone(SIX_DBFS, snr.TONE_CYCLES, snr.RECORD)
    bits = model.run(loop, u, seed=seed, keep_states=False)["bits"] * model.VREF
    return snr.snr(bits, bandwidth=1000.0)[2]


def referral(res1, workers=1):
    """The crf and cs2 terms of F and F itself for resonator 1's counts, in dB over 1 kHz, as {term: (model, formula)}.
    A capacitor that is the only noisy one takes the first Gaussian sequence of its seed, so each term compares
    two runs on the same sequence. F takes every switched capacitor against cs1 alone, summed over the seeds."""
    tt = kelvins()["tt"]
    first = REFERRAL_SEEDS[0]
    jobs = [(res1, (("res1", "cs1"),), seed, tt) for seed in REFERRAL_SEEDS]
    jobs += [(res1, model.every_switched(), seed, tt) for seed in REFERRAL_SEEDS]
    jobs += [(res1, (("res1", "crf"),), first, tt), (res1, (("res1", "cs2"),), first, tt)]
    with processes(workers) as pool:
        powers = list(pool.map(referral_run, jobs))
    count = len(REFERRAL_SEEDS)
    cs1, every, (crf, cs2) = powers[:count], powers[count:2 * count], powers[2 * count:]
    terms = model.referral_terms(res1)
    return {
        "crf": (10 * math.log10(crf / cs1[0]), 10 * math.log10(terms[1])),
        "cs2": (10 * math.log10(cs2 / cs1[0]), 10 * math.log10(terms[2])),
        "F": (10 * math.log10(sum(every) / sum(cs1)), 10 * math.log10(sum(terms))),
    }


def show_noise(workers, seeds=NOISE_SEEDS):
    base = model.from_plan()
    temperatures = kelvins()
    tt = temperatures["tt"]
    every = model.every_switched()
    gain = budget_gain()
    snr_min = limit("snr", "min")
    snr_1k_min = limit("snr_1k", "min")
    target = snr_min + MARGIN_DB
    density = {corner: ota_budget(replace(base, temperature=t)) for corner, t in temperatures.items()}
    allowed = ota_allowed(replace(base, temperature=temperatures["ss"]), target)
    jobs = []
    for seed in range(1, seeds + 1):
        jobs += [("cs1", (("res1", "cs1"),), tt, 0.0, math.inf, seed), ("every", every, tt, 0.0, math.inf, seed),
                 ("ota", (), tt, density["tt"], math.inf, seed)]
        for corner in ("tt", "ss"):
            jobs.append((corner, every, temperatures[corner], density[corner], gain, seed))
        jobs.append(("allowed", every, temperatures["ss"], allowed, gain, seed))
    with processes(workers) as pool:
        results = list(pool.map(noise_run, jobs))

    def mean(name, band, part):
        values = [r[2][band][part] for r in results if r[0] == name]
        return float(np.mean(values))

    loop_tt = replace(base, temperature=tt)
    cs1_f = base.res1["cs1"] * base.unit_f
    factor = model.referral_factor(base.res1)
    rows = []
    for band, width in ((0, 100.0), (1, 1000.0)):
        hand_cs1 = model.ktc_floor(loop_tt, width) / factor
        hand_every = model.ktc_floor(loop_tt, width)
        rows.append([f"{width:.0f} Hz", f"{math.sqrt(hand_cs1) * 1e6:.2f}", f"{math.sqrt(mean('cs1', band, 2)) * 1e6:.2f}",
                     f"{math.sqrt(hand_every) * 1e6:.2f}", f"{math.sqrt(mean('every', band, 2)) * 1e6:.2f}",
                     f"{10 * math.log10(mean('every', band, 2) / mean('cs1', band, 2)):.2f}",
                     f"{math.sqrt(mean('ota', band, 2)) * 1e6:.2f}"])
    print(f"cs1 = {cs1_f * 1e12:.3f} pF each half, tt ({tt:.2f} K), -6 dBFS, mean noise power over seeds 1 to {seeds}; "
          f"10 log F = {10 * math.log10(factor):.2f} dB\n")
    print(table(["band", "cs1 alone, hand, uV", "cs1 alone, model, uV", "every capacitor, hand, uV",
                 "every capacitor, model, uV", "every over cs1, dB", "OTA at its budget, model, uV"], rows))
    print()
    signal = SIX_DBFS ** 2 / 2
    rows = []
    for corner in ("tt", "ss"):
        hand = 10 * math.log10(signal / (2 * model.ktc_floor(replace(base, temperature=temperatures[corner]))))
        rows.append([corner, f"{temperatures[corner]:.2f}", f"{density[corner] * 1e9:.1f}",
                     f"{hand:.1f}", f"{mean(corner, 0, 0):.1f}", f"{mean(corner, 1, 0):.1f}"])
    print(f"kT/C on every switched capacitor, each OTA at the budget density, OTA gain {limit('ota_gain', 'min'):g} dB "
          f"(ota_gain), -6 dBFS, mean SNR over seeds 1 to {seeds}\n")
    rows.append([f"ss, OTA for {target:g} dB by hand", f"{temperatures['ss']:.2f}", f"{allowed * 1e9:.1f}",
                 f"{target:.1f}", f"{mean('allowed', 0, 0):.1f}", f"{mean('allowed', 1, 0):.1f}"])
    print(table(["corner", "temperature, K", "OTA density, nV/sqrt(Hz)", "SNR 100 Hz by hand, dB",
                 f"SNR 100 Hz, dB (snr, at least {snr_min:g})",
                 f"SNR 1 kHz, dB (snr_1k, stretch, at least {snr_1k_min:g})"], rows))
    print()
    print(f"referral of resonator 1's kT/C, model against F = 1 + a/c1 + (a/g1^2)(cs1/cs2), unit "
          f"{REFERRAL_UNIT_F * 1e15:.1f} fF, 1 kHz, every capacitor over seeds {REFERRAL_SEEDS[0]} to "
          f"{REFERRAL_SEEDS[-1]}, each term on seed {REFERRAL_SEEDS[0]}\n")
    rows = []
    for name, counts in REFERRAL_PLANS.items():
        res1 = dict(base.res1, **counts)
        for term, (measured, formula) in referral(res1, workers).items():
            rows.append([name, term, f"{measured:+.2f}", f"{formula:+.2f}", f"{measured - formula:+.2f}"])
    print(table(["resonator 1", "term", "model, dB", "formula, dB", "difference, dB"], rows))


# SENSITIVITY

GAINS_DB = (40.0, 50.0, 60.0, 70.0, 80.0)
CRF_ERRORS_PCT = (-1.0, -0.5, 0.5, 1.0)


def sensitivity_run(args):
    label, gain_db, crf_error_pct, noisy, seed, tt = args
    base = model.from_plan()
    res1 = dict(base.res1, crf=base.res1["crf"] * (1 + crf_error_pct / 100))
    gain = math.inf if gain_db is None else 10 ** (gain_db / 20)
    density = ota_budget(replace(base, temperature=tt)) if noisy else 0.0
    loop = replace(base, res1=res1, gain=gain, temperature=tt,
                   noisy=model.every_switched() if noisy else (), ota_density=density)
    u = model.tone(SIX_DBFS, snr.TONE_CYCLES, snr.RECORD)
    bits = model.run(loop, u, seed=seed, keep_states=False)["bits"] * model.VREF
    notch, _ = model.fit_notch(model.kick(res1, gain))
    return label, gain_db, crf_error_pct, noisy, snr.snr(bits, bandwidth=100.0)[0], snr.snr(bits, bandwidth=1000.0)[0], notch


def show_sensitivity(workers, seeds=SENSITIVITY_SEEDS):
    tt = kelvins()["tt"]
    cases = [(f"gain {g:.0f} dB", g, 0.0) for g in GAINS_DB] + [("ideal gain", None, 0.0)]
    cases += [(f"crf {e:+.1f}%", None, e) for e in CRF_ERRORS_PCT]
    jobs = [(label, g, e, False, SEED, tt) for label, g, e in cases]
    jobs += [(label, g, e, True, seed, tt) for label, g, e in cases for seed in range(1, seeds + 1)]
    with processes(workers) as pool:
        results = list(pool.map(sensitivity_run, jobs))
    rows = []
    for label, g, e in cases:
        clean = next(r for r in results if r[0] == label and not r[3])
        noisy = [r[4] for r in results if r[0] == label and r[3]]
        rows.append([label, f"{clean[6]:.1f}", f"{clean[4]:.1f}", f"{clean[5]:.1f}", f"{np.mean(noisy):.1f}"])
    print(f"the gain is that of all four OTAs, crf errors are in resonator 1 only; -6 dBFS; the last column adds "
          f"kT/C at tt and the OTA budget, mean of seeds 1 to {seeds}\n")
    notch = f"notch1, {limit('notch1', 'min'):.0f} to {limit('notch1', 'max'):.0f}"
    print(table(["case", f"notch of resonator 1, Hz ({notch})", "SQNR 100 Hz", "SQNR 1 kHz",
                 f"SNR 100 Hz, tt (snr, at least {limit('snr', 'min'):g})"], rows))


# STEPS

STEP_PHASES = 4
STEP_COUNT = 1e-4  # V, the deck's figure is rounded up to this


def step_run(phase):
    """Largest change of each integrator output from one clock to the next, ideal parts at the largest stable input,
    with the clock where it falls, and the largest output of all."""
    loop = model.ideal(model.from_plan())
    u = model.tone(model.VREF * 10 ** (LARGEST_STABLE_DBFS / 20), snr.TONE_CYCLES, snr.RECORD, phase)
    result = model.run(loop, u)
    steps = {}
    for name in INTEGRATORS:
        change = np.abs(np.diff(result[name], prepend=0.0))
        clock = int(np.argmax(change))
        steps[name] = (float(change[clock]), clock)
    return phase, steps, max(float(np.max(np.abs(result[name]))) for name in INTEGRATORS)


def greatest_steps(runs):
    """Largest step of each integrator over runs of step_run, as {name: (step, phase, clock)}."""
    best = {}
    for phase, steps, _ in runs:
        for name, (step, clock) in steps.items():
            if name not in best or step > best[name][0]:
                best[name] = (step, phase, clock)
    if not best:
        raise StudyError("no run to take the largest step from")
    return best


def largest_step(best):
    """The integrator with the largest step in greatest_steps' answer, as (name, step)."""
    if not best:
        raise StudyError("no step to take the largest of")
    name, (step, _, _) = max(best.items(), key=lambda item: item[1][0])
    return name, step


def largest_steps(workers=1):
    """greatest_steps over STEP_PHASES phases of the tone, and the largest integrator output of those runs."""
    phases = [2 * math.pi * j / STEP_PHASES for j in range(STEP_PHASES)]
    with processes(workers) as pool:
        runs = list(pool.map(step_run, phases))
    return greatest_steps(runs), max(run[2] for run in runs)


def step_deck(step):
    counts = math.ceil(step / STEP_COUNT)
    if counts * STEP_COUNT < step:
        counts += 1
    return f"{STEP_HEADER}\n.param loop_step={counts * STEP_COUNT:.4f}\n"


def read_step(path=STEP_FILE):
    """loop_step of the deck, V. Anything but the header line and one .param line fails."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise StudyError(f"{path}: no such file (python -m loop.study steps writes it)") from None
    match = re.fullmatch(re.escape(STEP_HEADER) + r"\n\.param loop_step=([0-9]\.[0-9]{4})\n", text)
    if not match:
        raise StudyError(f"{path}: not the header line and one '.param loop_step=V.VVVV' line")
    value = float(match.group(1))
    if value <= 0:
        raise StudyError(f"{path}: loop_step must be above zero")
    return value


def check_step(committed, measured):
    if not committed >= measured:
        raise StudyError(f"loop_step is {committed * 1e3:.1f} mV, below the loop's largest step of "
                         f"{measured * 1e3:.2f} mV; run python -m loop.study steps")


def show_steps(workers):
    best, peak = largest_steps(workers)
    print(f"ideal parts, {LARGEST_STABLE_DBFS:+.1f} dBFS (the largest stable input), 2^19 clocks, {STEP_PHASES} phases "
          f"of the tone, clip at {model.OTA_SWING} V\n")
    print(table(["integrator", "largest step, mV", "phase of the tone, degrees", "clock"], [
        [name, f"{step * 1e3:.2f}", f"{math.degrees(phase):.0f}", f"{clock}"] for name, (step, phase, clock) in best.items()
    ]))
    print()
    name, step = largest_step(best)
    deck = step_deck(step)
    if not STEP_FILE.exists() or STEP_FILE.read_text() != deck:
        STEP_FILE.write_text(deck)
    print(table(["figure", "value"], [
        ["largest step", f"{step * 1e3:.2f} mV ({name})"],
        [f"loop_step in {STEP_FILE.relative_to(ROOT)}", f"{read_step() * 1e3:.1f} mV"],
        ["largest integrator output", f"{peak:.3f} V, so the clip at {model.OTA_SWING} V does not act"
         if peak < model.OTA_SWING else f"{peak:.3f} V, so the clip acts"],
    ]))


# OVERLOAD

BURSTS_DBFS = (2.5, 4.0, 6.0)
BURST_CLOCKS = 2048
AFTER_CLOCKS = 2 ** 15
SWING_MARGIN = 1.2  # over the peak of a -6 dBFS run of the same length
RECOVERY_CLOCKS = 256  # most clocks after a burst before every integrator is back within the margin
OVERLOAD_PHASES = 4


def overload_loops():
    base = model.from_plan()
    tt = kelvins()["tt"]
    noisy = replace(base, temperature=tt, noisy=model.every_switched(), gain=budget_gain(),
                    ota_density=ota_budget(replace(base, temperature=tt)))
    return {"ideal parts": model.ideal(base), "tt, kT/C, OTA budget, ota_gain": noisy}


def carrier(n, phase):
    return np.sin(2 * np.pi * snr.TONE_CYCLES * np.arange(n) / snr.RECORD + phase)


def recovered_after(states, normal, start, margin=SWING_MARGIN):
    """Clocks from start until every integrator stays within margin times its normal peak to the end of the run."""
    last = start
    for name in INTEGRATORS:
        outside = np.nonzero(np.abs(states[name][start:]) > margin * normal[name])[0]
        if len(outside):
            last = max(last, start + int(outside[-1]) + 1)
    return last - start


def overload_run(args):
    label, loop, dbfs, phase = args
    n = BURST_CLOCKS + AFTER_CLOCKS
    wave = carrier(n, phase)
    calm = model.run(loop, SIX_DBFS * wave, seed=SEED)
    normal = {name: float(np.max(np.abs(calm[name]))) for name in INTEGRATORS}
    level = np.where(np.arange(n) < BURST_CLOCKS, model.VREF * 10 ** (dbfs / 20), SIX_DBFS)
    states = model.run(loop, level * wave, seed=SEED)
    burst = {name: float(np.max(np.abs(states[name][:BURST_CLOCKS]))) for name in INTEGRATORS}
    try:
        free = model.run(replace(loop, clip=math.inf), level * wave, seed=SEED)
        unclipped = ("bounded", max(float(np.max(np.abs(free[name]))) for name in INTEGRATORS))
    except model.Divergence as error:
        unclipped = ("diverged", error.sample)
    return label, dbfs, phase, recovered_after(states, normal, BURST_CLOCKS), burst, unclipped


def overload(workers=1):
    jobs = [(label, loop, dbfs, 2 * math.pi * j / OVERLOAD_PHASES)
            for label, loop in overload_loops().items() for dbfs in BURSTS_DBFS for j in range(OVERLOAD_PHASES)]
    with processes(workers) as pool:
        return list(pool.map(overload_run, jobs))


def clip_run(args):
    """The same run with the clip and without it: whether the bits agree and the largest difference of any output."""
    label, loop, dbfs = args
    u = model.tone(model.VREF * 10 ** (dbfs / 20), snr.TONE_CYCLES, snr.RECORD)
    clipped = model.run(loop, u, seed=SEED)
    free = model.run(replace(loop, clip=math.inf), u, seed=SEED)
    same = bool(np.array_equal(clipped["bits"], free["bits"]))
    difference = max(float(np.max(np.abs(clipped[name] - free[name]))) for name in INTEGRATORS)
    peak = max(float(np.max(np.abs(clipped[name]))) for name in INTEGRATORS)
    return label, dbfs, same, difference, peak


def clip_effect(workers=1):
    jobs = [(label, loop, dbfs) for label, loop in overload_loops().items() for dbfs in (-6.0, LARGEST_STABLE_DBFS)]
    with processes(workers) as pool:
        return list(pool.map(clip_run, jobs))


def show_overload(workers):
    runs = overload(workers)
    print(f"bursts of {BURST_CLOCKS} clocks, then {AFTER_CLOCKS} clocks at -6 dBFS, {OVERLOAD_PHASES} phases of the "
          f"tone, clip at {model.OTA_SWING} V; recovered means every integrator within {SWING_MARGIN:g} times its "
          f"peak in a -6 dBFS run for good\n")
    rows = []
    for label in overload_loops():
        for dbfs in BURSTS_DBFS:
            mine = [run for run in runs if run[0] == label and run[1] == dbfs]
            burst = {name: max(run[4][name] for run in mine) for name in INTEGRATORS}
            diverged = [run[5][1] for run in mine if run[5][0] == "diverged"]
            bounded = [run[5][1] for run in mine if run[5][0] == "bounded"]
            verdict = []
            if diverged:
                verdict.append(f"past {model.DIVERGED:g} V in {len(diverged)} of {len(mine)} phases, "
                               f"first at clock {min(diverged)}")
            if bounded:
                verdict.append(f"bounded in {len(bounded)} of {len(mine)} phases, largest output {max(bounded):.1f} V")
            verdict = "; ".join(verdict)
            rows.append([label, f"{dbfs:+.1f}", ", ".join(f"{burst[name]:.3f}" for name in INTEGRATORS),
                         f"{max(run[3] for run in mine)}", verdict])
    print(table(["loop", "burst, dBFS", "largest w1, x1, w2, x2 in the burst, V",
                 f"clocks to recover, worst phase (at most {RECOVERY_CLOCKS})", "copy without the clip"], rows))
    print()
    print(f"clip at {model.OTA_SWING} V against none, 2^19 clocks, seed {SEED}\n")
    rows = []
    for label, dbfs, same, difference, peak in clip_effect(workers):
        rows.append([label, f"{dbfs:+.1f}", f"{peak:.3f}", "identical" if same else "differ", f"{difference:.1e}"])
    print(table(["loop", "input, dBFS", "largest output, V", "bits", "largest output difference, V"], rows))


def jobs_from_environment():
    text = os.environ.get("JOBS", "3")
    if not re.fullmatch(r"[1-9][0-9]*", text):
        raise StudyError(f"JOBS must be a positive whole number, got {text!r}")
    return int(text)


SHOWS = {"ntf": show_ntf, "coefficients": show_coefficients, "plan": show_plan, "ideal": show_ideal,
         "sweep": show_sweep, "noise": show_noise, "sensitivity": show_sensitivity, "steps": show_steps,
         "overload": show_overload}
SERIAL = ("ntf", "coefficients", "plan")  # parts that take no workers


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop study: NTF, coefficients, plan, SNR sweep, noise, "
                                                 "sensitivity, largest step and overload.")
    parser.add_argument("part", choices=SHOWS)
    parser.add_argument("--jobs", type=int, help="worker processes (default: JOBS of the environment, else 3)")
    args = parser.parse_args(argv)
    try:
        workers = args.jobs if args.jobs is not None else jobs_from_environment()
        if workers < 1:
            raise StudyError("--jobs must be at least 1")
        print(f"== {args.part} ==\n")
        show = SHOWS[args.part]
        if args.part in SERIAL:
            show()
        else:
            show(workers)
        print()
    except (co.LoopError, model.ModelError, snr.SnrError, SpecError, StudyError) as error:
        sys.exit(f"study: {error}")


if __name__ == "__main__":
    main()
