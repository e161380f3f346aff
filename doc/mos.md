# MOS primitives

The OTA's matched devices are drawn by three `mosaic` primitives on one MOS row generator (`mosaic/mos.py`). The interdigitated pair `inpair` holds the input devices A and B, the ratioed mirror `mirror` holds branches of one unit device on a common gate, and the common-gate pair `cgpair` holds a cascode pair, two devices on one gate with their own sources and drains. Each is one row of identical fingers of `nfet_01v8` or `pfet_01v8` (or their low-threshold forms `nfet_01v8_lvt` and `pfet_01v8_lvt`), ordered so that every device's centroid lies at the centre of the row, with dummy fingers at both ends (and at the centre of the pair). Every cell is built with its body taps closed into a guard ring. The transmission gate and the guard rings are described in `doc/switches.md`.

| cell | device | finger W/L (um) | fingers, left to right | per device | size (um) | area (um2) |
|---|---|---|---|---|---|---|
| `inpair` | `pfet_01v8` | 5 / 0.5 | `dAABBdBBAAd` | 20/0.5 each side | 11.24 by 12.89 | 144.8 |
| `mirror` | `nfet_01v8` | 4 / 2 | `d223322331133223322d` | units of 8/2, 1:4:4 | 48.15 by 10.17 | 489.9 |
| `cgpair` | `nfet_01v8` | 5 / 1 | `dAAdBBdBBdAAd` | 20/1 each side | 19.19 by 11.17 | 214.4 |

In the finger strings `d` is a dummy, and a letter or digit names the device or branch. Sizes are as printed by `design/primitives.py` and areas are the `area_um2` figures of `signoff run signoff/readout.toml`. The schematics `xschem/inpair.sch`, `xschem/mirror.sch` and `xschem/cgpair.sch` carry the same sizes as kit instances with `mult`, and the dummies as instances with their drain, source and gate tied as drawn.

| cell | ports |
|---|---|
| `inpair` | `GA`, `GB` gates, `DA`, `DB` drains, `S` joined sources, `B` body (the n+ ring and the n-well) |
| `mirror` | `G` common gate, `D1`, `D2`, `D3` branch drains, `S` joined sources, `B` body (the p+ ring) |
| `cgpair` | `G` common gate, `SA`, `SB` sources, `DA`, `DB` drains, `B` body (the p+ ring) |

The diode connection of a mirror's reference branch is left to the level above, so one cell serves both a diode-fed mirror and a cascode bias.

## The row

A row is one diffusion crossed by vertical poly fingers at a fixed pitch. The strips of diffusion between fingers alternate between source and drain, so a drain strip is shared by two fingers of one device (except the outer strip of a split half, described under the finger order), and a source strip by any two on the same source net. The pitch is the gate length plus the narrowest contacted strip (licon.11 on both sides), and at least 0.48 um so that the gate contact pads clear poly.2. Each strip has a column of licons and mcons and a met1 strip that rises to its met2 track above the row. Every gate has a poly contact below the row, inside one npc band, and a met1 stub down to its met2 gate track. Dummy gates run down to the body rail. A row of two gates (the pair) also has a met2 body track on each side of its two gate tracks, tied to the body by a via on every dummy stub, and every gate stub crosses both gate tracks wholly. The section on the pair's gate wiring below gives the reason. A body tap runs along the bottom and the top of the row, and met1 straps at both ends join the two rails. With `ring=True` the two taps and the straps become one closed tap ring in the same place, drawn by `guard_ring` of `mosaic/guardring.py`. A PMOS row sits in one n-well that also holds the taps or the ring. A low-threshold row gets the lvtn implant over every gate with the 0.18 um enclosure of lvtn.4b.

