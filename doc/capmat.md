# Capacitor matrices

Each resonator keeps all its capacitors, both halves, in one matrix of identical `cap_mim_m3_1` units of 7 by 7 um (102.2 fF at tt), and the passive summer at the comparator input has a third matrix, `capmat_ff`, of the same units (see Passive summer below). The OTA's common-mode feedback has a fourth, `capmat_cm`, of 4 by 4 um units (see Unit side and Common-mode feedback matrix below). A capacitor of N units is drawn as N units in the layout and is one kit instance with `m` N in the schematic, so LVS compares unit counts and every ratio is a ratio of integers. The unit counts come from `loop/capplan.txt`, which `design/capmats.py` and the schematics under `xschem/` both read.

| cell | cs1 | ch1 | crf | cs2 | ch2 | active array | with dummy ring | size (um) | area (um2) |
|---|---|---|---|---|---|---|---|---|---|
| `capmat_res1` | 29 | 29 | 17 | 29 | 29 | 14 by 20 | 16 by 22 | 223.2 by 225.2 | 50255 |
| `capmat_res2` | 5 | 29 | 17 | 29 | 29 | 12 by 20 | 14 by 22 | 223.2 by 199.2 | 44461 |

Array and cell sizes are as printed by `design/capmats.py`, and the areas are the `area_um2` figures of `signoff run signoff/readout.toml`. Active units cover 26% of `capmat_res1` and 24% of `capmat_res2`. Resonator 2 takes 29 units for both `cs2` and `ch2`, so its `a` spreads with mismatch as resonator 1's does, and its `c2` is set by `cs1/ch1` alone (5/29).

## Placement

Units are placed in quads of four positions that are symmetric about both axes of the array. The p half of a capacitor takes one diagonal of the quad and the n half the other, so both centroids fall exactly on the centre and the two halves are mirror images about the vertical axis. A capacitor with an odd count has one unit left in each half. These go in a mirrored pair next to the centre, which moves that centroid by less than a grid step. In the plans of the three matrices `Placement.centroid` gives the largest offset as 0.10 steps (cs1 of resonator 2 and cr2 of the summer), which the row and column positions of `Frame` make 0.85 um along each axis, and `place()` refuses a plan that would put any centroid more than one step off. Quads fill the array from the central rows outwards, and spare positions inside the array are dummies. A ring of dummy units surrounds the array. Dummies have both plates and the substrate tap on VSS.

Note that every row above the centre holds p units in its left half and n units in its right half, and every row below the centre the reverse. The routing depends on this.

## Routing

The layout is drawn for the left half and then mirrored about the vertical axis, so the right half of every row, channel and edge is the mirror image of the left half with p and n exchanged. Only the joins below the array, their vias and the pin labels differ between the halves.

Each row has a channel on its outer side, above it in the upper half and below it in the lower half. The two centre rows face each other with no channel between them, and the rows stand symmetric about the horizontal axis, so the centroids hold in um as they do in grid steps. A channel holds, from the row outwards:

- one met2 track for the bottom plate of each capacitor in the half row
- a VSS track on met2 and met3, on which the dummies land
- one met3 track for the top plate of each of those capacitors
- a met3 VSS shield, which faces the next row's bottom plates

Each channel is only as tall as its own tracks, and a channel and its mirror about the centre take the taller of the two. Each unit has a met3 stub from its bottom plate to its met2 track and a met4 stub from its top-plate contact to its met3 track. Every track runs to the nearer edge of the matrix, so the tracks of the two halves never run side by side in a channel.

On each edge, from the array outwards, there are the met4 top-plate buses of the half that serves the lower rows, a met4 VSS shield, the met4 top-plate buses of the other half, a VSS bus on met1 and met4, and the met1 bottom-plate buses. Because the buses of the lower rows sit inside, no top-plate track crosses a top-plate bus of the other half. Below the array each net's buses on the two edges are joined by one track (met3 for top plates, met2 for bottom plates), and the pin is labelled on that track at the vertical axis. The dummies, shields and substrate taps connect to the VSS pin only.

The top-plate joins come first below the array, in two groups between identical VSS shields. Both halves' top-plate buses of a capacitor run down to the lower of its two joins, so both halves have the same bus length and cross the same number of the other half's joins.

