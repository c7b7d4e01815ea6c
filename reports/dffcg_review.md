# bcr_dffcg_1 review of the drawn comparator, eq PMOS and keeper

The cell reviewed here had a keeper inverter on `ckgb`. The review asked for the keeper's long gates to come off `ckgb`, and the drawn cell now has the split keeper (section After the keeper change). Up to that section, "drawn" means the reviewed cell with the keeper inverter. The decks `setup_ss.sp`, `dreturn_ss.sp`, `keeper_split_ss.sp`, `qload_ss.sp`, `powerup.sp` and `energy.sp` now simulate the split keeper as the drawn cell, so a rerun of them gives figures of the new cell, not the ones printed in those sections.

The drawn bcr_dffcg_1 (`cdl/bcr_dffcg_1.cdl`) departs from the plan in three ways. The comparator takes Q instead of `s1` and `s2` (a NAND2 `n = !(D & Q)` and an OAI21 `eq = !((D | Q) & n)`, ten devices at 0.42 um). The `eq` PMOS (MPE) is 0.84 um wide while the CLK PMOS stays at 0.42 um. The keeper inverter is 0.42 um wide and 2.5 um long.

The CDL was converted to `tests/cases/dffcg_review/bcr_dffcg_1.spice`, which also holds the planned cell (`dffcg_plan`, comparator on `s1` and `s2`) and a split-keeper variant (`dffcg_split`) for comparison. The planned cell is simulated twice, as written (MPE 0.42 um, keeper 1.0 um) and with the drawn gate and keeper (MPE 0.84 um, keeper 2.5 um), so that the comparator change can be judged on its own. The decks run from the repository root with `python -m bitcalm.studies.decks tests/cases/dffcg_review/DECK.sp` and `PDK_ROOT` set, each at the corners of its `* corners:` line. The `*_extracted_*.sp` decks still name their corner themselves and run with `ngspice -b tests/cases/dffcg_review/DECK.sp`. Every run uses one ngspice thread, fixed time steps (2 ps or 5 ps, 20 ps for the 1 us runs) and no waveform output. Q drives 5 fF unless stated, edges are 100 ps ramps, the corners are ss (100 C, 1.6 V) and tt (25 C, 1.8 V).

The CDL gives no junction areas, so drains and sources carry no junction capacitance in the schematic runs. Junctions and wiring roughly double the `ckg` and `ckgb` times on this cell, so two decks repeat the key cases on `build/extracted/bcr_dffcg_1.spice` (written by `signoff extract`, present after `make`).

## Decks

| Deck | Run |
|---|---|
| `accept.sp` | Four captures (D moving while CLK is high and while CLK is low), then gated cycles, on six flops: drawn, planned comparator on the drawn gate, planned cell as written, drawn with a 1.0 um keeper, split keeper, drawn with a 0.42 um MPE |
| `accept_extracted_ss.sp` | The same stimulus on the extracted cell |
| `qload_ss.sp` | Q at 50 fF, one capture with a CLK high phase of 0.3 to 3.0 ns, drawn against planned comparator |
| `setup_ss.sp` | D moves away from Q 2.0 ns before to 0.6 ns after the CLK rising edge, drawn against planned comparator |
| `dreturn_ss.sp` | D differs from Q through the low phase and returns to Q 4.9 ns before to 0.6 ns after the rising edge |
| `setup_extracted_ss.sp` | Setup and return cases on the extracted cell |
| `keeper_split_ss.sp` | Setup and return cases, drawn keeper against split keeper |
| `powerup.sp` | CLK low from the DC operating point, from a 100 ns supply ramp, and stopped low after two cycles, 1 us each |
| `energy.sp` | Supply energy per cycle with D equal to Q and with D toggling, CLK pin charge, comparator pin loads |

## Acceptance run

At ss the drawn cell captures all four edges. `ckg` rises while CLK is low with D different from Q, falls on the CLK rising edge, and Q takes D. Q moves less than 4 mV while CLK is low, and `ckg` stays below 23 mV (1.4% of VDD) in the gated cycles. Times are 50% to 50% unless marked 90%.

