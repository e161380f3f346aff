# OTA

The OTA is a fully differential folded cascode with a PMOS input pair and a switched-capacitor common-mode feedback (CMFB). It runs with its inputs at VICM (0.3 V) and its outputs at VCM (0.9 V). Every bias voltage is made inside the cell from one current into the IBIAS pin, and the CMFB clocks are ports. The schematic `xschem/ota.sch` is drawn only from the symbols of our primitives, and its sizes come from `design/ota_sizes.txt`, which `design/ota_sizing.py` writes from `design/ota.toml`. The layout, drawn by `design/ota.py`, reads the same file.

| port | use |
|---|---|
| `INP`, `INN` | inputs at VICM; `INP` up drives `OUTP` up |
| `OUTP`, `OUTN` | outputs at VCM |
| `VCM` | output common-mode reference |
| `IBIAS` | 5 uA into the NMOS bias diode |
| `PH1`, `PH1B`, `PH2`, `PH2B` | CMFB clocks and their complements: on `PH1` each switched capacitor is charged between VCM and the bias diode's gate, on `PH2` it is put between its output and the control node |
| `VDD`, `VSS` | supply |

## Topology

| cell | primitive | content |
|---|---|---|
| `ota_pair` | interdigitated pair | `pfet_01v8` input pair, body on the joined sources |
| `ota_pmirror` | ratioed mirror | PMOS units: the bias diode, the tail, the two output-branch sources and the feed of the NMOS cascode bias |
| `ota_nbias` | ratioed mirror | NMOS units: the IBIAS diode and the sink of the PMOS bias diode |
| `ota_fold` | ratioed mirror | the two NMOS fold sources, on the CMFB control node |
| `ota_ncas`, `ota_pcas` | common-gate pair | the NMOS and PMOS cascodes |
| `ota_nweak`, `ota_pweak` | ratioed mirror | the cascode bias diodes. The NMOS diode's second branch feeds the PMOS diode |
| `capmat_cm` | unit-capacitor matrix | `cc` (2 units of 4 um, 70.9 fF) from each output to the control node, `cs` (1 unit, 35.4 fF) switched |
| `tgate_cm` | transmission gate | the eight CMFB switches, `nfet_01v8_lvt` 1.1/0.15 um and `pfet_01v8_lvt` 1/0.35 um |
| `guardring` | guard ring | the cell's outer ring |

The cascode biases are low-voltage ones. Each is a long (L = 8 um), narrow diode whose gate voltage is the cascode's gate-source voltage plus the voltage wanted across the current source below it. The sizing script sizes the diodes for a fold node of 0.35 V and for 0.35 V across the PMOS sources at tt. The NMOS diode is held at the 0.42 um minimum width, so the fold node reaches 0.31 V.

The CMFB switches are their own small transmission gate. The charge that they leave on the 35 fF capacitors moves the output common mode, and with it the input common mode, away from VCM. With the first sizing (15 uA a side), ngspice decks of the `ota_loop` circuit at tt read it 22 mV low with the resonators' `tgate` (8/16 um) and 2 mV low with a `tgate_cm` whose NMOS was 0.5 um, and `make crossings` then read it 10.3 mV low at ff and 85 C with 1.71 V. With 17.5 uA a side and an NMOS of 1.5 um, `signoff run` read it 9.1 mV high at ff. The sign-off's and the crossings' `ota_loop` decks, rerun with the NMOS at 0.75, 1.0 and 1.25 um over tt, ss, ff and the six crossings, gave a largest offset of 8.3, 6.2 and 6.0 mV, the cold corners high and ff_hot low, and 1.1 um lies between the last two. The CMFB's switched capacitor loads each output like 1/(640 kHz x 35.4 fF) = 44 Mohm, which the gain figures below include.

## Sizing

`design/ota_sizing.py` reads `design/ota.toml`: the unit current and the branch currents, the gm/Id aim of each device group at tt, the length of each group (one value for both cascodes), VICM, VCM, the target fold and top voltages, and the first integrator's load. It sizes at tt and predicts at every corner and crossing. Its equations take every device figure from gm/Id tables, not from a square law. `design/gmid.spice` sweeps one `nfet_01v8` and one `pfet_01v8` of W = 5 um at L of 0.15, 0.5, 1, 2, 4 and 8 um, vds of 0.15, 0.25, 0.4, 0.6 and 1.0 V and vsb of 0 and 0.3 V, over vgs from 0.3 to 1.8 V. It reads id, gm, gds, cgg, the drain junction capacitance and vdsat from the models, and the drain current noise at 80 kHz and at 80 MHz (the thermal part) from `.noise`. `python3 design/gmid.py` runs it once for each MOS corner (tt, ss at 85 C, ff at -40 C, ss at -40 C, ff at 85 C, sf and fs at 27 C) and writes `design/gmid/*.txt`, which are committed. A figure between grid points is interpolated in log(id) over vgs, linearly in vds (in log(gds) for gds) and in vsb, and scaled linearly with the width.

