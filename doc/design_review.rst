Design review
=============

The project's own record of the review findings on the plan, each with its case, the fix and the test or run that covers it. The findings of the first review (the design-review document that came with the locked specification, findings 1 to 15) each have a row, with the test or run that covers it or the issue that will add it. Cases of the second review come from reading the plan and the specification. Nothing was simulated for them, because the parts that they concern are not built yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 30 30

   * - #
     - case
     - severity
     - fix
     - covered by
   * - 1
     - A kit MIM given as ``mult`` N simulates as one unit, and the sign-off LVS multiplies by ``m`` only.
     - blocker
     - Every capacitor of N units is one kit instance with ``m`` N, written by xschem from MF. The netlist check in ``design/netlist_check.py`` rejects an ``m`` that xschem could not evaluate.
     - ``tests/test_mim_mult.py`` on the deck ``tests/cases/mim_mult.spice``, and LVS of ``capmat_res1`` and ``capmat_res2``.
   * - 2
     - The noise budget counts only ``cs1``. With ``c1`` = 0.336 and 1 pF, ``crf`` and ``cs2`` raise the in-band kT/C power by ``F`` = 7.9 and a behavioural loop reads 70.5 dB at ss against 72 dB.
     - blocker
     - ``c1`` = 1, resonator 1 planned as 29, 29, 17, 29, 29 units, and the loop scaled by ``c2``, ``a1`` and ``a2`` instead (``doc/loop.md``, Scaling and capacitor plan). ``F`` is 2.17. The behavioural model puts kT/C on every switched capacitor.
     - ``tests/test_loop_model.py``: noise on ``cs1`` alone against noise on every switched capacitor differs by ``10 log F`` within 0.5 dB, and the model's floor matches ``F 4kT/(Cs OSR)``. ``python -m loop.study noise --seeds 16`` predicts 80.0 dB at tt and 79.2 dB at ss with the OTA at its budget. The ``snr`` row at ss comes with the ``snr`` bench, which is not filed as an issue yet.
   * - 3
     - ``ota_loop`` in unity DC feedback puts the PMOS pair at VCM, where a healthy OTA reads 12 to 17 dB low.
     - serious
     - The bench closes each feedback path through a bench-side ``VICM - VCM`` shift and prints the input common mode and the tail current.
     - ``ota_loop`` (``xschem/tb_ota_loop.sch``) on the extracted OTA, whose input common mode the own row ``ota_icm`` holds within 10 mV of VICM at every corner: 0.3061, 0.3037 and 0.3091 V at tt, ss and ff (``signoff sim signoff/readout.toml ota_loop``). The tail current is read on the schematic by ``ota_bias`` (``benches/ota_bias.spice``). At the six crossings of ``make crossings`` the tail is within 1.5% of the script, and the extracted input common mode is within 10 mV of VICM except at sf, where it is 10.03 mV above (``miss:ota_icm_sf``, ``doc/ota.md``, Crossings).
   * - 4
     - VICM = 0.5 V starves the PMOS tail at ss, -40 C and 1.71 V, and the gain falls to 49.7 dB.
     - serious
     - VICM near 0.3 V with NMOS-only summing-node switches. In the timing of ``doc/loop.md`` every top-plate switch sits at VICM or on a summing node. The sizing script prints ``VICM + Vsg + Vdsat`` at every crossing.
     - ``design/ota_sizing.py`` prints ``VICM + Vsg + Vdsat(tail)`` at every corner and crossing. The least margin is at ss, -40 C and 1.71 V, 1.613 V against 1.71 V, with the tail 97 mV above its vdsat. At that crossing (``make crossings``) ``ota_loop`` on the extracted OTA reads 72.60 dB, and ``ota_bias`` on the schematic a tail current of 33.49 uA against 34.0 uA from the script.
   * - 5
     - ``ntf_peak`` at unit quantizer gain moves from 1.39 to 1.68 when ``a1`` and ``a2`` are scaled by 0.8 and 1.2, which leaves the bit stream unchanged.
     - serious
     - ``loop/coefficients.py`` fits one common gain ``k`` so that ``(k p, k q)`` best matches the designed denominator, and reports the peak with ``k``. The plan's ratios give 1.4899 with ``k`` = 0.945. The peak at the effective gain of the one-bit loop (1.78 on the designed scale, 2.41) is a study figure. Every coefficient is mapped to named capacitors.
     - ``tests/test_loop_ntf.py`` scales ``a1`` and ``a2`` by 0.8 and 1.2 and reads the same figure within 0.005. The ``ntf_peak`` row needs the ``snr`` bench and stays in ``signoff/pending``.
   * - 6
     - One 65536-point record holds 4 noise bins in 100 Hz, and a synthetic 78 dB stream reads 83.1 plus or minus 3.0 dB.
     - serious
     - ``loop/snr.py`` reads 2^19 samples, or equal segments of that total, under a Hann window, leaves three bins either side of the coherent tone out and scales the noise of the bins it reads to the whole band.
     - ``tests/test_snr.py``: 50 synthetic streams at 72 dB read a mean error of -0.06 dB and a standard deviation of 0.60 dB (range 2.5 dB), against 0.5 and 1 dB, in one record and in four segments.
   * - 7
     - CI cannot end in 60 minutes: a 4096-clock transistor-level SNR run is 29 CPU-minutes, and with noise at 2 ns steps 4.2 hours.
     - serious
     - The CI transistor-level row reads only the tone level from about 1100 clocks, the long SNR run moves to ``make tran``, noise sources take one sample per phase and resonator kicks are 16 to 64 clocks. The behavioural model runs 2^19 clocks in about a second.
     - The wall time of a clean CI run, reported by every issue. The long benches come with issue 19 and the modulator.
   * - 8
     - OTA flicker noise at 80 kHz is unbudgeted and no bench sees it, because ``.tran`` has no device noise. A plausible folded cascode adds 3.3 uV in band with ``c1`` = 0.336.
     - serious
     - ``c1`` = 1, and the model takes a folded input-referred density at each OTA. With kT/C on every capacitor at ss, a density of up to 183 nV/sqrt(Hz) at each OTA input leaves 75 dB (``doc/loop.md``, Noise referral and predicted SNR). The fold sources are sized for low gm and large area, and the ``snr`` bench feeds ``.noise`` of the extracted OTA into the model.
     - ``tests/test_loop_model.py`` holds the model's OTA noise to its hand referral within 0.5 dB. ``design/ota_sizing.py`` predicts 26.0 nV/sqrt(Hz) at 80 kHz at tt and 28.6 at ss (input-referred, differential, 20.6 and 21.9 of it flicker), from gm/Id tables that carry the models' ``.noise``. The ``snr`` row at ss with the OTA term comes with the ``snr`` bench.
   * - 9
     - Mid-rail transmission gates open up at slow and cold. A gate of 2 and 4 um reads 176 kohm at 0.95 V at ss, -40 C and 1.71 V.
     - serious
     - ``tgate`` is drawn with low-threshold devices, ``nfet_01v8_lvt`` 8/0.15 um and ``pfet_01v8_lvt`` 16/0.35 um. At that crossing its peak on-resistance is 1.09 kohm, 3.2 ns with ``cs1``, where standard-threshold devices of the same widths read 42.2 kohm. The generator takes any width that the settling budget asks for.
     - The ``switches`` bench on the extracted ``tgate`` at that crossing (``signoff sim signoff/readout.toml switches --corner ss --at temp=-40``), and ``tests/test_switches_bench.py`` at tt. ``ota_settle`` with ``tgate`` switches and ``capmat_res1`` reads 0.0003% and a time constant of 49.3 ns at that crossing on the schematic (``make crossings``).
   * - 10
     - A fault entry whose target row is still open can't be listed.
     - minor
     - Each fault lands with the bench that makes its target pass. ``crf_minus_two_ratio`` lands with the ``caps`` bench, and ``crf_minus_two_notch`` waits for the resonator bench.
     - ``signoff run`` with the faults check, in CI.
   * - 11
     - The settling bench's reference and margin were not written. A 110 ns time constant uses the whole 0.1%, and 60 dB of gain alone is 0.2% against an ideal transfer.
     - minor
     - Settling error is taken against the same circuit fully settled, and the design is for a time constant of 80 ns.
     - ``ota_settle`` (``xschem/tb_ota_settle.sch``) takes the error against the same circuit in a transfer phase four half periods long, read before its early phase falls, and prints ``tau_ns`` beside it. On the extracted OTA, ``capmat_res1`` and ``tgate`` it reads 0.00047, 0.0076 and 0.00007% with 60.2, 77.7 and 43.4 ns at tt, ss and ff (``signoff run signoff/readout.toml``), inside the 80 ns aim.
   * - 12
     - A doubler with 10 pF flying capacitors gives 3.25 V at 1.71 V and 85 C, against 3.3 V.
     - minor
     - About 18 pF per flying capacitor.
     - Not built yet. The doubler is not filed as an issue yet, and ``cell:doubler`` and the ``doubler`` rows stay in ``signoff/pending``.
   * - 13
     - Resonator 2's plan of 10 units for ``cs2`` and ``ch2`` was said to fail ``notch2_mc``, with a notch 3-sigma of 274 Hz from a MIM mismatch of 0.40% per unit.
     - serious
     - Resonator 2 takes 29 units for ``cs2`` and ``ch2``, as resonator 1 does. The slope in the case (2.8% um over the root of the area) is the mismatch term of the kit's older MIM models. The combined models that the sign-off simulates give 0.066% per unit, so the 3-sigma of one half's notch is 33.5 Hz with 29 units and 45 Hz with 10 (see the corrected finding 13 below). A schematic capacitor, one kit instance with ``m`` N, spreads like a single unit, about five times the layout's spread.
     - The ``mim_match`` bench, 200 samples on the extracted matrices and on the schematics (``signoff sim signoff/readout.toml mim_match --corner tt --samples 200``, with and without ``--schematic``), against the hand figures in ``doc/capmat.md``. ``tests/test_mim_match.py`` holds its nominal run to the notch formula. ``notch1_mc`` and ``notch2_mc`` come with the resonators.
   * - 14
     - A notch fit without a constant term is biased by an OTA offset: 1 mV of offset reads 78.62 kHz over 32 samples against 80030 Hz.
     - serious
     - The fit takes ``b0`` as well: ``x[n] = b1 x[n-1] - b2 x[n-2] + b0``.
     - ``loop/model.py`` fits this way, and ``tests/test_loop_model.py`` reads rings at 79.7 and 80.3 kHz with a DC of half their amplitude within 1 Hz. The ``notch1`` and ``notch2`` benches' own fit comes with issue 19.
   * - 15
     - An early-phase lead read at half the supply cannot fail. At ss a lead of +0.3 ns at 50% opens the input gate 0.45 ns before the summing-node switch.
     - serious
     - Lead from the early phase's 10% fall to the late phase's 90% fall and its complement's 10% rise, failing when negative, and ``gap_ns`` between opposite phases only. The timing in ``doc/loop.md`` puts every top-plate switch on an early phase.
     - Not built yet. The ``clkgen`` bench at every corner and crossing, with tests of a negative lead, comes with issue 18.