Sizes are checked before anything is drawn. W must be at least 0.42 um (difftap.2), L at least 0.15 um (poly.1a) or 0.35 um for `pfet_01v8_lvt` (poly.1b), both at most the 100 um that the kit's models cover, and both multiples of 0.01 um, so that every finger is symmetric about its own centre line on the 5 nm grid. Counts must be whole numbers, and a finger count of zero or less, an odd finger count, a non-integer unit count or an unknown device raises `MosError` with the reason. The sizes readers of the OTA, the gates and the comparator refuse a device, W or L with the same checks (`check_model` and `check_dimension`, through `check_read`, which adds the file and line), so a width of -2, `nan`, `2,5` or `4.7.1` stops at the line that holds it. The tcl procs of `xschem/xschemrc` that read the same files refuse a width or length that is not a positive decimal number and a count that is not a positive whole number, and `design/netlist_check.py` refuses a `W`, `L`, `w`, `l`, `width` or `length` on a device line that is not a positive finite number.

The diffusion of a row may be at most 1000 um long, half the 2000 um largest side of a guard ring, so that the row's own ring and a ring drawn around it by `enclose` always fit. The length (fingers, dummies included, times the pitch, plus one strip) is checked before anything is drawn, in `build` for the pair and the mirror and before either row in `tgate`, and a longer row raises `MosError` at once. A pair of 200 fingers a side of L = 100 um (about 40 mm) used to be drawn in full and, with a ring, to fail with `RingError` only after the drawing. `tests/test_mos.py` and `tests/test_tgate.py` draw rows of 999.91 and 999.96 um and refuse rows of 1000.01, 1000.02 and 1002.52 um in under 0.5 s with no cell left in the layout.

## Finger order

Units (a pair of fingers that share a drain in the pair, `fingers` fingers in the mirror) are placed in an order that reads the same from either end, so every device's centroid falls on the centre of the row:

- Each branch puts half its units in the left half, spread over it in proportion to its count, and the right half is the mirror image.
- A branch with an odd count puts its last unit at the centre.
- A second branch with an odd count has its last unit split, half at each end of the row.
- When that half unit is an odd number of fingers, the centre branch is split too. Its halves go inside the outer halves, one dummy between them, and no unit stands at the centre (`d2d31122333322113d2d` for 2:3:3 with two-finger units). With an even number of fingers in the half unit, and with at most one odd branch, no inner dummy is needed.
- Three or more odd counts have no such order in one row, and the generator asks for the counts to be doubled with half the unit.

With two units a side this gives ABBA for the pair, which also puts a dummy at its centre (`dAABBdBBAAd`). A pair with an odd number of units a side splits both sides, A outside B (`dAdBdBdAd` for one unit, `dAdBAABBdBBAABdAd` for three).

Source and drain alternate along each run of device fingers between dummies, and every unit begins and ends on a source strip. A run that could start on either (a split half between two dummies) puts its drain on the end farther from the centre. A half of an odd number of fingers therefore has one drain strip that none of its own fingers shares, and because both odd branches are split, each of them has one such strip at each end. Every dummy's gate is on the body, so it is off. A strip that no device finger touches is on the source, so a dummy beside a split half spans that half's drain and the source, and every other dummy has the source on both sides.

The drain junction of matched branches was measured on the drawn layout by `drain_areas` in `tests/test_mos.py`, which takes diffusion outside poly and joins it to the labelled met2 tracks through licon, li, mcon, met1 and via1 with KLayout's `LayoutToNetlist`. The figures below were printed by

    PYTHONPATH=. .venv/bin/python -c 'from mosaic.geometry import new_layout; from mosaic.mos import inpair, mirror; from tests.test_mos import drain_areas; layout = new_layout(); print(drain_areas(mirror(layout, "m", "nfet_01v8", 10.0, 4.0, (2, 3, 3))[0], ("D2", "D3")), drain_areas(inpair(layout, "p", "pfet_01v8", 5.0, 0.5, 2)[0], ("DA", "DB")))'

on this tree, and on the tree before the split of both odd branches (commit 7dbf339, with `drain_areas` taken from commit 40c4308).

| row | before | after |
|---|---|---|
| 2:3:3 mirror, units of 2 fingers of 10/4 um | D2 8.4 um2, D3 16.8 um2 (`d3112233223322113d`) | D2 11.2 um2, D3 11.2 um2 |
| pair of 2 fingers a side of 5/0.5 um | DA 1.4 um2, DB 5.6 um2 (`dBAABd`) | DA 2.8 um2, DB 2.8 um2 |

