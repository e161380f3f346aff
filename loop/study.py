import argparse
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace

import numpy as np

from loop import coefficients as co
from loop import model, snr

CORNERS = {"tt": 300.15, "ss": 358.15, "ff": 233.15}  # kelvin
LEVELS = (-100, -90, -80, -70, -60, -50, -40, -30, -20, -12, -9, -6, -4.5, -3, -2, -1.5, -1, -0.5, 0, 0.5, 1, 1.5, 2)
SWING_LIMIT = 0.5  # V differential peak at every OTA output
OVERLOAD_DB = 3.0  # an input is stable while its 1 kHz SQNR stays within this of the sweep's best
BUDGET_GAIN_DB = 60.0  # least OTA gain that the specification allows
SEED = 1
SIX_DBFS = model.VREF * 10 ** (-6 / 20)  # peak of the -6 dBFS input, V differential
MARGIN_DB = 75.0  # the snr row's 72 dB with 3 dB of margin at ss
AGREEMENT_PHASES = 8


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
    print(table(["NTF", "out-of-band peak", "dB", "against 1.6 (4.08 dB)"], [
        ["synthesized", f"{synthesized:.4f}", f"{20 * math.log10(synthesized):.2f}", f"{synthesized - 1.6:+.4f}"],
        ["equation 3.3 as printed", f"{printed:.4f}", f"{20 * math.log10(printed):.2f}", f"{printed - 1.6:+.4f}"],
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
    for name, p, q, _ in fits:
        print(f"Table 3.1 against the least-squares fit to {name} (p {p:.4f}, q {q:.4f}); "
              f"a1 and a2 recompute when within one count ({co.TABLE31_COUNT}) of the printed value\n")
        rows = []
        for row in co.recompute_table(p, q):
            verdict = "" if row["recomputes"] is None else ("recomputes" if row["recomputes"] else "does not recompute")
            counts = "" if row["counts"] is None else f"{row['counts']:.1f}"
            rows.append([row["column"], row["value"], f"{row['printed']:.4f}", f"{row['computed']:.4f}",
                         f"{row['difference_pct']:+.1f}%", counts, verdict])
        print(table(["column", "value", "table", "fit", "fit against table", "counts", "verdict"], rows))
        print()


# PLAN

def show_plan():
    loop = model.from_plan()
    c, p, q, peak, k = implemented(loop)
    dp, dq = design_pq()
    ratio = loop.summer["cff"] / loop.summer["cr2"]
    wanted = dp * c["c2"] / abs(dq)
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
        ["NTF peak at unit quantizer gain with k", f"{peak:.4f}"],
        ["F of resonator 1", f"{model.referral_factor(loop.res1):.3f}"],
        ["notch of resonator 1, 2 (ideal parts)",
         f"{co.notch_hz(c['a_res1'], model.FS):.1f}, {co.notch_hz(c['a_res2'], model.FS):.1f} Hz"],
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
    with ProcessPoolExecutor(workers) as pool:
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
    with ProcessPoolExecutor(workers) as pool:
        return list(pool.map(level_run, jobs))


def show_sweep(workers):
    base = model.from_plan()
    noisy = model.every_switched()
    gain = 10 ** (BUDGET_GAIN_DB / 20)
    density = ota_budget(replace(base, temperature=CORNERS["tt"]))
    ideal = run_all([(d, CORNERS["tt"], (), 0.0, math.inf) for d in LEVELS], workers)
    noisy_tt = run_all([(d, CORNERS["tt"], noisy, density, gain) for d in LEVELS], workers)
    msa, best = largest_stable(ideal)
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
    ]))


# NOISE

def noise_run(args):
    name, noisy, temperature, ota_density, gain, seed = args
    loop = replace(model.from_plan(), temperature=temperature, noisy=noisy, ota_density=ota_density, gain=gain)
    u = model.tone(SIX_DBFS, snr.TONE_CYCLES, snr.RECORD)
    bits = model.run(loop, u, seed=seed, keep_states=False)["bits"] * model.VREF
    return name, seed, [snr.snr(bits, bandwidth=b) for b in (100.0, 1000.0)]


