# Comparator

The one-bit quantizer is a StrongARM latch followed by an SR latch of NAND gates. It decides the sign of the passive summer's node `y` as the latch clock rises, where 1e falls in the timing diagram of `doc/loop.md`, and holds the bit for a whole period, so DOUT is valid at the next rising edge of CLK. The latch has no static bias. Its current is the charge of its own nodes, so the modulator's bias mirror needs no branch for it.

| port | direction | notes |
|---|---|---|
| `INP`, `INN` | input | the summer's two nodes, reset to VCM (0.9 V) on 2e |
| `LATCH` | input | low resets the latch, the rising edge decides |
| `BIT`, `BITB` | output | BIT is high when INP was above INN at the edge, and holds until the next decision |
| `VDD`, `VSS` | supply | 1.8 V |

## Circuit

The summer's node sits at VCM, so the input pair is NMOS, which has about 0.4 V of overdrive there. With LATCH low four PMOS devices reset DN, DP, OUTN and OUTP to VDD, and the tail is off. As LATCH rises the tail pulls the pair's sources down. The pair discharges DN and DP, the side with the higher input faster, until the NMOS latch turns on, and the cross-coupled NMOS and PMOS pairs regenerate OUTN and OUTP to opposite rails. INP above INN pulls OUTN low.

| device | sizes row | W/L (um) | fingers | drain | gate | source |
|---|---|---|---|---|---|---|
| tail | `cmp_tail` | 1 / 0.15 | 2 | tail | LATCH | VSS |
| input pair | `cmp_pair` | 2 / 0.5 | 4 a side | DN, DP | INP, INN | tail |
| NMOS latch | `cmp_nlatch` | 1 / 0.15 | 2 a side | OUTN, OUTP | OUTP, OUTN | DN, DP |
| PMOS latch | `cmp_platch` | 1 / 0.15 | 2 a side | OUTN, OUTP | OUTP, OUTN | VDD |
| reset | `cmp_reset` | 1 / 0.15 | 1 each | OUTN, OUTP, DN, DP | LATCH | VDD |

The sizes are in `design/comparator_sizes.txt`, written by hand and read by the schematic and the layout. The dummies of the rows are listed under Layout below.

Each latch output drives an `inv1`, then a second `inv1`, then one input of a NAND latch (`doc/logic.md`). Q is set by OUTN falling and QB by OUTP falling, and during the reset both NAND inputs are high, so the latch holds. An `inv4` on each NAND output gives BIT and BITB and keeps the load of the next stage off the latch. The two inverters are there for the offset. The first draft drove the NANDs straight from OUTN and OUTP. A NAND input's capacitance depends on the state of the NAND's other input (its inner node is either held at VSS or floating), so the latch output on the side of the held bit carried more capacitance, and a probe deck of the same devices at tt decided +20 mV wrongly after a negative bit. Through the inverters both outputs see the same load, because both are reset high before every decision.

## The comparator bench

`xschem/tb_comparator.sch` (bench `comparator`) drives the inputs as the modulator will. The summer's capacitors are the `capmat_ff` cell, with `cff` and `cr2` of each half joined at the comparator input, their bottom plates driven through 100 ohm and their top plates reset to VCM on 2e by the project's `tgate`. In each period the bottom plates step by k times half the wanted input, where k = 1.062 undoes the division by the top plates' own 75.9 fF to VSS (`doc/capmat.md`, Passive summer). The latch clock falls where phase 1 rises and rises where 1e falls, 766 ns into the period, with the clock edges of the OTA's benches (period 1.5625 us, gap 10 ns, edges 2 ns, lead 3 ns). BIT and BITB each carry 100 fF.

Nine periods decide, in order, -1 mV, +1 mV twice, -1 mV twice, +300 mV, -1 mV, -300 mV and +1 mV, numbered 0 to 8. Decisions 1, 3, 5, 6 and 8 change the held bit, and decisions 2, 4 and 7 keep it, so an input of 1 mV of either sign both changes and keeps the bit. Decisions 6 and 8 follow a large input of the other sign, so a decision that follows the one before shows as memory. Decision 0 starts from the state that the SR latch takes at power-up, which was low in every run below, so it keeps the bit.

Every decision is timed and its bit is read. For each decision the deck prints:

- the delay from LATCH crossing half the supply to OUTN and OUTP differing by 90% of the supply, so a decision that keeps the bit is timed too,
- where the bit changes, the delays from the same edge to BIT and to BITB crossing half the supply, each on its own,
- BIT just before the latch edge, and BIT and BITB at the end of the period, as fractions of the supply,
- the input at the latch edge, and the largest move of the inputs from just before the edge until the reset, differential and common mode.

The latch outputs are probed inside the cell as `v(xcmp.outn)` and `v(xcmp.outp)`. The extracted netlist keeps both names, so the same lines run on the schematic and on the layout.

ngspice leaves a vector as it was when a measure fails, so every measure and every vector derived from one carries the number of its decision. A decision whose measure fails therefore prints no figure of it, and nothing from an earlier decision takes its place. By signoff's rules a failed measure that other lines use voids the run, and the post script refuses it as well.