| Quantity | Drawn, ss | Drawn, tt | Drawn, extracted, ss |
|---|---|---|---|
| D edge to `eq`, D falling / rising | 145 / 63 ps | 96 / 39 ps | 246 / 104 ps |
| D edge to `ckg` at VDD/2 (0.8 V at ss), D falling / rising | 601 / 541 ps | 461 / 439 ps | 1250 / 1086 ps |
| D edge to `ckg` at 90%, D falling / rising | 1.42 / 1.40 ns | 0.93 / 0.93 ns | 2.69 / 2.59 ns |
| CLK fall to `ckg` at VDD/2 / 90% (D moved while CLK was high) | 515 ps / 1.37 ns | 430 / 917 ps | 1.03 / 2.53 ns |
| CLK rise to `ckg` fall | 86 to 91 ps | 52 to 54 ps | 149 to 154 ps |
| `ckg` to `ckgb`, `ckgb` rising / falling | 432 / 475 ps | 259 / 228 ps | 700 / 858 ps |
| CLK to Q, Q rising / falling | 417 / 926 ps | 251 / 506 ps | 776 / 1526 ps |

The figure quoted with the change (`ckg` above 0.8 V about 1 ns after D at ss) matches the extracted cell (1.09 to 1.25 ns). The schematic gives about half of that.

The same deck confirms why the keeper and MPE were changed. With the planned 1.0 um keeper, `ckg` peaks at 0.28 V (ss) and 0.30 V (tt) with the planned 0.42 um MPE, and at 0.42 V (ss) and 0.41 V (tt) with the drawn 0.84 um MPE. Neither captures at either corner. With the 2.5 um keeper and a 0.42 um MPE the cell captures, but D to `ckg` at 0.8 V takes 1.19 to 1.21 ns at ss, twice the drawn figure. The CLK pin load is unchanged by all three changes (0.81 fF at ss and 0.87 fF at tt in `energy.sp`, charge over a rising edge in a gated cycle).

The planned comparator on the drawn gate gives the same `ckg` times within 25 ps. Its CLK to Q is 486 / 1004 ps at ss and 286 / 550 ps at tt, because its inputs load `s1` and `s2`. Comparing Q instead saves 69 / 78 ps at ss and 36 / 44 ps at tt.

## Q heavily loaded, short CLK high phase

`qload_ss.sp` starts with D different from Q and `ckg` high, gives one CLK high phase of the stated width (50% to 50%) and then a long low phase. Q drives 50 fF, which gives a CLK to Q of 876 / 1161 ps (rising / falling) for the drawn cell and 938 / 1250 ps for the planned comparator.

The stale Q does raise `ckg`. When CLK falls before Q has crossed the comparator threshold, `eq` is still low and the gate pulls `ckg` up in a low phase in which D already equals the captured value. The table gives the `ckg` peak in that low phase and the extra supply energy against a 3 ns high phase.

| CLK high | Drawn, Q rising | Drawn, Q falling | Planned comparator, Q rising | Planned comparator, Q falling |
|---|---|---|---|---|
| 0.5 ns | 1.60 V, +9 fJ | capture missed (both) | 0.30 V, 0 fJ | capture missed (both) |
| 0.6 ns | 1.60 V, +16 fJ | 1.60 V, +14 fJ | 0.22 V, 0 fJ | 0.66 V, +4 fJ |
| 0.7 ns | 1.04 V, +16 fJ | 1.60 V, +21 fJ | 0.16 V, 0 fJ | 0.28 V, +1 fJ |
| 0.8 ns | 0.72 V, +8 fJ | 1.07 V, +28 fJ | 0.11 V, 0 fJ | 0.12 V, 0 fJ |
| 0.9 ns | 0.44 V, +5 fJ | 0.85 V, +15 fJ | 0.07 V, 0 fJ | 0.08 V, 0 fJ |
| 1.0 ns | 0.11 V, +1 fJ | 0.64 V, +10 fJ | 0.04 V, 0 fJ | 0.05 V, 0 fJ |
| 1.2 ns | 0.01 V, 0 fJ | 0.21 V, +3 fJ | 0.01 V, 0 fJ | 0.01 V, 0 fJ |
| 1.5 ns | 0 | 0 | 0 | 0 |