The bottom-plate joins follow as one block that reads the same from either end with p and n exchanged:

    VSS, cs1 p, ch1 p, crf p, cs2 p, ch2 p, VSS, ch2 n, crf n, ch1 n, cs1 n, VSS

The VSS joins are on met2 and met3, like the shields above. Each join therefore has the same neighbours as its other half, turned upside down, and no bottom join of one half lies next to one of the other half. Every bottom-plate bus runs down through the whole block, so every bottom join is crossed by the same buses whichever half it belongs to. Magic counts fringe to a shape within 8 um of an edge (the sidehalo of the kit's extraction style), so the buses run 8.5 um past the lowest bottom join. The block then looks the same from its lowest join as from its highest. In `capmat_res1` extracted by `signoff extract` with the buses stopped 1 um past the lowest VSS join instead, the bottom plates of cs1 p and ch1 n coupled by 0.145 fF against 0.142 fF for their mirror image, 2.02% apart. With 8.5 um every bottom-plate figure equals its mirror image to the digits that Magic prints, as the report below shows.

## Parasitics

`make parasitics` extracts every matrix (`signoff extract`) and runs `design/capmat_parasitics.py` on each netlist. The figures of `capmat_cm` are given in its own section below. In the other three the two halves agree to within 0.3% in every figure, so one value is given for each capacitor, with the larger half.

| cell | capacitor | own (fF) | top plate to VSS (fF) | asymmetry of that load (%) | top plate to the other half's top plate (fF) | largest coupling from another bottom plate (fF) | bottom plate to VSS (fF) | asymmetry of that load (%) |
|---|---|---|---|---|---|---|---|---|
| `capmat_res1` | cs1 | 3026.2 | 110.9 | 0.15 | 1.34 | 0.44 (ch1) | 106.59 | 0.000 |
| | ch1 | 3026.1 | 103.0 | 0.05 | 0.68 | 0.35 (cs1) | 111.41 | 0.009 |
| | crf | 1774.0 | 28.8 | 0.06 | 0.29 | 0.83 (ch1) | 48.39 | 0.004 |
| | cs2 | 3026.1 | 114.7 | 0.01 | 0.66 | 0.20 (ch1) | 121.05 | 0.008 |
| | ch2 | 3026.2 | 139.9 | 0.01 | 0.37 | 0.74 (cs2) | 144.61 | 0.000 |
| `capmat_res2` | cs1 | 521.6 | 64.2 | 0.26 | 0.50 | 0.16 (ch1) | 53.66 | 0.006 |
| | ch1 | 3026.2 | 57.6 | 0.09 | 0.95 | 0.52 (cs1) | 72.25 | 0.004 |
| | crf | 1773.8 | 54.5 | 0.03 | 0.58 | 0.19 (ch1) | 63.09 | 0.003 |
| | cs2 | 3026.1 | 114.9 | 0.01 | 0.66 | 0.44 (crf) | 122.10 | 0.000 |
| | ch2 | 3026.2 | 141.2 | 0.01 | 0.37 | 0.90 (cs2) | 148.31 | 0.007 |
| `capmat_ff` | cff | 730.3 | 42.8 | 0.11 | 0.77 | 0.18 (cr2) | 39.60 | 0.010 |
| | cr2 | 521.6 | 33.1 | 0.04 | 0.26 | 0.26 (cff) | 34.02 | 0.006 |

The own capacitance counts 102.24 fF a unit, the value that the `caps` bench reads on the schematic at tt, plus the extracted fringe between the capacitor's own plates. The couplings from other bottom plates come from the met4 top-plate stubs that cross the bottom-plate tracks of the same half row. The bottom-plate loads to VSS differ between the halves by at most 0.01 fF, which is the last digit that Magic prints.

The report also lists every coupling between two bottom plates beside its mirror image, the same pair with p and n exchanged, and their difference in percent of their mean. A coupling whose mirror image is absent counts as 200%, and no coupling is left out for being small. In all three matrices every such coupling equals its mirror image to the digits printed (0.000%), from the largest (64.8 fF between ch1 and crf of one half in `capmat_res1`) down to the smallest (0.130 fF in `capmat_res1`, 0.131 fF in `capmat_res2` and 0.604 fF in `capmat_ff`). Between the two halves, the bottom plates of one capacitor couple most (5.83 fF for cs1 in `capmat_res1`, 4.12 fF for ch1 in `capmat_res2` and 3.32 fF for cff in `capmat_ff`). Between different capacitors of the two halves the largest coupling is 3.52 fF in both resonator matrices (cs1 of one half to ch2 of the other, whose bottom-plate buses are neighbours on each edge) and 2.50 fF in `capmat_ff` (cff to cr2).

`tests/test_extracted_caps.py` holds these three matrices and `capmat_cm` to 2% of top-plate asymmetry, 1 fF from another bottom plate, 2 fF between the halves' top plates, 2% of bottom-plate asymmetry to VSS and 2% between each bottom-to-bottom coupling and its mirror image.

Before the bottom-plate joins were reordered, they came in two groups, all of one half and then all of the other, below a single VSS shield, and each capacitor's buses stopped at the lower of its two joins. `design/capmat_parasitics.py` on the `signoff extract` netlists of that layout (with resonator 2's earlier plan of 10 units for `cs2` and `ch2`) read:

| cell | bottom plate to VSS, p and n (fF) | worst mirror asymmetry of a bottom-to-bottom coupling |
|---|---|---|
| `capmat_res1` | cs1 84.06 and 105.00 (22.2%), ch2 130.55 and 123.02 (5.9%) | 154% (cs1 p to ch2 n 20.35 fF, against 2.63 fF) |
| `capmat_res2` | cs1 33.94 and 51.47 (41.0%), ch2 52.95 and 46.59 (12.8%) | 160% (cs1 p to ch2 n 16.73 fF, against 1.84 fF) |

Three figures were checked against a second method:

- The fringe between a unit's own plates is 2258 aF by hand from the coefficients in the extract section of the kit's Magic technology file (the met4 contact patch and stub over the met3 plate, with the fringe of their edges). The extraction (`make parasitics`) gives 2103 to 2112 aF a unit for every capacitor of 17 or 29 units and 2084 to 2089 aF for those of 5 and 7 units, 6.5 to 7.7% below the sum, which counts the full fringe of every edge.
- An ngspice AC run on the extracted `capmat_res2` drives the p top plate of ch1 and reads the charge into VSS, into the n top plate and into the bottom plate that the report names. All three agree with the report to the six digits that ngspice prints (57.5426, 0.95254 and 0.52021 fF).
- An ngspice AC run on the extracted `capmat_res1` drives each bottom plate of cs1 in turn and reads the charge into VSS and into the bottom plate of ch2 of the other half. Both halves read 106.59 fF and 3.524 fF, as the report gives them.

Both AC runs are in `tests/test_extracted_caps.py` and use the combined models that the sign-off simulates. The same decks on the kit's older models under `libs.tech/ngspice`, run with 12 digits printed, read the same charges to every digit, because the units of the driven plate end on its other plate, which is held at AC ground and not read.

Note that the top plates of different capacitors of the same half still couple through adjacent tracks and buses. The largest such coupling is 71 fF (ch1 and crf of resonator 1). Summed over one half of the resonator, the top plates of cs1, ch1 and crf couple to those of cs2 and ch2 by 67 to 68 fF in `capmat_res1` and 69 to 70 fF in `capmat_res2`, and each group's load to VSS is 176 to 256 fF. These sums come from the same netlists.

## Results

Extracted with Magic by `signoff run signoff/readout.toml` (the `caps` bench, AC charge into a held top plate, one capacitor at a time):

| row | tt | ss | ff | limit |
|---|---|---|---|---|
| `ratio1` (%) | 0.0761 | 0.0755 | 0.0767 | -0.3 to 0.3 |
| `ratio2` (%) | 0.0640 | 0.0650 | 0.0628 | -0.3 to 0.3 |

The drawn ratio 17/29 alone gives +0.0718%. Every unit and its stubs are drawn alike, so the fringe scales with the unit count and moves crf/ch1 by less than 0.01%. The figure printed is the half with the larger error.

## Mismatch and the notch