`benches/comparator_post.py` reads the count of decisions that the deck prints and refuses a run in which any decision lacks a figure, prints one twice or prints one that is not a finite number. A bit counts only within 10% of a rail (below 0.1 or above 0.9 of the supply), and any level in between refuses the run, naming the decision. The script also refuses a decision whose BIT and BITB end on the same rail, whose bit before the edge is not the bit of the decision before, that changes the bit without both the BIT and the BITB delay or keeps it with either, whose input has the wrong sign, or whose delay is not after the edge. A run with no decision of either sign, none after a large input or no input that repeats the sign of the one before is refused too. It then prints the figures below.

| figure | meaning |
|---|---|
| `delay_ns` | worst delay of every decision, at the latch outputs and, where the bit changes, at the later of BIT and BITB, the `decision` row (at most 100 ns) |
| `delay_latch_ns` | worst delay at the latch outputs |
| `delay_latch_flip_ns`, `delay_latch_repeat_ns` | worst delay at the latch outputs of the decisions that change the bit and of those that keep it |
| `delay_bit_ns` | worst delay at BIT or BITB, of the decisions that change the bit |
| `delay_pos_ns`, `delay_neg_ns` | worst delay of the positive and of the negative inputs |
| `flips`, `repeats` | decisions that changed the bit and that kept it |
| `wrong`, `memory` | decisions that went the wrong way, and those of them that follow a large input, held at zero by the rows `comparator_wrong` and `comparator_memory` at every corner |
| `vin_mv` | least input at a latch edge |
| `kick_mv`, `kick_cm_mv` | largest differential and common-mode kickback on the inputs |
| `idd_ua` | mean VDD current over periods 1 to 8, the bit loads included, printed by the deck |

A run that decides every input right both changes and keeps the bit, so `delay_bit_ns`, `delay_latch_flip_ns` or `delay_latch_repeat_ns` can be missing only from a run that the `wrong` row already fails.

The deck runs with a largest step of 0.05 ns and a current tolerance (`abstol`) of 100 pA. With steps of 0.1 ns ngspice decided inputs of 1 and 10 mV wrongly at tt, ss and ff. The kit's MOSFETs split their channel charge 40/60 (`xpart = 0`), so the charge of a switch that is on with no voltage across it jumps as that voltage changes sign between iterations. At an edge of LATCH or 2e the solver then cut its step to nothing and stopped with a timestep too small, at some corners and steps, with the kit's 1 pA default. With 100 pA, twelve schematic runs (tt, ss and ff, 1 and 10 mV, steps of 0.05 and 0.02 ns) all finished and decided every input right.

### Tests of the bench

`tests/test_comparator_post.py` runs the post script on a recorded schematic run (`tests/cases/comparator_post/decisions.txt`) with single lines changed. It holds a level just inside and just outside each 10% band at both rails, for the bit before the edge, BIT and BITB, unequal delays in both orders (latch outputs against BIT, BIT against BITB, a decision that changes the bit against one that keeps it), and the refusal of a missing or garbled figure, a missing or wrong count and each of the refusals above.

`tests/test_comparator_bench.py` runs the bench's own lines in two ways.

- It takes the parameters and the `.control` block from the netlisted bench `build/bench/comparator.spice` and runs them with ngspice on synthetic waveforms of the latch outputs, BIT and BITB (`tests/cases/comparator_bench/replay_*.txt`). A sequence with known delays reads them back to within 5 ps. When the latch outputs of decision 1 stay together, the deck prints no latch delay for it and the post script refuses the run. When only BIT or only BITB of decision 1 changes, the post script refuses the run too.
- It replaces the comparator in the deck and cells of a schematic run of the bench at tt, at its own step and VCM, with a comparator of B-sources (`tests/cases/comparator_bench/behavioural.spice`) and runs ngspice directly. signoff supplies the cells itself, so it cannot take the replacement. The honest model decides every input right. One that leans 5 mV toward its held bit reads wrong 5 and memory 2, one that ignores its input and changes the bit every time reads wrong 5 and memory 1, and one that leans 5 mV away from its held bit reads wrong 2 and memory 0, which only the decisions that keep the bit catch. All three fail the rows (`.venv/bin/python -m pytest -q tests/test_comparator_bench.py`).

## Results

From `signoff sim signoff/readout.toml comparator --corner C --out build/cmp_C` for C in tt, ss and ff (extracted netlists of `comparator`, `capmat_ff` and `tgate`), read from `spec/comparator/C/post.log` and `run.log` of each folder. The schematic row is from the same command with `--schematic` at tt. Delays are in ns.

| netlist, corner | delay_ns | delay_latch_flip_ns | delay_latch_repeat_ns | delay_bit_ns | delay_pos_ns | delay_neg_ns |
|---|---|---|---|---|---|---|
| extracted, tt | 1.722 | 1.405 | 1.409 | 1.722 | 1.643 | 1.722 |
| extracted, ss | 2.240 | 1.822 | 1.826 | 2.240 | 2.070 | 2.240 |
| extracted, ff | 1.345 | 1.102 | 1.106 | 1.345 | 1.310 | 1.345 |
| schematic, tt | 0.831 | 0.660 | 0.658 | 0.831 | 0.831 | 0.831 |

