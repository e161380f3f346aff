# Modulator loop

The loop is the one of "A Fourth Order Sigma-Delta Bandpass Modulator", section 3.3: two LDI resonators in cascade, one feedforward path with a `1 - z^-1` term from the first resonator's output, a passive summer and a one-bit quantizer.

    x1 = c1 R(z) (u - v)
    x2 = c2 R(z) x1
    y  = a1 (1 - z^-1) x1 + a2 x2
    v  = Vref sign(y)
    R(z) = z^-1 / (1 + (a - 2) z^-1 + z^-2)

With `p = c1 a1` and `q = c1 c2 a2` the NTF is `D1 D2 / (D1 D2 + p z^-1 (1 - z^-1) D2 + q z^-2)`, where `Di = 1 + (ai - 2) z^-1 + z^-2` is the denominator of resonator i. With both resonators at the same `a` this is Table 3.2 of the thesis. Signals are differential voltages. Full scale is the DAC level, `Vref` = 75 mV, so -6 dBFS is a sine of 37.5 mV peak. The band is 100 Hz wide and centred on 80 kHz (79950 to 80050 Hz).

The code is in `loop/`: `coefficients.py` (NTF, peaks, least squares, common-gain fit), `model.py` (behavioural model), `snr.py` (SNR estimator) and `study.py`, which prints every table below. `make study` runs all of its parts with `JOBS` worker processes (3 unless set), each with the seed count given in its section. Limits beside the figures are read from the specification. Tests are `tests/test_loop_ntf.py`, `tests/test_loop_model.py`, `tests/test_loop_steps.py`, `tests/test_loop_overload.py`, `tests/test_loop_study.py` and `tests/test_snr.py`.

## NTF

The NTF of section 3.1.6 was synthesized with pydsm 0.15.2, `synthesizeNTF(4, 200, 1, 1.6, 0.125)`, which is the call that the thesis's toolbox takes. Its optimised zeros sit 461.9 Hz either side of 80 kHz. Equation 3.3 was evaluated with its coefficients as printed. From `python -m loop.study ntf`:

|  | z^0 | z^-1 | z^-2 | z^-3 | z^-4 |
|---|---|---|---|---|---|
| synthesized numerator | 1.0000 | -2.8284 | 3.9999 | -2.8284 | 1.0000 |
| synthesized denominator | 1.0000 | -2.1482 | 2.3766 | -1.3701 | 0.3905 |
| equation 3.3 numerator | 1.0000 | -2.8300 | 4.0022 | -2.8300 | 1.0000 |
| equation 3.3 denominator | 1.0000 | -2.2800 | 2.6000 | -1.5000 | 0.4380 |

| NTF | out-of-band peak | dB | against ntf_peak, at most 1.6 (4.08 dB) |
|---|---|---|---|
| synthesized | 1.6000 | 4.08 | +0.0000 |
| equation 3.3 as printed | 1.4917 | 3.47 | -0.1083 |

The synthesized NTF meets the stated 1.6 exactly. Equation 3.3 as printed peaks at 1.49, so its rounded denominator is not the one that the thesis synthesized. The two denominators differ by up to 0.22 in a coefficient. Peaks are read on 400001 points of the upper unit circle, and `tests/test_loop_ntf.py` compares them with `scipy.signal.freqz` on 2^20 points.

## Coefficients

Table 3.2 gives four equations in the two unknowns `p` and `q`, so they were solved by least squares. From `python -m loop.study coefficients`:

| target | p = c1 a1 | q = c1 c2 a2 | largest residual | peak of the loop with both zeros at a |
|---|---|---|---|---|
| equation 3.3 | 0.5515 | -0.0685 | 0.0105 | 1.4902 |
| synthesized NTF | 0.6145 | -0.1399 | 0.0657 | 1.6886 |

The loop cannot reach the synthesized NTF. Its two coefficients leave a residual of 0.066, and the nearest loop peaks at 1.69, above the 1.6 bound. Equation 3.3 is met within 0.011 in every coefficient. We therefore design to the fit against equation 3.3, `p` = 0.5515 and `q` = -0.0685, which peaks at 1.490 with both resonators at `a` = 2 - sqrt 2.

Each column of Table 3.1 is recomputed below by taking its own `c1` and `c2` and solving for `a1` and `a2`. A value recomputes when it lies within one count of the last digit that the table prints (0.01), since the thesis says that the coefficients were rounded for the capacitor sizes.

