Design review
=============

The project's own record of the review findings on the plan, each with its case, the fix and the test or run that covers it. The findings of the first review (the design-review document that came with the locked specification) are entered here as the parts that they guard are built. Cases of the second review come from reading the plan and the specification. Nothing was simulated for them, because the parts that they concern are not built yet.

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
   * - 9
     - Mid-rail transmission gates open up at slow and cold. A gate of 2 and 4 um reads 176 kohm at 0.95 V at ss, -40 C and 1.71 V.
     - serious
     - ``tgate`` is drawn with low-threshold devices, ``nfet_01v8_lvt`` 8/0.15 um and ``pfet_01v8_lvt`` 16/0.35 um. At that crossing its peak on-resistance is 1.09 kohm, 3.2 ns with ``cs1``, where standard-threshold devices of the same widths read 42.2 kohm. The generator takes any width that the settling budget asks for.
     - The ``switches`` bench on the extracted ``tgate`` at that crossing (``signoff sim signoff/readout.toml switches --corner ss --at temp=-40``), and ``tests/test_switches_bench.py`` at tt. ``ota_settle`` at the crossing comes with the OTA.
   * - 10
     - A fault entry whose target row is still open can't be listed.
     - minor
     - Each fault lands with the bench that makes its target pass. ``crf_minus_two_ratio`` lands with the ``caps`` bench, and ``crf_minus_two_notch`` waits for the resonator bench.
     - ``signoff run`` with the faults check, in CI.
   * - 13
     - Resonator 2's plan of 10 units for ``cs2`` and ``ch2`` was said to fail ``notch2_mc``, with a notch 3-sigma of 274 Hz from a MIM mismatch of 0.40% per unit.
     - serious
     - Resonator 2 takes 29 units for ``cs2`` and ``ch2``, as resonator 1 does. The slope in the case (2.8% um over the root of the area) is the size of the kit's process terms, which cancel in a ratio, not of its mismatch term. The kit's mismatch term gives 0.066% per unit, so the 3-sigma of one half's notch is 33.5 Hz with 29 units and 45 Hz with 10. A schematic capacitor, one kit instance with ``m`` N, spreads like a single unit, about five times the layout's spread.
     - The ``mim_match`` bench, 200 samples on the extracted matrices and on the schematics (``signoff sim signoff/readout.toml mim_match --corner tt --samples 200``, with and without ``--schematic``), against the hand figures in ``doc/capmat.md``. ``tests/test_mim_match.py`` holds its nominal run to the notch formula. ``notch1_mc`` and ``notch2_mc`` come with the resonators.

The other findings concern the loop study, the OTA, the benches and the doubler, and are entered with them.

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