The sizes, as written by `python3 design/ota_sizing.py` from the committed input:

| group | device | finger W/L (um) | fingers | current |
|---|---|---|---|---|
| input pair | `pfet_01v8` | 4.71 / 0.5 | 16 a side | 17.5 uA a side, gm/Id 16.5 |
| PMOS sources | `pfet_01v8` | 1.44 / 2 | 2 a unit | 2.5 uA a unit: diode 2, tail 14, output sources 2 and 2, NMOS cascode bias 1 |
| NMOS sources | `nfet_01v8` | 0.76 / 4 | 2 a unit | 2.5 uA a unit: IBIAS diode 2, PMOS bias sink 2, fold sources 9 and 9 |
| NMOS cascodes | `nfet_01v8` | 3.22 / 1 | 4 a side | 5 uA, gm/Id 20 |
| PMOS cascodes | `pfet_01v8` | 3.92 / 1 | 8 a side | 5 uA, gm/Id 16 |
| NMOS cascode bias | `nfet_01v8` | 0.42 / 8 | 2 a unit | 2.5 uA in its diode (1 unit), 5 uA out (2 units) |
| PMOS cascode bias | `pfet_01v8` | 0.87 / 8 | 2 a unit | 5 uA in 4 units |

The supply current is 57.5 uA, against 60 uA for each OTA in the budget, and IBIAS adds 5 uA. Both fold sources have an odd count, so their end dummies each stand between a fold source's drain and the source, and the schematic of `ota_fold` holds them so. Every other mirror has at most one odd branch, and its dummies sit on the source. The script writes each cell's dummies by the nets beside them, and refuses a kind that the cell's schematic does not hold. It writes only the rows that a cell's schematic reads (its `otasize` calls) and `model` and `fingers`, which only the layout reads, and refuses sizes that give a schematic a row it does not read or lack one that it reads, before it writes the file. Units of four NMOS fingers (from a widest `nsource` finger of 0.4, 0.5, 0.6 or 0.75 um, where 0.76 um gives units of two fingers and 0.3 um units of six) and an even fold count (`pair_ua` = 15) both put the fold row's end dummies on the source, which `ota_fold.sch` holds no instance for, so both are refused. A first sizing with 15 uA a side had a time constant of 89.7 ns at ss with the extracted capacitors and switches, over the 80 ns aim, and 17.5 uA brought it to 77.4 ns. The script refuses an input that leaves a device at tt out of saturation (vds below the larger of vdsat and 0.1 V), a current that is zero, negative or not a whole number of units, a length that the tables lack, VICM at or above VCM, and a missing or garbled input file or table.

The script prints at each corner and crossing, with the gain once with the CMFB's switched-capacitor load and once without:

| corner | gain (dB) | without CMFB load (dB) | UGF (MHz) | PM (deg) | tau (ns) | slew (V/us) | swing (V, differential peak) | VICM + Vsg + Vdsat(tail) (V) | VDD (V) | tail (uA) | thermal, flicker, total (nV/sqrt(Hz)) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 72.8 | 76.4 | 8.60 | 82.8 | 48.8 | 0.93 | 0.900 | 1.470 | 1.80 | 34.6 | 15.8, 20.6, 26.0 |
| ss | 73.4 | 77.8 | 7.79 | 82.8 | 53.9 | 0.93 | 0.624 | 1.425 | 1.71 | 34.5 | 18.3, 21.9, 28.6 |
| ff | 73.9 | 77.1 | 10.73 | 82.2 | 39.2 | 0.93 | 1.103 | 1.532 | 1.89 | 34.6 | 12.2, 18.1, 21.8 |
| ss_cold | 74.0 | 77.5 | 10.29 | 82.2 | 40.9 | 0.93 | 0.824 | 1.613 | 1.71 | 34.0 | 12.4, 19.2, 22.9 |
| ff_hot | 72.0 | 75.8 | 7.40 | 83.2 | 56.6 | 0.94 | 0.638 | 1.335 | 1.71 | 34.7 | 19.3, 22.4, 29.5 |
| ss_lowrc | 73.4 | 77.8 | 7.79 | 82.8 | 53.9 | 0.93 | 0.624 | 1.425 | 1.71 | 34.5 | 18.3, 21.9, 28.6 |
| ff_highrc | 73.9 | 77.1 | 10.73 | 82.2 | 39.2 | 0.93 | 1.103 | 1.532 | 1.89 | 34.6 | 12.2, 18.1, 21.8 |
| sf | 73.0 | 76.7 | 8.74 | 82.7 | 48.0 | 0.93 | 0.902 | 1.529 | 1.80 | 34.5 | 15.9, 19.9, 25.5 |
| fs | 72.7 | 76.2 | 8.47 | 82.9 | 49.5 | 0.93 | 0.901 | 1.412 | 1.80 | 34.7 | 15.7, 21.3, 26.4 |

