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
| `tgate_cm` | transmission gate | the eight CMFB switches, `nfet_01v8_lvt` 0.5/0.15 um and `pfet_01v8_lvt` 1/0.35 um |
| `guardring` | guard ring | the cell's outer ring |

The cascode biases are low-voltage ones. Each is a long (L = 8 um), narrow diode whose gate voltage is the cascode's gate-source voltage plus the voltage wanted across the current source below it. The sizing script sizes the diodes for a fold node of 0.35 V and for 0.35 V across the PMOS sources at tt. The NMOS diode is held at the 0.42 um minimum width, so the fold node reaches 0.31 V.

The CMFB switches are their own small transmission gate. With the resonators' `tgate` (8/16 um) on a 35 fF capacitor, their charge put the output common mode 22 mV below VCM at tt, and so the input common mode 22 mV below VICM. With `tgate_cm` it is 2 mV. The CMFB's switched capacitor loads each output like 1/(640 kHz x 35.4 fF) = 44 Mohm, which the gain figures below include.

## Sizing

`design/ota_sizing.py` reads `design/ota.toml`: the unit current and the branch currents, the gm/Id aim of each device group at tt, the length of each group (one value for both cascodes), VICM, VCM, the target fold and top voltages, and the first integrator's load. It sizes at tt and predicts at every corner and crossing. Its equations take every device figure from gm/Id tables, not from a square law. `design/gmid.spice` sweeps one `nfet_01v8` and one `pfet_01v8` of W = 5 um at L of 0.15, 0.5, 1, 2, 4 and 8 um, vds of 0.15, 0.25, 0.4, 0.6 and 1.0 V and vsb of 0 and 0.3 V, over vgs from 0.3 to 1.8 V. It reads id, gm, gds, cgg, the drain junction capacitance and vdsat from the models, and the drain current noise at 80 kHz and at 80 MHz (the thermal part) from `.noise`. `python3 design/gmid.py` runs it once for each MOS corner (tt, ss at 85 C, ff at -40 C, ss at -40 C, ff at 85 C, sf and fs at 27 C) and writes `design/gmid/*.txt`, which are committed. A figure between grid points is interpolated in log(id) over vgs, linearly in vds (in log(gds) for gds) and in vsb, and scaled linearly with the width.

The sizes, as written by `python3 design/ota_sizing.py` from the committed input:

| group | device | finger W/L (um) | fingers | current |
|---|---|---|---|---|
| input pair | `pfet_01v8` | 4.04 / 0.5 | 16 a side | 15 uA a side, gm/Id 16.5 |
| PMOS sources | `pfet_01v8` | 1.44 / 2 | 2 a unit | 2.5 uA a unit: diode 2, tail 12, output sources 2 and 2, NMOS cascode bias 1 |
| NMOS sources | `nfet_01v8` | 0.76 / 4 | 2 a unit | 2.5 uA a unit: IBIAS diode 2, PMOS bias sink 2, fold sources 8 and 8 |
| NMOS cascodes | `nfet_01v8` | 3.22 / 1 | 4 a side | 5 uA, gm/Id 20 |
| PMOS cascodes | `pfet_01v8` | 3.92 / 1 | 8 a side | 5 uA, gm/Id 16 |
| NMOS cascode bias | `nfet_01v8` | 0.42 / 8 | 2 a unit | 2.5 uA in its diode (1 unit), 5 uA out (2 units) |
| PMOS cascode bias | `pfet_01v8` | 0.87 / 8 | 2 a unit | 5 uA in 4 units |

The supply current is 52.5 uA, against 60 uA for each OTA in the budget, and IBIAS adds 5 uA. The counts keep at most one branch of each mirror odd, so no dummy stands between a drain and the source. The script refuses an input that leaves a device at tt out of saturation (vds below the larger of vdsat and 0.1 V), a current that is zero, negative or not a whole number of units, a length that the tables lack, VICM at or above VCM, and a missing or garbled input file or table.

The script prints at each corner and crossing, with the gain once with the CMFB's switched-capacitor load and once without:

| corner | gain (dB) | without CMFB load (dB) | UGF (MHz) | PM (deg) | tau (ns) | slew (V/us) | swing (V, differential peak) | VICM + Vsg + Vdsat(tail) (V) | VDD (V) | tail (uA) | thermal, flicker, total (nV/sqrt(Hz)) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 72.1 | 76.0 | 7.38 | 83.9 | 56.8 | 0.94 | 0.900 | 1.470 | 1.80 | 29.6 | 17.3, 22.6, 28.5 |
| ss | 72.6 | 77.5 | 6.68 | 83.9 | 62.6 | 0.94 | 0.624 | 1.425 | 1.71 | 29.6 | 20.1, 24.0, 31.3 |
| ff | 73.3 | 76.8 | 9.21 | 83.4 | 45.5 | 0.94 | 1.103 | 1.532 | 1.89 | 29.7 | 13.4, 19.8, 23.9 |
| ss_cold | 73.4 | 77.1 | 8.82 | 83.3 | 47.5 | 0.93 | 0.824 | 1.613 | 1.71 | 29.1 | 13.6, 21.1, 25.1 |
| ff_hot | 71.3 | 75.5 | 6.35 | 84.2 | 65.9 | 0.94 | 0.638 | 1.335 | 1.71 | 29.7 | 21.2, 24.5, 32.4 |
| ss_lowrc | 72.6 | 77.5 | 6.68 | 83.9 | 62.6 | 0.94 | 0.624 | 1.425 | 1.71 | 29.6 | 20.1, 24.0, 31.3 |
| ff_highrc | 73.3 | 76.8 | 9.21 | 83.4 | 45.5 | 0.94 | 1.103 | 1.532 | 1.89 | 29.7 | 13.4, 19.8, 23.9 |
| sf | 72.4 | 76.3 | 7.50 | 83.8 | 55.8 | 0.94 | 0.902 | 1.529 | 1.80 | 29.6 | 17.4, 21.9, 28.0 |
| fs | 72.0 | 75.9 | 7.27 | 84.0 | 57.6 | 0.94 | 0.901 | 1.412 | 1.80 | 29.7 | 17.2, 23.3, 29.0 |

The noise is input-referred and differential at 80 kHz, from the pair, the fold sources and the PMOS sources. The least headroom is at ss and -40 C, where the tail has 97 mV more than its vdsat. The swing holds the resonator outputs' 0.5 V differential peak at every corner. The script takes the integrator's capacitors at their nominal values, so the cap corners do not move its time constant (ss and ss_lowrc print the same).

## Benches

`ota_loop` (`xschem/tb_ota_loop.sch`) closes each input onto the opposite output through a bench-side source of VICM - VCM, so the OTA runs in unity differential feedback at its own input common mode, with the CMFB clocked at 640 kHz. Each output carries the first integrator's load, 3.4 pF plus `ch1` in series with the summing node's 4.79 pF (5.23 pF). The gain is the static error of the closed loop: the change of the differential output over the change of the differential input for steps of plus and minus 50 mV on each side, each averaged over two whole clock periods after four. Seven tones between the clock's harmonics (1.76 to 20 MHz, 4 mV each) then ride on the same sources, and `benches/ota_loop_post.py` takes the loop gain `vod/vid` at each tone over four whole periods and the phase margin where it falls through one. The bench also prints the input common mode, the tail current (the mirror branch's drain current) and the OTA's supply current.

`ota_settle` (`xschem/tb_ota_settle.sch`) is the first integrator of resonator 1 with `capmat_res1` and `tgate` switches: `cs1` with bottom-plate sampling on the early phases, `crf` at the summing node, `ch1` in feedback, and `cs2` of the second integrator sampling the output on phase 2. The CMFB refreshes on phase 1. After four periods at rest, it samples the full-scale input (75 mV differential peak) and takes the opposite DAC level, a 150 mV differential step. That transfer phase lasts four half periods. The circuit cannot know this, so the output where a normal phase 2 begins to fall is the normal period's, and the output just before the long phase's early phase falls is the same circuit fully settled. A first version read the reference after the early phase had opened the summing node, and the switch's charge moved it by 0.19 mV (0.13% of the step). `tau_ns` comes from the error 200 and 400 ns into the phase.

`ota_ac` (`benches/ota_ac.spice`) is the second method. It runs an AC analysis of the same OTA and load with the loop closed at DC through inductors and opened in AC through capacitors. The clocks are held with the switched capacitors on the outputs, and a servo through an inductor sets the control node at DC only. So its gain lacks the switched capacitor's load. No row reads it.

## Results

From `signoff run signoff/readout.toml`, on the OTA's schematic with the extracted `capmat_res1` and `tgate` (these items are `ota_gain/schematic`, `ota_pm/schematic` and `settling/schematic`):