The notch of each resonator is set by `a = (cs2/ch2)(crf/ch1)`, so its spread comes from the mismatch of these four capacitors. The kit holds two model sets for `sky130_fd_pr__cap_mim_m3_1`. The sign-off simulates the combined models under `libs.tech/combined`, whose files the deck that `signoff sim` writes includes. The older models are those of `libs.tech/ngspice/sky130.lib.spice`. Both draw the mismatch as a local term, one gaussian for each instance, which `MC_MM_SWITCH` turns on (section `tt_mm` of either library):

| model set | model line | relative sigma | 7 by 7 um unit at tt |
|---|---|---|---|
| combined, `libs.tech/combined/continuous/models_capacitors.spice` | `carea = {sw_cap_mim_ca*wc*lc*(1+mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult))}` | `sw_mm_cmim / sqrt(wc lc mult)` with `sw_mm_cmim` = 4.7e-3 um, and `wc` and `lc` the drawn sides plus `sw_cap_mim_dw` (0.15 um) | 0.0657% (0.067 fF) |
| older, `libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice`, which `libs.tech/ngspice/capacitors/sky130_fd_pr__model__cap_mim.model.spice` includes | `czero = 'carea + cperim+MC_MM_SWITCH*AGAUSS(0,1.0,1)*0.01*2.8*(carea + cperim)/sqrt(wc*lc*mf)'` | 2.8% um over `sqrt(wc lc mf)`, and `wc` and `lc` the drawn sides plus `m3_dw` and `tol_m3` (-0.025 um) | 0.401% (0.41 fF) |

Neither mismatch term reads the instance's `m`. The combined models divide by `mult` and the older ones by `mf`, which stay at 1 unless given, so an instance with `m` N spreads like one unit (see the schematic note below). The process terms are separate. They are `sw_cap_mim_ca` (2.7%, under `MC_PR_SWITCH`) in the combined models and `camimc` through `mim` in the `mc` section of the older library, and they move every unit of a die alike and cancel in every ratio.

The plan and its review take 0.40% per unit, the mismatch of the older models. Their notch spreads of 204 Hz for 29, 29, 17 and 29 units and 274 Hz for resonator 2's earlier plan of 10 units of `cs2` and `ch2` (3-sigma of one half, Gyroscope readout architecture, section "Switched-capacitor circuit", and Design review of the readout plan, finding 13) hold for the older models. The combined models that the sign-off simulates give about a sixth of these spreads.

By hand, for capacitors of separate units, the relative sigma of `a` is the unit's sigma times `sqrt(1/cs2 + 1/ch2 + 1/crf + 1/ch1)`, and the notch `fs acos(1 - a/2) / (2 pi)` moves by 72.0 kHz per unit of `a` at `a` = 0.586. The differential resonator takes the mean of its two halves, which divides the sigma by the root of 2. At 29, 29, 17 and 29 units the older models give a 3-sigma of 204.7 Hz for one half, against the 33.5 Hz of the combined models in the table below.

The `mim_match` bench (`benches/mim_match.spice`) reads `a` and the notch of one half from the four capacitors built as separate kit units for both plans, and of each half of the two drawn resonator matrices, one capacitor at a time. No row reads it. The figures below are the sigmas printed by `signoff sim signoff/readout.toml mim_match --corner tt --samples 200` on the extracted matrices, with resonator 2 at 5 units of `cs1` and 29 of `cs2` and `ch2`. The row for the 10-unit matrix (`cs1`, `cs2` and `ch2` at 10 units) is the same command run on the layout of that earlier plan.

| four capacitors (cs2, ch2, crf, ch1) | hand, one half (Hz) | 200 samples, one half (Hz) | hand, differential (Hz) | 200 samples, differential (Hz) | hand 3-sigma, one half (Hz) |
|---|---|---|---|---|---|
| separate units, 29, 29, 17, 29 | 11.2 | 10.5 | 7.9 | | 33.5 |
| separate units, 10, 10, 17, 29 | 15.0 | 13.2 | 10.6 | | 45.1 |
| `capmat_res1`, extracted | 11.2 | 10.1 and 11.5 | 7.9 | 7.64 | 33.5 |
| `capmat_res2` at 29 units, extracted | 11.2 | 10.8 and 11.2 | 7.9 | 8.25 | 33.5 |
| `capmat_res2` at 10 units, extracted | 15.0 | 15.2 and 13.8 | 10.6 | 10.1 | 45.1 |