Every finding has a row. Where the part that it guards is not built yet, the row names the issue or the row of ``signoff/pending`` that will cover it.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - #
     - case
     - status
     - rule for the part
   * - 1
     - The ``snr`` bench reads the OTA noise density at 80 kHz, but the sampled circuit folds the OTA's wideband noise into the band. With a time constant of 80 ns the noise bandwidth is 1/(4 tau), about 3.1 MHz, against a Nyquist band of 320 kHz, so white noise folds about 9.8 times in power. An OTA whose unfolded term equals kT/C would take a 78.8 dB figure down to about 71.5 dB.
     - Not built yet. The case holds for the plan and is listed with the ``snr`` row in ``signoff/pending``.
     - The ``snr`` bench takes ``.noise`` of the OTA in its closed transfer-phase loop, sums the density over every alias of 80 kHz up to the loop's noise bandwidth, and feeds that sum to the behavioural model. The sum is checked once against a transient with OTA noise.
   * - 2
     - No run shows the closed modulator working at the ss and ff corners. Each cell is benched alone, ``snr`` is behavioural, ``power`` reads only current, and ``tran_tone`` runs at tt only. A comparator that resets before the latch regenerates at ff would pass every row.
     - Not built yet. The case holds for the plan and is listed with the ``tran_tone`` and crossings rows in ``signoff/pending``.
     - Before a release, ``modulator_tran`` runs outside CI on the final extracted netlist at ss, ff and every crossing of ``make crossings``, each held to the ``tran_tone`` limits.