| corner | gain (dB) | PM (deg) | settling error (%) | tau (ns) |
|---|---|---|---|---|
| tt | 73.57 | 89.10 | 0.0023 | 69.3 |
| ss | 71.90 | 89.22 | 0.0271 | 89.7 |
| ff | 74.80 | 88.76 | 0.0000 | 49.8 |

From `signoff sim signoff/readout.toml ota_loop --corner C --schematic`:

| corner | UGF (MHz) | input common mode (V) | tail (uA) | tail by the script (uA) | supply (uA) |
|---|---|---|---|---|---|
| tt | 7.06 | 0.2982 | 29.47 | 29.6 | 51.35 |
| ss | 6.13 | 0.2985 | 29.43 | 29.6 | 50.94 |
| ff | 8.77 | 0.2981 | 29.46 | 29.7 | 51.41 |

The input common mode is within 2 mV of VICM and the tail current within 0.8% of the script at each corner. The supply current excludes IBIAS.

At tt, the three figures for the gain and the phase margin:

| figure | script | `ota_loop` | `ota_ac` |
|---|---|---|---|
| gain with the CMFB load (dB) | 72.1 | 73.57 | |
| gain without the CMFB load (dB) | 76.0 | | 79.05 |
| unity-gain frequency (MHz) | 7.38 | 7.06 | 7.06 |
| phase margin (deg) | 83.9 | 89.10 | 87.49 |

The `ota_ac` figures are from `signoff sim signoff/readout.toml ota_ac --corner tt --schematic`. The script reads the gain 1.5 to 3 dB low, mostly from the output resistance of the cascoded branches (4 to 5 dB from the CMFB load in both). Its phase margin is 4 to 5 degrees low, because it puts the full gate capacitance of each cascode on the fold and top nodes.

`ota_settle` at tt, ss and ff with the schematic's capacitors (`signoff sim signoff/readout.toml ota_settle --corner C --schematic`) read 0.0003, 0.0076 and 0% with time constants of 59.0, 77.8 and 41.5 ns. The extracted capacitors and switches add their parasitics to the summing node and the outputs, and give the 69.3, 89.7 and 49.8 ns above.

## Crossings

`make crossings` runs both benches on the schematic at the six crossings of `signoff/crossings.toml`, in `build/crossings/`. Every figure meets its row:

| crossing | process, VDD, temperature, R and C | gain (dB) | PM (deg) | settling error (%) | tau (ns) | input common mode (V) | tail (uA), script |
|---|---|---|---|---|---|---|---|
| ss_cold | ss, 1.71 V, -40 C, high | 74.79 | 88.88 | 0.0002 | 57.0 | 0.3020 | 28.71, 29.1 |
| ff_hot | ff, 1.71 V, 85 C, low | 72.27 | 89.20 | 0.0004 | 59.5 | 0.2901 | 29.59, 29.7 |
| ss_lowrc | ss, 1.71 V, 85 C, low | 73.15 | 89.20 | 0.0005 | 60.3 | 0.2983 | 29.43, 29.6 |
| ff_highrc | ff, 1.89 V, -40 C, high | 73.73 | 88.77 | 0.0001 | 53.5 | 0.2987 | 29.46, 29.7 |
| sf | sf, 1.8 V, 27 C, typical | 73.38 | 89.09 | 0.0002 | 58.9 | 0.2992 | 29.39, 29.6 |
| fs | fs, 1.8 V, 27 C, typical | 74.00 | 89.11 | 0.0004 | 59.1 | 0.2969 | 29.54, 29.7 |

At ff_hot the input common mode is 9.9 mV below VICM, within the 10 mV by 0.1 mV. The tail current is within 1.4% of the script at every crossing.

## Limitations

- The time constant at ss with the extracted capacitors and switches is 89.7 ns, over the 80 ns aim, although the error (0.027%) meets the 0.1% row by a factor of 3.7. The script's 62.6 ns leaves out the switches, the capacitors' parasitics and the cap corner. More current in the pair is the remedy, within the 7.5 uA left of the 60 uA budget.
- The CMFB starts from a control node that no DC path sets. In a transient from the operating point it took about 25 clock periods to bring the outputs to VCM, so the benches set the control node and the outputs with `.ic`.
- The tail current in `ota_loop` is read from the schematic's device (`@m.xdut.xpmirror.xm2...[id]`). The extracted netlist renumbers devices, so the bench must read it another way once the layout exists.
