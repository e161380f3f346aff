# OTA

The OTA is a fully differential folded cascode with a PMOS input pair and a switched-capacitor common-mode feedback (CMFB). It runs with its inputs at VICM (0.3 V) and its outputs at VCM (0.9 V). Every bias voltage is made inside the cell from one current into the IBIAS pin, and the CMFB clocks are ports. The schematic `xschem/ota.sch` is drawn only from the symbols of our primitives, and its sizes come from `design/ota_sizes.txt`, which `design/ota_sizing.py` writes from `design/ota.toml`. The layout will read the same file.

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

The supply current is 57.5 uA, against 60 uA for each OTA in the budget, and IBIAS adds 5 uA. Both fold sources have an odd count, so their end dummies each stand between a fold source's drain and the source, and the schematic of `ota_fold` holds them so. Every other mirror has at most one odd branch, and its dummies sit on the source. The script writes each cell's dummies by the nets beside them, and refuses a kind that the cell's schematic does not hold. A first sizing with 15 uA a side had a time constant of 89.7 ns at ss with the extracted capacitors and switches, over the 80 ns aim, and 17.5 uA brought it to 77.4 ns. The script refuses an input that leaves a device at tt out of saturation (vds below the larger of vdsat and 0.1 V), a current that is zero, negative or not a whole number of units, a length that the tables lack, VICM at or above VCM, and a missing or garbled input file or table.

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

## Benches

`ota_loop` (`xschem/tb_ota_loop.sch`) closes each input onto the opposite output through a bench-side source of VICM - VCM, so the OTA runs in unity differential feedback at its own input common mode, with the CMFB clocked at 640 kHz. Each output carries the first integrator's load, 3.4 pF plus `ch1` in series with the summing node's 4.79 pF (5.23 pF), as bench-side capacitors. The gain is the static error of the closed loop: the change of the differential output over the change of the differential input for steps of plus and minus 50 mV on each side, each averaged over two whole clock periods after four. Seven tones between the clock's harmonics (1.76 to 20 MHz, 4 mV each) then ride on the same sources, and `benches/ota_loop_post.py` takes the loop gain `vod/vid` at each tone over four whole periods and the phase margin where it falls through one. The bench also prints the input common mode, the tail current (the mirror branch's drain current) and the OTA's supply current.

`ota_settle` (`xschem/tb_ota_settle.sch`) is the first integrator of resonator 1 with `capmat_res1` and `tgate` switches: `cs1` with bottom-plate sampling on the early phases, `crf` at the summing node, `ch1` in feedback, and `cs2` of the second integrator sampling the output on phase 2. The CMFB refreshes on phase 1. After four periods at rest, it samples the full-scale input (75 mV differential peak) and takes the opposite DAC level, a 150 mV differential step. That transfer phase lasts four half periods. The circuit cannot know this, so the output where a normal phase 2 begins to fall is the normal period's, and the output just before the long phase's early phase falls is the same circuit fully settled. A first version read the reference after the early phase had opened the summing node, and the switch's charge moved it by 0.19 mV (0.13% of the step). `tau_ns` comes from the error 200 and 400 ns into the phase.

`ota_ac` (`benches/ota_ac.spice`) is the second method. It runs an AC analysis of the same OTA and load with the loop closed at DC through inductors and opened in AC through capacitors. The clocks are held with the switched capacitors on the outputs, and a servo through an inductor sets the control node at DC only. So its gain lacks the switched capacitor's load. No row reads it.

## Results

From `signoff run signoff/readout.toml`, on the OTA's schematic with the extracted `capmat_res1`, `tgate`, `tgate_cm` and `capmat_cm` (these items are `ota_gain/schematic`, `ota_pm/schematic` and `settling/schematic`; the time constant is the bench's `tau_ns` in the same runs):

| corner | gain (dB) | PM (deg) | settling error (%) | tau (ns) |
|---|---|---|---|---|
| tt | 74.24 | 88.86 | 0.0005 | 59.9 |
| ss | 72.62 | 88.98 | 0.0073 | 77.4 |
| ff | 75.45 | 88.45 | 0 | 43.1 |

The same runs of `ota_loop` print:

| corner | UGF (MHz) | input common mode (V) | tail (uA) | tail by the script (uA) | supply (uA) |
|---|---|---|---|---|---|
| tt | 8.19 | 0.3022 | 34.38 | 34.6 | 56.26 |
| ss | 7.14 | 0.3013 | 34.33 | 34.5 | 55.84 |
| ff | 10.14 | 0.3043 | 34.36 | 34.6 | 56.31 |

The input common mode is within 4.3 mV of VICM and the tail current within 0.7% of the script at each corner. The supply current excludes IBIAS.

The script's figures beside the benches' at each corner (script / bench):