The noise is input-referred and differential at 80 kHz, from the pair, the fold sources and the PMOS sources. The least headroom is at ss and -40 C, where the tail has 97 mV more than its vdsat. The swing holds the resonator outputs' 0.5 V differential peak at every corner. The script takes the integrator's capacitors at their nominal values, so the cap corners do not move its time constant (ss and ss_lowrc print the same).

## Layout

`design/ota.py` draws the cell from the primitives that the schematic names and writes `build/gds/ota.gds`. It takes every row's device, W, L and fingers from `design/ota_sizes.txt` and `capmat_cm` from `loop/capplan.txt`, checks that each row holds the dummies that the sizes file lists, and refuses a sizes file that is missing, garbled or lacks a row. A count that is not a positive whole number (`nan` and `inf` included) and a device, W or L that the row generator would refuse are refused with the file and line. `--plan` takes another capacitor plan, whose `capmat_cm` rows must be those of `capmat_cm.sch`, and every drop of the CMFB onto a join of the matrix must land on it (`doc/capmat.md`, Rows of the plan). `make picture` writes the picture below (`doc/ota_layout.png`) from the built GDS with `design/picture.py`.

![Layout of the OTA](ota_layout.png)

The rows stand one below the other, each centred on the vertical axis in its own guard ring, 2 um tap to tap, so the pair's well (on `tail`) keeps nwell.2a from the VDD wells:

| from the top edge | cell | notes |
|---|---|---|
| 1 | `ota_pair` | turned upside down, so its gate tracks face the top edge and the inputs are short |
| 2 | `ota_pmirror` | |
| 3 | `ota_pweak` | |
| 4 | `ota_pcas` | |
| 5 | `ota_ncas` | |
| 6 | `ota_fold` | 174 um long, which sets the width of the cell |
| 7 | `ota_nweak` | |
| 8 | `ota_nbias` | |
| 9 | PH2 switches | `xsn4`, `xsn3`, `xsp3`, `xsp4`, with a channel above them |
| 10 | PH1 switches | `xsn2`, `xsn1`, `xsp1`, `xsp2`, with a channel below them |
| 11 | `capmat_cm` | turned by 180 degrees, so its joins face the switches and its p half lies at +x |

The schematic's `guardring` is an n+ ring at VDD inside a p+ ring at VSS around the whole cell. Its n-well follows the ring only (`annular=True` of `mosaic.guardring`, 0.215 um past each edge of the tap, so the well is 0.84 um wide as nwell.1 asks) and leaves the NMOS rows on the substrate.

### Routing

The rows keep their met2 tracks. Every net runs on vertical met3 lines at a fixed distance from the axis, one line at -x and its mirror image at +x, and lands on each of its tracks with via2. A differential pair puts its n net at -x and its p net at +x, so each half of the signal path stays on its own side, and a common net takes both lines.

| distance from the axis (um) | nets | tracks |
|---|---|---|
| 1.2 | `foldn`, `foldp` | pair DA/DB, ncas SA/SB, fold D1/D2 |
| 1.2 | `ctrl` | fold G, then down to the CMFB |
| 2.4 | `OUTN`, `OUTP` | pcas DA/DB, ncas DA/DB, then down to the CMFB |
| 3.6 | `vbn2` | pmirror D5, ncas G, nweak G and D1 |
| 4.8 | `topn`, `topp` | pmirror D4/D3, pcas SA/SB |
| 6.0 | `vbp2` | pweak D1, D2 and G, pcas G, nweak D2 |
| 7.2 | `tail` | pair S, pmirror D2 |
| 7.2 | `IBIAS` | nbias D1 and G, then down to the CMFB |
| 8.4 | `INP`, `INN` | pair GA/GB, up to the top edge |
| 8.4 | `vbp` | pmirror D1 and G, nbias D2 |