No run made a wrong capture or a Q glitch (Q crosses VDD/2 once or not at all), and the end state is right in every run. The spurious rise opens the master onto a D that equals the value already captured, and closes the slave after `s1` and `s2` have settled, because the load slows Q and not the storage nodes. The harm is energy only, up to 28 fJ for the one low phase that follows a capture, against about 100 fJ for a whole capture cycle at 5 fF. With Q falling and a high phase of 0.5 ns or less the capture itself is missed by both comparators (the slave needs `ckgb`, which lags `ckg` by 430 ps), and the next edge captures.

## D near the CLK rising edge and D returning to Q

In `setup_ss.sp` D equals Q until its edge. The least lead at which Q takes D at that edge within 10% of its unconstrained clock-to-Q is the setup.

| Setup at ss | Drawn | Planned comparator | Split keeper | Drawn, extracted |
|---|---|---|---|---|
| D rising | 900 ps | 880 ps | 650 ps | 1.7 to 1.8 ns |
| D falling | 1180 ps | 1160 ps | 700 ps | 2.2 to 2.4 ns |

The comparator on Q costs 20 ps of setup. The rest comes from the gate and the keeper, as the split-keeper column shows. D falling is slower because the master passes the high `d1` through its PMOS, which waits for `ckgb`. D moving away from Q up to 0.6 ns after the edge is never captured at that edge and is captured at the next one, in both comparators.

In `dreturn_ss.sp` D differs from Q from the start, so `ckg` rises after the CLK fall at 5 ns, and D returns to Q at the stated time before the 10 ns rising edge.

| D returns | Drawn | Planned comparator |
|---|---|---|
| 50 ps or more before the edge | Q stays, no crossing | Q stays, no crossing |
| at the edge, D falling back / rising back | Q stays / Q takes the earlier D | the same |
| 50 ps after the edge, D falling back | Q rises and falls back before CLK falls | Q stays |
| 100 ps after the edge, D falling back | Q rises and falls back before CLK falls | Q rises and falls back |
| 150 ps or more after the edge, D falling back | Q takes the earlier D | Q takes the earlier D |
| any time after the edge, D rising back | Q takes the earlier D | Q takes the earlier D |

The Q pulse is a race through the master PMOS, which stays on until `ckgb` rises 430 ps after `ckg` falls, while the slave PMOS has already opened. The extracted cell shows the same pulse for D falling back 150 to 200 ps after the edge and a clean capture from 300 ps. The split keeper captures cleanly at 0 ps and later with no pulse. These cases lie in the hold window, so the hazard bench excuses them, but the Liberty hold of the drawn cell must cover about 300 ps at ss on the extracted cell.

When D returns to Q while `ckg` is still rising (0.1 to 0.8 ns after the CLK fall), the pull-up is cut and the keeper decides. `ckg` peaks at 0.3 to 1.2 V and in most runs returns to VGND, even from 1.2 V, because `ckgb` has hardly moved by then. In the drawn cell with Q = 0, D returning 0.78 to 0.80 ns after the CLK fall leaves `ckg` at 0.69 to 1.06 V when CLK rises 4.2 ns later, so the keeper loop stays close to metastable for the whole low phase. Q moves no more than 35 mV in any of these runs, because D, the master and the slave all hold the same value. The planned comparator behaves the same way a few ps later (its `ckg` is still at 0.12 to 0.31 V at the edge for D returning 0.80 ns after the CLK fall).

D edges kick Q through the comparator gates of the drawn cell by 14 to 35 mV (under 1.2 mV with the planned comparator) and by 32 mV on the extracted cell, which also has 0.42 fF of wiring from D to Q. This stays under the 10% of VDD that the hazard bench counts.

## Stopped clock and power-up