Measured review of the OTA schematic and the loop study
-------------------------------------------------------

The third review reran the OTA's benches and the loop study by simulation and by its own code (the design-review document, section "Measured review of the OTA schematic and the loop study"). It also found that a gain read four periods after the ``.ic`` misreads once the output sits away from zero.

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 30 30

   * - #
     - case
     - severity
     - fix
     - covered by
   * - 13, corrected
     - The kit has two MIM model sets. The combined models that the sign-off simulates draw 0.066% a unit, and the older models of the kit's ngspice folder draw 0.40% a unit. Both draw one gaussian per instance, so both terms are local mismatch, and a schematic capacitor of ``m`` N spreads like one unit.
     - serious
     - ``doc/capmat.md`` (Mismatch and the notch) states both model sets, the one that the sign-off simulates, and the notch 3-sigma of each. The notch rows are held with the combined models, and the older models run outside CI as a stress case.
     - ``benches/mim_units.py --samples 100`` (outside CI) reads one unit at 0.0691% with the combined models and 0.3955% with the older ones, an instance of ``m`` = 4 like one unit in both, and a notch 3-sigma of one half of 35.2 and 201.8 Hz, both inside the 300 Hz of ``notch1_mc`` and ``notch2_mc`` (``doc/capmat.md``, Both model sets on single units). ``tests/test_mim_units.py`` holds the runner's reader and bounds. The ``mim_match`` bench reads the extracted matrices with the combined models. ``notch1_mc`` and ``notch2_mc`` stay in ``signoff/pending`` until the resonators are drawn.
   * - 16
     - ``ota_settle`` stepped 150 mV from rest, while the loop at its largest stable input changes an integrator output by up to 304 mV in one clock.
     - serious
     - ``python -m loop.study steps`` writes the largest per-clock change of any integrator output over 2^19 clocks and four phases of the tone, 304.11 mV on resonator 2's second integrator, to ``loop/settle_step.spice`` (``loop_step`` = 0.3042 V). ``ota_settle`` steps by ``1.25 loop_step`` (380 mV).
     - ``tests/test_loop_steps.py`` recomputes the step and fails when the committed ``loop_step`` lies below it. ``tests/test_ota_benches.py`` holds the bench's measured step to ``1.25 loop_step``. The ``settling`` row at 380 mV after extraction reads 0.0028, 0.027 and 0.00071% at tt, ss and ff, against 0.00047, 0.0076 and 0.00007% at 150 mV (``doc/ota.md``, Settling at the loop's step). The OTA needed no change.
   * - 17
     - The kT/C referral factor used ``c1`` in its third term, which is right only while ``cs2`` equals ``ch2``.
     - moderate
     - ``F = 1 + a/c1 + (a/g1^2)(cs1/cs2)`` with ``g1 = cs1/ch1``, in ``loop/model.py`` and ``doc/loop.md``. The drawn plan keeps ``F`` = 2.172.
     - ``tests/test_loop_model.py`` reads every term of ``F`` from the model on the drawn plan and on a plan with ``cs2`` = 20 units and ``crf`` = 24.65, and holds each to the formula within 0.3 dB. The ``cs2`` term of the second plan reads -0.71 dB in the model and -0.71 dB by the formula (``python -m loop.study noise``).
   * - 18
     - The behavioural loop had no clipping, so its integrators passed 1 kV after an overload and it could not show recovery.
     - moderate
     - Every integrator output clips at 0.6 V differential, the swing to which the OTA keeps 66.5 dB of gain or more after extraction at ss and ff_hot (``doc/ota.md``, Gain against output level).
     - ``tests/test_loop_overload.py``: bursts of +2.5, +4 and +6 dBFS, then -6 dBFS, recover to the normal swings within 256 clocks (33 clocks in ``python -m loop.study overload``), and a copy without the clip diverges. Clipping leaves the bits unchanged at -6 dBFS and at the largest stable input.
   * - 19
     - ``ntf_peak`` after the common-gain fit cannot see the summer's ratio or ``c2``.
     - moderate
     - Not built yet. The ``snr`` bench is to print the fit's residual and every integrator's peak swing at the largest stable input, held by rows of our own.
     - Open, with the ``snr`` bench, in ``signoff/pending`` as ``readout:spec:ntf_peak``.
   * - gain window
     - A gain read only four periods after the ``.ic`` misreads by up to 3 dB once the output sits away from zero.
     - moderate
     - ``ota_loop`` reads its gain 16 periods after the ``.ic``, and its output can be held at any level with ``vod0``.
     - At ss on the schematic, 4 and 16 periods agree within 0.03 dB at zero output and differ by 0.67 dB at 0.6 V (``doc/ota.md``, Gain against output level, which also gives the gain at 0, plus and minus 0.4 and 0.6 V at ss and ff_hot).