The simulated sigmas lie within 12% of the hand figures. A sigma read from 200 samples has a standard error of about 5%. The single unit reads 0.066 fF of sigma against 0.067 fF by hand. Either plan of resonator 2 keeps the 3-sigma of the notch far inside the 300 Hz of the `notch2_mc` row. Resonator 2 keeps 29 units for `cs2` and `ch2` as the plan sets them, so both resonators spread alike. Without mismatch (`signoff sim signoff/readout.toml mim_match --corner tt`), the separate units read `a` = 0.5862 and a notch of 80030 Hz, as `fs acos(1 - a/2) / (2 pi)` gives for 17/29, and the extracted matrices read 0.5862 and 80031 Hz (`capmat_res1`) and 0.5861 and 80026 Hz (`capmat_res2`), the drawn ratio moved by their fringe. `tests/test_mim_match.py` holds that run to the formula.

Note that the schematic does not spread like separate units. xschem writes a capacitor of N units as one kit instance with `m` N and no `mult`, and either model set draws one gaussian for the instance and multiplies the whole capacitance by `m`, so every unit of that capacitor moves together. On the schematics (`--schematic`, same seeds) each half of each resonator reads a notch sigma of 52.7 to 59.9 Hz, and 40.8 Hz (resonator 1) and 38.3 Hz (resonator 2) differentially, against 55.5 Hz and 39.2 Hz by hand for four capacitors of one unit each. A Monte Carlo run on the schematics therefore reads about five times the spread of the layout, whatever the unit counts.

### Both model sets on single units

`benches/mim_units.spice` holds eight single 7 by 7 um units, four separate units on one node and one instance of four units with `m` = 4. `benches/mim_units.py` adds the library section `tt_mm` of one model set and a fixed seed (`.option seed`, seeds 1 to N) to each run, runs `JOBS` ngspice runs at a time (3 by default) with one thread each, and reads every capacitance from an AC run at 1 MHz. It prints the sigma of one unit over all single units, the sigmas of the four separate units and of the `m` = 4 instance, and the notch 3-sigma of one half of each resonator by the hand formula above, with the measured unit sigma and the unit counts of `loop/capplan.txt`. It then checks that each resonator's notch at its drawn ratio plus and minus that 3-sigma lies within the bounds of its row, `notch1_mc` or `notch2_mc` (79700 to 80300 Hz), and exits non-zero if it does not. The run takes many minutes, so CI does not run it. `tests/test_mim_units.py` checks its log reader, figures and bounds on hand-written logs.

`PYTHONPATH=. .venv/bin/python benches/mim_units.py --samples 100` (seeds 1 to 100, 12.6 minutes with `JOBS` = 3) printed the figures below. Both resonators hold 29, 29, 17 and 29 units, so `notch1_mc` and `notch2_mc` read alike.

| model set | unit (fF) | sigma of one unit (%) | four separate units (%) | one instance of `m` = 4 (%) | notch 3-sigma, one half (Hz) | 80030 Hz minus and plus 3-sigma (Hz) |
|---|---|---|---|---|---|---|
| combined | 102.248 | 0.0691 | 0.0355 | 0.0713 | 35.2 | 79995 to 80066 |
| older | 102.593 | 0.3955 | 0.1990 | 0.4012 | 201.8 | 79829 to 80232 |

Each unit sigma comes from 800 units, whose sigma has a standard error of about 2.5%. The combined models read 5.2% above the hand figure of 0.0657% and the older ones 1.4% below 0.401%. Four separate units spread by half a unit's sigma, and the `m` = 4 instance spreads like one unit in both sets. The older models stand as a stress case outside CI, and this run shows their notch plus and minus 3-sigma inside the 300 Hz of the `notch1_mc` and `notch2_mc` rows. Those rows themselves are held with the combined models, which `signoff run` simulates.

## Passive summer

`capmat_ff` holds the two capacitors that sum the resonator outputs at the comparator input, each as a p and an n half. `cff` (7 units) takes resonator 1's output x1 and stays connected, which gives the `(1 - z^-1)` feedforward term, and `cr2` (5 units) takes resonator 2's output x2 through switches. The top plates of `cff` and `cr2` of one half join at the comparator input, a floating node of high impedance, and the bottom plates face the driven OTA outputs. The top plates therefore face the summing node, as they do in the resonator matrices. The loop reads `|a2|/a1` as `cr2/cff`, or 5/7.

