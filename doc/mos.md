# MOS primitives

The OTA's matched devices are drawn by two `mosaic` primitives on one MOS row generator (`mosaic/mos.py`). The interdigitated pair `inpair` holds the input devices A and B, and the ratioed mirror `mirror` holds branches of one unit device on a common gate. Both are one row of identical fingers of `nfet_01v8` or `pfet_01v8` (or their low-threshold forms `nfet_01v8_lvt` and `pfet_01v8_lvt`), ordered so that every device's centroid lies at the centre of the row, with dummy fingers at both ends. Both cells are built with their body taps closed into a guard ring. The transmission gate and the guard rings are described in `doc/switches.md`.

| cell | device | finger W/L (um) | fingers, left to right | per device | size (um) | area (um2) |
|---|---|---|---|---|---|---|
| `inpair` | `pfet_01v8` | 5 / 0.5 | `dAABBBBAAd` | 20/0.5 each side | 10.46 by 11.29 | 118.0 |
| `mirror` | `nfet_01v8` | 4 / 2 | `d223322331133223322d` | units of 8/2, 1:4:4 | 48.15 by 10.17 | 489.9 |

In the finger strings `d` is a dummy, and a letter or digit names the device or branch. Sizes are as printed by `design/primitives.py` and areas are the `area_um2` figures of `signoff run signoff/readout.toml`. The schematics `xschem/inpair.sch` and `xschem/mirror.sch` carry the same sizes as kit instances with `mult`, and the dummies as one instance with its drain, source and gate tied off.

| cell | ports |
|---|---|
| `inpair` | `GA`, `GB` gates, `DA`, `DB` drains, `S` joined sources, `B` body (the n+ ring and the n-well) |
| `mirror` | `G` common gate, `D1`, `D2`, `D3` branch drains, `S` joined sources, `B` body (the p+ ring) |

The diode connection of a mirror's reference branch is left to the level above, so one cell serves both a diode-fed mirror and a cascode bias.

## The row

A row is one diffusion crossed by vertical poly fingers at a fixed pitch. The strips of diffusion between fingers alternate between source and drain, so every drain strip is shared by two fingers of one device, and every source strip by any two. The pitch is the gate length plus the narrowest contacted strip (licon.11 on both sides), and at least 0.48 um so that the gate contact pads clear poly.2. Each strip has a column of licons and mcons and a met1 strip that rises to its met2 track above the row. Every gate has a poly contact below the row, inside one npc band, and a met1 stub down to its met2 gate track. Every stub runs on to the farthest gate track, so the stubs of each gate cross the other gate's track alike. Dummy gates run down to the body rail. A body tap runs along the bottom and the top of the row, and met1 straps at both ends join the two rails. With `ring=True` the two taps and the straps become one closed tap ring in the same place, drawn by `guard_ring` of `mosaic/guardring.py`. A PMOS row sits in one n-well that also holds the taps or the ring. A low-threshold row gets the lvtn implant over every gate with the 0.18 um enclosure of lvtn.4b.

Sizes are checked before anything is drawn. W must be at least 0.42 um (difftap.2), L at least 0.15 um (poly.1a) or 0.35 um for `pfet_01v8_lvt` (poly.1b), both at most the 100 um that the kit's models cover, and both multiples of 0.01 um, so that every finger is symmetric about its own centre line on the 5 nm grid. Counts must be whole numbers, and a finger count of zero or less, an odd finger count, a non-integer unit count or an unknown device raises `MosError` with the reason.

## Finger order

Units (a pair of fingers that share a drain in the pair, `fingers` fingers in the mirror) are placed in an order that reads the same from either end, so every device's centroid falls on the centre of the row:

- Each branch puts half its units in the left half, spread over it in proportion to its count, and the right half is the mirror image.
- A branch with an odd count puts its last unit at the centre.
- A second branch with an odd count has its last unit split, half at each end of the row. When the half unit is one finger, the end strip is that branch's drain, and the dummies beside it are tied to that drain.
- Three or more odd counts have no such order in one row, and the generator asks for the counts to be doubled with half the unit.

With two units a side this gives ABBA for the pair. A pair with an odd number of units a side puts A at the centre and splits B over the ends (`dBAABd` for one unit). The dummies' gates are on the body, so they are off, and their diffusion is tied to the strip next to them, so they carry no current.