| netlist, corner | vin_mv | kick_mv | kick_cm_mv | idd_ua | flips | repeats | wrong | memory |
|---|---|---|---|---|---|---|---|---|
| extracted, tt | 0.969 | 7.96 | 10.57 | 0.269 | 5 | 4 | 0 | 0 |
| extracted, ss | 0.979 | 6.70 | 9.57 | 0.269 | 5 | 4 | 0 | 0 |
| extracted, ff | 0.957 | 9.57 | 11.58 | 0.274 | 5 | 4 | 0 | 0 |
| schematic, tt | 1.048 | 9.95 | 11.15 | 0.164 | 5 | 4 | 0 | 0 |

The latch-output delays of single decisions, from the `delay_latch_ns_N` lines of the same run logs, show where the time goes:

| netlist, corner | +1 mV, changes (1) | +1 mV, keeps (2) | -1 mV, changes (3) | -1 mV, keeps (4) | first, -1 mV (0) | 300 mV (5, 7) |
|---|---|---|---|---|---|---|
| extracted, tt | 1.317 | 1.317 | 1.405 | 1.405 | 1.409 | 0.758, 0.760 |
| extracted, ss | 1.636 | 1.636 | 1.822 | 1.822 | 1.826 | 0.977, 0.980 |
| extracted, ff | 1.065 | 1.065 | 1.102 | 1.102 | 1.106 | 0.563, 0.570 |
| schematic, tt | 0.656 | 0.656 | 0.656 | 0.656 | 0.658 | 0.410, 0.410 |

- Every corner decides every input right, both where the bit changes and where it is kept, and no decision after a large input follows it. The `decision` row holds with a margin of about 45, and the `comparator_wrong` and `comparator_memory` rows hold at zero.
- A decision that keeps the bit takes as long at the latch outputs as one of the same input that changes it, to the picosecond. The held bit does not reach the latch, as the two inverters on each output intend.
- The extraction doubles the delay at the latch outputs as well as at BIT (0.66 against 1.41 ns at tt), because each latch output gains 14.4 fF of wiring against 6.0 fF of device capacitance.
- Negative decisions are slower after extraction by 0.09 ns at tt, 0.19 ns at ss and 0.04 ns at ff, and equal on the schematic. The latch outputs already carry the whole difference, and the path from them to BIT adds about 0.32 ns at tt to both signs. The difference therefore lies in the latch's own layout, not in the output path. OUTN and OUTP have the same wiring capacitance (Layout), and we have not found the cause.
- The input at the latch edge reads 0.96 to 0.98 mV after extraction, below the 1 mV of the row, because the extracted summer and switch add capacitance that k does not undo. The row is therefore met with a smaller input than it names.
- The kickback is the charge of the pair's gates as the tail pulls their sources down. Most of it is common mode and returns to VCM at the reset. The largest differential kickback comes from the 300 mV decisions, 2.3 to 3.3% of their input. The 1 mV decisions read 1.9 to 2.5 mV after extraction, two to 2.6 times their input. It does not change the decision, which is taken by then.
- The current is that of the latch's nodes and the 100 fF bit loads. The loads alone take 0.1 pF x 1.8 V on each of the five bit changes in periods 1 to 8 (12.5 us), or 0.072 uA, so the comparator takes about 0.20 uA against its budget of 10 uA.
- One extracted run of nine decisions took 99 s (tt, 94 s of CPU, with the ss and ff runs beside it). The schematic run took 37 s beside one other run.

## Crossings

`make crossings` runs the comparator bench on the extracted netlists at the six crossings of `signoff/crossings.toml` that the specification does not hold, with the OTA's benches (`doc/ota.md`, Crossings). The figures below are from `signoff sim signoff/crossings.toml comparator --corner C --out build/crossings/comparator-C` for each crossing, run three at a time as `signoff/crossings.sh` runs them, with the bench of nine decisions. Delays are in ns.

| crossing | process, VDD, temperature, R and C | delay_ns | delay_latch_flip_ns | delay_latch_repeat_ns | delay_bit_ns | delay_pos_ns | vin_mv | kick_mv | kick_cm_mv | idd_ua | flips | wrong | memory |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | ss, 1.71 V, -40 C, high | 2.423 | 1.940 | 1.936 | 2.423 | 2.250 | 0.979 | 7.00 | 7.95 | 0.240 | 5 | 0 | 0 |
| ff_hot | ff, 1.71 V, 85 C, low | 1.571 | 1.278 | 1.266 | 1.571 | 1.480 | 0.957 | 8.50 | 13.38 | 0.797 | 6 | 0 | 0 |
| ss_lowrc | ss, 1.71 V, 85 C, low | 2.250 | 1.830 | 1.835 | 2.250 | 2.064 | 0.956 | 8.18 | 12.30 | 0.269 | 5 | 0 | 0 |
| ff_highrc | ff, 1.89 V, -40 C, high | 1.350 | 1.103 | 1.106 | 1.350 | 1.310 | 0.980 | 8.03 | 9.05 | 0.274 | 5 | 0 | 0 |
| sf | sf, 1.8 V, 27 C, typical | 1.590 | 1.250 | 1.246 | 1.590 | 1.484 | 0.969 | 7.99 | 11.20 | 0.261 | 5 | 0 | 0 |
| fs | fs, 1.8 V, 27 C, typical | 1.910 | 1.640 | 1.661 | 1.910 | 1.850 | 0.968 | 7.85 | 10.00 | 0.289 | 5 | 0 | 0 |

The slowest decision is at ss and -40 C (2.42 ns), and every crossing decides every input right, where the bit changes and where it is kept, with no memory. At ff_hot the SR latch came up high at power-up, so decision 0 changed the bit there and the run has six flips and three repeats. At ff and 85 C the current rises to 0.80 uA, which is leakage.