| column | value | table | fit to equation 3.3 | fit against table | counts | verdict |
|---|---|---|---|---|---|---|
| original | a1 | 1.0000 | 0.9919 | -0.8% | 0.8 | recomputes |
| original | a2 | -0.1300 | -0.1232 | +5.2% | 0.7 | recomputes |
| original | p | 0.5560 | 0.5515 | -0.8% | | |
| original | q | -0.0723 | -0.0685 | +5.2% | | |
| scaled | a1 | 1.6700 | 1.6414 | -1.7% | 2.9 | does not recompute |
| scaled | a2 | -0.2700 | -0.2039 | +24.5% | 6.6 | does not recompute |
| scaled | p | 0.5611 | 0.5515 | -1.7% | | |
| scaled | q | -0.0907 | -0.0685 | +24.5% | | |

- The original column recomputes. Its `a2` of -0.13 is 0.7 counts from the fit's -0.123.
- The scaled column does not. Its `p` is within 1.7%, but its `q` is 32% larger in magnitude than the fit, and both `a1` and `a2` are more than one count away.
- Against the synthesized NTF no value of either column recomputes. The original column's `a1` is 10.5 counts away and its `a2` 12.2 counts (the full table is in the command's output).

## Scaling and capacitor plan

Because the quantizer has one bit, only the ratio of the two feedforward weights shapes the loop. The scale of `y` is free, and `c1` and `c2` set the resonator swings and the noise. We take `c1` = 1, so that the referred kT/C factor of resonator 1 is `F = 1 + a/c1 + (a/g1^2)(cs1/cs2)` = 2.17, where `g1 = cs1/ch1` is the gain of its first integrator. The second term is `crf`, and the third is `cs2`, whose noise reaches the input through `|1 - z^-1|^2 = a` at the notch and through `g1`. We then choose `c2` for the swings and set the summer's ratio to hold `q/p`.

The summer is passive, so `a1` and `a2` are fractions of its total capacitance `cff + cr2` (plus the comparator input and wiring, which scale both alike). Its ratio must be `cff/cr2 = p c2 / |q|`. From `python -m loop.study plan`:

| coefficient | capacitors | value |
|---|---|---|
| c1 | (cs1/ch1)(cs2/ch2) of capmat_res1 | 1.0000 |
| c2 | (cs1/ch1)(cs2/ch2) of capmat_res2 | 0.1724 |
| a, resonator 1 | (cs2/ch2)(crf/ch1) of capmat_res1 | 0.58621 |
| a, resonator 2 | (cs2/ch2)(crf/ch1) of capmat_res2 | 0.58621 |
| a1 | cff/(cff + cr2) of capmat_ff | 0.5833 |
| a2 | -cr2/(cff + cr2) of capmat_ff | -0.4167 |

| figure | value |
|---|---|
| p = c1 a1, q = c1 c2 a2 as drawn | 0.5833, -0.0718 |
| designed p, q (fit to equation 3.3) | 0.5515, -0.0685 |
| cff/cr2 drawn, wanted | 1.4000, 1.3879 (+0.87%) |
| common gain k | 0.9451 |
| NTF peak at unit quantizer gain with k | 1.4899 (ntf_peak, at most 1.6) |
| F of resonator 1 | 2.172 |
| notch of resonator 1, 2 (ideal parts) | 80030.3, 80030.3 Hz (notch1, notch2, 79700 to 80300 Hz) |

The plan in `loop/capplan.txt` is, in units of 102 fF for each half:

| cell | cs1 | ch1 | crf | cs2 | ch2 | cff | cr2 |
|---|---|---|---|---|---|---|---|
| `capmat_res1` | 29 | 29 | 17 | 29 | 29 | | |
| `capmat_res2` | 5 | 29 | 17 | 29 | 29 | | |
| `capmat_ff` | | | | | | 7 | 5 |

