# Resonator capacitor matrices

Each resonator keeps all its capacitors, both halves, in one matrix of identical `cap_mim_m3_1` units of 7 by 7 um (102.2 fF at tt). A capacitor of N units is drawn as N units in the layout and is one kit instance with `m` N in the schematic, so LVS compares unit counts and every ratio is a ratio of integers. The unit counts come from `loop/capplan.txt`, which `design/capmats.py` and the schematics under `xschem/` both read.

| cell | cs1 | ch1 | crf | cs2 | ch2 | active array | with dummy ring | size (um) | area (um2) |
|---|---|---|---|---|---|---|---|---|---|
| `capmat_res1` | 29 | 29 | 17 | 29 | 29 | 14 by 20 | 16 by 22 | 223.2 by 219.5 | 48982 |
| `capmat_res2` | 10 | 29 | 17 | 10 | 10 | 10 by 16 | 12 by 18 | 189.2 by 167.6 | 31698 |

Array and cell sizes are as printed by `design/capmats.py`, and the areas are the `area_um2` figures of `signoff run signoff/readout.toml`. Active units cover 27% of `capmat_res1` and 23% of `capmat_res2`.

## Placement

Units are placed in quads of four positions that are symmetric about both axes of the array. The p half of a capacitor takes one diagonal of the quad and the n half the other, so both centroids fall exactly on the centre and the two halves are mirror images about the vertical axis. A capacitor with an odd count has one unit left in each half. These go in a mirrored pair next to the centre, which moves that centroid by less than a grid step. In the two plans above the largest offset is 0.09 steps, or 0.73 um (ch2 of resonator 1), and `place()` refuses a plan that would put any centroid more than one step off. Quads fill the array from the central rows outwards, and spare positions inside the array are dummies. A ring of dummy units surrounds the array. Dummies have both plates and the substrate tap on VSS.

Note that every row above the centre holds p units in its left half and n units in its right half, and every row below the centre the reverse. The routing depends on this.

## Routing

The layout is drawn for the left half and then mirrored about the vertical axis, so the right half of every row, channel and edge is the mirror image of the left half with p and n exchanged. Only the joins below the array, their vias and the pin labels differ between the halves.

Each row has a channel on its outer side, above it in the upper half and below it in the lower half. The two centre rows face each other with no channel between them, and the rows stand symmetric about the horizontal axis, so the centroids hold in um as they do in grid steps. A channel holds, from the row outwards:

- one met2 track for the bottom plate of each capacitor in the half row
- a VSS track on met2 and met3, on which the dummies land
- one met3 track for the top plate of each of those capacitors
- a met3 VSS shield, which faces the next row's bottom plates

Each channel is only as tall as its own tracks, and a channel and its mirror about the centre take the taller of the two. Each unit has a met3 stub from its bottom plate to its met2 track and a met4 stub from its top-plate contact to its met3 track. Every track runs to the nearer edge of the matrix, so the tracks of the two halves never run side by side in a channel.

On each edge, from the array outwards, there are the met4 top-plate buses of the half that serves the lower rows, a met4 VSS shield, the met4 top-plate buses of the other half, a VSS bus on met1 and met4, and the met1 bottom-plate buses. Because the buses of the lower rows sit inside, no top-plate track crosses a top-plate bus of the other half. Below the array each net's buses on the two edges are joined by one track (met3 for top plates, met2 for bottom plates), and the pin is labelled on that track at the vertical axis. The two groups of top-plate joins lie between identical VSS shields. Both halves' buses of a capacitor run down to the lower of its two joins, so both halves have the same bus length and cross the same number of the other half's joins. The dummies, shields and substrate taps connect to the VSS pin only.

## Parasitics

`make parasitics` extracts both matrices (`signoff extract`) and runs `design/capmat_parasitics.py` on each netlist. The two halves agree to within 0.3% in every figure, so one value is given for each capacitor, with the larger half.

| cell | capacitor | own (fF) | top plate to VSS (fF) | asymmetry of that load (%) | top plate to the other half's top plate (fF) | largest coupling from another bottom plate (fF) |
|---|---|---|---|---|---|---|
| `capmat_res1` | cs1 | 3026.2 | 110.9 | 0.15 | 1.34 | 0.44 (ch1) |
| | ch1 | 3026.1 | 103.0 | 0.05 | 0.68 | 0.35 (cs1) |
| | crf | 1774.0 | 28.8 | 0.06 | 0.29 | 0.83 (ch1) |
| | cs2 | 3026.1 | 114.7 | 0.01 | 0.66 | 0.20 (ch1) |
| | ch2 | 3026.2 | 139.9 | 0.01 | 0.37 | 0.74 (cs2) |
| `capmat_res2` | cs1 | 1043.5 | 56.5 | 0.23 | 0.68 | 0.32 (ch1) |
| | ch1 | 3026.1 | 92.3 | 0.04 | 1.04 | 0.23 (cs1) |
| | crf | 1773.8 | 60.3 | 0.02 | 0.57 | 0.46 (ch1) |
| | cs2 | 1043.4 | 44.5 | 0.01 | 0.39 | 0.42 (crf) |
| | ch2 | 1043.5 | 63.1 | 0.01 | 0.10 | 0.47 (cs2) |

The own capacitance counts 102.24 fF a unit, the value that the `caps` bench reads on the schematic at tt, plus the extracted fringe between the capacitor's own plates. The couplings from other bottom plates come from the met4 top-plate stubs that cross the bottom-plate tracks of the same half row. `tests/test_extracted_caps.py` holds both matrices to 2% of asymmetry, 1 fF from another bottom plate and 2 fF between the halves' top plates.

Two figures were checked against a second method:

- The fringe between a unit's own plates is 2258 aF by hand from the coefficients in the extract section of the kit's Magic technology file (the met4 contact patch and stub over the met3 plate, with the fringe of their edges). The extraction gives 2110 aF a unit for every capacitor, 7% below the sum, which counts the full fringe of every edge.
- An ngspice AC run on the extracted `capmat_res2` drives the p top plate of ch1 and reads the charge into VSS, into the n top plate and into the bottom plate that the report names. All three agree with the report to the six digits that ngspice prints (92.2743, 1.03557 and 0.23159 fF).

Note that the top plates of different capacitors of the same half still couple through adjacent tracks and buses. The largest such coupling is 71 fF (ch1 and crf of resonator 1). Summed over the resonator, the top plates of cs1, ch1 and crf couple to those of cs2 and ch2 by 67 fF in `capmat_res1` and 44 fF in `capmat_res2`, and each group's load to VSS is 108 to 255 fF. These sums come from the same netlists.

## Results

Extracted with Magic by `signoff run signoff/readout.toml` (the `caps` bench, AC charge into a held top plate, one capacitor at a time):

| row | tt | ss | ff | limit |
|---|---|---|---|---|
| `ratio1` (%) | 0.0761 | 0.0755 | 0.0767 | -0.3 to 0.3 |
| `ratio2` (%) | 0.0657 | 0.0664 | 0.0648 | -0.3 to 0.3 |

The drawn ratio 17/29 alone gives +0.0718%. Every unit and its stubs are drawn alike, so the fringe scales with the unit count and moves crf/ch1 by less than 0.01%. The figure printed is the half with the larger error.