Both lines of a pair span the tracks of both nets, so where the two nets land on neighbouring tracks of a row (`foldn` on SA and `foldp` on SB, say) the halves differ only in where each via2 sits. `tests/test_ota_layout.py` holds nwell, diffusion, poly, li, met1 to met4, via1, via3 and capm mirror symmetric over all the rows, and within 12 um of the axis over the CMFB outside the matrix's joins, whose p and n halves lie at different heights in `capmat_cm` itself. It holds the via2 cuts of the two halves to the same count and sizes. A source track on the body is lengthened over the row's ring at both ends and joined to it with via1. A track that ends short of a line is lengthened to it over the row's ring, which only the narrow cascodes of the planted fault need.

The eight CMFB switches stand 10 um or more from the axis, so the lines pass between them. The PH2 switches form one row and the PH1 switches another, so each row's CLK and CLKB tracks join into one met2 strip that runs to the left edge as a clock pin. Each switch's A and Y straps are lengthened on met3, up from the PH2 row into the channel above it and down from the PH1 row into the channel below it, where met4 tracks join them to the lines. The lines that reach the matrix (`OUT` at 2.4 um, the top plates of `cs` at 3.6 um, their bottom plates at 4.8 um and `ctrl` at 6.0 um) end on via3 above it, and met4 carries each into the matrix onto its join, through via3 onto a top-plate join and through via3 and via2 onto a bottom-plate join. `ctrl` leaves the rows at 1.2 um and moves to 6.0 um on met4 below the last row, where the n half's join lies clear of the matrix's met4.

met1 straps join the rings of the VDD rows (`ota_pmirror`, `ota_pweak`, `ota_pcas`) and of the VSS rows (`ota_ncas`, `ota_fold`, `ota_nweak`, `ota_nbias`) across the gaps. The `ota_pmirror` and `ota_pweak` rings and the switches' PMOS rings reach the n ring on met1, and the `ota_fold` ring, the switches' NMOS rings and the matrix's VSS bus cross it on met2 to the p ring.

| pin | place |
|---|---|
| `INP`, `INN` | top edge, met3, 8.4 um left and right of the axis |
| `OUTN`, `OUTP` | left and right edges, met4 |
| `VCM`, `IBIAS` | right edge, met4 |
| `PH1`, `PH1B`, `PH2`, `PH2B` | left edge, met2, all below the rows |
| `VDD`, `VSS` | bottom sides of the n and p rings, met1 |

The benches set the control node `ctrl` with `.ic`, because no DC path sets it. When signoff simulates a planted fault it does not match the layout to the schematic, and only nets labelled in the top cell keep their names, so `ctrl` carries a label on its met4 jog.

### Sign-off and extraction

`signoff run signoff/readout.toml` passes drc, lvs ("52 devices and 12 ports match") and pex for `ota`. The cell is 179.53 by 167.12 um (`ota.area_um2` = 30002) with 1410 fF of wiring (`ota.wiring_fF`). The space beside the short rows is empty, because the fold row sets the width.

The wiring of the main nets, summed from the `Cw` lines of `build/extracted/ota.spice` (`signoff extract signoff/readout.toml ota`, summed per net and per pair of nets):

| net | wiring (fF) | largest parts (fF) |
|---|---|---|
| `INP`, `INN` | 22.2, 22.3 | `tail` 11.2, each other 7.7, own fold node 2.8 |
| `foldn`, `foldp` | 72.2, 69.8 | each other 22.8, VSS 23.0 and 19.7, `tail` 13.4 and 12.5 |
| `OUTP`, `OUTN` | 71.7, 72.0 | VSS 27.3 and 26.0, each other 8.1, own `cs` bottom plate 8.0 |
| `csp_bottom`, `csn_bottom` | 32.5, 32.2 | VSS 11.2, own output 8.0, own `cs` top plate 5.1 |
| `ctrl` | 143.9 | VSS 95.3 |
| `tail` | 126.0 | VSS 44.1 |