Before, the end dummies took the split branch's drain on both their strips, and the centre branch had no unshared drain strip. Each strip holds 0.28 um times W, so D3 had six strips against three on D2. The tests hold matched drains equal for pairs of 2 to 10 fingers a side with one and two dummies, and for 2:3:3, 1:4:4, 3:3 and 1:1 mirrors with units of 2, 4 and 6 fingers. `inpair` (even units) and `mirror` (one odd branch) kept their finger order through this change, and KLayout's `LayoutDiff` found their GDS, and that of `tgate`, unchanged by it. The balance of the gate wiring below then changed `inpair`.

## Common-gate pair

The folded cascode needs its NMOS cascodes and its PMOS cascodes drawn as one matched row each. `cgpair(layout, name, device, w, l, fingers, dummies=1, ring=False)` draws two devices A and B of `fingers` fingers each on one gate `G`, with sources `SA`, `SB` and drains `DA`, `DB` of their own. The library cell `cgpair` is an NMOS pair of `nfet_01v8` at W = 5 um and L = 1 um with four fingers a side (20/1 um each), in its guard ring.

The finger order is that of `inpair`, end dummies and centre dummy included, with one more dummy wherever a finger of A would stand beside a finger of B. A and B cannot share a strip because their sources differ, so every unit of two fingers becomes a run of its own. Each unit is drawn source, drain, source, so the drain is one strip shared by the unit's two fingers. With an odd number of units a side both devices are split over the ends as in `inpair`, A outside B, and each split finger has its source on its outer side.

| fingers a side | order |
|---|---|
| 2 | `dAdBdBdAd` |
| 4 | `dAAdBBdBBdAAd` |
| 6 | `dAdBdAAdBBdBBdAAdBdAd` |
| 8 | `dAAdBBdAAdBBdBBdAAdBBdAAd` |

A strip that no device finger touches goes to the body in this row. Such strips only occur at the ends, outside the outer A fingers. Put on `SA` they would give A two more source strips than B, and each strip holds 0.28 um times W of diffusion. On the body they give `SA` and `SB` equal junctions, and the end dummy beside each outer A finger is an off device from `SA` to the body. A strip on the body is joined by its met1 to the top body rail (or the top side of the ring), and the met1 passes under the four met2 tracks. `connect` applies one rule to every row. A strip that no device finger touches takes the source when every device has the same one, which keeps `inpair`, `mirror` and `tgate` as they were, and the body when the sources differ.

The tracks above the row are, from the row up, `SA`, `SB`, `DA` and `DB`, and the one gate track `G` lies below it, with no body shields because the row has a single gate. The same checks as for the other rows are made before anything is drawn, namely the device, W and L, an even finger count from 2 to 200, one to four dummies, the 1000 um row length and the cell name.

`build` and `connect` now take either one source net for every device or a dict with each device's own. KLayout's `LayoutDiff` found the GDS of `inpair`, `mirror` and `tgate` written by `design/primitives.py` unchanged by this. It also found no change in 533 more rows drawn by one script before and after, namely pairs of every device with 2 to 12 fingers a side and one to three dummies, mirrors of eight sets of counts with units of 2, 4 and 6 fingers, each with and without a ring, four switches and one `enclose` ring.

The drawn junctions of the library cell, from

    PYTHONPATH=. .venv/bin/python -c 'from mosaic.geometry import new_layout; from mosaic.mos import cgpair; from tests.test_mos import drain_areas; layout = new_layout(); print(drain_areas(cgpair(layout, "c", "nfet_01v8", 5.0, 1.0, 4, ring=True)[0], ("DA", "DB", "SA", "SB", "B")))'

are 2.8 um2 on each drain, 5.6 um2 on each source and 2.8 um2 on the body. `tests/test_mos.py` holds the drains equal and the sources equal for 2 to 10 fingers a side with one and two dummies.

`signoff run signoff/readout.toml --only drc,lvs,pex` passes drc, lvs and pex for `cgpair`, with `area_um2` = 214.45 and `wiring_fF` = 26.02. The sums of the `Cw` lines on each net of `build/extracted/cgpair.spice` (written by `signoff extract signoff/readout.toml cgpair`, summed by `coupling` of `tests/test_mos_variants.py`) are below.

