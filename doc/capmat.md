# Resonator capacitor matrices

Each resonator keeps all its capacitors, both halves, in one matrix of identical `cap_mim_m3_1` units of 7 by 7 um (102.2 fF at tt). A capacitor of N units is drawn as N units in the layout and is one kit instance with `m` N in the schematic, so LVS compares unit counts and every ratio is a ratio of integers. The unit counts come from `loop/capplan.txt`, which `design/capmats.py` and the schematics under `xschem/` both read.

| cell | cs1 | ch1 | crf | cs2 | ch2 | active array | with dummy ring | size (um) |
|---|---|---|---|---|---|---|---|---|
| `capmat_res1` | 29 | 29 | 17 | 29 | 29 | 12 by 24 | 14 by 26 | 239.6 by 302.8 |
| `capmat_res2` | 10 | 29 | 17 | 10 | 10 | 8 by 20 | 10 by 22 | 205.6 by 188.7 |

Array and cell sizes are as printed by `design/capmats.py`.

## Placement

Units are placed in quads of four positions that are symmetric about both axes of the array. The p half of a capacitor takes one diagonal of the quad and the n half the other, so both centroids fall exactly on the centre and the two halves are mirror images about the vertical axis. A capacitor with an odd count has one unit left in each half. These go in a mirrored pair next to the centre, which moves that centroid by less than a grid step. In the two plans above the largest offset is 0.09 steps (ch2 of resonator 1), and `place()` refuses a plan that would put any centroid more than one step off. Quads fill the array from the central rows outwards, and spare positions inside the array are dummies. A ring of dummy units surrounds the array. Dummies have both plates and the substrate tap on VSS.

## Routing

Every row of units has a channel below it. Each unit has a met3 stub from its bottom plate down to a met2 track and a met4 stub from its top-plate contact down to a met3 track further from the row. Bottom-plate and top-plate tracks sit in separate bands with a VSS track on each side of the boundary, and the tracks of the p half run to buses on the left edge, those of the n half to mirrored buses on the right edge. Top-plate buses are met4 and nearest the array, bottom-plate buses are met1 and outside the VSS bus. Pins are labelled at the lower end of each bus.

Note that the extracted fringe between a capacitor's own plates is about 2.1 fF per unit, about 2% of a unit. Because every unit and its stubs are drawn alike, it scales with the unit count and moves crf/ch1 by only about -0.01%. Two couplings are not drawn alike. The n half of some capacitors carries 0.5 to 1.8 fF more than the p half (the `caps` bench at tt, `signoff sim signoff/readout.toml caps --corner tt`), and the top plates of the two halves of one capacitor couple by 10 to 36 fF through adjacent top-plate tracks. The fringe and coupling figures are sums over the netlists written by `signoff extract signoff/readout.toml capmat_res1 capmat_res2`.

## Results

Extracted with Magic by `signoff run signoff/readout.toml` (the `caps` bench, AC charge into a held top plate, one capacitor at a time):

| row | tt | ss | ff | limit |
|---|---|---|---|---|
| `ratio1` (%) | 0.0608 | 0.0622 | 0.0592 | -0.3 to 0.3 |
| `ratio2` (%) | 0.0557 | 0.0577 | 0.0532 | -0.3 to 0.3 |

The drawn ratio 17/29 alone gives +0.0718%. The figure printed is the half with the larger error.
