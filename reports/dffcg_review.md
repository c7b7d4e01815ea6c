# bcr_dffcg_1 on its extracted netlist

bcr_dffcg_1 is drawn in 27 sites with the conditional keeper of `cdl/bcr_dffcg_1.cdl`. The keeper NMOS (MNK, gate `ckgb`) reaches VGND through MNE on `eq`, the keeper PMOS (MPK, gate `ckgb`) is sourced from `x`, and all three are of least size, as is the `ckgb` inverter (0.42 um NMOS and PMOS). `ckg` leaves the clock gate on one met1 track and `ckgb` on two. The netlist simulated here is `build/extracted/bcr_dffcg_1.spice` as `make` left it. It holds the 38 devices of the schematic, with the inner net `kn` and no `kp`, and its extracted capacitance is 3.4 fF on `ckg` (1.0 fF of it to `ckgb`), 4.0 fF on `ckgb` and 0.46 fF on CLK.

The seven decks in `tests/cases/dffcg_extracted` ran on that netlist at tt_025C_1v80 (tt, 1.8 V, 25 C), ss_n40C_1v60 (ss, 1.6 V, −40 C) and ss_100C_1v60 (ss, 1.6 V, 100 C). One command ran the set from the repository root, with `PDK_ROOT` set to the folder that holds the sky130A kit:

```
python3 -m bitcalm.studies.decks tests/cases/dffcg_extracted/*.sp -j 4
```

The seven decks were named one by one with `energy.sp` first, so that its three long runs started first. All 21 runs completed, and no figure that the cell should give is missing. The decks are the ones that were run on the first drawn cell (section Redrawn cell against the first drawn cell), unchanged. Q drives 5 fF. Edges are 100 ps ramps unless a table says otherwise, and where CLK runs freely its period is 10 ns with 5 ns phases. Time steps are limited to 5 ps (10 ps in `stopped.sp` and `powerup.sp`), and no deck writes a waveform file. Times are 50% to 50% unless marked 90% (90% of VDD). bcr_dfftg_1 and sky130_fd_sc_hd__dfxtp_1 are simulated from their own netlists in `build/extracted`.

## Decks

| Deck | Stimulus | Figures |
|---|---|---|
| `capture.sp` | bcr_dffcg_1 and bcr_dfftg_1 on one CLK and D. D rises and falls while CLK is high and while CLK is low, then gated cycles with D = Q = 0 and D = Q = 1 | D to `eq`, D to `ckg` at VDD/2 and 90%, CLK fall to `ckg` at VDD/2 and 90%, CLK rise to `ckg` fall, `ckg` to `ckgb` both ways, CLK to Q of both flops and their ratio, `ckg` peak in gated cycles, Q kicks and Q at eight check times |
| `setup.sp` | D rising (Q = 0) and D falling (Q = 1) before the 10 ns edge, CLK low from 2 ns | setup by bisection from −0.3 to 7.9 ns to under 4 ps, the least lead at which Q takes D within 1.1 times the reference clock-to-Q |
| `dreturn.sp` | A reference run and 41 sweep runs. Hold race: D leaves Q in the low phase and returns −100 to 300 ps after the edge in 10 ps steps, both directions. Cut rise: D leaves Q while CLK is high and returns 0.1 to 1.5 ns after the CLK fall in 35 ps steps, both Q values | first return at which Q keeps the earlier D, hold (10% clock-to-Q), largest Q excursion towards the other rail, `ckg` at the next edge, largest Q, slave and master moves |
| `stopped.sp` | CLK low for 1 us, then high for 1 us, with D = Q at both Q values, then a D edge while CLK is high and one in the next low phase | `ckg` range and drift, moves of Q, `s1`, `s2`, `m1`, `m2`, supply current, then the capture figures |
| `powerup.sp` | CLK low from the operating point (D at 0 and 1, with nothing set and with Q = D set) and from a 100 ns supply ramp (D at 0 and D following VPWR). D moves at 200, 300 and 350 ns, CLK starts at 400 ns | levels at the operating point, at 190 and 399 ns, `ckg` range, Q and `s1` moves, Q and clock-to-Q at the 400 and 430 ns edges |
| `slowclk.sp` | D moves while CLK is high, then CLK falls with a 1.5 ns or 0.1 ns slew (20% to 80%, ramps of 2.5 ns and 167 ps). An 8 ns low phase, then 47 widths from 1.4 ns (slow fall) and 0.2 ns (fast fall) in 50 ps steps | CLK fall to `ckg`, Q before the rise, least capturing low phase, false Q edges, largest Q move without a capture |
| `energy.sp` | bcr_dffcg_1, bcr_dfftg_1 and dfxtp_1, each on its own VPWR and ideal CLK source, with D = Q = 0 and with D toggling every cycle, 100 cycles at 10 ns | VPWR energy, CLK energy (source and driver), energy per data change, ratios, CLK pin capacitance, hand check |

## Goals

The architecture sets four goals for the redrawn cell, judged on the extracted cell at ss. The table gives each figure at all three corners and the verdict at the two ss corners.