| Case (`powerup.sp`) | ss | tt |
|---|---|---|
| Operating point, CLK low, D = Q = 0 | `ckg` 0.725 V, `ckgb` 0.584 V (a metastable solution), at VPWR before 100 ns | `ckg` at VPWR |
| Operating point, CLK low, D = Q = 1 | `ckg` at VPWR | `ckg` at VPWR |
| After 1 us from the operating point | `ckg` at VPWR, Q unchanged, 0.04 nA | `ckg` at VPWR, Q unchanged, 0.04 nA |
| Supply ramp over 100 ns, CLK low, D follows VPWR | Q comes up 1, `ckg` held at VPWR by the keeper | the same |
| Supply ramp, CLK low, D at 0 | Q comes up 1, `ckg` pulled to VPWR by the gate | the same |
| CLK stopped low after two cycles, D = Q | `ckg` below 0.2 uV for 885 ns, 0.03 nA | `ckg` below 0.2 uV, 0.04 nA |
| Then a D edge at 900 ns, CLK still low | `ckg` at VDD/2 543 ps after D, Q moves 20 mV | 439 ps, Q moves 21 mV |

The keeper holds `ckg` at a rail in every case. A clock stopped low after running leaves it at VGND, as planned. From the operating point with D equal to Q it ends at VPWR at both corners, and from a supply ramp as well, so the master is open and the slave holds. This is the state that D returning to Q also leaves, and the first CLK rising edge clears it with one internal clock cycle. At ss the operating point itself lands on the metastable point of the keeper loop for D = 0, and the transient, not the circuit, picks the side, so the rail reached from the operating point is not a property of the cell.

## What the change makes worse or better than the plan

| Quantity | Drawn | Planned comparator on the drawn gate | Deck |
|---|---|---|---|
| Comparator load on Q, D at 0 / 1 | 1.71 / 1.72 fF (ss), 1.77 / 1.79 fF (tt) | none | `energy.sp` |
| Comparator load on `s1`, `s2` | none | 0.65 to 1.06 fF, 0.89 to 1.04 fF | `energy.sp` |
| Comparator load on D | 1.90 / 1.91 fF (ss) | 2.07 / 1.64 fF (ss) | `energy.sp` |
| CLK to Q at 5 fF, ss | 417 / 926 ps | 486 / 1004 ps | `accept.sp` |
| CLK to Q at 50 fF, ss | 876 / 1161 ps | 938 / 1250 ps | `qload_ss.sp` |
| Setup at ss, D rising / falling | 900 / 1180 ps | 880 / 1160 ps | `setup_ss.sp` |
| VPWR energy per 10 ns cycle, D = Q | 0.028 fJ (ss), 0.011 fJ (tt) | 0.028 fJ (ss), 0.011 fJ (tt) | `energy.sp` |
| VPWR energy per cycle, D toggling every cycle | 100.3 fJ (ss), 135.9 fJ (tt) | 100.3 fJ (ss), 135.8 fJ (tt) | `energy.sp` |
| Spurious `ckg` cycle after a capture at 50 fF | high phase up to 0.7 ns full swing, partial to 1.2 ns, up to +28 fJ | partial only, up to +4 fJ | `qload_ss.sp` |

The planned cell as written draws 0.022 fJ (ss) and 0.017 fJ (tt) per gated cycle, but it never captures. The comparator on Q also makes the routed Q net an input of the gate. Crosstalk onto Q in the block, or the 0.88 fF from Q to `ckg` and 0.59 fF from Q to `eq` inside the extracted cell, can now lower `eq` in a gated cycle. A Q disturbance raises `ckg` and opens the master onto a D that equals Q, so the cost is energy, as in the heavy-load case.

The keeper is where the change costs most. Its two 0.42 by 2.5 um gates put 2.1 um² on `ckgb`, about nine times the 0.23 um² of the four clocked devices that `ckgb` exists to drive. `ckgb` then lags `ckg` by 430 to 475 ps at ss (700 to 860 ps extracted). That lag makes CLK to Q falling twice CLK to Q rising, sets the D-falling setup, opens the hold race that produces the Q pulse, and slows the resolution of a `ckg` left near the trip point. The split keeper in `bcr_dffcg_1.spice` keeps the same 2.5 um devices but places them next to the rails with their gates on VPWR and VGND, and drives two 0.42 by 0.15 um devices from `ckgb`. At ss in the schematic it gives a `ckgb` lag of 113 / 115 ps, CLK to Q of 404 / 501 ps, D to `ckg` at 90% of 0.72 to 0.76 ns, a setup of 650 / 700 ps and no Q pulse in the hold window, and it still captures at tt and ss.