## Verification

`signoff run signoff/readout.toml` passes drc, lvs and pex for both cells. The extracted wiring is 35.78 fF in `inpair` and 52.97 fF in `mirror` (`wiring_fF`), with the guard rings.

`tests/test_mos_variants.py` draws seven more rows, at the kit's minimum W and L, with odd and even unit counts, split branches, units of four and six fingers and two dummies at each end, and runs drc and lvs on them against netlists written from the sizes alone. It also holds four ringed rows, four transmission gates and two cells ringed by `enclose`. All seventeen pass.

The `primitives` bench (`benches/primitives.spice`) runs on the extracted netlists. It biases the mirror with 5 uA in its reference unit, once with the outputs held at the diode's voltage and once at 0.35 V, a fold node's voltage, and it drives the pair differentially at VICM = 0.3 V with a 24 uA tail and the drains at 0.35 V. No row of the specification reads it, so `signoff run` does not run it. The figures below are from `signoff sim signoff/readout.toml primitives --corner C`, run again on the cells with guard rings, which gave the same figures to the digits printed.

| figure | tt | ss | ff |
|---|---|---|---|
| mirror ratio, outputs at the diode's voltage | 4.0000 | 4.0000 | 4.0000 |
| mirror ratio, outputs at 0.35 V | 3.885 | 3.899 | 3.857 |
| mirror Vgs (V) | 0.649 | 0.634 | 0.672 |
| mirror output noise of one 4-unit branch at 80 kHz (pA/sqrt(Hz)) | 14.19 | 13.55 | 15.19 |
| pair Vsg (V) | 1.116 | 1.034 | 1.210 |
| pair gm per side (uA/V), AC | 180.03 | 157.38 | 218.80 |
| pair gm per side (uA/V), DC sweep | 180.03 | 157.38 | 218.80 |
| pair input capacitance per side at 80 kHz (fF) | 54.6 | 52.4 | 57.9 |

With 300 mismatch samples at tt (`--samples 300`, also run again with the rings) the pair's input offset has a sigma of 2.57 mV and each output ratio of the mirror a sigma of 0.065 (1.6%). The outputs at 0.35 V lose 2.9% of their current at tt, so a fold source that needs its ratio must be cascoded or held at the diode's drain voltage.

Each kind of figure was checked against a second method in `tests/test_primitives_bench.py`:

- The mirror ratio at equal drain voltages equals the unit count ratio, 4, to 1e-4. Magic's extraction gives every finger the same size, so at DC only a wiring error could move it.
- gm from the AC run agrees with gm from a DC sweep of one gate by 1 mV to the five digits printed.
- The input capacitance is 56.5 fF by hand (two thirds of the oxide capacitance of 20 by 0.5 um with the kit's 4.23 nm oxide, plus the gate-drain and gate-source overlap), 3% above the 54.6 fF simulated.
- The noise reading (the drain current into a noiseless 10 kohm load) gives the thermal noise of a 10 Mohm resistor, 0.0407 pA/sqrt(Hz), to 0.1%.
- The offset sigma is 2.62 mV by hand from the kit's threshold mismatch slope for `pfet_01v8` (5.856 mV um over the root of each finger's area, four fingers a side, two sides), against 2.57 mV from the 300 samples.

## Limitations

- The pair's A and B stand at different places in the row, so their wiring differs a little. Summing the `Cw` lines of `build/extracted/inpair.spice` (written by `signoff extract signoff/readout.toml inpair`) gives 4.65 fF on GA and 4.72 fF on GB, and 5.24 fF on DA against 5.10 fF on DB. DA has 3.02 fF to S against 2.29 fF on DB, because the S track lies next to DA's. The 0.07 fF gate difference is well below the 0.455 fF mismatch sigma of the input capacitance in the 300 samples. Before the gate stubs were run on to the farthest track the gates differed by 0.29 fF.
- In the mirror, D3's track lies next to the top body rail, so D3 has 4.85 fF to B against 1.63 fF on D2 (same netlist sum on `build/extracted/mirror.spice`).
- A row has at most two branches with odd unit counts, and every cell is one row. The order cancels a linear gradient along the row, but not its curvature, which weighs more in a long row (the 1:4:4 mirror is 48 um long).