| Goal | Deck | tt_025C_1v80 | ss_n40C_1v60 | ss_100C_1v60 |
|---|---|---|---|---|
| CLK fall to `ckg` at 90% under 1 ns at ss, D rose / fell while CLK was high | `capture.sp` | 658 / 611 ps | 1170 / 1079 ps, missed / missed | 1012 / 934 ps, missed / met |
| Setup under 1 ns at ss, D rising / falling | `setup.sp` | 461 / 599 ps | 1025 / 1205 ps, missed / missed | 857 / 999 ps, met / met |
| CLK to Q within 1.5 times bcr_dfftg_1, Q rising | `capture.sp` | 1.27 (408 against 320 ps) | 1.23 (761 against 617 ps), met | 1.29 (704 against 548 ps), met |
| CLK to Q within 1.5 times bcr_dfftg_1, Q falling | `capture.sp` | 2.21 (529 against 239 ps) | 2.41 (1007 against 417 ps), missed | 2.33 (956 against 411 ps), missed |
| Energy per data change at most 1.5 times dfxtp_1 | `energy.sp` | 2.79 (131.5 against 47.1 fJ) | 2.79 (99.8 against 35.8 fJ), missed | 2.79 (102.7 against 36.8 fJ), missed |

CLK fall to `ckg` at 90% misses 1 ns at ss_n40C_1v60 in both directions and at ss_100C_1v60 for D rising, by 12 ps. Setup misses at ss_n40C_1v60 in both directions. At ss_100C_1v60 it meets the goal, and the D-falling setup does so by less than 3 ps, because the bisection passes at 999 ps and fails at 997 ps. CLK to Q falling is 2.2 to 2.4 times that of bcr_dfftg_1 at every corner, while CLK to Q rising stays within 1.3 times. The energy per data change is 2.79 times that of dfxtp_1 at every corner.

The architecture table also asks for 24 sites or fewer and for `logic` to pass at ss, −40 C. The README lists the cell at 27 sites and as passing `logic` at all three corners. Neither was run for this report. Unlike the first drawn cell, it captures at ss_n40C_1v60 in every deck of the set.

## Hold race

`dreturn.sp` lets D leave Q in the low phase and return to Q from 100 ps before to 300 ps after the CLK rising edge, in 10 ps steps, once with Q = 0 and once with Q = 1. The extracted cell shows no Q pulse at any corner. Q crosses VDD/2 at most once in every run, and every return from the edge to 300 ps after it leaves Q at the earlier D with a single crossing. Without a capture Q moves by at most 44 mV (tt), 38 mV (ss_n40C) and 35 mV (ss_100C), each time with D rising back 30 to 60 ps before the edge, which is under 10% of VDD. The least-size `ckgb` inverter therefore stays. `ckgb` lags `ckg` by 141 to 189 ps at tt, 305 to 360 ps at ss_n40C_1v60 and 265 to 325 ps at ss_100C_1v60 (`capture.sp`).

## Captures (`capture.sp`)

bcr_dffcg_1 and bcr_dfftg_1 share CLK and D. Both capture all four D edges at every corner, hold Q through the gated cycles and give the expected Q at all eight check times.

| Figure | tt_025C_1v80 | ss_n40C_1v60 | ss_100C_1v60 |
|---|---|---|---|
| D to `eq`, D falling / rising | 157 / 67 ps | 270 / 92 ps | 253 / 110 ps |
| D to `ckg` at VDD/2 (CLK low), D falling / rising | 398 / 313 ps | 752 / 571 ps | 632 / 488 ps |
| D to `ckg` at 90% (CLK low), D falling / rising | 734 / 689 ps | 1310 / 1222 ps | 1146 / 1079 ps |
| CLK fall to `ckg` at VDD/2 / 90%, D rose while CLK was high | 282 / 658 ps | 519 / 1170 ps | 420 / 1012 ps |
| The same, D fell while CLK was high | 276 / 611 ps | 521 / 1079 ps | 420 / 934 ps |
| CLK rise to `ckg` fall (four captures) | 67 to 70 ps | 97 to 101 ps | 117 to 122 ps |
| `ckg` to `ckgb`, `ckgb` rising / falling, Q rising capture | 169 / 143 ps | 327 / 323 ps | 294 / 272 ps |
| The same, Q falling capture | 189 / 141 ps | 360 / 305 ps | 325 / 265 ps |
| CLK to Q, bcr_dffcg_1, Q rising / falling | 408 / 529 ps | 761 / 1007 ps | 704 / 956 ps |
| CLK to Q, bcr_dfftg_1, Q rising / falling | 320 / 239 ps | 617 / 417 ps | 548 / 411 ps |
| Ratio bcr_dffcg_1 / bcr_dfftg_1, rising / falling | 1.27 / 2.21 | 1.23 / 2.41 | 1.29 / 2.33 |
| `ckg` peak in gated cycles, Q = 0 / Q = 1 | 16.4 / 16.3 mV | 18.9 / 18.9 mV | 24.8 / 24.7 mV |
| Q kick of a D edge in the low phase, D falling / rising (peak to peak, 0.4 ns) | 56 / 39 mV | 55 / 32 mV | 55 / 41 mV |
| Q move in the low phase after D rose while CLK was high | 8.9 mV | 5.7 mV | 8.8 mV |
| Q move in the gated cycles, Q = 0 / Q = 1 | 0.9 / 1.6 mV | 0.9 / 1.9 mV | 1.4 / 2.1 mV |
| Q at the eight check times | all as expected | all as expected | all as expected |

The clock-to-Q values are the same at every capture of a kind within 0.2 ps. The Q kicks of D edges stay under 10% of VDD. The extraction has 0.43 fF of wiring from D to Q.