## Verdict

Accept with conditions. The comparator on Q (change 1) and the 0.84 um MPE (change 2) are accepted as drawn. The 2.5 um keeper length (change 3) is accepted, because the planned 1.0 um keeper fails to capture at tt and ss, but the way it is connected is not.

1. Before characterisation, the long-channel keeper gates must come off `ckgb`. The split keeper measured here is one way (two more devices). If the layout cannot take them, the plan must record the resulting figures as the cell's own (extracted at ss, setup 1.8 / 2.4 ns, clock-to-Q falling 1.5 ns, hold about 300 ps with a full Q pulse inside the window).
2. The architecture must describe the drawn cell. The comparator is a NAND2 and an OAI21 on D and Q, MPE is 0.84 um, and the keeper sizes are those drawn. The power-up state is `ckg` at VPWR with the master open until the first CLK rising edge. After a capture with a heavily loaded Q and a short CLK high phase, `ckg` can make one extra cycle that costs energy and never state. The cut-Q fault now cuts the Q wire into the comparator.
3. The hazard bench must treat the power-up low phase before the first CLK edge as not gated (`ckg` sits at VPWR there by design), and the cycle after a capture must count as gated only once Q has settled, or the bench must state the load and CLK high phase at which `ckg_glitch_pct` is taken. With the drawn comparator, the Liberty minimum high pulse at the largest grid load will show the spurious `ckg` rise.
4. The acceptance, setup and return cases must be repeated on the extracted cell at tt and ss after the keeper change. The schematic has no junction areas and gives about half of the extracted `ckg` and `ckgb` times.

## Not run

- The split keeper on the extracted cell, at power-up, under a stopped clock, with Q at 50 fF, and at tt beyond the acceptance run.
- The extracted cell at tt, and with Q at 50 fF.
- The ff corner, mismatch, slow D and CLK edges (the S2 rule) and D pulses that both start and end inside the low phase.
- Noise injected on the routed Q net from outside the cell.
- Setup and hold by the characteriser's bisection. The figures above come from fixed sweeps with 10 to 50 ps steps (100 to 200 ps on the extracted cell).

## After the keeper change

The drawn cell now has the split keeper. MNK and MPK (0.42 by 0.15 um) are switched by `ckgb` and sit in series with MNL and MPL (0.42 by 2.5 um), whose gates are tied to VPWR and VGND (internal nets `kn` and `kp`). `build/extracted/bcr_dffcg_1.spice` was extracted from this layout. It holds the same 39 devices as `cdl/bcr_dffcg_1.cdl` with the same connections and sizes, and it was used as found, not rebuilt.

`bcr_dffcg_1` in `bcr_dffcg_1.spice` now follows the CDL device for device and takes no parameters. It is therefore the same circuit as `dffcg_split`, and the two give identical figures in `accept.sp`. The previous drawn cell, with the keeper inverter on `ckgb`, is kept as `dffcg_inv` with the `wpe` and `lk` parameters, and the 1.0 um keeper and 0.42 um MPE flops of `accept.sp` now instantiate it. They reproduce the earlier figures. With the 1.0 um keeper `ckg` peaks at 0.42 V (ss) and 0.41 V (tt) and nothing is captured, and with the 0.42 um MPE D to `ckg` at 0.8 V takes 1.19 to 1.21 ns at ss.

Four decks were added. `accept_extracted_tt.sp` and `setup_extracted_tt.sp` repeat the ss decks at tt. The tt setup sweep uses 100 ps steps from 1.8 to 0.4 ns, because the ss sweep jumps from 1.0 ns to 100 ps. `dreturn_extracted_ss.sp` and `dreturn_extracted_tt.sp` follow `dreturn_ss.sp` on the extracted cell with 10 ps steps where the cut `ckg` ends near its trip point and from 50 ps before to 100 ps after the edge, and they also print `ckgb` at the edge. The old keeper had no internal nets, so no deck named one. The D-return decks set `kn` and `kp` to their rails in `.nodeset`.