## Input common mode

The summer's top plates are reset to VCM on 2e, so the `vcm` parameter of the comparator bench sets the common mode at which the comparator decides (`--at vcm=V` moves the reset level and the drive of the bottom plates together). Finding 22 of the design review reads two wrong decisions, one of them after a large input, at ss with `vcm` at 1.05 V. We traced them to an offset of the extracted latch, worked out the common-mode range that the modulator presents, and hold the bench beyond both ends of it with rows of our own.

### Cause

The extracted comparator has an offset that favours a high bit and grows with the input common mode. DN and DP carry unequal wiring (Layout, Sign-off and extraction). DN has 0.73 fF more to `tail` and DP has 0.64 fF more to VSS. Each extra capacitance slows its own node, but the tail node falls together with DN and DP while the pair integrates, so DN's extra coupling to it loads DN less than DP's extra capacitance to VSS loads DP. DN then falls first and pulls OUTN low, as a positive input would. With plain sources and each trial started from the reset state, `comparator_offset` reads (`signoff sim signoff/readout.toml comparator_offset --corner C --at vcm=V`, a negative offset decides high with INP below INN):

| `vcm` (V) | 0.70 | 0.75 | 0.80 | 0.85 | 0.90 | 0.95 | 1.00 | 1.05 | 1.10 | 1.15 | 1.20 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt (mV) | -0.34 | | | | -0.71 | | | -1.03 | | | -1.28 |
| ss (mV) | -0.49 | -0.57 | -0.69 | -0.82 | -0.95 | -1.08 | -1.21 | -1.33 | -1.45 | -1.56 | |
| ff (mV) | -0.18 | | | | -0.44 | | | -0.67 | | | -0.83 |

In the comparator bench the inputs are not at `vcm` when the latch rises. At ss and 1.05 V the tgate's channel charge raises both inputs by 4.0 mV as 2e opens. LATCH falls 23 ns later, and as DN, DP, OUTN and OUTP return to VDD their coupling into the floating inputs raises both by a further 10.7 mV. They drift up by 1.0 mV more before the latch edge, where they sit at 1.0657 V (`vc0` of the bench's log), and the -1 mV decisions arrive as -0.980 mV. That is within the offset there, so they are read high. The +1 mV and 300 mV decisions are right.

The reset is complete. The `tgate` reads 0.72 kohm at 1.05 V at ss (1.71 V, 85 C), 0.60 kohm at 0.9 V and at most 0.73 kohm between 0.6 and 1.4 V (a DC sweep of the extracted cell with 1 mV across it, from the folder of the run below). With the summer's 1.33 pF this is a time constant of about 1 ns against the 754 ns of 2e. At the end of every reset, after the 300 mV inputs too, the top plates' common mode is 1.05 V within 0.5 uV and their difference is below 0.1 nV.

The runs below are at ss on the extracted netlists, with the bench's order of inputs. The first is `signoff sim signoff/readout.toml comparator --corner ss --at vcm=1.05 --out build/icm_ss_1.05`, which took 71 s. The others are probe decks run by ngspice with the header and `cells.spice` of that run's folder, each with the one change named. The unchanged probe reproduces the first run's input at the latch edge within 0.01 uV and `vc0` within 6 uV. The levels of the common mode at 2e, at LATCH falling and at the edge above are from that probe and from the one with the ideal switch, which reads no step at 2e and the same 10.7 mV at LATCH falling.

| run | inputs at the latch edge (V) | input of the -1 mV decisions (mV) | wrong |
|---|---|---|---|
| bench, summer reset to 1.05 V by the `tgate` | 1.0657 | -0.980 | 2 |
| plain sources at 1.05 V | 1.0500 | -0.980 | 0 |
| plain sources at 1.0657 V | 1.0657 | -0.980 | 2 |
| summer reset by an ideal switch of 100 ohm | 1.0618 | -0.993 | 0 |
| summer reset by four `tgate` in parallel | 1.0718 | -0.942 | 2 |
| summer reset to 0.9 V, bottom plates raised by 150 mV times k after the reset | 1.0592 | -0.972 | 2 |
| bench with the couplings of DN and DP to `tail` and to VSS each set to the mean of the two | 1.0657 | -0.980 | 0 |

Plain sources decide right at 1.05 V and wrong at 1.0657 V, the level that the summer presents, so the summer matters only through the common mode that it adds. A stronger reset fails, since its channel charge raises the inputs further, and a reset to 0.9 V with the inputs brought up to 1.06 V fails too, so neither the switch nor its level is the cause. The last run isolates it: with DN and DP balanced in the extracted netlist, and nothing else changed, the bench decides right. `comparator_offset` on the balanced netlist reads -0.07, -0.10 and -0.09 mV at 0.75, 1.05 and 1.15 V, against -0.57, -1.33 and -1.56 mV as drawn. Balancing only the couplings to `tail` gives -3.34 mV at 1.05 V, and only those to VSS +1.92 mV, so the two imbalances pull in opposite directions and leave -1.33 mV between them.