The 22.8 fF between the fold nodes is the fold row's D1 and D2 tracks, which run side by side over its 174 um, and most of `ctrl`'s load is the same row's gate track. The inputs have no capacitance to a clock, an output or a node of the CMFB in the extracted netlist.

## Benches

`ota_loop` (`xschem/tb_ota_loop.sch`) closes each input onto the opposite output through a bench-side source of VICM - VCM, so the OTA runs in unity differential feedback at its own input common mode, with the CMFB clocked at 640 kHz. Each output carries the first integrator's load, 3.4 pF plus `ch1` in series with the summing node's 4.79 pF (5.23 pF), as bench-side capacitors. The gain is the static error of the closed loop: the change of the differential output over the change of the differential input for steps of plus and minus 50 mV on each side, each averaged over `hold` (2) clock periods after `wait` (16). A further source of `vod0` (0 in the rows) holds the differential output away from zero, so the same deck reads the gain at any output level. Seven tones between the clock's harmonics (2.75 to 31.25 cycles of the clock period, 1.76 to 20 MHz, 4 mV each) then ride on the same sources, and `benches/ota_loop_post.py` takes the loop gain `vod/vid` at each tone over four whole periods and the phase margin where it falls through one. The bench also prints the input common mode and the OTA's supply current. Every source and measurement time is written from the `.param` values of the clock period and of `wait` and `hold`.