Times are 50% to 50% unless marked 90%. The hold is the least time after the edge at which D may return to Q and Q still takes the earlier D within 10% of its unconstrained clock-to-Q. The D-return times count from the CLK fall, as in `dreturn_ss.sp`.

| Quantity | Decks | Extracted, ss, before the change | Extracted, ss | Extracted, tt | Schematic, ss | Schematic, tt |
|---|---|---|---|---|---|---|
| Captures of the four D edges | `accept_extracted_*.sp`, `accept.sp` | not in the report | all four | all four | all four | all four |
| `ckg` peak in the gated cycles | `accept_extracted_*.sp`, `accept.sp` | not in the report | 16 mV | 13 mV | 21 mV | 18 mV |
| D edge to `ckg` at VDD/2, D falling / rising | `accept_extracted_*.sp`, `accept.sp` | 1250 / 1086 ps | 1163 / 973 ps | 804 / 705 ps | 554 / 490 ps | 391 / 352 ps |
| D edge to `ckg` at 90%, D falling / rising | `accept_extracted_*.sp`, `accept.sp` | 2.69 / 2.59 ns | 1.86 / 1.74 ns | 1.23 / 1.16 ns | 755 / 724 ps | 510 / 492 ps |
| CLK fall to `ckg` at VDD/2 / 90% (D moved while CLK was high) | `accept_extracted_*.sp`, `accept.sp` | 1.03 / 2.53 ns | 0.93 / 1.70 ns | 0.69 / 1.14 ns | 463 / 696 ps | 343 / 483 ps |
| CLK rise to `ckg` fall | `accept_extracted_*.sp`, `accept.sp` | 149 to 154 ps | 154 to 159 ps | 85 to 88 ps | 80 to 86 ps | 49 to 52 ps |
| `ckg` to `ckgb`, `ckgb` rising / falling | `accept_extracted_*.sp`, `accept.sp` | 700 / 858 ps | 332 / 379 ps | 187 / 158 ps | 113 / 115 ps | 64 / 49 ps |
| CLK to Q, Q rising / falling | `accept_extracted_*.sp`, `accept.sp` | 776 / 1526 ps | 767 / 1039 ps | 440 / 568 ps | 404 / 501 ps | 242 / 290 ps |
| Setup, D rising | `setup_extracted_*.sp` | 1.7 to 1.8 ns | 1.4 to 1.5 ns | 0.8 to 0.9 ns | not rerun | not rerun |
| Setup, D falling | `setup_extracted_*.sp` | 2.2 to 2.4 ns | 1.6 to 1.7 ns | 1.0 to 1.1 ns | not rerun | not rerun |
| D falling back to Q, first return at which Q takes the earlier D | `dreturn_extracted_*.sp`, `setup_extracted_*.sp` | not in the report | 20 ps after the edge | at the edge | not rerun | not rerun |
| Hold, D falling back | `dreturn_extracted_*.sp` | about 300 ps | 100 to 150 ps | 10 to 20 ps | not rerun | not rerun |
| D rising back to Q, change-over from Q staying to Q taking the earlier D | `dreturn_extracted_*.sp`, `setup_extracted_*.sp` | not in the report | 40 to 30 ps before the edge, no hold | 20 to 10 ps before the edge, no hold | not rerun | not rerun |
| Q pulse in the hold window | `dreturn_extracted_*.sp`, `setup_extracted_*.sp` | full pulse for D falling back 150 to 200 ps after the edge | none | none | not rerun | not rerun |
| Latest D return after which `ckg` falls back to VGND, Q = 0 / Q = 1 | `dreturn_extracted_*.sp` | not run | 0.93 / 0.88 ns | 0.63 / 0.59 ns | not rerun | not rerun |
| `ckg` at the edge after a later return | `dreturn_extracted_*.sp` | not run | 1.06 to 1.43 V up to 1.0 ns, 1.61 V at 2 ns | 1.66 V or more | not rerun | not rerun |
| Q move before the edge in the D-return runs | `dreturn_extracted_*.sp` | not run | 57 mV | 61 mV | not rerun | not rerun |