def show_noise(workers, seeds):
    base = model.from_plan()
    tt = CORNERS["tt"]
    every = model.every_switched()
    gain = 10 ** (BUDGET_GAIN_DB / 20)
    density = {corner: ota_budget(replace(base, temperature=t)) for corner, t in CORNERS.items()}
    allowed = ota_allowed(replace(base, temperature=CORNERS["ss"]), MARGIN_DB)
    jobs = []
    for seed in range(1, seeds + 1):
        jobs += [("cs1", (("res1", "cs1"),), tt, 0.0, math.inf, seed), ("every", every, tt, 0.0, math.inf, seed),
                 ("ota", (), tt, density["tt"], math.inf, seed)]
        for corner in ("tt", "ss"):
            jobs.append((corner, every, CORNERS[corner], density[corner], gain, seed))
        jobs.append(("allowed", every, CORNERS["ss"], allowed, gain, seed))
    with ProcessPoolExecutor(workers) as pool:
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
    print(f"cs1 = {cs1_f * 1e12:.3f} pF each half, tt ({tt} K), -6 dBFS, mean noise power over seeds 1 to {seeds}; "
          f"10 log F = {10 * math.log10(factor):.2f} dB\n")
    print(table(["band", "cs1 alone, hand, uV", "cs1 alone, model, uV", "every capacitor, hand, uV",
                 "every capacitor, model, uV", "every over cs1, dB", "OTA at its budget, model, uV"], rows))
    print()
    signal = SIX_DBFS ** 2 / 2
    rows = []
    for corner in ("tt", "ss"):
        hand = 10 * math.log10(signal / (2 * model.ktc_floor(replace(base, temperature=CORNERS[corner]))))
        rows.append([corner, f"{CORNERS[corner]:.2f}", f"{density[corner] * 1e9:.1f}",
                     f"{hand:.1f}", f"{mean(corner, 0, 0):.1f}", f"{mean(corner, 1, 0):.1f}"])
    print(f"kT/C on every switched capacitor, each OTA at the budget density, OTA gain {BUDGET_GAIN_DB:.0f} dB, "
          f"-6 dBFS, mean SNR over seeds 1 to {seeds}\n")
    rows.append([f"ss, OTA for {MARGIN_DB:.0f} dB by hand", f"{CORNERS['ss']:.2f}", f"{allowed * 1e9:.1f}",
                 f"{MARGIN_DB:.1f}", f"{mean('allowed', 0, 0):.1f}", f"{mean('allowed', 1, 0):.1f}"])
    print(table(["corner", "temperature, K", "OTA density, nV/sqrt(Hz)", "SNR 100 Hz by hand, dB",
                 "SNR 100 Hz, dB", "SNR 1 kHz, dB"], rows))


# SENSITIVITY

GAINS_DB = (40.0, 50.0, 60.0, 70.0, 80.0)
CRF_ERRORS_PCT = (-1.0, -0.5, 0.5, 1.0)


def sensitivity_run(args):
    label, gain_db, crf_error_pct, noisy, seed = args
    base = model.from_plan()
    res1 = dict(base.res1, crf=base.res1["crf"] * (1 + crf_error_pct / 100))
    gain = math.inf if gain_db is None else 10 ** (gain_db / 20)
    density = ota_budget(replace(base, temperature=CORNERS["tt"])) if noisy else 0.0
    loop = replace(base, res1=res1, gain=gain, temperature=CORNERS["tt"],
                   noisy=model.every_switched() if noisy else (), ota_density=density)
    u = model.tone(SIX_DBFS, snr.TONE_CYCLES, snr.RECORD)
    bits = model.run(loop, u, seed=seed, keep_states=False)["bits"] * model.VREF
    notch, _ = model.fit_notch(model.kick(res1, gain))
    return label, gain_db, crf_error_pct, noisy, snr.snr(bits, bandwidth=100.0)[0], snr.snr(bits, bandwidth=1000.0)[0], notch


def show_sensitivity(workers, seeds):
    cases = [(f"gain {g:.0f} dB", g, 0.0) for g in GAINS_DB] + [("ideal gain", None, 0.0)]
    cases += [(f"crf {e:+.1f}%", None, e) for e in CRF_ERRORS_PCT]
    jobs = [(label, g, e, False, SEED) for label, g, e in cases]
    jobs += [(label, g, e, True, seed) for label, g, e in cases for seed in range(1, seeds + 1)]
    with ProcessPoolExecutor(workers) as pool:
        results = list(pool.map(sensitivity_run, jobs))
    rows = []
    for label, g, e in cases:
        clean = next(r for r in results if r[0] == label and not r[3])
        noisy = [r[4] for r in results if r[0] == label and r[3]]
        rows.append([label, f"{clean[6]:.1f}", f"{clean[4]:.1f}", f"{clean[5]:.1f}", f"{np.mean(noisy):.1f}"])
    print(f"the gain is that of all four OTAs, crf errors are in resonator 1 only; -6 dBFS; the last column adds "
          f"kT/C at tt and the OTA budget, mean of seeds 1 to {seeds}\n")
    print(table(["case", "notch of resonator 1, Hz", "SQNR 100 Hz", "SQNR 1 kHz", "SNR 100 Hz, tt"], rows))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop study: NTF, coefficients, plan, SNR sweep and noise.")
    parser.add_argument("part", choices=("ntf", "coefficients", "plan", "ideal", "sweep", "noise", "sensitivity"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--seeds", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        if args.part == "ntf":
            show_ntf()
        elif args.part == "coefficients":
            show_coefficients()
        elif args.part == "plan":
            show_plan()
        elif args.part == "ideal":
            show_ideal(args.jobs)
        elif args.part == "sweep":
            show_sweep(args.jobs)
        elif args.part == "noise":
            show_noise(args.jobs, args.seeds)
        else:
            show_sensitivity(args.jobs, args.seeds)
    except (co.LoopError, model.ModelError, snr.SnrError) as error:
        sys.exit(f"study: {error}")


if __name__ == "__main__":
    main()