- Resonator 2's `cs1` went from 10 to 5 units. In closed loop the signal at `x2` is `u/|a2|` and the shaped noise there scales with `c2`. At 10 units (with the summer at 11 to 4 units, `|a2|` = 0.27) `x2` reached 0.66 V at 0 dBFS, and at 5 units (`|a2|` = 0.42) it peaks at 0.38 V up to the largest stable input (probe runs of the model, 2^19 samples, before the plan was changed). With 5 units the two resonator outputs are also about equal at -6 dBFS (0.21 and 0.18 V), which is what the thesis's scaling aimed for (section 3.4).
- Resonator 2 keeps 29 units for `cs2` and `ch2`, so its notch spreads with mismatch as resonator 1's does.
- 7 to 5 is 0.87% off the wanted ratio. In a probe computation with ideal `a`, summer ratios 0.9% either side of the wanted one both gave an NTF peak of 1.4902 after the gain fit, as the design does, so the small counts cost nothing. A larger summer would only load the OTA outputs more.
- `capmat_ff` is drawn and signed off with the resonator matrices. Its extracted `cr2/cff` is within 0.005% of 5/7 at tt, ss and ff, and each half of the summer node carries 75.9 fF to VSS from its own top plates, which scales `a1` and `a2` alike (`doc/capmat.md`, Passive summer).
- `k` is 0.945, so the drawn loop runs 6% hotter than the design at unit gain. A one-bit quantizer cannot see this, and the `ntf_peak` figure takes it out by the gain fit.

## Switched-capacitor timing

Two non-overlapping phases, 1 and 2, split each period of 1.5625 us. Each has an early copy (1e, 2e) that falls first and drives the switches on the OTA side of the capacitors (top plates), so that sampling is bottom-plate. Transmission gates on the driven side also get complements.

    CLK    ____/^^^^^^^^^^^^^^^^^^^^\___________________/^^^^
    1      ______/^^^^^^^^^^^^^^^^\_______________________/^^
    1e     ______/^^^^^^^^^^^^^^\_________________________/^^
    2      ___________________________/^^^^^^^^^^^^^^^^\_____
    2e     ___________________________/^^^^^^^^^^^^^^\_______
    latch  ^^^^^^\______________/^^^^^^^^^^^^^^^^^^^^^^^^^\__
                                |
                                latch rises as 1e falls: decision

| capacitor | top plate (early phase) | bottom plate (late phase) | samples | transfers into |
|---|---|---|---|---|
| `cs1`, resonator 1 | VICM on 1e, summing node 1 on 2e | INP or INN on 1, VREFP or VREFN by the bit on 2 | `u` at the end of 1 | integrator 1 on 2 |
| `crf`, resonator 1 | VICM on 1e, summing node 1 on 2e | `x1` of the other half on 1, VCM on 2 | `x1` at the end of 1 | integrator 1 on 2 |
| `cs2`, resonator 1 | VICM on 2e, summing node 2 on 1e | `w1` on 2, VCM on 1 | `w1` at the end of 2 | integrator 2 on 1 |
| `cs1`, resonator 2 | VICM on 1e, summing node 1 on 2e | `x1` on 1, VCM on 2 | `x1` at the end of 1 | integrator 1 on 2 |
| `crf`, `cs2`, resonator 2 | as in resonator 1 | `x2` and `w2` | | |
| `ch1`, `ch2` | fixed across each OTA | | | |
| `cff` | summer node | `x1`, fixed | | |
| `cr2` | summer node | `x2` of the other half on 1, VCM on 2 | | |
| summer node | comparator common mode on 2e | | | |

- Integrator 1 of each resonator samples on phase 1 and transfers on phase 2, and integrator 2 samples on phase 2 and transfers on phase 1. The loop through both has one delay, as section 3.2.1 asks.
- The comparator's latch clock rises as 1e falls. At that instant integrator 2 of each resonator has finished its transfer, so `x1` and `x2` are final, and the summer node holds `y`. The node stays floating until 2e resets it, which gives the comparator the non-overlap gap before its input moves.
- The comparator's output latch holds the bit for a whole period, so DOUT is valid at the next rising edge of CLK.
- The bit steers `cs1`'s bottom plate on phase 2. The charge that `cs1` delivers depends only on the voltage that its bottom plate ends the phase at, so a bit that settles up to the 100 ns of the `decision` row into phase 2 costs settling time, not accuracy.
- `cff` stays on `x1`, and `x1` holds during phase 2, so the reset on 2e stores `x1[n-1]` on it and the node sees `cff (x1[n] - x1[n-1])` on phase 1. This is the `1 - z^-1` term, made without a second capacitor.
- Resonator 2's `cs1` samples `x1` at the end of phase 1, when the comparator sees the same value.