The same generator draws it from `loop/capplan.txt`, with the same placement and routing as the resonator matrices.

| cell | cff | cr2 | active array | with dummy ring | size (um) | area (um2) |
|---|---|---|---|---|---|---|
| `capmat_ff` | 7 | 5 | 4 by 6 | 6 by 8 | 85.0 by 87.2 | 7408 |

The size is as printed by `design/capmats.py`, and the area is the `area_um2` figure of `signoff run signoff/readout.toml`. The 24 active units fill the array, so the 24 dummies are all in the ring, and active units cover 16% of the cell. Both counts are odd, so each capacitor has one mirrored pair next to the centre, which puts the centroid of `cff` 0.07 steps and that of `cr2` 0.10 steps off the centre. `signoff run signoff/readout.toml` passes drc, lvs and pex on the cell, and `make check-rings` passes it.

The parasitic report of `make parasitics` is in the table of the Parasitics section, and every bound of `tests/test_extracted_caps.py` holds with a wide margin (at most 0.11% of top-plate asymmetry, 0.26 fF from another bottom plate, 0.77 fF between the halves' top plates and 0.010% of bottom-plate asymmetry). Three figures of that report bear on the summing node:

- The top plates of `cff` and `cr2` of one half couple by 24.0 fF. The circuit joins these two nets, so this coupling has no effect.
- Each half's summing node carries 75.9 fF to VSS from the two top plates (42.8 fF and 33.1 fF). This load divides both capacitors alike, so it scales `a1` and `a2` together, which the common gain `k` of the `ntf_peak` figure takes up.
- Each bottom plate couples into the other capacitor's top plate (0.26 fF from `cff` into `cr2`, 0.18 fF from `cr2` into `cff`). With the top plates joined, these add to the capacitors. By hand from the report, the ratio at the joined node is (521.62 + 0.18) / (730.30 + 0.26), which is -0.0057% from 5/7 against -0.0043% for the capacitors alone.

The `caps` bench drives each bottom plate of `capmat_ff` in turn and reads the charge into its own held top plate, as it does for the resonators. `benches/caps_post.py` prints `ratio_ff_err_pct`, the error of `cr2/cff` against the planned 5/7 for the half with the larger error. No row of the specification reads it, so it gates nothing in the sign-off. On the extracted matrix, `signoff run signoff/readout.toml` gives:

| figure | tt | ss | ff |
|---|---|---|---|
| `ratio_ff_err_pct` (%) | -0.0043 | -0.0037 | -0.0049 |

On the schematic it reads 0 (`signoff sim signoff/readout.toml caps --corner tt --schematic`). The drawn ratio is exactly 5/7 and every unit with its stubs is drawn alike, so only a difference in fringe per unit can move it. The fringe is about 2% of a unit, and a difference of 2.5% of that fringe between the two capacitors would move the ratio by 0.05%. `tests/test_extracted_caps.py` therefore holds the figure to 0.05% at each corner, the bound that it also puts on `crf/ch1` against the unit counts, and checks it against the same ratio summed from the extracted netlist. `tests/test_caps_post.py` runs the post script on hand-written logs. It must read a hand value, values just past plus and minus 0.3% and the worse half in either order, and it must fail on a missing, garbled or negative capacitance and on a plan without `cr2`.

## Unit side

`capmat()` takes the side of the unit in um (`unit`, 7.0 by default). `design/capmats.py` reads it from a row `cell unit SIDE` of `loop/capplan.txt`, and the schematic reads the same row through the `capunit` proc of `xschem/xschemrc`, so W and L of the schematic follow the layout. A cell without such a row is drawn from 7 um units.

Every dimension of the unit follows its side:

| dimension | rule | 7 um | 4 um |
|---|---|---|---|
| column pitch | side plus 1.5 um | 8.5 um | 5.5 um |
| via3 array of the top-plate contact | the most cuts at 0.6 um pitch whose array spans at most half the side | 6 by 6 | 4 by 4 |
| met4 patch | the array plus 0.1 um on each side | 3.4 um | 2.2 um |
| bottom-plate and top-plate stubs | under the two edges of the patch | 2.0 and 5.0 um | 1.1 and 2.9 um |

The channels, buses and joins do not depend on the side, and each row stands one side plus its channel from the next. The unit cell is named after its side (`capmat_unit7`, `capmat_unit4`, and `capmat_unit4p5` for 4.5 um), so matrices of different units can share a layout.

`capmat()` refuses with a `CapmatError`:

- a side outside 2 to 30 um, the range of w and l that the kit's Magic device parameters give for `cap_mim_m3_1`
- a side that is not a multiple of 0.01 um, because the unit's centre and its stubs must fall on the 0.005 um grid
- anything that is not a finite number

At 7 um the generator draws the three resonator and summer matrices exactly as before the option existed. `tests/test_capmat.py` compares every layer of them with fingerprints that `tests/capmat_fingerprint.py` wrote before the change.

## Common-mode feedback matrix

`capmat_cm` holds the capacitors of the OTA's switched-capacitor common-mode feedback, each as a p and an n half: the sense capacitor `cc` (2 units) and the switched capacitor `cs` (1 unit), drawn from 4 by 4 um units. `cs` loads each OTA output like a resistor of `1/(fs Cs)`, which is 44 Mohm at 640 kHz for the 35.44 fF extracted below. One 7 um unit would give 15 Mohm.

| port | plate |
|---|---|
| CCP_T, CCP_B | top and bottom plate of cc, p half |
| CCN_T, CCN_B | top and bottom plate of cc, n half |
| CSP_T, CSP_B | top and bottom plate of cs, p half |
| CSN_T, CSN_B | top and bottom plate of cs, n half |
| VSS | dummies, shields and substrate tap |

| cell | cc | cs | unit (um) | active array | with dummy ring | size (um) | area (um2) |
|---|---|---|---|---|---|---|---|
| `capmat_cm` | 2 | 1 | 4 | 2 by 4 | 4 by 6 | 49.98 by 49.31 | 2465 |

The size is as printed by `design/capmats.py`, and the area is the `area_um2` figure of `signoff run signoff/readout.toml`. Active units cover 3.9% of the cell, because the channels, buses and joins do not shrink with the unit. `cc` fills one quad, so the centroids of both its halves lie on the centre. `cs` has one unit in each half, and the two stand as a mirrored pair in the upper row next to the centre. `Placement.centroid` puts each half 0.50 steps off the centre along each axis, which is 2.75 um above it and 2.75 um to either side. The two centre positions of the lower row are dummies. Because each half of `cs` has units on one side of the array only, its buses run on that edge only, the p half's on the left and the n half's on the right.

`signoff run signoff/readout.toml --only drc,lvs,pex` passes drc, lvs and pex on the cell, with `area_um2` = 2464.8 and `wiring_fF` = 135.43, and `make check-rings` passes it (24 units, 18 dummies, 6 active).

`make parasitics` reads, with 34.445 fF a unit and the larger half:

| capacitor | own (fF) | top plate to VSS (fF) | asymmetry of that load (%) | top plate to the other half's top plate (fF) | largest coupling from another bottom plate (fF) | bottom plate to VSS (fF) | asymmetry of that load (%) |
|---|---|---|---|---|---|---|---|
| cc | 70.87 | 15.80 | 0.33 | 0.245 | 0.061 (cs) | 16.22 | 0.055 |
| cs | 35.44 | 9.53 | 0.08 | 0.177 | 0.027 (cc) | 8.81 | 0.018 |

Every coupling between bottom plates equals its mirror image to the digits printed. Note that the top plates of `cc` and `cs` of one half couple by 6.37 to 6.41 fF and their bottom plates by 6.31 fF, through the tracks that they share in their row.

### Rows of the plan

`design/capmats.py` and `design/ota.py` refuse a plan whose rows for a library matrix are not those that its schematic reads through the `capplan` and `capunit` procs of `xschem/xschemrc`, naming the missing or extra row. A plan without `capmat_cm cc`, with a row that `capmat_ff.sch` does not read, or without the unit row of `capmat_cm` is refused before anything is drawn. A matrix without a schematic (a test cell) needs no rows. A count or a side of `nan` or `inf` is refused by `read_plan` with the file and line, and the procs refuse it too, so its netlist holds `m=?` and `design/netlist_check.py` fails it.

A plan of one `cc` unit and one `cs` unit draws a 2 by 2 matrix whose joins each reach one edge only, and the second odd capacitor (`cs`) has its p half on the right edge and its n half on the left. The matrix alone passes drc and lvs (`tests/test_generator_inputs.py`, which runs `signoff run` with `--only drc,lvs` on a configuration of that matrix alone), so `capmat()` keeps drawing it. The OTA drops onto the p joins at +x and the n joins at -x, so with this plan its drops onto `cs` met nothing. `design/ota.py` now checks every drop with `landing` of `design/floorplan.py`, which requires the drop's 0.4 um via pad to lie wholly on the labelled join, and refuses the plan with the net and the join's extent. Plans of 2 and 1, 1 and 2 and 3 and 1 units draw.

### Unit capacitance and cc/cs

The `caps` bench drives each bottom plate of `capmat_cm` in turn and reads the charge into its own held top plate, and `benches/caps_post.py` prints `ratio_cm_err_pct`, the error of `cc/cs` against the planned 2 for the half with the larger error. No row of the specification reads it. `signoff sim signoff/readout.toml caps --corner CORNER` gives on the extracted matrix, with the p half first:

| figure | tt | ss | ff |
|---|---|---|---|
| cs (fF) | 35.441 and 35.440 | 41.181 and 41.180 | 30.265 and 30.264 |
| cc (fF) | 70.869 and 70.868 | 82.349 and 82.347 | 60.516 and 60.515 |
| `ratio_cm_err_pct` (%) | -0.0187 | -0.0161 | -0.0220 |

`signoff run signoff/readout.toml` prints the same three values of `ratio_cm_err_pct`. On the schematic (`--schematic`) a unit reads 34.445 fF at tt and `ratio_cm_err_pct` reads 0.

By hand, the combined models that the sign-off simulates give a unit `ca (w + dw)(l + dw)`, with `ca` = 2.0 fF/um2 and `dw` = 0.15 um at tt. For 4 um this is an area term of 32.000 fF and an edge term of 2.445 fF, 34.445 fF in all, which the schematic reads. The kit's models under `libs.tech/ngspice` write the unit as an area term `camimc (w - 0.025)(l - 0.025)` of 31.60 fF and a perimeter term `2 cpmimc (w + l - 0.05)` of 3.02 fF with `cpmimc` = 0.19 fF/um, 34.62 fF in all, or 0.5% more. The edge term is 7.1% of a 4 um unit against 4.2% of a 7 um unit, so one 7 um unit (102.245 fF) holds 2.968 units of 4 um, where the areas alone give 3.0625. The ss and ff rows follow from `ca` = 2.23 and 1.78 fF/um2 with `dw` = 0.245 and 0.055 um (40.185 and 29.269 fF), plus the same fringe.

The extraction adds 0.996 fF between the plates of `cs` and 1.979 fF between those of `cc`, so `cs` reads 34.445 + 0.996 fF and `cc` 2 x 34.445 + 1.979 fF at tt. Their ratio is 1.99964, or -0.018% from 2 for the p half and -0.019% for the n half, as the bench prints. The fringe of a 4 um unit is 2.9% of it, against 2.1% for a 7 um unit, and a unit of `cc` gets 0.989 fF against 0.996 fF for `cs`, which is the whole ratio error. `tests/test_extracted_caps.py` holds `ratio_cm_err_pct` to 0.05% at each corner, as it does the summer's.

The hand sum of the Magic coefficients used in the Parasitics section gives 1198 aF of own-plate fringe for a 4 um unit. The extraction reads 989 to 996 aF, 17% below it, where the 7 um unit reads 6.5 to 7.7% below. The case of `tests/test_extracted_caps.py` that allows 15% below the sum therefore fails for `capmat_cm`. The sum counts the full fringe of every edge, and the 4 um plate reaches only 1.04 um past the edge of the met4 patch, against 1.94 um for a 7 um plate, so a smaller part of that fringe may land on it. This reason has not been checked.