## Setup (`setup.sp`)

| Figure | tt_025C_1v80 | ss_n40C_1v60 | ss_100C_1v60 |
|---|---|---|---|
| Reference clock-to-Q, Q rising / falling | 408 / 529 ps | 761 / 1007 ps | 705 / 956 ps |
| Setup, D rising | 461 ps (459 fails) | 1025 ps (1023 fails) | 857 ps (855 fails) |
| Setup, D falling | 599 ps (597 fails) | 1205 ps (1203 fails) | 999 ps (997 fails) |
| Clock-to-Q at the setup, Q rising / falling | 449 / 577 ps | 837 / 1099 ps | 773 / 1043 ps |
| Runs | 15 | 15 | 15 |

## D returning to Q (`dreturn.sp`)

Return times count from the 50% point of the CLK rising edge (hold race) and from the 50% point of the CLK fall (cut rise). Negative returns lie before the edge. In the hold race D leaves Q at 6 ns and returns around the 10 ns edge. Q = 0 is the flop that sees D fall back and Q = 1 the flop that sees D rise back.

| Figure | tt_025C_1v80 | ss_n40C_1v60 | ss_100C_1v60 |
|---|---|---|---|
| Reference clock-to-Q, Q rising / falling | 408 / 529 ps | 761 / 1007 ps | 704 / 956 ps |
| First return from which Q keeps the earlier D, Q = 0 / Q = 1 | −30 / −20 ps | −100 ps or earlier / −50 ps | −30 / −50 ps |
| Hold (10% clock-to-Q), Q = 0 / Q = 1 | 0 / −20 ps | 10 / −50 ps | 40 / −50 ps |
| Clock-to-Q for returns from 0 to 300 ps, Q = 0 (Q rising) | 402 to 437 ps | 753 to 851 ps | 698 to 893 ps |
| The same, Q = 1 (Q falling) | 525 to 533 ps | 1000 to 1010 ps | 950 to 961 ps |
| Runs in which Q crosses VDD/2 more than once | none | none | none |
| Largest Q excursion towards the other rail without a capture, Q = 0 / Q = 1 | 13.6 / 44.2 mV | none (every run captures) / 38.0 mV | 11.3 / 35.0 mV |
| Return at which that excursion occurs, Q = 0 / Q = 1 | −40 / −30 ps | none / −60 ps | −40 / −60 ps |
| Cut rise, latest return after which `ckg` falls back, Q = 0 / Q = 1 | 205 / 205 ps | 450 / 450 ps | 310 / 310 ps |
| Cut rise, first return that leaves `ckg` high at the edge, Q = 0 / Q = 1 | 240 / 240 ps | 485 / 485 ps | 345 / 345 ps |
| Cut rise, `ckg` peak in the low phase when it falls back | 0.70 to 1.05 V | 0.36 to 1.02 V | 0.51 to 0.99 V |
| Cut rise, runs with `ckg` between 10% and 90% of VDD at the edge, Q = 0 / Q = 1 | 0 / 0 | 0 / 1 | 0 / 0 |
| Largest Q move, cut rise (3 to 14.9 ns) | 83 mV | 73 mV | 68 mV |
| Largest slave (`s1`, `s2`) / master (`m1`, `m2`) move, cut rise | 242 / 2013 mV | 244 / 1834 mV | 214 / 1794 mV |
| Wrong Q at 14.9 ns, cut rise | 0 | 0 | 0 |

With D falling back at ss_n40C_1v60, even the earliest return of the sweep (100 ps before the edge) is captured as the earlier D, with a clock-to-Q of 1325 ps, so the change-over lies before the sweep. Near the edge the clock-to-Q of the Q = 0 flop is pushed out (893 ps at ss_100C_1v60 for a return at the edge, against 704 ps), and it is back within 10% from 40 ps after the edge at that corner.

When D returns to Q while `ckg` is still rising, the conditional keeper either lets `ckg` fall back to VGND or latches it at VPWR, and the change-over lies between 205 and 240 ps (tt), 450 and 485 ps (ss_n40C) and 310 and 345 ps (ss_100C) after the CLK fall. In one run, at ss_n40C_1v60 with Q = 1 and D back 485 ps after the fall, the keeper loop had not decided at the next edge 4.5 ns later, with `ckg` at 0.54 V and `ckgb` at 0.85 V. The window is narrower than the 35 ps steps. Q ends right in that run and in every other. Where `ckg` latches high, the master is open while D returns, so it swings rail to rail and ends at Q. The slave moves by up to 244 mV in those runs.

## Stopped clock (`stopped.sp`)

| Figure | tt_025C_1v80 | ss_n40C_1v60 | ss_100C_1v60 |
|---|---|---|---|
| CLK low 1 us, largest `ckg`, both Q values | 0.034 uV | 0.028 uV | 0.055 uV |
| CLK low 1 us, `ckg` drift (range) | 0.013 uV | 0.011 uV | 0.010 uV |
| CLK high 1 us, largest `ckg` | 0.021 uV | 0.012 uV | 0.153 uV |
| `ckgb` at the end of each stop | VPWR | VPWR | VPWR |
| Largest move of Q over both stops | 0.9 nV | 0.9 nV | 0.9 nV |
| Largest move of `s1`, `s2`, `m1`, `m2` over both stops | 39 nV | 53 nV | 18 nV |
| Supply current at the end of the stops | 0.044 to 0.052 nA | 0.031 to 0.032 nA | 0.048 to 0.057 nA |
| After the stops, CLK fall to `ckg` at VDD/2 / 90%, Q rising capture | 282 / 659 ps | 520 / 1171 ps | 422 / 1013 ps |
| The same, Q falling capture | 276 / 612 ps | 520 / 1080 ps | 419 / 935 ps |
| After the stops, D (low phase) to `ckg` at VDD/2, D falling / rising | 398 / 313 ps | 751 / 570 ps | 632 / 488 ps |
| After the stops, CLK to Q, rising / falling | 408 / 529 ps | 761 / 1007 ps | 704 / 956 ps |
| Q after the two captures | as expected | as expected | as expected |