The latch nodes of the second decision (-0.98 mV) show the same in the probe of the first run and of the last. Before the edge the pair's sources (`tail`) float at 0.703 V and DN and DP sit at VDD. After the edge the tail device holds `tail` at 0.21 to 0.18 V, in triode, while the saturated pair pulls DN and DP down from 1.5 to 0.9 V. As drawn, DN is 11.1 mV below DP when their mean passes 1.5 V and 5.2 mV below at 0.9 V, so OUTN falls and the bit is high. Balanced, DN is 1.9 and 4.9 mV above DP at the same points, so the bit is low. The inputs' common mode falls by 11.7 mV after the edge (`kick_cm_mv`), and their difference moves by 1.6 mV (`kick_mv`).

The bench's repeated decisions show less offset than `comparator_offset`, which decides once from the operating point. Probe decks with the bench's summer and sequences of small inputs, each after a +1 mV decision, read high down to -0.59 mV and low from -0.69 mV at 0.9 V, and high down to -0.98 mV and low from -1.03 mV at 1.05 V (inputs at the latch edge, ss). We did not trace the difference between the two benches.

### Range

The summer's node holds VCM when 2e opens, with `cff`'s bottom plate on x1 of the last period and `cr2`'s bottom plate on the VCM pin. At the latch edge `cff`'s bottom plate holds the new x1 and `cr2`'s the other half's x2. Each bottom plate's move reaches the top plates scaled by its capacitor's share of the node, 0.538 for `cff` and 0.384 for `cr2` at ss (7/12 and 5/12 of `vin/k`, the rest being the top plates' own 75.9 fF, the switch and the comparator). So x1's common mode reaches the comparator only as far as it changes between 2e and the latch edge, and its absolute level does not. `cr2`, though, passes the whole common-mode error of x2, because its bottom plate moves from the VCM pin to x2.

The OTA's output common mode is set by its CMFB against VCM. In `ota_loop` the feedback shift is VICM - VCM, so the output common mode lies as far from VCM as the input common mode (`ota_icm`) lies from VICM (0.3 V). `ota_icm` holds that within 10 mV, and the extracted OTA reads +2.6 to +10.03 mV over tt, ss, ff and the six crossings (`doc/ota.md`, After extraction and Crossings). The change of an OTA's output common mode between its hold phase and the end of its transfer phase is not held by any row. A probe of `ota_settle` (`signoff sim signoff/readout.toml ota_settle --corner C`, its deck with measures of `(v(outp) + v(outn))/2` added, tt, ss and ff) read -1.37 to +2.21 mV, with the CMFB still settling from the deck's initial condition and across the 380 mV step. We take x1's change within plus and minus 2.21 mV, and bound it by the whole 20 mV width of the `ota_icm` bar for the range that the rows hold.

| part | low (mV) | high (mV) | source |
|---|---|---|---|
| VCM pin | 900 | 900 | Ports of the modulator |
| x2's common-mode error through `cr2` (0.384) | -3.8 | +3.8 | `ota_icm` bar of 10 mV |
| x1's common-mode change through `cff` (0.538) | -1.2 | +1.2 | `ota_settle` probe, at most 2.21 mV |
| reset level, the bench's `vcm` | 895.0 | 905.0 | sum of the above |
| reset level with x1 changing by up to 20 mV | 885.4 | 914.6 | `cff` share times the `ota_icm` bar's width |
| reset charge and the latch's reset kick | +11.1 | +11.6 | `vc0 - vcm` of the bench at 0.9 V, tt, ss and ff |
| kickback of the decision | -13.0 | 0 | `kick_cm_mv`, largest at ff_hot (Crossings) |

At 0.9 V the bench's inputs sit at 0.9111 V (ss), 0.9116 V (tt) and 0.9114 V (ff) at the latch edge (`signoff sim signoff/readout.toml comparator --corner C --at vcm=0.9`). The reset charge and the latch's reset kick grow with the level, from 8.5 to 9.0 mV at 0.83 V to 13.3 to 14.6 mV at 0.97 V. The bench makes both of them, and the kickback, in every run, so the rows set only the reset level.

### Rows and edges

`comparator_delay_cm`, `comparator_wrong_cm` and `comparator_memory_cm` in `signoff/readout.toml` hold the bench's `delay_ns` (at most 100 ns, as `decision`), `wrong` and `memory` (both at most 0) with the reset level at 0.83 V and at 0.97 V. These lie 55 mV beyond the bounded range and 65 mV beyond the range of the table's first three parts. `signoff run signoff/readout.toml -j 5` ran the bench of nine decisions at 0.9 V, 0.83 V and 0.97 V at each corner on the extracted netlists and met every row. The inputs' common mode at the latch edges (`vc0_N` of its `run.log`) spans the column below over the nine decisions.

| corner | `delay_ns` at 0.83 V | `delay_ns` at 0.97 V | inputs at the latch edge at 0.83 V, 0.97 V (V) | `kick_cm_mv` at 0.83 V, 0.97 V | `wrong`, `memory` |
|---|---|---|---|---|---|
| tt | 2.020 | 1.590 | 0.8390 to 0.8392, 0.9815 to 0.9844 | 9.36, 11.91 | 0, 0 |
| ss | 2.520 | 2.141 | 0.8382 to 0.8391, 0.9804 to 0.9835 | 8.52, 10.67 | 0, 0 |
| ff | 1.694 | 1.194 | 0.8385 to 0.8388, 0.9817 to 0.9848 | 10.16, 13.22 | 0, 0 |

We found the edges by stepping `vcm` by 25 mV from 0.83 V down and from 0.97 V up, one run a point (`signoff sim signoff/readout.toml comparator --corner C --at vcm=V --out build/icm_C_V`, 56 to 102 s each with three at a time), with the earlier bench of seven decisions, which timed only BIT. Every level between 0.83 V and the last pass met the rows, and every level tried past the first failure failed too. Further down the decisions stopped resolving within the period, and the post script refused the runs of tt at 0.43 V and ff at 0.48 V. The points on either side of each edge were then run again with the bench of nine decisions (`--out build/edge_C_V`), and the low edges were stepped up until they passed. The table gives the edges of the present bench, the last level that met every row and the first that did not, with its figures there.

| corner | low edge, pass / fail (V) | low edge figures | high edge, pass / fail (V) | high edge figures | margin below 0.8854 V, above 0.9146 V (mV) |
|---|---|---|---|---|---|
| tt | 0.555 / 0.530 | `delay_ns` 76.1 / 134.0 | 1.195 / 1.220 | `wrong` 0 / 4, `memory` 0 / 1 | 330, 280 |
| ss | 0.530 / 0.505 | `delay_ns` 70.9 / 114.9 | 1.020 / 1.045 | `wrong` 0 / 4, `memory` 0 / 1 | 355, 105 |
| ff | 0.605 / 0.580 | `delay_ns` 58.6 / 113.6 | 1.695 / 1.720 | `wrong` 0 / 3, `memory` 0 / 1 | 280, 780 |

- At the low end the pair runs out of overdrive and the delay passes the 100 ns of the rows, while every decision is still right. The latch outputs take longest to part by 90% of the supply. At tt and 0.53 V they need 134 ns while BIT crosses at 73 ns, so the bench of seven decisions, which timed only BIT, put each low edge 25 mV lower. ff gives up first. It runs at -40 C, which raises the thresholds most.
- At the high end every -1 mV decision reads high, as the offset does once it exceeds the input. The bench of nine decisions has four of them, against two in the earlier bench. ss fails first, and its offset is the largest (table under Cause). At ff the edge lies 0.17 V below VDD, and we did not probe its mechanism there.
- ss keeps 105 mV above the bounded range, the least margin of any corner.

The edge at ss follows an offset of about 1 mV in the extracted layout, which is also close to the 1 mV input of the `decision` row. The probe above shows that balancing the capacitance of DN and DP to `tail` and to VSS in the layout would remove most of it. The cell meets the rows as drawn, so it is unchanged. The mismatch offset (3.05 mV sigma at tt, Cross-checks) is three times larger, and the loop shapes both as it shapes the quantizer's error.

## Cross-checks

### Regeneration time constant

The delays at two inputs a decade apart give the time constant of the regeneration as `(delay(1 mV) - delay(10 mV)) / ln(vin(10 mV) / vin(1 mV))`. By hand it is `C/gm` of a latch output at the balanced operating point of `comparator_regen` (`signoff sim signoff/readout.toml comparator_regen --corner tt --schematic`): gm of the NMOS latch device 322.8 uS (27 uA), of the PMOS latch device 167.9 uS, and 5.95 fF of device capacitance on OUTN (the drains of its latch and reset devices, the gates of the other side's latch devices and of the first inverter). The outputs start at VDD, so the PMOS latch is off while the imbalance grows, and the NMOS latch regenerates alone.

| netlist | step | delay at 1 mV (ns) | delay at 10 mV (ns) | inputs (mV) | measured (ps) | C (fF) | C/gm_n (ps) | ratio |
|---|---|---|---|---|---|---|---|---|
| schematic | 0.02 ns | 0.830 | 0.760 | 1.047, 10.48 | 30.4 | 5.95 | 18.4 | 1.65 |
| extracted | 0.01 ns | 1.722 | 1.516 | 0.969, 9.70 | 89.4 | 20.3 | 63.0 | 1.42 |

The schematic figures are from `tests/test_comparator_bench.py`, which runs `signoff sim signoff/readout.toml comparator --corner tt --schematic --at vsmall=1m --at step=0.02n` and the same at 10 mV. The extracted ones are from the same runs without `--schematic` and with a step of 0.01 ns, and their C adds the 14.39 fF of OUTN's extracted wiring (junctions left out). `C/(gm_n + gm_p)` would give 12.1 and 41.4 ps.

Both measured figures sit 1.4 to 1.7 times above `C/gm_n`, and far from `C/(gm_n + gm_p)`. A probe of the schematic run that read the local growth rate of OUTP - OUTN and the instantaneous gm gave 16.9 ps against 16.0 ps by hand when the difference was 5 mV. Between 20 and 100 mV both outputs fall together, the NMOS latch's sources (DN and DP) are still being pulled down, and the difference grows with a local time constant of 40 to 120 ps, which is where the excess comes from. `tests/test_comparator_bench.py` holds the schematic's ratio between 1.0 and 2.0, so a delay read from the wrong edge or a time constant out by a factor of two fails.

### Offset

With 20 mismatch samples at tt on the extracted netlist (`signoff sim signoff/readout.toml comparator_offset --corner tt --samples 20 -j 3`, 4 min 49 s), `offset_mv` has a mean of -0.33 mV and a sigma of 3.05 mV, from -7.32 to +4.63 mV.

By hand, the kit's threshold mismatch slope for `nfet_01v8` is 3.356 mV um over the root of the device's area. Each side of the input pair has four fingers of 2 by 0.5 um, so its threshold spreads by 3.356 / sqrt(4) = 1.68 mV, and the pair's offset by sqrt(2) times that, 2.37 mV. The NMOS latch pair spreads by 8.67 mV and the PMOS latch pair by 15.1 mV (slope 5.856 mV um), both divided on the way to the input by the gain of the pair's integration phase. The 20 samples read 29% above the pair alone, and the difference, sqrt(3.05^2 - 2.37^2) = 1.92 mV, is what the latch devices add if the integration gain is about 4.5. A sigma from 20 samples has a relative standard error of about 16%. The loop shapes the offset like the quantizer's own error, so no row holds it.

`tests/test_comparator_bench.py` checks the search itself on the schematic: the balanced comparator reads below 0.01 mV, INP raised by 2 mV reads -2.00 mV and lowered by 3 mV reads +3.00 mV, a shift of 1.4 mV is found inside bounds of 1.5 mV, and a shift of 2 mV outside them prints no figure.

## Limitations

- The bench's numerical settings (0.05 ns and 100 pA) were found by the runs above. A change of the circuit or the deck can bring back the timestep failures of the section on the bench. Such a run then gives no figure and fails the row, never passes it.
- The bench runs the comparator alone. The kickback into the summer's capacitors reaches `x1` through `cff`, which stays on the OTA's output, and only the modulator's transient will show its effect.
- BIT is read just before each latch edge and at the end of the period. A glitch of BIT that returns within a decision that keeps the bit is not seen.
- The extracted latch has an offset of about -1 mV at ss and 0.9 V from the unequal wiring of DN and DP (Input common mode). The rows hold with it, but the 1 mV decisions of the bench have only about 0.3 mV in hand at ss. Balancing the two nodes' capacitance to `tail` and to VSS in the layout would remove most of it, and is not done here.

## Layout

`design/comparator.py` draws the cell from `design/comparator_sizes.txt` and the gates from `design/logic_sizes.txt` (through `read_sizes` of `design/logic.py`), and writes `build/gds/comparator.gds`. The schematic `xschem/comparator.sch` reads the same file through the tcl proc `cmpsize`. The generator refuses a sizes file that is missing or garbled, lacks a row or a key, holds a value that is not a number, a device of the wrong kind, or an odd finger count in any row but the reset row. A finger count of the pair whose row would not hold the schematic's three dummies, or would be too long, is refused with the counts that fit at its length (4, 8, 12 and so on to 200 at L = 0.5 um), and a device, W or L that the row generator would refuse is refused with the file and line.

### Floorplan

The StrongARM latch stands in five rows on the vertical axis, from the bottom edge up, and the gates stand above it in two tiers. The input pair and the tail are single rows centred on the axis. The NMOS latch, the PMOS latch and the reset devices are each drawn once as side A's half row (the devices of OUTN and DN), which is placed left of the axis and mirrored to the right for side B, 2 um tap to tap across the axis. Every row, and every half row, has its own guard ring, and rows stand 2 um tap to tap.

| from the bottom edge | row | device | finger W/L (um) | fingers, left to right | notes |
|---|---|---|---|---|---|
| 1 | `cmp_pair` | `nfet_01v8` | 2 / 0.5 | `dAABBdBBAAd` | `inpair`, A on INP and DN, B on INN and DP, gate tracks facing the bottom edge |
| 2 | `cmp_tail` | `nfet_01v8` | 1 / 0.15 | `TT` | strips VSS, tail, VSS, so the drain lies on the axis |
| 3 | `cmp_nlatch` | `nfet_01v8` | 1 / 0.15 | `dAAd` a half | strips DN, DN, OUTN, DN, DN on side A |
| 4 | `cmp_platch` | `pfet_01v8` | 1 / 0.15 | `dAAd` a half | strips VDD, VDD, OUTN, VDD, VDD on side A |
| 5 | `cmp_reset` | `pfet_01v8` | 1 / 0.15 | `DO` a half | DN's reset outside OUTN's, strips DN, VDD, OUTN |

Here `d` is a dummy finger with its gate on the body. The schematic holds every dummy as a kit instance, three on the pair (drain and source on `tail`), two on each NMOS latch half (on DN or DP) and four on the PMOS latch (on VDD), and the generator checks the drawn rows against these counts. Source strips on the body rise to the row's ring, so those rows have no source track. The tail and the reset devices are not matched and have no dummies.

The gates follow the signal out from the axis on each side. The lower tier holds the two `inv1` (OUTP to OP1 to RB on side B), the upper tier the `nand2` and the `inv4` (RB and Q to QB, then BIT). Side B's gates are placed as drawn and side A's are their mirror images, so each NAND's B input faces outwards. The first `inv1` is placed with its A strap on the output line. Every gate keeps its own two rings, and the lower tier stands 4 um above the reset rows, so the digital part shares no ring and no row with the latch.

An n+ ring at VDD inside a p+ ring at VSS (`double_ring` with `annular=True`, as for the OTA) closes the cell 1.6 um outside its content. The VSS rings (the pair, the NMOS latch halves and the gates' NMOS rings) reach the p ring over met2 bridges across the n ring. The tail's ring is strapped to the pair's on met1. The VDD rings (PMOS latch, reset, the lower tier's PMOS rings) reach the n ring on met1, and the upper tier's PMOS rings are strapped up to its top side.

### Routing

The rows keep their met2 tracks. Every net runs on vertical met3 lines, one at -x on side A and its mirror image at +x on side B, and lands on its tracks with via2. A track that ends short of its line is lengthened over its ring. Both lines of a pair span the tracks of both nets.

| distance from the axis (um) | side A, side B | tracks |
|---|---|---|
| 0 | `LATCH` | tail gate, both reset gate tracks (joined on the axis), up to the top edge |
| 1.2 | `tail` | pair S, tail drain |
| 1.2 | `OUTP`, `OUTN` | side A's and side B's latch gates |
| 2.4 | `OUTN`, `OUTP` | latch and reset drains, up into the first inverter's A strap |
| 2.4 | `INP`, `INN` | pair GA and GB, down to the bottom edge |
| 3.6 | `DN`, `DP` | pair DA and DB, NMOS latch sources, reset drains |

The latch gates of side A take OUTP, so two met4 jumpers cross the axis in the gap above the NMOS latch, OUTP from its line at +2.4 um to side A's gate line at -1.2 um and OUTN the other way. Both jumpers span from -2.4 to +2.4 um. The gates are joined by met4 tracks that land on their met3 straps with via3: ON1 and OP1 over the lower tier, SB and RB in a channel between the tiers (the straps are lengthened into it), and Q and QB over the upper tier, each spanning the same width on both sides. LATCH enters from the top edge on the axis and never comes closer to the inputs than the tail's gate track. The inputs enter from the bottom edge and end on the pair's gate tracks.

| pin | place |
|---|---|
| `INP`, `INN` | bottom edge, met3, 2.4 um left and right of the axis |
| `LATCH` | top edge, met3, on the axis |
| `BITB`, `BIT` | top edge, met3, the `inv4` Y straps of side A and side B |
| `VDD`, `VSS` | bottom sides of the n and p rings, met1 |

### Sign-off and extraction

`signoff run signoff/readout.toml --only drc,lvs,pex` passes drc, lvs ("35 devices and 7 ports match") and pex for `comparator`. The cell is 27.30 by 73.43 um (`comparator.area_um2` = 2004.6) with 226.56 fF of wiring (`comparator.wiring_fF`). `make check-rings` passes it with 24 diffusions in 13 p rings and 13 n rings, 2 of them the outer rings, and the ring rule script needed no change.

The wiring of the matched nets, summed from the `Cw` lines of `build/extracted/comparator.spice` (`signoff extract signoff/readout.toml comparator`, summed per net by `coupling` of `tests/test_mos_variants.py`):

| nets | wiring (fF) | difference (fF) | largest parts (fF) |
|---|---|---|---|
| `INP`, `INN` | 5.98, 6.00 | 0.02 | VSS 3.25 and 3.26, each other 2.00 |
| `OUTN`, `OUTP` | 14.39, 14.39 | 0.006 | VDD 3.79 and 3.75, VSS 3.12 and 3.16, own drain node 2.07, each other 1.98, LATCH 1.52 |
| `DN`, `DP` | 10.02, 9.96 | 0.07 | VSS 2.60 and 3.24, `tail` 2.31 and 1.58, own output 2.07 |

The inputs have no capacitance to LATCH, to an output or to a gate net. OUTN and OUTP differ by 6 aF, although the cross-coupled gate lines and the jumpers differ between the sides in where their via cuts sit. DN and DP differ as the pair's drains do in `inpair` (`doc/mos.md`, Limitations). The pair's DA track lies next to its S track, so DN has 0.73 fF more to `tail`, and DB's track lies next to the ring's top side, so DP has 0.64 fF more to VSS. LATCH runs between the two halves and couples 1.52 fF into each output.

### Tests

`tests/test_comparator_layout.py` draws the cell and holds:

- nwell, diffusion, tap, poly, both implants, licon, li, mcon, met1, via1, met2, met3 and met4 mirror symmetric about the axis over the whole cell,
- the via2 and via3 cuts of the two halves at the same distances from the axis, so that they differ only in height,
- the labels exactly the ports of `xschem/comparator.sym`, in its order, each on its metal, with INP and INN on the bottom edge and LATCH on the top edge at the axis,
- the dummy fingers of every row equal to the dummy instances of the schematic,
- the refusal, with its reason, of a sizes file that lacks a row, holds a width that is not a number, an odd finger count in the NMOS latch or a row of four words (`tests/cases/comparator/`, run through `design/comparator.py`), and of a missing file, a zero or fractional count, a key listed twice, an unknown row or key and a device of the wrong kind.

### OTA layout

`Placed`, `place`, `labels`, `layer_box`, `shape_at`, `hbar`, `vbar`, `grid`, `um` and `LINE` moved from `design/ota.py` into `design/floorplan.py`, which both generators import. KLayout's `LayoutDiff` found `build/gds/ota.gds` written by `design/ota.py` before and after the move identical, and the XOR of every layer empty. The outer double ring (`outer_rings`) and the writing of the block's GDS (`write_block`) moved there later, and the same comparison found both `ota.gds` and `comparator.gds` unchanged by it. The sizes files of the comparator and of the gates are read through `keyed_rows` and `require_keys` of `mosaic/inputs.py`.