| corner | gain (dB) | PM (deg) | UGF (MHz) | tau (ns) | tail (uA) | supply (uA) |
|---|---|---|---|---|---|---|
| tt | 72.8 / 74.24 | 82.8 / 88.86 | 8.60 / 8.19 | 48.8 / 59.9 | 34.6 / 34.38 | 57.5 / 56.26 |
| ss | 73.4 / 72.62 | 82.8 / 88.98 | 7.79 / 7.14 | 53.9 / 77.4 | 34.5 / 34.33 | 57.5 / 55.84 |
| ff | 73.9 / 75.45 | 82.2 / 88.45 | 10.73 / 10.14 | 39.2 / 43.1 | 34.6 / 34.36 | 57.5 / 56.31 |

At tt, the three figures for the gain and the phase margin:

| figure | script | `ota_loop` | `ota_ac` |
|---|---|---|---|
| gain with the CMFB load (dB) | 72.8 | 74.24 | |
| gain without the CMFB load (dB) | 76.4 | | 79.37 |
| unity-gain frequency (MHz) | 8.60 | 8.19 | 8.19 |
| phase margin (deg) | 82.8 | 88.86 | 86.98 |

The `ota_ac` figures are from `signoff sim signoff/readout.toml ota_ac --corner tt --schematic`. The script's gain lies within 1.6 dB of `ota_loop` at the three corners (1.4 and 1.6 dB low at tt and ff, 0.8 dB high at ss) and 3.0 dB below `ota_ac` without the CMFB load. The CMFB load takes 3.6 dB in the script and 5.1 dB between the benches. The script's phase margin is 4.2 to 6.3 degrees low, because it puts the full gate capacitance of each cascode on the fold and top nodes. `tests/test_ota_benches.py` runs the three benches at tt and holds these agreements: the crossover of the two benches within 5%, their phase margins within 5 degrees, the CMFB load between 2 and 10 dB, the gains within 3 dB (4 dB without the load) of the script, the input common mode within 10 mV, the tail within 5% of the script, and the time constant within 25% of the script.

`ota_settle` with the schematics of the capacitors and switches as well (`signoff sim signoff/readout.toml ota_settle --corner C --schematic`) reads 0.0001, 0.0017 and 0% with time constants of 51.1, 67.2 and 36.1 ns at tt, ss and ff. The extracted capacitors and switches add their parasitics to the summing node and the outputs and give the figures above. The script's 48.8, 53.9 and 39.2 ns take the load at its nominal values and leave the switches out.

## Crossings

`make crossings` runs both benches at the six crossings of `signoff/crossings.toml`, on the schematics of the OTA, `capmat_res1` and the switches, one folder each under `build/crossings/`. Every figure meets its row:

| crossing | process, VDD, temperature, R and C | gain (dB) | PM (deg) | settling error (%) | tau (ns) | input common mode (V) | tail (uA), script |
|---|---|---|---|---|---|---|---|
| ss_cold | ss, 1.71 V, -40 C, high | 75.48 | 88.60 | 0.0003 | 49.3 | 0.3044 | 33.48, 34.0 |
| ff_hot | ff, 1.71 V, 85 C, low | 72.82 | 88.96 | 0.0001 | 51.3 | 0.2949 | 34.51, 34.7 |
| ss_lowrc | ss, 1.71 V, 85 C, low | 73.79 | 88.97 | 0.0001 | 52.1 | 0.3019 | 34.33, 34.5 |
| ff_highrc | ff, 1.89 V, -40 C, high | 74.44 | 88.47 | 0 | 46.3 | 0.3043 | 34.36, 34.6 |
| sf | sf, 1.8 V, 27 C, typical | 74.14 | 88.85 | 0 | 51.0 | 0.3043 | 34.28, 34.5 |
| fs | fs, 1.8 V, 27 C, typical | 74.62 | 88.87 | 0 | 51.1 | 0.3011 | 34.46, 34.7 |

The input common mode is within 5.1 mV of VICM (ff_hot, low) and the tail current within 1.6% of the script (ss_cold) at every crossing. The gain is least at ff_hot, as in the script.

## Limitations

- The time constant at ss with the extracted capacitors and switches is 77.4 ns, 3% inside the 80 ns aim, so a low IBIAS can take it past the aim. No run with IBIAS moved was made. The script's 53.9 ns leaves out the switches, the capacitors' parasitics and the cap corner.
- The CMFB starts from a control node that no DC path sets. In a transient from the operating point it took about 25 clock periods to bring the outputs to VCM, so the benches set the control node and the outputs with `.ic`.
- The tail current in `ota_loop` is read from the schematic's device (`@m.xdut.xpmirror.xm2...[id]`). The extracted netlist renumbers devices, so the bench must read it another way once the layout exists.
- The CMFB offset comes from the switches' charge and leakage, which move apart with temperature (cold corners high, ff_hot low). The 1.1 um NMOS leaves at most 5.1 mV over the corners and crossings, and a layout's parasitics will move it again.