The keeper holds `ckg` at VGND through both stops at every corner, and the captures after them match `capture.sp` within 2 ps.

## Power-up (`powerup.sp`)

| Case | tt_025C_1v80 | ss_n40C_1v60 | ss_100C_1v60 |
|---|---|---|---|
| Operating point, D = 0, nothing set | Q = 0, `ckg` 0.78 V and `ckgb` 0.76 V (the keeper loop's metastable point), `ckg` at VGND by 100 ns | Q = 0, `ckg` at VGND | Q = 1, `ckg` at VPWR |
| Operating point, D = 1, nothing set | Q = 1, `ckg` at VPWR | Q = 1, `ckg` at VPWR | `ckg` at VPWR, `s1` 0.72 V and Q 0.42 V, Q settles at 0 before 100 ns |
| Operating point with Q = D set, D = 0 and 1 | `ckg` 0.028 uV | `ckg` 0.022 uV | `ckg` 0.050 uV |
| Supply ramp, D = 0 | Q = 0, `ckg` at VGND | Q settles at 1 only after the ramp (moves 1.07 V from 100 to 190 ns, `ckg` dips to 0.68 V), then `ckg` at VPWR | Q = 1, `ckg` at VPWR |
| Supply ramp, D follows VPWR | Q = 1, `ckg` at VPWR | Q = 1, `ckg` at VPWR | Q = 1, `ckg` at VPWR |
| Supply current at 190 ns, from the operating point / after the ramp | 0.04 to 0.09 / 0.13 to 0.41 nA | 0.031 to 0.032 / 0.11 to 0.22 nA | 0.05 to 0.16 / 0.16 to 0.31 nA |
| `ckg` range while CLK is low, D edges at 200 to 350 ns | −35 mV to 1.88 V | −50 mV to 1.67 V | −47 mV to 1.67 V |
| Q move in the same window | 41 to 66 mV | 33 to 61 mV | 41 to 58 mV |
| Largest `s1` move in the same window | 181 mV | 170 mV | 161 mV |
| First edge (400 ns) | Q takes D in all six, 408 / 527 ps | Q takes D in all six, 761 / 1004 ps where Q moves | Q takes D in all six, 704 / 953 ps where Q moves |
| Second edge (430 ns) | Q takes D in all six | Q takes D in all six | Q takes D in all six |

The operating point picks Q and the side of the keeper loop. With nothing set it lands on D = Q in some flops (the keeper then holds `ckg` at either rail) and on D different from Q in others (the gate then pulls `ckg` to VPWR). At tt it put the D = 0 flop on the metastable point of the loop, which the transient resolved to VGND, so the rail reached from the operating point is not a property of the cell. With Q = D set, the keeper holds `ckg` at VGND. Where Q already equals D before the first edge (three flops at ss_100C_1v60, one at ss_n40C_1v60), the deck prints no clock-to-Q for that edge. The D edges while CLK is low take `ckg` from rail to rail, and it overshoots the rails by up to 83 mV. The Q moves in that window, most likely the kicks of the D edges, stay under 10% of VDD.

## Slow CLK fall and low-phase width (`slowclk.sp`)

Q rising is the flop that holds Q = 0 and sees D rise while CLK is high, Q falling the flop that holds Q = 1 and sees D fall.

| Figure | tt_025C_1v80 | ss_n40C_1v60 | ss_100C_1v60 |
|---|---|---|---|
| 1.5 ns fall, CLK fall to `ckg` at VDD/2 / 90%, Q rising | 818 / 1245 ps | 1331 / 1980 ps | 1067 / 1669 ps |
| The same, Q falling | 805 / 1197 ps | 1330 / 1888 ps | 1063 / 1590 ps |
| 0.1 ns fall, CLK fall to `ckg` at VDD/2 / 90%, Q rising | 296 / 673 ps | 537 / 1188 ps | 435 / 1026 ps |
| The same, Q falling | 290 / 626 ps | 536 / 1096 ps | 431 / 947 ps |
| Largest Q move before the rise (8 ns low phase), Q rising / Q falling flops | 1.3 / 22.5 mV | 0.8 / 19.0 mV | 1.2 / 17.6 mV |
| CLK to Q after the 8 ns low phase, both falls, Q rising / falling | 408 / 529 ps | 761 / 1007 ps | 705 / 956 ps |
| Least low phase that captures, 1.5 ns fall, Q rising / falling | 1400 ps or less / 1400 ps or less | 1750 / 1800 ps (1800 / 1800 ps within 10% of clock-to-Q) | 1400 ps or less / 1450 ps (1450 / 1450 ps within 10%) |
| Least low phase that captures, 0.1 ns fall, Q rising / falling | 450 / 500 ps | 950 / 1000 ps (1000 / 1000 ps within 10%) | 750 / 800 ps (800 / 800 ps within 10%) |
| False Q edges in the sweep | 0 | 0 | 0 |
| Largest Q move without a capture (10% of VDD is 180 / 160 mV) | 25 mV | 22 mV | 21 mV |

The slow-fall sweep starts at a low phase of 1.4 ns, of which the ramp takes 1.25 ns. At tt both flops, and at ss_100C_1v60 the Q rising flop, capture at every width of the sweep, so their least width is 1.4 ns or less and lies outside the deck's range. At ss_100C_1v60 the capture at 1.4 ns comes 939 ps after the rise, against 705 ps after a long low phase. Where no figure in parentheses is given, the least width that captures also captures within 10% of the long-phase clock-to-Q.

The slow fall gives no false Q edge before the rising edge at any corner, and no width gives a false edge or a runt. In the 8 ns low phase the flops that hold Q = 1 move 17 to 22 mV towards VGND, and those that hold Q = 0 at most 1.3 mV towards VDD, because the deck counts moves towards the other rail only. The extraction has 0.61 fF of wiring from Q to `ckgb`, so the fall of `ckgb` after the CLK fall is the most likely source. It would push a Q at VGND below the rail, where the deck does not look.

## Energy (`energy.sp`)

Energies are per 10 ns cycle over 100 cycles. The driver energy is VDD times the charge that flows into the CLK pin, which is what a clock buffer would draw from its supply. The source energy is the integral of v times i at the ideal ramp, which returns most of the rising-edge energy on the falling edge. The energy per data change is the energy of a cycle with D toggling less that of a cycle with D = Q.

| Figure | tt_025C_1v80 | ss_n40C_1v60 | ss_100C_1v60 |
|---|---|---|---|
| VPWR, D = Q, bcr_dffcg_1 / bcr_dfftg_1 / dfxtp_1 | 0.0014 / 20.7 / 41.7 fJ | 0.0008 / 16.7 / 32.9 fJ | 0.0017 / 16.8 / 33.2 fJ |
| VPWR, D toggling | 130.6 / 64.7 / 88.7 fJ | 99.0 / 50.2 / 68.6 fJ | 102.0 / 51.3 / 70.0 fJ |
| CLK driver, D = Q | 4.45 / 21.4 / 6.92 fJ | 3.25 / 16.2 / 5.02 fJ | 3.36 / 16.5 / 5.21 fJ |
| CLK driver, D toggling | 5.41 / 22.5 / 7.05 fJ | 4.01 / 17.1 / 5.06 fJ | 4.11 / 17.3 / 5.28 fJ |
| CLK source, D = Q | 0.055 / 4.93 / 1.31 fJ | 0.039 / 4.14 / 1.05 fJ | 0.048 / 4.25 / 1.08 fJ |
| CLK source, D toggling | 0.35 / 4.61 / 1.32 fJ | 0.23 / 4.01 / 1.05 fJ | 0.28 / 4.06 / 1.08 fJ |
| VPWR and CLK driver, D = Q | 4.45 / 42.1 / 48.7 fJ | 3.25 / 32.9 / 37.9 fJ | 3.37 / 33.3 / 38.4 fJ |
| VPWR and CLK driver, D toggling | 136.0 / 87.3 / 95.8 fJ | 103.1 / 67.3 / 73.7 fJ | 106.1 / 68.6 / 75.2 fJ |
| Energy per data change, VPWR and CLK driver | 131.5 / 45.2 / 47.1 fJ | 99.8 / 34.4 / 35.8 fJ | 102.7 / 35.3 / 36.8 fJ |
| Energy per data change, VPWR only | 130.6 / 44.1 / 47.0 fJ | 99.0 / 33.5 / 35.7 fJ | 102.0 / 34.5 / 36.7 fJ |
| CLK pin capacitance, rising edge of a gated cycle (D = Q) | 1.34 / 6.44 / 2.04 fF | 1.23 / 6.24 / 1.91 fF | 1.28 / 6.32 / 1.99 fF |

| Ratio of bcr_dffcg_1 to dfxtp_1 / to bcr_dfftg_1 | tt_025C_1v80 | ss_n40C_1v60 | ss_100C_1v60 |
|---|---|---|---|
| VPWR and CLK driver, D = Q | 0.092 / 0.106 | 0.086 / 0.099 | 0.088 / 0.101 |
| VPWR and CLK driver, D toggling | 1.42 / 1.56 | 1.40 / 1.53 | 1.41 / 1.55 |
| Energy per data change | 2.79 / 2.91 | 2.79 / 2.90 | 2.79 / 2.91 |
| VPWR, D toggling | 1.47 / 2.02 | 1.44 / 1.97 | 1.46 / 1.99 |
| CLK driver, D = Q | 0.64 / 0.21 | 0.65 / 0.20 | 0.65 / 0.20 |

The hand check on dfxtp_1 gives C_pin × VDD² of 6.60, 4.89 and 5.10 fJ against a driver energy per cycle of 6.92, 5.02 and 5.21 fJ, unchanged from the first drawn cell's run.

A cycle with D = Q costs bcr_dffcg_1 about a tenth of the energy of either flop (0.086 to 0.106 times). The energy that a data change adds is 2.8 times that of dfxtp_1 and 2.9 times that of bcr_dfftg_1. As arithmetic on the table, not a figure of the sign-off bench, an activity of 0.1 gives a clock energy (VPWR and CLK driver) of 0.38, 0.36 and 0.37 times bcr_dfftg_1 and 0.33, 0.32 and 0.32 times dfxtp_1 at tt, ss_n40C and ss_100C. bcr_dffcg_1 costs more than dfxtp_1 above an activity of 0.52 to 0.54, and more than bcr_dfftg_1 above 0.44 to 0.45. The decks do not split the energy by node, so what makes up the energy of a capture is not measured here.

## Run times

| Deck | tt_025C_1v80 | ss_n40C_1v60 | ss_100C_1v60 |
|---|---|---|---|
| `capture.sp` | 31 s | 27 s | 28 s |
| `setup.sp` | 51 s | 43 s | 49 s |
| `dreturn.sp` | 372 s | 381 s | 353 s |
| `stopped.sp` | 141 s | 182 s | 188 s |
| `powerup.sp` | 190 s | 192 s | 154 s |
| `slowclk.sp` | 267 s | 272 s | 288 s |
| `energy.sp` | 554 s | 570 s | 560 s |

The set took 21.8 minutes of wall time and 80 minutes of CPU with four runs at once. Each time runs from the writing of the run's `deck.sp` to that of its `ngspice.log` in `build/studies`, so it includes the model load. Other work shared the cores throughout, so the times are not a benchmark.

## Redrawn cell against the first drawn cell

The first drawn cell took 34 sites and had the always-on split keeper (MNL and MPL of 0.42 by 2.5 um, gated by VPWR and VGND, inner nets `kn` and `kp`, 39 devices in its extraction). Its figures here come from the same seven decks, run at the same three corners on that cell's extraction before the redraw. After that run `capture.sp` and `dreturn.sp` were changed in their printing only and rerun on it. At ss_n40C_1v60 the first drawn cell captured nothing with a 5 ns low phase, so most of its figures there are missing.

| Figure | Deck | tt, first | tt, redrawn | ss_n40C, first | ss_n40C, redrawn | ss_100C, first | ss_100C, redrawn |
|---|---|---|---|---|---|---|---|
| D to `ckg` at VDD/2, D falling / rising | `capture.sp` | 804 / 705 ps | 398 / 313 ps | failed (no capture) | 752 / 571 ps | 1163 / 973 ps | 632 / 488 ps |
| D to `ckg` at 90%, D falling / rising | `capture.sp` | 1229 / 1155 ps | 734 / 689 ps | failed | 1310 / 1222 ps | 1857 / 1740 ps | 1146 / 1079 ps |
| CLK fall to `ckg` at 90%, D rose / fell while CLK was high | `capture.sp` | 1139 / 1092 ps | 658 / 611 ps | failed | 1170 / 1079 ps | 1695 / 1616 ps | 1012 / 934 ps |
| CLK rise to `ckg` fall | `capture.sp` | 85 to 88 ps | 67 to 70 ps | failed | 97 to 101 ps | 154 to 159 ps | 117 to 122 ps |
| `ckg` to `ckgb`, `ckgb` rising / falling, Q rising capture | `capture.sp` | 187 / 158 ps | 169 / 143 ps | failed | 327 / 323 ps | 333 / 379 ps | 294 / 272 ps |
| The same, Q falling capture | `capture.sp` | 210 / 167 ps | 189 / 141 ps | failed | 360 / 305 ps | 369 / 379 ps | 325 / 265 ps |
| CLK to Q, Q rising / falling | `capture.sp` | 440 / 568 ps | 408 / 529 ps | failed | 761 / 1007 ps | 767 / 1039 ps | 704 / 956 ps |
| Ratio to bcr_dfftg_1, rising / falling | `capture.sp` | 1.37 / 2.38 | 1.27 / 2.21 | failed | 1.23 / 2.41 | 1.40 / 2.53 | 1.29 / 2.33 |
| `ckg` peak in gated cycles, Q = 0 / Q = 1 | `capture.sp` | 13.4 / 13.3 mV | 16.4 / 16.3 mV | 13.5 / 599 mV | 18.9 / 18.9 mV | 16.1 / 16.1 mV | 24.8 / 24.7 mV |
| Setup, D rising / falling | `setup.sp` | 851 / 1033 ps | 461 / 599 ps | failed | 1025 / 1205 ps | 1444 / 1634 ps | 857 / 999 ps |
| First return from which Q keeps the earlier D, Q = 0 / Q = 1 | `dreturn.sp` | 0 / −10 ps | −30 / −20 ps | none up to 300 ps | −100 ps or earlier / −50 ps | 20 / −30 ps | −30 / −50 ps |
| Hold, Q = 0 (D falling back) | `dreturn.sp` | 20 ps | 0 ps | none | 10 ps | 110 ps | 40 ps |
| Largest Q excursion without a capture, Q = 0 / Q = 1 | `dreturn.sp` | 9.7 / 62 mV | 13.6 / 44 mV | 4.7 / 50 mV | none / 38 mV | 8.4 / 48 mV | 11.3 / 35 mV |
| Q pulse in the hold race | `dreturn.sp` | none | none | no capture | none | none | none |
| Cut rise, latest return after which `ckg` falls back, Q = 0 / Q = 1 | `dreturn.sp` | 625 / 590 ps | 205 / 205 ps | every return up to 1500 ps | 450 / 450 ps | 905 / 870 ps | 310 / 310 ps |
| Cut rise, runs with `ckg` mid-rail at the edge, Q = 0 / Q = 1 | `dreturn.sp` | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 1 | 4 / 3 | 0 / 0 |
| Largest `ckg`, CLK stopped low / high for 1 us | `stopped.sp` | 0.20 / 0.05 uV | 0.034 / 0.021 uV | 0.11 / 0.02 uV | 0.028 / 0.012 uV | 0.28 / 0.77 uV | 0.055 / 0.153 uV |
| Power-up, flops that take D at the first / second edge | `powerup.sp` | 6 / 6 | 6 / 6 | 6 / 0 | 6 / 6 | 6 / 6 | 6 / 6 |
| Least low phase that captures, 1.5 ns fall, Q rising / falling | `slowclk.sp` | 1550 / 1600 ps | 1400 ps or less / 1400 ps or less | none up to 3.7 ns | 1750 / 1800 ps | 2100 / 2150 ps | 1400 ps or less / 1450 ps |
| Least low phase that captures, 0.1 ns fall, Q rising / falling | `slowclk.sp` | 850 / 950 ps | 450 / 500 ps | none up to 2.5 ns | 950 / 1000 ps | 1400 / 1450 ps | 750 / 800 ps |
| VPWR per cycle, D = Q | `energy.sp` | 0.0011 fJ | 0.0014 fJ | 0.00014 fJ | 0.0008 fJ | 0.0027 fJ | 0.0017 fJ |
| CLK pin capacitance, D = Q | `energy.sp` | 1.29 fF | 1.34 fF | 1.18 fF | 1.23 fF | 1.22 fF | 1.28 fF |
| Energy per data change, VPWR and CLK driver | `energy.sp` | 164.2 fJ | 131.5 fJ | 60.9 fJ (no captures) | 99.8 fJ | 126.1 fJ | 102.7 fJ |
| The same over dfxtp_1 | `energy.sp` | 3.49 | 2.79 | 1.70 (no captures) | 2.79 | 3.42 | 2.79 |

The redrawn cell captures at ss_n40C_1v60, where the first drawn cell did not. At tt and ss_100C_1v60 it shortens the rise of `ckg` from D or from the CLK fall by 38 to 56%, the setup by 0.39 to 0.64 ns and the energy per data change by about a fifth. CLK to Q improves by 7 to 8% in both directions, which leaves the falling ratio to bcr_dfftg_1 above 2. The CLK pin capacitance and the CLK driver energy of a gated cycle rise by 4 to 5%. In the cut rise `ckg` now falls back or latches high in every run at tt and ss_100C_1v60, where the first drawn cell left it mid-rail in seven runs at ss_100C_1v60, and the change-over comes 0.39 to 0.60 ns earlier.

## First drawn cell (keeper inverter, then split keeper)

The sections below describe the first drawn cell, in 34 sites, and keep the figures they were written with. That cell was drawn first with a keeper inverter on `ckgb` (0.42 by 2.5 um) and then with the always-on split keeper. The sections up to Not run describe the keeper inverter, and section After the keeper change describes the split keeper. They were made with decks that have since been replaced or converted, so their figures belong to the decks as they were then, not necessarily to the decks of the same names now. The `*_extracted_*.sp` decks of `tests/cases/dffcg_review` and `tests/cases/dffcg_slow_clock_fall_*.sp` no longer exist. They were removed in favour of `tests/cases/dffcg_extracted`, and git history holds them at the commit "Draw every full-height gate of the flip-flops through one tgcore helper". The netlist that these sections call `bcr_dffcg_1.spice` in `tests/cases/dffcg_review` is now `dffcg_variants.spice`, and its `bcr_dffcg_1` subcircuit was dropped in favour of `dffcg_split`, which is the same circuit.

### bcr_dffcg_1 review of the drawn comparator, eq PMOS and keeper

The cell reviewed here had a keeper inverter on `ckgb`. The review asked for the keeper's long gates to come off `ckgb`, and the drawn cell now has the split keeper (section After the keeper change). Up to that section, "drawn" means the reviewed cell with the keeper inverter. The decks `setup_ss.sp`, `dreturn_ss.sp`, `keeper_split_ss.sp`, `qload_ss.sp`, `powerup.sp` and `energy.sp` now simulate the split keeper as the drawn cell, so a rerun of them gives figures of the new cell, not the ones printed in those sections.

The drawn bcr_dffcg_1 (`cdl/bcr_dffcg_1.cdl`) departs from the plan in three ways. The comparator takes Q instead of `s1` and `s2` (a NAND2 `n = !(D & Q)` and an OAI21 `eq = !((D | Q) & n)`, ten devices at 0.42 um). The `eq` PMOS (MPE) is 0.84 um wide while the CLK PMOS stays at 0.42 um. The keeper inverter is 0.42 um wide and 2.5 um long.

The CDL was converted to `tests/cases/dffcg_review/bcr_dffcg_1.spice`, which also holds the planned cell (`dffcg_plan`, comparator on `s1` and `s2`) and a split-keeper variant (`dffcg_split`) for comparison. The planned cell is simulated twice, as written (MPE 0.42 um, keeper 1.0 um) and with the drawn gate and keeper (MPE 0.84 um, keeper 2.5 um), so that the comparator change can be judged on its own. The decks run from the repository root with `python -m bitcalm.studies.decks tests/cases/dffcg_review/DECK.sp` and `PDK_ROOT` set, each at the corners of its `* corners:` line. The `*_extracted_*.sp` decks still name their corner themselves and run with `ngspice -b tests/cases/dffcg_review/DECK.sp`. Every run uses one ngspice thread, fixed time steps (2 ps or 5 ps, 20 ps for the 1 us runs) and no waveform output. Q drives 5 fF unless stated, edges are 100 ps ramps, the corners are ss (100 C, 1.6 V) and tt (25 C, 1.8 V).

The CDL gives no junction areas, so drains and sources carry no junction capacitance in the schematic runs. Junctions and wiring roughly double the `ckg` and `ckgb` times on this cell, so two decks repeat the key cases on `build/extracted/bcr_dffcg_1.spice` (written by `signoff extract`, present after `make`).

### Decks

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

### Acceptance run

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

### Q heavily loaded, short CLK high phase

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

### D near the CLK rising edge and D returning to Q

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

### Stopped clock and power-up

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

### What the change makes worse or better than the plan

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

### Verdict

Accept with conditions. The comparator on Q (change 1) and the 0.84 um MPE (change 2) are accepted as drawn. The 2.5 um keeper length (change 3) is accepted, because the planned 1.0 um keeper fails to capture at tt and ss, but the way it is connected is not.

1. Before characterisation, the long-channel keeper gates must come off `ckgb`. The split keeper measured here is one way (two more devices). If the layout cannot take them, the plan must record the resulting figures as the cell's own (extracted at ss, setup 1.8 / 2.4 ns, clock-to-Q falling 1.5 ns, hold about 300 ps with a full Q pulse inside the window).
2. The architecture must describe the drawn cell. The comparator is a NAND2 and an OAI21 on D and Q, MPE is 0.84 um, and the keeper sizes are those drawn. The power-up state is `ckg` at VPWR with the master open until the first CLK rising edge. After a capture with a heavily loaded Q and a short CLK high phase, `ckg` can make one extra cycle that costs energy and never state. The cut-Q fault now cuts the Q wire into the comparator.
3. The hazard bench must treat the power-up low phase before the first CLK edge as not gated (`ckg` sits at VPWR there by design), and the cycle after a capture must count as gated only once Q has settled, or the bench must state the load and CLK high phase at which `ckg_glitch_pct` is taken. With the drawn comparator, the Liberty minimum high pulse at the largest grid load will show the spurious `ckg` rise.
4. The acceptance, setup and return cases must be repeated on the extracted cell at tt and ss after the keeper change. The schematic has no junction areas and gives about half of the extracted `ckg` and `ckgb` times.

### Not run

- The split keeper on the extracted cell, at power-up, under a stopped clock, with Q at 50 fF, and at tt beyond the acceptance run.
- The extracted cell at tt, and with Q at 50 fF.
- The ff corner, mismatch, slow D and CLK edges (the S2 rule) and D pulses that both start and end inside the low phase.
- Noise injected on the routed Q net from outside the cell.
- Setup and hold by the characteriser's bisection. The figures above come from fixed sweeps with 10 to 50 ps steps (100 to 200 ps on the extracted cell).

### After the keeper change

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

#### Not rerun

- `setup_ss.sp`, `dreturn_ss.sp`, `keeper_split_ss.sp`, `qload_ss.sp`, `powerup.sp` and `energy.sp`. They include `bcr_dffcg_1.spice`, so their drawn flops now simulate the split keeper, while the drawn-cell figures in the earlier sections belong to the keeper inverter (now `dffcg_inv`). `keeper_split_ss.sp` now compares two identical cells.
- The extracted cell at power-up, under a stopped clock, with Q at 50 fF, and for energy and pin loads.
- The ff corner, mismatch, slow D and CLK edges and D pulses that both start and end inside the low phase.
- Setup and hold by the characteriser's bisection. The figures above come from fixed sweeps with 100 ps steps for setup and 10 ps steps for hold.

## Not run

The redrawn cell was run only through the seven decks above, once at each corner. The following were not run for this report.

- The sign-off stages. The README lists bcr_dffcg_1 as passing drc, abutment, lvs, pex, lef, original and logic at all three corners.
- The characteriser. Setup, hold and the least low phase here come from the decks' own bisection and sweeps, not from the characteriser's 3 by 3 slew tables, and no Liberty was written.
- The sign-off benches, among them the hazard bench and the clock-energy bench. The activity figures in section Energy are arithmetic on the deck's table.
- The ff corner, mismatch, and supplies and temperatures other than those of the three corners.
- Q loads other than 5 fF, among them the 50 fF case of the first review.
- CLK and D edges other than 100 ps, apart from the two CLK falls of `slowclk.sp`. No slow CLK rise and no slow D edge were run.
- D pulses that both start and end inside the low phase, and noise injected on the routed Q net from outside the cell.
- Power-up with CLK high, and supply ramps other than 100 ns.
- A finer sweep around the cut-rise change-over, where one run at ss_n40C_1v60 left `ckg` mid-rail at the edge.
- The hold-race change-over for D falling back at ss_n40C_1v60, which lies before the sweep's first return (100 ps before the edge), and the least capturing low phase of the slow fall at tt and ss_100C_1v60, which lies at or below the sweep's first width (1.4 ns).
- A breakdown of the energy of a capture by node.
- The schematic decks of `tests/cases/dffcg_review`, which were not rerun.