`ota_bias` (`benches/ota_bias.spice`) closes the same feedback with the CMFB clocked and no steps or tones, and prints the input common mode, the supply current and the tail current (the drain current of the mirror's tail branch). The extracted netlist renumbers the devices, so this bench reads the tail by its schematic name and runs with `--schematic` only. No row reads it.

`ota_settle` (`xschem/tb_ota_settle.sch`) is the first integrator of resonator 1 with `capmat_res1` and `tgate` switches: `cs1` with bottom-plate sampling on the early phases, `crf` at the summing node, `ch1` in feedback, and `cs2` of the second integrator sampling the output on phase 2. The CMFB refreshes on phase 1. After four periods at rest, it samples the input and takes the opposite DAC level (75 mV differential), and the input is set so that the differential output steps by `1.25 loop_step`. `loop_step` is the largest change that any integrator output makes in one clock in the behavioural loop at its largest stable input, 304.11 mV on resonator 2's second integrator (`doc/loop.md`, Largest step per clock). The study writes it to `loop/settle_step.spice`, which both sign-off configurations include, so the step is 380 mV. The transfer phase lasts four half periods. The circuit cannot know this, so the output where a normal phase 2 begins to fall is the normal period's, and the output just before the long phase's early phase falls is the same circuit fully settled. `tau_ns` comes from the error 200 and 400 ns into the phase. `slew_ns` is the time from the start of the phase until the output moves at least 90% as fast as a linear circuit of that time constant would from the same error. The clocks are PULSE sources written from the period, the gap of 10 ns between phases, the edge of 2 ns and the early phases' lead of 3 ns, and p2's long pulse is a second source in series. A first version read the reference after the early phase had opened the summing node, and the switch's charge moved it by 0.19 mV (0.13% of a 150 mV step).

`ota_ac` (`benches/ota_ac.spice`) is the second method. It runs an AC analysis of the same OTA and load with the loop closed at DC through inductors and opened in AC through capacitors. The clocks are held with the switched capacitors on the outputs, and a servo through an inductor sets the control node at DC only. So its gain lacks the switched capacitor's load. It also prints the differential input noise at 80 kHz from `.noise`, referred to the drive of `INP`, which reaches the differential input whole. No row reads it.

## Results

### After extraction

From `signoff run signoff/readout.toml` on the extracted netlists of the OTA, `capmat_res1` and the switches, which `signoff sim signoff/readout.toml BENCH --corner C` repeats figure for figure. The figures are the rows `ota_gain`, `ota_pm`, `settling` and `ota_icm`. The tables below give the other figures of these runs beside the schematic's.

| corner | gain (dB) | PM (deg) | settling error at 380 mV (%) | input common mode (V) |
|---|---|---|---|---|
| tt | 71.27 | 86.63 | 0.0028 | 0.3061 |
| ss | 69.74 | 86.75 | 0.027 | 0.3037 |
| ff | 72.65 | 86.13 | 0.00071 | 0.3091 |

Every row is met at every corner. `ota_icm` is a row of our own, the bar of 10 mV about VICM that finding 3 of the design review sets, and ff is its closest corner at 9.1 mV.

What the extraction changed, against the schematic runs in the table below:

- The gain is 2.8 to 3.0 dB lower. `ota_ac` on the extracted netlist reads 79.37 dB at tt, as on the schematic, so the OTA's own gain is unchanged and the loss lies in the CMFB's switched load. The bottom-plate nodes of `cs` (`csp_bottom`, `csn_bottom`) are charged to VCM on PH1 and shared with the output on PH2, so every capacitance on them loads the output as `cs` does. The matrix alone holds 16.5 fF of wiring on each of them (`signoff extract signoff/readout.toml capmat_cm`) and the OTA 32.5 fF. A copy of the tt run's extracted netlist with every `Cw` line on these two nodes removed, run by ngspice on the same deck, read 74.11 dB. A trial layout with the lines into the matrix 2 um apart instead of 1.2 um left `csp_bottom` at 32.2 fF, so it was not kept.
- The phase margin is 2.2 to 2.3 degrees lower and the crossover about 2% lower.
- The input common mode is 3.2 to 4.4 mV higher. The control node carries 144 fF of wiring, most of it to VSS, which the CMFB's `cc` divides against.

### Planted fault

`cascode_short` (`tests/faults/cascode_short.patch`) shortens both cascodes from 1 um to 0.15 um in `design/ota.toml`. A 0.15 um pfet cannot reach the PMOS cascode's gm/Id aim of 16 and the script cannot size it at 15 over the corners, so the patch also takes that aim to 14. The build remakes the sizes, the schematics and the layout, and the sizing script then predicts 56.0, 56.2 and 58.4 dB at tt, ss and ff. The faults check of `signoff run signoff/readout.toml` reads 57.88 to 58.76 dB on the extracted layout, all three corners under the 60 dB of `ota_gain`, while the design itself keeps 9.7 dB over the row. The rows of the short cascodes are narrower than the lines over them, so `design/ota.py` lengthens their tracks to the lines, and that copy passes drc and lvs (`signoff run signoff/readout.toml --only drc,lvs` on a patched copy).

### Script against benches

The sizing script's figures (`python3 design/ota_sizing.py`) beside the benches' at each corner (script / schematic / extracted). The schematic column is `signoff sim signoff/readout.toml BENCH --corner C --schematic` and the extracted one the same command without `--schematic`, both run on the benches of this change. The `ota_settle` figures are at the loop's step, with the schematics of the capacitors and switches in the schematic column. `ota_ac`'s gain and noise read the same on both netlists.

| figure | tt | ss | ff |
|---|---|---|---|
| gain with the CMFB load (dB), `ota_loop` | 72.8 / 74.24 / 71.27 | 73.4 / 72.58 / 69.74 | 73.9 / 75.45 / 72.65 |
| gain without the CMFB load (dB), `ota_ac` | 76.4 / 79.37 / 79.37 | 77.8 / 78.35 / 78.35 | 77.1 / 79.22 / 79.22 |
| unity-gain frequency (MHz), `ota_loop` | 8.60 / 8.19 / 8.02 | 7.79 / 7.14 / 7.00 | 10.73 / 10.14 / 9.92 |
| phase margin (deg), `ota_loop` | 82.8 / 88.86 / 86.63 | 82.8 / 88.98 / 86.75 | 82.2 / 88.45 / 86.13 |
| phase margin (deg), `ota_ac` | 82.8 / 86.98 / 84.47 | 82.8 / 87.18 / 84.67 | 82.2 / 86.41 / 83.79 |
| time constant (ns), `ota_settle` | 48.8 / 51.2 / 58.4 | 53.9 / 67.1 / 76.7 | 39.2 / 36.6 / 43.4 |
| input noise at 80 kHz (nV/sqrt(Hz)), `ota_ac` | 26.0 / 26.05 / 26.05 | 28.6 / 29.46 / 29.46 | 21.8 / 21.33 / 21.33 |
| tail (uA), `ota_bias` | 34.6 / 34.38 / | 34.5 / 34.33 / | 34.6 / 34.36 / |
| supply (uA), `ota_loop` | 57.5 / 56.26 / 56.26 | 57.5 / 55.84 / 55.84 | 57.5 / 56.31 / 56.31 |

The script's gain lies within 1.6 dB of `ota_loop` on the schematic and 0.6 to 3.0 dB below `ota_ac`, which lacks the CMFB load. Its phase margin is low by 4 to 6 degrees, because it puts the full gate capacitance of each cascode on the fold and top nodes. Its time constant takes the load at its nominal value and leaves out the switches and the capacitors' parasitics, so it reads low most at ss, where the capacitors are at their high corner, and 7% high at ff on the schematic. The noise is input-referred and differential, from the same devices that the script counts. `tests/test_ota_benches.py` runs the benches at tt and holds these agreements with the tolerances written in it, the input common mode and supply current of `ota_bias` to those of `ota_loop`, the settling step to `1.25 loop_step`, and the slewing time to the hand figure below.

### Settling at the loop's step

`ota_settle` at the loop's step (380 mV) beside the 150 mV step of the earlier bench and the 300 and 450 mV steps about it (`signoff sim signoff/readout.toml ota_settle --corner C [--schematic] [--at step=V]`). Each cell is schematic / extracted, with the schematics of the capacitors and switches in the first figure.

| corner | step (mV) | settling error (%) | tau (ns) | slewing (ns) |
|---|---|---|---|---|
| tt | 150 | 0 / 0.00047 | 51.1 / 60.2 | 35 / 36 |
| tt | 300 | 0.00037 / 0.0015 | 51.2 / 60.3 | 124 / 130 |
| tt | 380 | 0.00068 / 0.0028 | 51.2 / 58.4 | 173 / 188 |
| tt | 450 | 0.0012 / 0.0047 | 52.0 / 60.7 | 215 / 232 |
| ss | 150 | 0.0017 / 0.0076 | 67.2 / 77.7 | 33 / 34 |
| ss | 300 | 0.0040 / 0.015 | 67.2 / 77.6 | 138 / 149 |
| ss | 380 | 0.0072 / 0.027 | 67.1 / 76.7 | 196 / 214 |
| ss | 450 | 0.013 / 0.045 | 71.7 / 84.8 | 239 / 258 |
| ff | 150 | 0 / 0.00007 | 36.2 / 43.4 | 38 / 39 |
| ff | 300 | 0.00010 / 0.00040 | 36.6 / 43.8 | 111 / 116 |
| ff | 380 | 0.00029 / 0.00071 | 36.6 / 43.4 | 153 / 163 |
| ff | 450 | 0.00047 / 0.0011 | 36.3 / 41.8 | 191 / 207 |

The OTA slews on each of these steps. Each output branch carries 5 uA into 5.23 pF, 0.93 V/us a side in the script, so the differential output slews at 1.86 V/us until the error falls to that rate times the time constant. The output first kicks about 30 mV against the step when the switches close. By hand the slewing then lasts (380 + 30 - 1.86 x 51.2) mV / 1.86 V/us = 169 ns at tt on the schematic, against 173 ns. Slewing takes a quarter of the half period at ss after extraction, and the error at 380 mV is 0.027%, a quarter of the `settling` row. At ss after extraction the error grows threefold from 300 to 450 mV, because the slewing eats into the time left for the linear tail.

### Gain against output level

`ota_loop` with its output held at `vod0` reads the gain of the steps 50 mV either side of it (`signoff sim signoff/readout.toml ota_loop --corner ss --at vod0=V`, and `signoff/crossings.toml` for ff_hot, with and without `--schematic`):

| corner, netlist | -0.6 V | -0.4 V | 0 | +0.4 V | +0.6 V |
|---|---|---|---|---|---|
| ss, schematic | 68.34 | 71.72 | 72.58 | 71.73 | 68.35 |
| ss, extracted | 66.57 | 69.07 | 69.74 | 69.07 | 66.55 |
| ff_hot, schematic | 70.56 | 72.34 | 72.99 | 72.33 | 70.54 |
| ff_hot, extracted | 68.25 | 69.54 | 70.04 | 69.53 | 68.22 |

The gain stays above 66.5 dB to 0.6 V of differential output at both corners after extraction, and at ss on the schematic it falls to 53.0 dB at plus and minus 0.8 V, where the output devices leave saturation. The behavioural loop therefore clips its integrators at 0.6 V (`doc/loop.md`, Behavioural model). The largest integrator output of the loop at its largest stable input is 0.39 V.

The gain is read 16 periods after the `.ic`, which sets the outputs to `vod0` but not the CMFB's charge. At ss on the schematic, reading after 4 periods instead gave:

| `vod0` | after 4 periods (dB) | after 16 periods (dB) | difference (dB) |
|---|---|---|---|
| 0 | 72.62 | 72.58 | 0.03 |
| -0.4 V | 71.65 | 71.72 | 0.07 |
| +0.4 V | 71.94 | 71.73 | 0.21 |
| +0.6 V | 69.02 | 68.35 | 0.67 |

So 4 periods suffice only at zero output, and the bench waits 16 (`--at wait=4` repeats the first column).

## Crossings

`make crossings` (`signoff/crossings.sh`) runs `ota_loop` and `ota_settle` on the extracted netlists, and `ota_bias` on the schematic, at the corners of `signoff/crossings.toml` that the specification does not hold (six crossings), `JOBS` runs at a time (3 unless set), one folder each under `build/crossings/`. The figures below are from `make crossings JOBS=3` with the benches of this change, which took 4.6 minutes. `ota_bias` was rerun alone after its window moved to periods 34 to 36, which left its tail current within 0.02 uA.

| crossing | process, VDD, temperature, R and C | gain (dB) | PM (deg) | settling error at 380 mV (%) | tau (ns) | slewing (ns) | input common mode (V) | tail (uA), script |
|---|---|---|---|---|---|---|---|---|
| ss_cold | ss, 1.71 V, -40 C, high | 72.60 | 86.16 | 0.0021 | 56.5 | 234 | 0.3026 | 33.49, 34.0 |
| ff_hot | ff, 1.71 V, 85 C, low | 70.04 | 86.86 | 0.0019 | 61.8 | 149 | 0.3033 | 34.51, 34.7 |
| ss_lowrc | ss, 1.71 V, 85 C, low | 70.56 | 86.73 | 0.0030 | 62.1 | 166 | 0.3050 | 34.33, 34.5 |
| ff_highrc | ff, 1.89 V, -40 C, high | 71.91 | 86.15 | 0.0016 | 52.5 | 217 | 0.3068 | 34.36, 34.6 |
| sf | sf, 1.8 V, 27 C, typical | 71.19 | 86.68 | 0.0029 | 58.7 | 180 | 0.3100 | 34.28, 34.5 |
| fs | fs, 1.8 V, 27 C, typical | 71.41 | 86.59 | 0.0025 | 58.4 | 199 | 0.3037 | 34.46, 34.7 |

Gain, phase margin and settling meet the rows of the specification at every crossing. The input common mode at sf is 0.31003 V, 10.03 mV above VICM and just past the 10 mV of our own row `ota_icm`, which the sign-off holds at tt, ss and ff only. It is listed as `miss:ota_icm_sf` in `signoff/pending`. Read four periods after the `.ic`, as before this change, it gave 0.3070 V there, because the CMFB had not settled. Reading after 32 periods gives the same 0.31003 V as after 16. The tail current is within 1.5% of the script (ss_cold) at every crossing, and the gain is least at ff_hot, as in the script.

## Limitations

- The time constant at ss after extraction is 76.7 ns at the loop's step (77.7 ns at 150 mV), 4% inside the 80 ns aim, so a low IBIAS can take it past the aim. No run with IBIAS moved was made. The script's 53.9 ns leaves out the switches, the capacitors' parasitics and the cap corner.
- The OTA slews for 150 to 234 ns of the 781 ns half period at the loop's step. A larger step, from a plan with larger swings, would need more output branch current.
- The CMFB starts from a control node that no DC path sets. In a transient from the operating point it took about 25 clock periods to bring the outputs to VCM, so the benches set the control node and the outputs with `.ic`.
- The tail current is read on the schematic only (`ota_bias`), because the extracted netlist renumbers the devices. Extraction adds only capacitance, which cannot move a DC current, but the extracted tail current itself is not measured.
- The CMFB offset comes from the switches' charge and leakage, which move apart with temperature, and the layout's parasitics raised it by 3.2 to 4.4 mV. At ff the input common mode is 9.1 mV above VICM, 0.9 mV inside the `ota_icm` row, and at the sf crossing it is 10.03 mV above.
- The wiring of the CMFB's switched bottom-plate nodes costs 2.8 to 3.0 dB of gain. The gain keeps 9.7 dB over its row at ss, but it lies 0.3 dB under the 70 dB aim there.
- The cell takes 30,000 um2, so four OTAs take about 0.12 mm2. The fold row's 40 fingers of L = 4 um stand in one 174 um row, which sets the width, and the space beside the short rows is empty.