| net | wiring (fF) | to B (fF) |
|---|---|---|
| `SA` | 8.02 | 2.45 |
| `SB` | 8.60 | 1.84 |
| `DA` | 6.68 | 0.82 |
| `DB` | 6.44 | 1.97 |
| `G` | 10.08 | 5.13 |

`DB`'s track lies next to the top body rail, so `DB` has 1.15 fF more to B than `DA`, and `DA`'s track lies next to `SB`'s, so `DA` has 1.65 fF to `SB` against 0.17 fF from `DB` to `SA`. The drains differ by 0.24 fF and the sources by 0.59 fF. `make check-rings` passes `cgpair` with its p+ ring, and the ring rule script needed no change for it.

## Gate wiring of the pair

The sum of the `Cw` lines that touch each gate in the netlist that signoff extracts gave the pair's gates these wiring capacitances. The 4-finger row is `inpair` (`signoff extract signoff/readout.toml inpair`, then `coupling` of `tests/test_mos_variants.py` on `build/extracted/inpair.spice`). The 8 and 12-finger rows have the same sizes and ring and are extracted by the test `test_pair_gates_carry_equal_wiring_within_one_percent` (`build/pytest/test_mos_variants/balanced/extracted/pair_gates_8.spice` and `pair_gates_12.spice`). The figures before were made by extracting rows of the same sizes, drawn by the tree at commit 7dbf339, with `signoff extract` and summing their `Cw` lines the same way.

| fingers a side | GA before (fF) | GB before (fF) | difference | GA after (fF) | GB after (fF) | difference |
|---|---|---|---|---|---|---|
| 4 | 4.65 | 4.72 | 1.6% | 6.04 | 6.05 | 0.21% |
| 8 | 8.78 | 9.19 | 4.7% | 11.25 | 11.28 | 0.22% |
| 12 | 12.90 | 13.65 | 5.8% | 16.47 | 16.50 | 0.24% |

By neighbour, at 12 fingers a side before the change:

| neighbour | GA (fF) | GB (fF) |
|---|---|---|
| B | 3.08 | 3.49 |
| substrate | 0.08 | 0.74 |
| S | 2.64 | 2.39 |
| own drain | 2.23 | 2.20 |
| other drain | 0.05 | 0.01 |
| other gate | 4.83 | 4.83 |

The gate tracks were ordered by first use, so GA's lay next to the gate contacts and GB's next to the ring. GB's track picked up 0.41 fF more to B and 0.66 fF more to the substrate, a difference that grows with the row's length. The stubs ran only to the centre of GB's track, so its far half had no met1 under it. Only A's fingers stood beside the end dummies, which added a part that does not grow with the row. Three changes balance the gates:

- A met2 body track on each side of the two gate tracks gives each gate track one body neighbour and one gate neighbour.
- Every gate stub crosses both gate tracks wholly.
- A dummy at the centre of the pair stands beside two of B's fingers, as the end dummies stand beside two of A's.

After the change, at 12 fingers a side, GA has 6.23 fF to B, 0.09 fF to the substrate and 2.39 fF to S, and GB 6.28, 0.09 and 2.38 fF. `test_pair_gates_carry_equal_wiring_within_one_percent` extracts the rows of 8 and 12 fingers a side on every run of the tests and holds each gate's total within 1% of the other's. The balance costs area and gate capacitance. `inpair` grew from 10.46 by 11.29 um (118.0 um2) to 11.24 by 12.89 um (144.8 um2), its wiring from 35.78 to 42.79 fF (`wiring_fF`), and each gate's wiring from 4.65 to 6.04 fF.

## Verification

`signoff run signoff/readout.toml` passes drc, lvs and pex for `inpair` and `mirror`. The extracted wiring is 42.79 fF in `inpair` and 52.97 fF in `mirror` (`wiring_fF`), with the guard rings.

`tests/test_mos_variants.py` draws eight more rows, at the kit's minimum W and L, with odd and even unit counts, split branches, two odd branches split with inner dummies (2:3:3 with two-finger units), units of four and six fingers and two dummies at each end, and runs drc and lvs on them against netlists written from the sizes alone. It also holds five ringed rows (one a 2:3:3 mirror with units of six fingers), six common-gate pairs (NMOS and PMOS, one to four units a side, one and two dummies, three of them ringed), four transmission gates and two cells ringed by `enclose`. All twenty-five pass.