The extracted cell captures all four D edges at both corners and makes no wrong capture in any run. Q moves by no more than 3.3 mV while CLK is low, apart from the kick of a D edge through the comparator (32 mV at ss, 28 mV at tt).

The split keeper removes the part of the slowness that came from `ckgb`. At ss on the extracted cell the `ckgb` lag halves, CLK to Q falling drops from 1.53 to 1.04 ns, the setup improves by 0.2 to 0.4 ns (D rising) and 0.5 to 0.8 ns (D falling), and the Q pulse in the hold window is gone. The 90% point of `ckg` comes 0.83 to 0.85 ns earlier, because `ckgb` now turns the keeper NMOS off sooner. The rise of `ckg` to VDD/2 hardly changes. D edge to `ckg` at VDD/2 is only 87 to 113 ps shorter, at 0.97 to 1.16 ns at ss, which is still twice the schematic figure and close to the 1 ns quoted with the change. That time is spent charging `ckg` through MPG and MPE in series, and the extracted `ckg` carries 5.6 fF of wiring (1.3 fF of it to `ckgb`) in addition to its junctions. The keeper change does not touch this path.

D moving away from Q near the edge is either captured at that edge with a normal clock-to-Q or left for the next edge. No setup run shows a pushed-out clock-to-Q or a wrong value.

With D falling back to Q (Q = 0), Q keeps its value when D returns up to 10 ps after the edge at ss and 10 ps before it at tt. Later returns let Q take the earlier D, first with a pushed-out clock-to-Q (at ss 1.36 ns for a return 20 ps after the edge, 844 ps at 100 ps and 790 ps at 150 ps, against 767 ps unconstrained). With D rising back (Q = 1), the change-over lies before the edge and the clock-to-Q is normal on both sides of it, so it sets no hold. Q never crosses VDD/2 more than once per CLK edge in `dreturn_extracted_*.sp` or `setup_extracted_*.sp`. The Liberty hold of the drawn cell at ss therefore falls from about 300 ps with a Q pulse to about 150 ps without one.

When D returns to Q while `ckg` is still rising, `ckg` peaks at 0.21 to 0.96 V (ss) and 0.29 to 0.99 V (tt) and falls back to VGND for returns up to the times in the table. A later return leaves the keeper loop on the VPWR side with `ckgb` at VGND. At tt `ckg` then reaches 1.66 V or more by the edge. At ss it is still at 1.06 to 1.43 V 4 ns later, because once `eq` is high only the keeper pulls `ckg` up, through MPK and the 2.5 um MPL. A one-off run with D returning 0.938 ns after the CLK fall (Q = 0, ss), which is not kept as a deck, still found the loop undecided 0.1 ns before the edge (`ckg` 0.79 V, `ckgb` 0.52 V). A window narrower than the 10 ps steps therefore remains, against 20 ps on the schematic before the change. Q ends right in every one of these runs, because D, the master and the slave hold the same value, and the next CLK rising edge clears `ckg`. Q moves by no more than 57 mV (ss) and 61 mV (tt) before the edge in the D-return runs, which stays under the 10% of VDD that the hazard bench counts.

### Not rerun

- `setup_ss.sp`, `dreturn_ss.sp`, `keeper_split_ss.sp`, `qload_ss.sp`, `powerup.sp` and `energy.sp`. They include `bcr_dffcg_1.spice`, so their drawn flops now simulate the split keeper, while the drawn-cell figures in the earlier sections belong to the keeper inverter (now `dffcg_inv`). `keeper_split_ss.sp` now compares two identical cells.
- The extracted cell at power-up, under a stopped clock, with Q at 50 fF, and for energy and pin loads.
- The ff corner, mismatch, slow D and CLK edges and D pulses that both start and end inside the low phase.
- Setup and hold by the characteriser's bisection. The figures above come from fixed sweeps with 100 ps steps for setup and 10 ps steps for hold.
