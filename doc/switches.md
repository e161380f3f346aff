# Transmission gate and guard rings

The resonators' mid-rail switches (input, DAC and OTA outputs near 0.9 V) are CMOS transmission gates, drawn by `tgate` in `mosaic/tgate.py` from the same MOS row as the pair and the mirror. The OTA's common-mode feedback switches its 35 fF capacitors with the small `tgate_cm`, whose widths set the charge that it leaves on them (`doc/ota.md`). Every MOS row can close its body taps into a guard ring, and `mosaic/guardring.py` draws a ring of either kind around any cell. The layout rule script `rules/rings.py` checks every dummy ring and guard ring in the built GDS, because R-C extraction and LVS cannot see one that is missing.

| cell | contents | size (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|
| `tgate` | `nfet_01v8_lvt` 2 fingers of 4/0.15 in a p+ ring, `pfet_01v8_lvt` 4 fingers of 4/0.35 in an n+ ring | 5.18 by 17.27 | 89.4 | 20.0 |
| `tgate_cm` | `nfet_01v8_lvt` 1 finger of 1.1/0.15 in a p+ ring, `pfet_01v8_lvt` 1 finger of 1/0.35 in an n+ ring | 3.29 by 11.37 | 37.4 | 8.6 |
| `guardring` | n+ ring in its n-well inside a p+ ring, around a 10 by 10 um opening | 12.51 by 12.51 | 156.5 | 21.5 |

Sizes are as printed by `design/primitives.py`, and areas and wiring are the `area_um2` and `wiring_fF` figures of `signoff run signoff/readout.toml`.

| cell | ports |
|---|---|
| `tgate`, `tgate_cm` | `A`, `Y` switch terminals (met3), `CLK` NMOS gate, `CLKB` PMOS gate, `VDD` n+ ring, `VSS` p+ ring |
| `guardring` | `VDD` n+ ring, `VSS` p+ ring |

## Transmission gate

The NMOS row sits at the bottom in its own p+ ring and the PMOS row above it in its own n+ ring. The rings are 0.31 um apart, which is the p tap to n-well spacing (difftap.11) plus the n-well's enclosure of the n tap (difftap.10). In each row the strips alternate between A and Y, and both nets have a met2 track above the row. One met3 strap at each end of the cell joins the two rows' A tracks and the two rows' Y tracks, and carries the pin. The gate tracks `CLK` and `CLKB` run below their rows.

`tgate(layout, name, wn, wp, ln, lp, nmos, pmos, widest)` takes the total widths and splits each into the fewest equal fingers no wider than `widest` (4 um by default), each at least 0.42 um and on the 0.01 um grid. A width with no such split is refused. Any width up to 400 fingers is drawn, so the switch can take whatever width the settling budget asks for.

### Why low-threshold devices

A transmission gate passes mid-rail worst, where both devices have the least overdrive. At ss, -40 C and 1.71 V both standard-threshold devices are close to their thresholds near 0.9 V, and the on-resistance rises about thirty times. The low-threshold devices (`nfet_01v8_lvt`, and `pfet_01v8_lvt`, whose shortest gate is 0.35 um by poly.1b) keep it near 1 kohm. The generator draws the lvtn implant over every gate with the 0.18 um enclosure of lvtn.4b.

The `switches` bench (`benches/switches.spice`) runs the extracted `tgate` with CLK at VDD and CLKB at 0 V. It sweeps A from 0 V to VDD in 25 mV steps, and reads the on-resistance at each step as 1 mV over the difference between the currents of two switches, one with 1 mV across it and one with none. Beside it stand kit devices of the same widths with standard thresholds at their shortest length (0.15 um), for comparison only. An off switch with 0.25 V each side of mid-rail gives the leakage. No row of the specification reads the bench, so `signoff run` does not run it. The figures below are from `signoff sim signoff/readout.toml switches --corner C`, with `--at temp=-40` for slow and cold and `--at temp=85` for fast and hot.

| figure | tt | ss | ff | ss, -40 C, 1.71 V | ff, 85 C, 1.89 V |
|---|---|---|---|---|---|
| peak on-resistance (kohm) | 0.502 | 0.734 | 0.339 | 1.094 | 0.374 |
| at A = (V) | 1.100 | 1.000 | 1.200 | 0.925 | 1.275 |
| on-resistance at VDD/2 (kohm) | 0.286 | 0.505 | 0.162 | 0.746 | 0.200 |
| on-resistance at 0.3 V (kohm) | 0.109 | 0.159 | 0.075 | 0.105 | 0.108 |
| peak of the standard-threshold gate (kohm) | 1.386 | 1.858 | 1.131 | 42.24 | 0.430 |
| off leakage with 0.5 V across (pA) | 0.29 | 3.23 | 0.39 | 0.21 | 3.06 |

With `cs1` of 29 units (2.96 pF) the peak at slow and cold is a time constant of 3.2 ns, against 125 ns for the standard-threshold gate of the same widths, which alone would exceed the 80 ns budget of the settling. The largest leakage, 3.2 pA, moves a held 2.96 pF by 1.7 uV in one clock period of 1.56 us.

Two checks of the method are in `tests/test_switches_bench.py`, on the tt run:

- The on-resistance at VDD/2 from the current difference agrees with the small-signal current of a 1 V AC test source in series with the switch, 0.2856 against 0.2854 kohm.
- The standard-threshold gate reads 1.386 kohm at tt. The design review of the readout plan (finding 9) gives 5.5 kohm for a gate of 2 and 4 um, which at four times the widths is 1.375 kohm, 0.8% away. At slow and cold the review's 176 kohm scales to 44 kohm, against the 42.2 kohm read here.

## Guard rings

`guard_ring(cell, kind, x0, y0, x1, y1, net)` draws a closed tap ring whose inner edge is the given box: p+ tap in psdm for kind `p`, n+ tap in nsdm for kind `n`. Every side is one contact wide (0.41 um of tap and met1), with licons and mcons along all four sides, and the pin is the met1 of the bottom side. An n ring gets an n-well that covers the ring with the 0.18 um of difftap.10 and fills its opening, so a PMOS inside shares that well. The opening must be at least 0.63 um each way, so that the implant, which reaches 0.125 um past both edges of the tap, keeps its 0.38 um spacing across the opening.

`enclose(layout, name, content, kind, net)` copies a cell flat and draws the tightest ring of the kind around it. From the ring's inner edge it keeps these spacings to each layer of the content:

| content layer | spacing (um) | rule |
|---|---|---|
| diff, tap | 0.27 | difftap.3 |
| poly | 0.075 | poly.4 |
| li | 0.17 | li.3 |
| met1 | 0.14 | m1.2 |
| n-well, for a p ring | 0.13 | difftap.11 |
| implant of the ring's type | 0.505 | the ring's 0.125 enclosure plus the 0.38 implant spacing |
| implant of the other type | 0.125 | the ring's enclosure, so the two never overlap |

The ring is rounded outwards to the 5 nm grid. An n ring refuses content with n+ diffusion. The `guardring` cell is `double_ring`, an n ring with its well, enclosed by `enclose` in a p ring, so the p ring sits exactly the tap to n-well spacing from the well. With `annular=True`, `guard_ring` and `double_ring` give an n ring whose well follows the ring only, 0.215 um past each edge of the tap so that it is 0.84 um wide (nwell.1), and leave the opening on the substrate. The OTA's outer rings are drawn so (`doc/ota.md`).

The MOS rows take `ring=True`, which closes the top and bottom body taps and the straps at the ends into one ring at the same places. `inpair` (n+ ring in its n-well), `mirror` (p+ ring) and both rows of `tgate` are built with it.

## Ring rule script

`make check-rings` runs `rules/rings.py` on every cell in `build/gds`. For each file it flattens the one top cell and checks:

- A capacitor matrix (a cell with capm). Each capm polygon is one unit. The units' distinct left edges give the columns and their bottom edges the rows. A unit is a dummy when a KLayout netlist extraction (met1 to met4, via3 over capm joining capm to met4, and capm never to met3) puts its two plates on one net. Every position in the outer two rows and columns must hold a dummy, and every active unit must be inside.
- A cell with diffusion. The tap is merged with shapes that touch only at a corner point kept apart (KLayout's `min_coherence`), so two sides that meet at one point do not close a ring. A ring is a tap polygon with one hole, of kind p (under psdm alone, outside every n-well) or n (under nsdm alone, inside one). A tap polygon that is neither a plain rectangle nor a closed ring is an open ring.
- Every ring must be contacted. Each of its four sides, taken beside the opening and without the corners, must hold a licon in the tap under li, and that li must hold an mcon under met1. The met1 over the four sides must be one piece.
- A diffusion takes its type from its implant, n under nsdm and p under psdm. A diffusion with no implant, with both, or only partly under its own is a finding, and so is n diffusion in an n-well, p diffusion outside one, or diffusion across a well edge. Every n diffusion must lie in the opening of a p ring and every p diffusion in that of an n ring. A ring whose opening holds another ring, such as the OTA's outer rings, is not counted as a diffusion's guard ring, so a row inside a block must keep its own. Without that, the OTA's outer n ring would stand in for a PMOS row whose ring was deleted.
- A cell with neither must hold a closed ring, and a cell with nothing to check fails.

It prints one line for each finding and one summary line for each cell, and it exits non-zero on any finding, a missing or unreadable file, or a file with other than one top cell. Findings use the phrases `dummy ring broken`, `outside every guard ring`, `open guard ring` and `uncontacted guard ring`, and a diffusion inside outer rings only also reads `lies only in a ring around other rings`. `make check-rings` on the cells built from this tree prints:

    PASS capmat_cm: capacitor matrix of 24 units on a 4 by 6 grid (18 dummies, 6 active) in build/gds/capmat_cm.gds
    PASS capmat_ff: capacitor matrix of 48 units on a 6 by 8 grid (24 dummies, 24 active) in build/gds/capmat_ff.gds
    PASS capmat_res1: capacitor matrix of 352 units on a 16 by 22 grid (86 dummies, 266 active) in build/gds/capmat_res1.gds
    PASS capmat_res2: capacitor matrix of 308 units on a 14 by 22 grid (90 dummies, 218 active) in build/gds/capmat_res2.gds
    PASS cgpair: 1 diffusion checked in 1 p ring and 0 n rings in build/gds/cgpair.gds
    PASS guardring: 1 p ring and 1 n ring (1 around other rings) with no diffusion in build/gds/guardring.gds
    PASS inpair: 1 diffusion checked in 0 p rings and 1 n ring in build/gds/inpair.gds
    PASS mirror: 1 diffusion checked in 1 p ring and 0 n rings in build/gds/mirror.gds
    PASS ota: capacitor matrix of 24 units on a 4 by 6 grid (18 dummies, 6 active) and 24 diffusions checked in 13 p rings and 13 n rings (2 around other rings) in build/gds/ota.gds
    PASS tgate: 2 diffusions checked in 1 p ring and 1 n ring in build/gds/tgate.gds
    PASS tgate_cm: 2 diffusions checked in 1 p ring and 1 n ring in build/gds/tgate_cm.gds
    rings: 11 of 11 cells pass

Two planted faults prove that it fails when a ring goes. `ring_deleted` (`tests/faults/ring_deleted.patch`) stops the capacitor-matrix generator from drawing the units of the outer ring, and `tgate_ring_deleted` (`tests/faults/tgate_ring_deleted.patch`) draws the transmission gate's PMOS with open body taps. With either patch the layouts still pass drc, lvs and pex, and `make check-rings` fails with `dummy ring broken` or `outside every guard ring`. Both are `[[fault]]` entries of `signoff/readout.toml`, run by the faults check. A third, `ota_ring_deleted` (`tests/faults/ota_ring_deleted.patch`), draws the OTA's input pair with open body taps, and `make check-rings` fails on the pair's diffusion with `lies only in a ring around other rings`, because the OTA's outer rings still surround it.

`tests/test_rings.py` runs the script on layouts drawn by the generators and edited in the test: a matrix with one dummy removed from each side and from a corner, a matrix without its ring, p and n rings with a one-grid (5 nm) gap, a mirror with one more device outside its ring, a p diffusion in a p ring only, an NMOS row and a PMOS row in an outer p ring (both ringed, which passes, and either one without its ring, or the NMOS row without its ring inside two outer rings, which fail), good and bad files in both orders, and a missing, empty, random, truncated or two-top-cell file. Further cases cover the ring shapes (a corner square removed at each corner and a corner gap of one grid step, which fail, and a corner joined by one grid square or a side notched down to one grid step of tap, which pass), the diffusion types (an NMOS row in an n+ ring under an n-well, a PMOS row in a p+ ring without one, and a diffusion with no implant, with both, or one grid step outside its implant or across a well edge), and the contacts (licon, li, mcon or met1 removed from each side in turn or from a whole ring, a side left with one licon and one mcon, which passes, and that last cut uncovered by one grid step). Every ringed row, switch and enclosed cell of `tests/test_mos_variants.py` passes, and so does a ring of each kind at the smallest opening.

## Verification

`signoff run signoff/readout.toml` passes drc and pex for both cells and lvs for `tgate` (2 devices and 6 ports). `tests/test_mos_variants.py` adds four ringed rows (both wells, and both low-threshold devices), four switches (one finger, three fingers at longer gates, 40/80 um, and standard-threshold devices) and two cells ringed by `enclose`, and all pass drc and lvs.

## Limitations

- signoff's lvs fails every cell whose schematic holds no device, and the `guardring` cell holds none, so its lvs item stays open in `signoff/pending` as a `tool:` row. `signoff extract`, which matches the ports, writes the cell with VDD and VSS as two ports and nothing else, and refuses a copy with the rings joined by met1 (`tests/test_guardring.py`).
- A and Y run on neighbouring met2 tracks in both rows, so the open switch has 5.03 fF of wiring between them (the `Cw` line of `build/extracted/tgate.spice`, from `signoff extract signoff/readout.toml tgate`). Beside a 2.96 pF `cs1` that is 0.17%, and the switch's place in the resonator decides whether it matters.
- Charge injection, clock feedthrough and the mismatch of the low-threshold devices are not characterised yet. The settling bench of the OTA takes the switch with it.
- The ring script finds dummies by connectivity, so a matrix whose dummies float would read them as active.
- The ring script asks for one contact stack on each side of a ring, not for the number or the pitch of the contacts along it, and it leaves the widths and enclosures of the ring to DRC.