With `u[n]` the input at the end of phase 1 of period n, the difference equations are:

    phase 1:  x1[n] = x1[n-1] + (cs2/ch2) w1[n-1]
              x2[n] = x2[n-1] + (cs2'/ch2') w2[n-1]
              y[n]  = (cff (x1[n] - x1[n-1]) - cr2 x2[n]) / (cff + cr2 + Cc)
              v[n]  = Vref sign(y[n])
    phase 2:  w1[n] = w1[n-1] + (cs1/ch1) (u[n] - v[n]) - (crf/ch1) x1[n]
              w2[n] = w2[n-1] + (cs1'/ch1') x1[n] - (crf'/ch1') x2[n]

Primed counts are resonator 2's and `Cc` is the comparator input and wiring at the summer node. In z these give `X1 = c1 R (U - V)` with `a = (cs2/ch2)(crf/ch1)`, and so Table 3.2. `tests/test_loop_model.py` checks that the resonator equations give `R(z)` with its single delay.

## Behavioural model

`loop/model.py` runs the difference equations above once per period, with the counts of the plan and these parts:

- Finite OTA gain `A`. The summing node then sits at `-w/A`, and charge balance over a transfer gives `w[n] = (w[n-1] (ch + (ch + Cp)/A) + sum cs v) / (ch + CT/A)`, with `Cp` the node's parasitic and `CT = ch + sum cs + Cp`. To first order this is a gain error of `(1 + cs/ch)/A` and a leak of `(cs/ch)/A`, which the tests check.
- kT/C noise on every switched capacitor (`cs1`, `crf`, `cs2` of both resonators, and the summer's reset): a Gaussian sample of variance `4kT/C` per period is added to the voltage that the capacitor samples, for two phases and two halves of C each.
- OTA noise. Each OTA's input-referred noise is a sampled sequence of density `en` over 0 to fs/2, in series with its summing node. It adds `(CT e[n] - (ch + Cp) e[n-1]) / ch` to the integrator's output. The density is the folded one, summed over the aliases of 80 kHz as the `snr` bench will do.
- A one-bit quantizer with an optional offset.
- Clipping. Every integrator output is held within +-0.6 V differential (`OTA_SWING`), the swing up to which the OTA keeps more than 60 dB of gain at ss (`doc/ota.md`, Gain against output level). The clip is a field of the loop, and a copy with `clip = math.inf` runs unclipped. An unclipped run stops with `Divergence` once an output passes 1 kV.

With ideal parts the model agrees with pydsm's `simulateDSM` run on the NTF that the plan's ratios realize (`python -m loop.study ideal`, 8 phases of the tone, signal and noise powers summed over the 8 records):

| band | model SQNR, dB | simulateDSM SQNR, dB | difference, dB |
|---|---|---|---|
| 100 Hz | 129.53 | 129.48 | +0.05 |
| 1000 Hz | 93.03 | 93.06 | -0.03 |

One record reads SQNR in 100 Hz to about 0.6 dB (see below), and two single records at -6 dBFS differed by 1.2 dB, so the comparison sums 8. A copy of the model with the DAC's sign swapped (`tests/cases/feedback_sign.patch`, applied by the test) saturates at the clip and fails the comparison.

Quantization noise is far below kT/C in 100 Hz (SQNR near 130 dB), because both zeros sit within 30 Hz of the carrier and the band is a sixteenth of the thesis's 1.6 kHz stopband.

## SNR estimator

`loop/snr.py` takes a record of 2^19 samples (or equal segments of that total), applies a periodic Hann window and reads a coherent tone of 65537 cycles (80001.2 Hz). The tone fills its bin and one on each side. Three bins each side are left out, the mean power of the other bins of the band is scaled to the whole band, and the tone's three bins less their share of noise are the signal. `python -m loop.snr FILE` prints the SNR over 100 Hz and 1 kHz.

A 100 Hz band holds 82 bins at 2^19 samples, of which 75 read noise. On 50 synthetic streams of a tone and white noise at 72 dB the readings have a mean error of -0.06 dB and a standard deviation of 0.60 dB (range 2.5 dB). The same holds for four averaged segments. `tests/test_snr.py` bounds the mean error to 0.5 dB and the standard deviation to 1 dB, and checks that a tone outside the band or away from where it is said to be, an empty record, a record of the wrong length and non-finite samples fail.

## SNR against input level and resonator swings

From `python -m loop.study sweep`. The SQNR columns are the ideal loop. The tt column adds kT/C at 300.15 K, each OTA at the budget density below and an OTA gain of 60 dB, one seed. Swings are the largest differential peaks of the ideal loop.

| input, dBFS | SQNR 100 Hz | SQNR 1 kHz | SNR 100 Hz, tt | w1 peak, V | x1 peak, V | w2 peak, V | x2 peak, V | quantizer gain |
|---|---|---|---|---|---|---|---|---|
| -100.0 | 44.8 | 4.7 | -13.6 | 0.123 | 0.123 | 0.047 | 0.062 | 1.861 |
| -80.0 | 63.9 | 24.3 | 4.9 | 0.122 | 0.122 | 0.048 | 0.062 | 1.864 |
| -60.0 | 89.3 | 44.6 | 25.1 | 0.123 | 0.124 | 0.048 | 0.061 | 1.862 |
| -40.0 | 110.8 | 67.1 | 45.1 | 0.124 | 0.133 | 0.051 | 0.069 | 1.870 |
| -20.0 | 123.7 | 82.8 | 65.1 | 0.130 | 0.147 | 0.050 | 0.074 | 1.953 |
| -12.0 | 133.3 | 91.7 | 73.1 | 0.148 | 0.193 | 0.074 | 0.096 | 1.808 |
| -6.0 | 128.5 | 93.6 | 79.0 | 0.170 | 0.209 | 0.140 | 0.182 | 1.680 |
| -3.0 | 129.5 | 97.8 | 82.1 | 0.170 | 0.203 | 0.147 | 0.188 | 1.519 |
| -2.0 | 128.8 | 99.0 | 83.0 | 0.158 | 0.200 | 0.164 | 0.214 | 1.463 |
| -1.0 | 129.5 | 98.0 | 84.1 | 0.159 | 0.206 | 0.182 | 0.240 | 1.356 |
| +0.0 | 126.6 | 98.1 | 85.0 | 0.163 | 0.203 | 0.241 | 0.341 | 1.231 |
| +0.5 | 125.7 | 96.7 | 85.6 | 0.164 | 0.214 | 0.285 | 0.383 | 1.132 |
| +1.0 | 125.5 | 95.3 | 86.0 | 0.171 | 0.217 | 0.397 | 0.554 | 0.981 |
| +1.5 | 107.7 | 82.6 | 84.9 | 0.188 | 0.266 | 0.495 | 0.600 | 0.647 |
| +2.0 | 27.4 | 27.8 | 27.2 | 0.523 | 0.600 | 0.600 | 0.600 | 0.181 |

The command prints every level of its list. Rows at -90, -70, -50, -30, -9, -4.5, -1.5 and -0.5 dBFS are left out here.

| figure | value |
|---|---|
| largest stable input (ideal loop) | +0.5 dBFS (best 1 kHz SQNR 99.0 dB) |
| largest peak up to it: w1, x1, w2, x2 | 0.170, 0.214, 0.285, 0.383 V, against 0.5 V |
| effective quantizer gain at -6 dBFS, drawn scale | 1.680 |
| the same on the designed scale (divided by k) | 1.778 |
| NTF peak at the effective gain | 2.407 |
| OTA density in the tt column (folded, each OTA input) | 84.7 nV/sqrt(Hz) |
| SNR 100 Hz at -6 dBFS in the tt column | 79.0 dB (snr, at least 72 dB) |

- The largest stable input is found by walking up from the level of the best 1 kHz SQNR while each run stays bounded and within 3 dB of that best. The `steps` and `overload` parts below take it as +0.5 dBFS, and the `sweep` part fails if the sweep finds another level. Above +1 dBFS resonator 2 runs into the 0.6 V clip, and at +2 dBFS every output clips and the SQNR falls to 27 dB. Without the clip the loop diverged at +2 dBFS (the run before the clip was added).
- Every OTA output stays below 0.5 V differential peak up to that input, and `tests/test_loop_model.py` holds the plan to it.
- The thesis's Figure 3-10 shows 86 dB at -2 dBFS and about 83 dB at -6 dBFS from a model with 1 pF sampling capacitors. Our noise-limited column reads 83.0 and 79.0 dB there, because the kT/C and OTA budget below, not the loop, set the floor.
- The quantizer gain is `Vref E|y| / E[y^2]` on the drawn scale, which is `sqrt(2/pi) Vref / sigma` for a Gaussian `y`, as the tests check. On the designed scale it is 1.78 at -6 dBFS, where the unit-gain NTF peak of 1.49 becomes 2.41. Stability is shown by the runs above, not by this figure.

## Noise referral and predicted SNR

From `python -m loop.study noise`, at -6 dBFS, mean noise power over seeds 1 to 16. The hand figures are `F 4kT/(Cs OSR)` with `Cs` = 2.958 pF (`cs1`, each half) and OSR = fs/(2 x band), with F = 1 for `cs1` alone.

| band | cs1 alone, hand, uV | cs1 alone, model, uV | every capacitor, hand, uV | every capacitor, model, uV | every over cs1, dB | OTA at its budget, model, uV |
|---|---|---|---|---|---|---|
| 100 Hz | 1.32 | 1.37 | 1.95 | 1.98 | 3.19 | 2.00 |
| 1000 Hz | 4.18 | 4.25 | 6.17 | 6.29 | 3.40 | 6.25 |

- `10 log F` is 3.37 dB. The model's ratio of every capacitor to `cs1` alone reads 3.40 dB over 1 kHz and 3.19 dB over 100 Hz. One record at 100 Hz scatters by about 0.6 dB, so `tests/test_loop_model.py` reads the kT/C floor over 1 kHz to 0.5 dB, where quantization noise is still 20 dB down, and the 100 Hz floor to 1.5 dB. The referral itself is read term by term in the last table of this section.
- Resonator 2's capacitors and the summer add nothing that the table can see, because resonator 1's gain is very large in the band.
- The OTA term is referred by hand at 80 kHz: each OTA's density reaches the input through `|CT - (ch + Cp) z^-1| / cs1` for integrator 1 and through `|1 - z^-1| / c1` more for integrator 2. Resonator 2's OTAs are divided by resonator 1's gain. The model's OTA-only noise matches this to 0.1 dB over 1 kHz.

The prediction takes the budget of the plan: the folded OTA term equals the kT/C term of every capacitor at each corner. That sets each OTA's folded input density to 84.7 nV/sqrt(Hz) at tt and 92.5 nV/sqrt(Hz) at ss. The OTA gain is the 60 dB that the specification allows.

The OTA is now designed (`doc/ota.md`). Its differential input noise at 80 kHz, read by `.noise` in `ota_ac` (`signoff sim signoff/readout.toml ota_ac --corner C`), is 26.05, 29.46 and 21.33 nV/sqrt(Hz) at tt, ss and ff, against 26.0, 28.6 and 21.8 from the sizing script. These densities are not folded. By hand, the thermal part of the script (15.8 nV/sqrt(Hz) at tt, 18.3 at ss) folds over the noise bandwidth `1/(4 tau)` of the transfer phase, 4.3 MHz at tt and 3.3 MHz at ss with the extracted time constants of 58.4 and 76.7 ns, which is 13.4 and 10.2 times the Nyquist band of 320 kHz. With the flicker part added unfolded, that gives about 61 nV/sqrt(Hz) at tt and 62 nV/sqrt(Hz) at ss, inside the budget's 84.7 and 92.5. The `snr` bench will fold the OTA's own `.noise` over every alias (second review, case 1) in place of this estimate.

| corner | temperature, K | OTA density, nV/sqrt(Hz) | SNR 100 Hz by hand, dB | SNR 100 Hz, dB (snr, at least 72) | SNR 1 kHz, dB (snr_1k, stretch, at least 80) |
|---|---|---|---|---|---|
| tt | 300.15 | 84.7 | 79.7 | 80.0 | 69.6 |
| ss | 358.15 | 92.5 | 78.9 | 79.2 | 68.8 |
| ss, OTA for 75 dB by hand | 358.15 | 183.2 | 75.0 | 75.3 | 65.0 |

- The predicted SNR at -6 dBFS over 100 Hz is 80.0 dB at tt and 79.2 dB at ss (mean of 16 seeds), against the 72 dB of the `snr` row. By hand, the signal over twice `F 4kT/(Cs OSR)` gives 79.7 and 78.9 dB.
- The last row is the OTA density that leaves 75 dB at ss (the row with 3 dB of margin) by hand, run through the model. A folded density of up to 183 nV/sqrt(Hz) at each OTA input meets it. The OTA sizing takes this as its noise limit, after folding over every alias of 80 kHz.
- The 1 kHz stretch row (80 dB) is out of reach with these capacitors, as the plan's budget expects.

The last table of the command reads each term of `F` from the model, on the drawn plan and on a plan whose resonator 1 has `cs2` = 20 and `crf` = 24.65 units (`a` kept at 17/29, so `g1` = 1 but `c1` = 0.69). The unit is cut to 10.2 fF so that kT/C stands about 27 dB over the quantization noise in 1 kHz. A term compares the run with only that capacitor noisy against the run with only `cs1` noisy on the same seed, so both carry the same Gaussian sequence and the term reads to a few hundredths of a dB. `F` compares every switched capacitor against `cs1` alone over seeds 1 to 3.

| resonator 1 | term | model, dB | formula, dB | difference, dB |
|---|---|---|---|---|
| drawn | crf | -2.31 | -2.32 | +0.01 |
| drawn | cs2 | -2.30 | -2.32 | +0.02 |
| drawn | F | +3.43 | +3.37 | +0.06 |
| cs2 20, crf 24.65 | crf | -0.67 | -0.71 | +0.03 |
| cs2 20, crf 24.65 | cs2 | -0.71 | -0.71 | -0.00 |
| cs2 20, crf 24.65 | F | +4.38 | +4.31 | +0.06 |

With `c1` in place of `g1` the third term of the second plan would read +2.52 dB, 3.2 dB above the model, and `F` would be 3.64 (5.61 dB) instead of 2.70. `tests/test_loop_model.py` holds every row of the table to 0.3 dB.

## Sensitivity to OTA gain and to crf

From `python -m loop.study sensitivity` at -6 dBFS. The gain is that of all four OTAs, and the `crf` errors are in resonator 1 only. The notch column is resonator 1 rung alone and fitted as in the next section. The last column adds kT/C at tt and each OTA at the budget density, mean of seeds 1 to 4.

| case | notch of resonator 1, Hz (notch1, 79700 to 80300) | SQNR 100 Hz | SQNR 1 kHz | SNR 100 Hz, tt (snr, at least 72) |
|---|---|---|---|---|
| gain 40 dB | 78665.9 | 66.4 | 63.2 | 65.8 |
| gain 50 dB | 79593.3 | 86.2 | 81.1 | 78.8 |
| gain 60 dB | 79891.5 | 107.9 | 91.1 | 79.7 |
| gain 70 dB | 79986.3 | 130.0 | 93.6 | 79.7 |
| gain 80 dB | 80016.4 | 133.7 | 92.9 | 79.7 |
| ideal gain | 80030.3 | 128.5 | 93.6 | 79.7 |
| crf -1.0% | 79607.3 | 110.9 | 91.4 | 79.7 |
| crf -0.5% | 79819.0 | 117.7 | 92.5 | 79.7 |
| crf +0.5% | 80241.1 | 114.1 | 91.4 | 79.6 |
| crf +1.0% | 80451.5 | 108.5 | 87.6 | 79.6 |

- From 60 dB of gain upwards the SNR does not move, because kT/C and the OTA noise set it. At 50 dB the in-band quantization noise starts to show, and at 40 dB the SNR falls to 65.8 dB (the thesis's section 4.2 reports 59 dB at 40 dB from its own model).
- A `crf` error of 1% moves the notch by about 420 Hz and costs no SNR. The notch rows, not the `snr` row, bind the capacitor matching and the OTA gain.

## Largest step per clock

The OTA settling bench steps the first integrator by the largest change that any integrator output makes from one clock to the next. From `python -m loop.study steps`, with ideal parts and no noise, at the largest stable input (+0.5 dBFS), over 2^19 clocks and four phases of the tone (0, 90, 180 and 270 degrees):

| integrator | largest step, mV | phase of the tone, degrees | clock |
|---|---|---|---|
| w1 | 228.14 | 90 | 151806 |
| x1 | 167.62 | 180 | 42092 |
| w2 | 229.21 | 90 | 371350 |
| x2 | 304.11 | 180 | 432098 |

| figure | value |
|---|---|
| largest step | 304.11 mV (x2) |
| loop_step in loop/settle_step.spice | 304.2 mV |
| largest integrator output | 0.394 V, so the clip at 0.6 V does not act |

- The largest step is 304.1 mV differential, on resonator 2's second integrator. The four phases land it at different clocks and integrators, so one phase alone would not find it.
- A step of integrator 2 is `(cs2/ch2)` times the output of integrator 1, so the `x1` and `x2` columns follow the peaks of `w1` and `w2`.
- The command writes `loop/settle_step.spice`, one `.param loop_step` rounded up to 0.1 mV, which the settling bench includes. `tests/test_loop_steps.py` recomputes the step in the same way (about 3 s) and fails if the committed figure lies below it or if the file is missing or holds anything else.
- No integrator output comes near the 0.6 V clip at this input, so the clip changes nothing in these runs.

## Overload and recovery

An integrator of the model used to grow without bound after an overload (about 1 kV after a +2.5 dBFS burst). The OTA cannot swing past its linear range, so the model now clips each integrator output at +-0.6 V differential. From `python -m loop.study overload`, with bursts of 2048 clocks at +2.5, +4 and +6 dBFS followed by 32768 clocks at -6 dBFS, the tone at four phases. The tt loop has kT/C on every switched capacitor, each OTA at the budget density and 60 dB of gain (seed 1).

| loop | burst, dBFS | largest w1, x1, w2, x2 in the burst, V | clocks to recover, worst phase (at most 256) | copy without the clip |
|---|---|---|---|---|
| ideal parts | +2.5 | 0.523, 0.600, 0.600, 0.600 | 33 | past 1000 V in 4 of 4 phases, first at clock 1520 |
| ideal parts | +4.0 | 0.523, 0.600, 0.600, 0.600 | 33 | past 1000 V in 4 of 4 phases, first at clock 892 |
| ideal parts | +6.0 | 0.553, 0.600, 0.600, 0.600 | 32 | past 1000 V in 4 of 4 phases, first at clock 620 |
| tt, kT/C, OTA budget, ota_gain | +2.5 | 0.522, 0.600, 0.600, 0.600 | 33 | bounded in 4 of 4 phases, largest output 590.4 V |
| tt, kT/C, OTA budget, ota_gain | +4.0 | 0.522, 0.600, 0.600, 0.600 | 33 | past 1000 V in 4 of 4 phases, first at clock 1340 |
| tt, kT/C, OTA budget, ota_gain | +6.0 | 0.552, 0.600, 0.600, 0.600 | 33 | past 1000 V in 4 of 4 phases, first at clock 816 |

| loop | input, dBFS | largest output, V | bits | largest output difference, V |
|---|---|---|---|---|
| ideal parts | -6.0 | 0.209 | identical | 0.0e+00 |
| ideal parts | +0.5 | 0.383 | identical | 0.0e+00 |
| tt, kT/C, OTA budget, ota_gain | -6.0 | 0.205 | identical | 0.0e+00 |
| tt, kT/C, OTA budget, ota_gain | +0.5 | 0.363 | identical | 0.0e+00 |

- A loop counts as recovered at the clock after which every integrator stays within 1.2 times its peak in a -6 dBFS run of the same length, phase and seed. With 1.1 the noisy loop's own peaks cross the margin at random clocks up to 29000 clocks after the burst, so the margin measures the record, not the recovery.
- Every burst recovers within 33 clocks. The limit is 256 clocks, and `tests/test_loop_overload.py` holds every row to it.
- Without the clip the ideal loop passes 1 kV within the burst at every level and phase. With 60 dB of OTA gain the leak holds the +2.5 dBFS burst to 590 V, which no OTA can reach either.
- The second table runs 2^19 clocks with the clip and without it. At -6 dBFS and at the largest stable input the bits and every integrator output are identical, so no figure of the sections above changes, except the sweep's +1.5 and +2 dBFS rows, where the clip acts.

## Notch of the resonator equations

`model.kick()` rings one resonator with the equations above and `model.fit_notch()` fits `x[n] = b1 x[n-1] - b2 x[n-2] + b0` to its output. With ideal parts the fit matches `fs acos(1 - a/2) / 2 pi` to 0.01 Hz (80030.3 Hz at 17:29, 74935.0 Hz with `crf` two units short, a shift of -5095 Hz). An OTA gain of 60 dB moves the notch by -138.7 Hz and 70 dB by -43.9 Hz. A ring with a DC offset of half its amplitude reads within 1 Hz. All of these are in `tests/test_loop_model.py`.

## Not covered here

- The `snr` and `ntf_peak` rows need the bench that feeds extracted capacitor ratios, the measured OTA gain and `.noise` into this model, so they stay in `signoff/pending`.
- kT/C sized from `.noise` on the extracted sampling switch and capacitor (`study:noise`) is not done yet. The model uses `kT/C`.
- Capacitor mismatch and the notch spread are in `doc/capmat.md`.