Measured review of the OTA layout and the comparator
----------------------------------------------------

The fourth review measured the extracted OTA with its own benches, probed the comparator and its bench, and drew random variants of the generators (the design-review document, section "Measured review of the OTA layout and the comparator"). The OTA's figures reproduced, so its findings concern the comparator's bench and the generators' inputs.

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 30 30

   * - #
     - case
     - severity
     - fix
     - covered by
   * - 20
     - The comparator bench printed ``wrong`` and ``memory`` but no row held them, never timed a decision that keeps the held bit, and counted a mid-rail BIT as a decision.
     - serious
     - The bench decides nine inputs (``doc/comparator.md``, The comparator bench), three of which keep the held bit, and reads every decision's bit at the end of its period. Every decision is timed at the latch outputs (LATCH at half the supply to OUTN and OUTP 90% of the supply apart), and those that change the bit also at BIT and BITB. ``benches/comparator_post.py`` counts a level only within 10% of a rail. The own rows ``comparator_wrong`` and ``comparator_memory`` hold both counts at zero.
     - Both rows pass at tt, ss and ff after extraction, with latch-output delays of 1.405, 1.822 and 1.102 ns for decisions that change the bit and 1.409, 1.826 and 1.106 ns for those that keep it (``signoff sim signoff/readout.toml comparator --corner C``, ``doc/comparator.md``, Results). In ``tests/test_comparator_bench.py`` B-source comparators that lean 5 mV toward their held bit (wrong 5, memory 2), ignore their input (wrong 5, memory 1) or lean 5 mV away from it (wrong 2, memory 0) fail the rows, and an honest one passes. ``tests/test_comparator_post.py`` holds the 10% bands at both rails.
   * - 21
     - A failed measure in the bench's loop left the value of an earlier pass, so a decision that never resolved read an earlier decision's delay.
     - serious
     - Every measure and every vector derived from one carries its decision's number, so a failed measure prints nothing, and the post script refuses a run in which any decision lacks a figure.
     - ``tests/test_comparator_bench.py`` runs the netlisted bench's own ``.control`` block on synthetic waveforms. Known delays read back within 5 ps. A decision whose latch outputs stay together prints no delay and the run is refused, and so is a run where only BIT or only BITB changes.
   * - 22
     - The comparator decided 1 mV wrongly at ss with the summer reset to 1.05 V, while plain sources at 1.05 V decided right.
     - moderate
     - The cause is an offset of the extracted latch that favours a high bit and grows with the input common mode, from unequal wiring of DN and DP (``doc/comparator.md``, Input common mode). The summer's inputs reach the latch edge at 1.0657 V, 15.7 mV above the reset level, where the offset exceeds the input, and plain sources at that level fail too. The modulator presents a reset level of 0.8854 to 0.9146 V. The own rows ``comparator_delay_cm``, ``comparator_wrong_cm`` and ``comparator_memory_cm`` hold the bench at 0.83 and 0.97 V, 55 mV beyond both ends. The cell meets them as drawn and is unchanged.
     - The rows at tt, ss and ff after extraction. A sweep in steps of 25 mV found the high edge at 1.020 V (ss), 1.195 V (tt) and 1.695 V (ff), and the low edge, below which the delay passes 100 ns, at 0.530, 0.555 and 0.605 V (``doc/comparator.md``, Rows and edges). A probe with the DN and DP couplings balanced in the extracted netlist decides right at 1.05 V.
   * - 23
     - Generator inputs that drew a broken cell with no message (a ``capmat_cm`` of one ``cc`` and one ``cs`` unit), sizes that the schematics cannot netlist (``ota_fold dummies 2``), a plan drawn without its ``capmat_cm cc`` row, tracebacks on ``nan`` and ``inf``, and widths of ``-2``, ``nan``, ``2,5`` and ``4.7.1`` that passed the netlist check.
     - moderate
     - ``landing`` of ``design/floorplan.py`` refuses a drop whose via pad misses its join, naming the net. ``design/ota_sizing.py`` writes only the rows that the OTA's schematics read, and refuses any other result. ``check_rows`` of ``mosaic/plan.py`` refuses a plan whose rows for a matrix are not those that its schematic reads. Every sizes reader refuses a count, width or length that the layout would refuse, with file and line, through the layout's own checks in ``mosaic/mos.py``. ``design/netlist_check.py`` refuses a device W or L that is not a positive number. The comparator's refusal of a pair count names the counts that fit.
     - ``tests/test_generator_inputs.py``, one or more cases for each input of the finding, with the values just inside and just outside each limit. Every library GDS was compared before and after with KLayout's ``LayoutDiff`` and found identical, and the netlists and ``design/ota_sizes.txt`` are unchanged.
   * - 24
     - The tests ran on one core, 408 s for 1435 tests, before any resonator or modulator bench.
     - moderate
     - pytest runs ``JOBS`` workers with pytest-xdist. Tests that share a module-scoped fixture run on one worker (``--dist loadgroup``), every test writes in a folder of its own under ``build/pytest/``, and a test that starts simulations takes its share of ``JOBS``.
     - ``tests/test_workers.py`` holds the share of ``JOBS``, the folder names and the groups. Before the change the suite of 1435 tests ran in 437 s on one worker. After it the suite of 1654 tests ran in 178 s on three, in a clean-clone ``.ci/run`` that took 530 s in all against 742 s before (its slowest test is the comparator's ``decisions`` fixture, 160 s). Every test passed in each parallel run.