The `primitives` bench (`benches/primitives.spice`) runs on the extracted netlists. It biases the mirror with 5 uA in its reference unit, once with the outputs held at the diode's voltage and once at 0.35 V, a fold node's voltage, and it drives the pair differentially at VICM = 0.3 V with a 24 uA tail and the drains at 0.35 V. No row of the specification reads it, so `signoff run` does not run it. The figures below are from `signoff sim signoff/readout.toml primitives --corner C`, run on the cells with guard rings and, for the pair, with its centre dummy and body shields.

| figure | tt | ss | ff |
|---|---|---|---|
| mirror ratio, outputs at the diode's voltage | 4.0000 | 4.0000 | 4.0000 |
| mirror ratio, outputs at 0.35 V | 3.885 | 3.899 | 3.857 |
| mirror Vgs (V) | 0.649 | 0.634 | 0.672 |
| mirror output noise of one 4-unit branch at 80 kHz (pA/sqrt(Hz)) | 14.19 | 13.55 | 15.19 |
| pair Vsg (V) | 1.116 | 1.034 | 1.210 |
| pair gm per side (uA/V), AC | 180.03 | 157.38 | 218.80 |
| pair gm per side (uA/V), DC sweep | 180.03 | 157.38 | 218.80 |
| pair input capacitance per side at 80 kHz (fF) | 56.2 | 54.0 | 59.5 |

With 300 mismatch samples at tt (`--samples 300`) the pair's input offset has a sigma of 2.73 mV and each output ratio of the mirror a sigma of 0.065 (1.6%). The same run on the pair before the centre dummy gave 2.57 mV. A and B kept their sizes, and a sigma estimated from 300 samples has a relative standard error of about 4%. The outputs at 0.35 V lose 2.9% of their current at tt, so a fold source that needs its ratio must be cascoded or held at the diode's drain voltage.

Each kind of figure was checked against a second method in `tests/test_primitives_bench.py`:

- The mirror ratio at equal drain voltages equals the unit count ratio, 4, to 1e-4. Magic's extraction gives every finger the same size, so at DC only a wiring error could move it.
- gm from the AC run agrees with gm from a DC sweep of one gate by 1 mV to the five digits printed.
- The input capacitance is 56.5 fF by hand (two thirds of the oxide capacitance of 20 by 0.5 um with the kit's 4.23 nm oxide, plus the gate-drain and gate-source overlap), 0.5% above the 56.2 fF simulated.
- The noise reading (the drain current into a noiseless 10 kohm load) gives the thermal noise of a 10 Mohm resistor, 0.0407 pA/sqrt(Hz), to 0.1%.
- The offset sigma is 2.62 mV by hand from the kit's threshold mismatch slope for `pfet_01v8` (5.856 mV um over the root of each finger's area, four fingers a side, two sides), against 2.73 mV from the 300 samples.

## Limitations

- The pair's drains are not balanced as its gates are. Summing the `Cw` lines of `build/extracted/inpair.spice` (written by `signoff extract signoff/readout.toml inpair`) gives 5.39 fF on DA against 5.26 fF on DB. DA has 3.09 fF to S against 2.30 fF on DB, because the S track lies next to DA's.
- In the mirror, D3's track lies next to the top body rail, so D3 has 4.85 fF to B against 1.63 fF on D2 (same netlist sum on `build/extracted/mirror.spice`).
- In a common-gate pair with an odd number of units a side, the dummy beside each split finger spans that finger's drain and the other device's source (`DA` to `SB`, or `DB` to `SA`), an off device between the two halves of the circuit. With one unit a side the centre dummy lies between B's two drains. The library cell has an even number of units and no such dummy.
- A dummy beside a split half is an off device between that half's drain and the source. Each of two split odd branches therefore carries the drain leakage of two off dummies, the same on both, which the junction figures above do not include.
- A row has at most two branches with odd unit counts, and every cell is one row. The order cancels a linear gradient along the row, but not its curvature, which weighs more in a long row (the 1:4:4 mirror is 48 um long).
