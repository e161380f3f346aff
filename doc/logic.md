# Logic gates

The comparator's latch and output stage and the non-overlapping clock generator are built from three static CMOS gates drawn by `mosaic/logic.py`, namely `inverter`, `nand2` and `nor2`. None is copied from the kit's standard-cell libraries. Each gate is an NMOS row below a PMOS row, drawn by the same MOS row generator as the matched primitives (`doc/mos.md`), and each row is closed into its own guard ring as in the transmission gate (`doc/switches.md`). The PMOS row sits in its own n-well inside its n+ ring.

The library holds four cells. Their sizes are in `design/logic_sizes.txt`, which is written by hand and read both by `design/logic.py` (the layout) and by the schematics through the `logicsize` proc of `xschem/xschemrc`. Every device is `nfet_01v8` or `pfet_01v8` at L = 0.15 um.

| cell | gate | drive | NMOS finger W (um) | PMOS finger W (um) | size (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|---|---|
| `inv1` | inverter | 1 | 1.0 | 2.0 | 3.19 by 10.66 | 34.02 | 8.83 |
| `inv4` | inverter | 4 | 1.0 | 2.0 | 4.63 by 10.66 | 49.38 | 13.15 |
| `nand2` | nand2 | 1 | 2.0 (series) | 2.0 | 3.67 by 14.07 | 51.62 | 16.85 |
| `nor2` | nor2 | 1 | 1.0 | 4.0 (series) | 3.67 by 15.07 | 55.29 | 19.29 |

The drive is the number of fingers of every device of the gate, from 1 to 32. The devices of a series stack have twice the inverter's finger width, so that the stack pulls about as hard as `inv1`. The sizes are as printed by `PYTHONPATH=. .venv/bin/python design/logic.py --out build/gds`, and the areas and wiring are the `area_um2` and `wiring_fF` figures of `signoff run signoff/readout.toml --only drc,lvs,pex`, which passes drc, lvs and pex for all four cells.

## Ports

| port | cells | layer | where |
|---|---|---|---|
| `A` | all | met3 | strap across the whole height of the cell at the left end of the rows |
| `B` | `nand2`, `nor2` | met3 | strap across the whole height of the cell at the right end of the rows |
| `Y` | all | met3 | strap across the whole height of the cell, at the centre of the rows in `nand2` and `nor2` and at the right end in the inverters |
| `VDD` | all | met1 | top side of the PMOS row's n+ ring |
| `VSS` | all | met1 | bottom side of the NMOS row's p+ ring |

The schematics (`xschem/inv1.sch`, `inv4.sch`, `nand2.sch`, `nor2.sch`) and their symbols take the ports in the order `A`, (`B`,) `Y`, `VDD`, `VSS`. Each device is one kit instance with `mult` equal to the drive. Every strap reaches the outer edges of both rings, so a block above can run met3 straight onto any of them from above or below, or drop a via3 onto one from met4. The stack's inner node `m` carries no label.

## Rows

In every row the gate tracks (`A`, then `B`) run below the fingers on met2, and the tracks of the other strip nets run above them. A strip on the supply is the row's body too, so its met1 rises straight to the top side of the row's own ring, which carries the source current with no track of its own. Fingers and strips run as follows, left to right, for drive d:

| devices | fingers | strips |
|---|---|---|
| inverter, either row | d fingers of A | supply, Y, supply, Y, ... (the supply on both ends when d is even) |
| parallel (PMOS of `nand2`, NMOS of `nor2`) | A B A B ... | Y, supply, Y, supply, ..., Y |
| series stack (NMOS of `nand2`, PMOS of `nor2`) | B A A B B A ... | supply, m, Y, m, supply, m, Y, ... |

A met3 strap at each place of the ports table joins the net's track in the NMOS row to its track in the PMOS row through via2 cuts. In a `nand2` or `nor2` of drive 1 the rows are too short for three straps at the met3 spacing (1.69 um of track against 1.8 um), so the `A` tracks are lengthened by 0.055 um to the left and the `B` tracks by as much to the right. After the two rows are flattened into the cell, every label and pin shape that the rows drew is cleared (datatypes 5 and 16), and only the ports are labelled again.

### Series stack

`connect` of `mosaic/mos.py` cannot assign a series stack, because the strip between two series devices is neither a source nor a drain of a device on its own. The gate therefore builds the `Row` of fingers and strip nets itself and passes it to `draw_row`. The stack is drawn as d stacks of one finger each, B on the supply and A on the output. Neighbouring stacks are mirrored so that they share their outer strip, and the strips cycle through supply, m, Y and m. The m strips are joined by a met2 track of their own above the row. Joining them makes the d stacks one stack of d parallel fingers in each position, which is the schematic's `mult`, and lets LVS merge the fingers of each device. A late input should drive A, the device nearer the output, because the inner node has then already been pulled to the supply through B.

## Checks of the inputs

Every argument is checked before anything is drawn, and a bad one raises `MosError` with the reason and leaves the layout without a new cell. The drive must be a whole number (not a bool) from 1 to 32. The widths and the length go through `check_device` (the kit's minimum W and L, the 100 um that its models cover, and the 0.01 um grid). The NMOS must be an n-channel device of the row generator and the PMOS a p-channel one. The cell name and the two row names (`NAME_n` and `NAME_p`) must be free, and each row must pass `check_length`, so that its diffusion is at most 1000 um long.

## Verification

`signoff run signoff/readout.toml --only drc,lvs,pex` passes drc, lvs (2 devices and 4 ports for the inverters, 4 devices and 5 ports for `nand2` and `nor2`) and pex for the four cells. `make check-rings` passes them with one p ring and one n ring around their two diffusions, and `rules/rings.py` needed no change for them.

`tests/test_logic.py` runs in about 8 s and holds:

- Every bad input of the section above raises `MosError`, for each of the three gates. This covers the drive at 0, -1, 1.5, 2.0, `True`, a string, `None` and 33 (32 is drawn), widths of 0.41 and 100.01 um, a width off the grid, lengths of 0.14 and 100.01 um, a `pfet_01v8_lvt` at 0.34 um, devices of the wrong kind or not in the kit, a taken cell or row name, and a bad name. At drive 32, rows of 999.96 um are drawn, and rows of 1000.6 um are refused in under 0.5 s with no cell drawn.
- The fingers and the strip nets of both rows of each gate at drive 1, 2 and 3, as in the table above.
- The labels of each cell at drive 1, 2 and 3 and of each library cell are exactly the ports, `A`, `B` and `Y` on met3 and `VDD` and `VSS` on met1. Each met3 strap spans both rings, and each row lies in its own ring of the right kind with the PMOS ring in the n-well.
- The sizes file gives every library cell its four sizes. A missing, empty or non-UTF-8 file is refused, and so is a row of four words, a key given twice, a drive that is not a whole number, a width that is not a number, a missing key, an unknown key or an unknown cell.
- Drive 2 and 3 of each gate pass drc and lvs through `signoff run --only drc,lvs` against netlists written from the sizes alone. The variants take the kit's narrowest finger (0.42 um), gates of 0.18 and 0.5 um, and `nfet_01v8_lvt` and `pfet_01v8_lvt` at 0.35 um. In the same run a `nand2` of drive 2 compared with a netlist whose NMOS are in parallel must fail lvs on the unmatched inner node, and does.

## Limitations

- The straps run across the whole cell, so the output strap crosses the input tracks. Summing the `Cw` lines of `build/extracted/CELL.spice` (written by `signoff extract signoff/readout.toml inv1 inv4 nand2 nor2`, summed by `coupling` of `tests/test_mos_variants.py`) gives 1.36 fF from A to Y in `inv1`, 1.85 fF in `nand2` and 1.96 fF in `nor2`. This coupling adds to each gate's Miller capacitance, and the clock generator's delays must be taken from the extracted netlist.
- Each cell keeps its own two rings and n-well. Cells placed side by side are not checked for their spacing, so the block above must keep the ring and well spacings of the kit between them, or draw its gates in one ring.
- The netlist rule of the Makefile does not list `design/logic_sizes.txt`, so a change of sizes alone does not rewrite the schematic netlists. They must be rebuilt with `make -B` on `build/netlist/inv1.spice` and the other three cells.
