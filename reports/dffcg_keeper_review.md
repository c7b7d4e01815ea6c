# bcr_dffcg_1 conditional keeper: review of the redraw plan

The plan redraws bcr_dffcg_1 with a conditional keeper. The keeper NMOS (MNK, gate `ckgb`) reaches VGND through an NMOS on `eq` (MNE), the keeper PMOS (MPK, gate `ckgb`) is sourced from `x`, and the two 2.5 um keeper devices of the first drawn cell go. The comparator, the gate (MNG 0.36, MPG 0.42, MPE 0.84), the least-size `ckgb` inverter (0.42 / 0.42) and the bcr_dfftg_1 core stay as they are, and the cell is to fit in 24 sites.

This review simulated the plan's schematic, `cdl/bcr_dffcg_1.cdl`, in ngspice at the three corners of the lock, with wiring and diffusion estimated as described below. It checked the schematic against the sections "Clock-gated flip-flop" and "Gated-flop hazard" of the architecture, review rows R16, R17 and R19 to R22, and the goals set for the redrawn cell. The review was limited to the plan and its schematic, so no figure here comes from an extraction of a redrawn cell. Every bcr_dffcg_1 figure is a schematic with estimates, and the two reference flops are the extracted bcr_dfftg_1 and sky130_fd_sc_hd__dfxtp_1.

## Method

### Corners

| Corner | Process | VDD | Temperature |
|---|---|---|---|
| tt_025C_1v80 | tt | 1.8 V | 25 C |
| ss_n40C_1v60 | ss | 1.6 V | −40 C |
| ss_100C_1v60 | ss | 1.6 V | 100 C |

### Netlists

| Name | Content | Used for |
|---|---|---|
| `dffcg_est` | the schematic with the estimates below | every case |
| `dffcg_lean` | the schematic with only the plan's own figures (5.6 fF on `ckg`, 1.3 fF of it to `ckgb`, 0.4 fF on CLK), no diffusion | a lower bound on delay and energy |
| `dffcg_invp`, `dffcg_inv2` | `ckgb` inverter PMOS at 0.84, or inverter at 0.64 / 1.26 | sizing study |
| `dffcg_gate` | MPG at 0.84 and MPE at 1.26 | sizing study |
| `dffcg_both` | `dffcg_gate` and `dffcg_inv2` together | sizing study |
| `dffcg_slck` | the slave's NMOS pass device (MNTS) and its feedback PMOS (MPFSC) on CLK instead of `ckgb` | sizing study |
| `dffcg_slck_gate` | `dffcg_slck` with MPG at 0.84 and MPE at 1.26 | the candidate fix, carried through most cases |
| bcr_dfftg_1, dfxtp_1 | `build/extracted/` netlists | references |

The variants carry the same estimates as `dffcg_est` and are copies of the schematic under their own names in `tests/cases/dffcg_keeper_review/cells/variants.sp`. Their wider devices get no extra diffusion.

### Estimates

The schematic has neither wiring nor junction areas. `cells/parasitics.sp` adds both.

| Estimate | Value | Source |
|---|---|---|
| wiring | every capacitor of the first drawn cell's extraction except the two on `kp`: `ckg` 5.6 fF in all (1.32 fF to `ckgb`, 0.93 fF to Q, 0.84 fF to VPWR, 0.66 fF to D), `ckgb` 3.9 fF, Q 5.1 fF, D 3.3 fF, `eq` 1.45 fF, CLK 0.41 fF, core nodes 1.0 to 1.3 fF | the first drawn cell, which the plan calls longer than the redrawn one |
| `x` wiring | 0.3 fF to VGND | the li1 strap joining the two `x` contacts of the planned row |
| diffusion | lumped per net and type from the first cell's areas and perimeters and the kit's junction parameters at about 0.8 V reverse bias: `ckg` 0.35 + 0.40 fF, `x` 0.75 fF (two diffusions in the planned row), `ckgb` 0.25 + 0.25 fF, `kn` 0.20 fF, Q 0.35 + 0.50 fF, other nets 0.2 to 0.45 fF | estimate |

`dffcg_lean` isolates the effect of these estimates. The `ckg` rise, CLK to Q and energy goals that `dffcg_est` misses at ss are also missed by `dffcg_lean`. Setup was not run on it.

### Stimulus and runs

CLK and D ramps last 66 ps from rail to rail (0.053 ns from 10% to 90%), the slow cases use 1.875 ns ramps (1.5 ns from 10% to 90%), the period is 10 ns and Q carries 5 fF. Every transient uses a fixed 5 ps step (10 ps in `stopped.sp`) and one ngspice thread. Delays are taken at VDD/2 unless a row says otherwise.

| Deck | Case |
|---|---|
| `captures.sp` | 1 and 2: captures in each phase, gated cycles, `ckg` currents, with bcr_dfftg_1 alongside |
| `sizing.sp` | the sizing study, all netlists side by side |
| `setup.sp` | 3: setup by bisection, D rising and falling |
| `hold.sp` | 4: D returning to Q −50 to 300 ps after the rising edge |
| `lowpulse.sp` | 5: D pulses that end in the low phase, 47 widths at the fast slew and 12 at the slow slew, both Q values |
| `hang.sp` | 5: the D-pulse width at which `ckg` neither falls back nor latches, with CLK then stopped low |
| `stopped.sp` | 6: power-up with CLK low, CLK stopped low and high for 1 us |
| `lowphase.sp` | 7: CLK low-phase width sweep (R21), fast and 1.5 ns CLK fall |
| `slowclock.sp` | 7: 1.5 ns CLK fall with D in the high phase, and CLK high-phase width after a capture |
| `energy.sp` | 8: energy per cycle with D = Q and with D toggling |

All decks run from the repository root, with `PDK_ROOT` set, by one command:

```
python3 -m bitcalm.studies.decks tests/cases/dffcg_keeper_review/*.sp -j 2
```

Each run writes to `build/studies/tests/cases/dffcg_keeper_review/DECK/CORNER/`. The 30 runs took about an hour at two at a time on the review machine.

## Results

### Case 1: captures

D rises in a low phase, falls in a high phase, rises in a high phase and falls in a low phase, then two gated cycles follow at each Q value, each with a D pulse inside a high phase. Q took every value in turn at every corner, like bcr_dfftg_1 on the same stimulus.

| Figure | tt_025C_1v80 | ss_n40C_1v60 | ss_100C_1v60 |
|---|---|---|---|
| D rising (low phase) to `ckg` at VDD/2 / 90% | 0.39 / 0.86 ns | 0.71 / 1.55 ns | 0.60 / 1.34 ns |
| D falling (low phase) to `ckg` at VDD/2 / 90% | 0.48 / 0.91 ns | 0.91 / 1.65 ns | 0.75 / 1.43 ns |
| CLK fall to `ckg` at 90%, D moved in the high phase (D fell / D rose) | 0.78 / 0.83 ns | **1.40 / 1.49 ns** | **1.20 / 1.27 ns** |
| CLK fall to `ckg` at VDD/2 | 0.35 ns | 0.66 ns | 0.53 ns |
| CLK rise to `ckg` fall | 74 to 77 ps | 108 to 112 ps | 134 to 139 ps |
| `ckg` fall to `ckgb` rise | 185 to 208 ps | 360 to 399 ps | 326 to 362 ps |
| `ckg` rise to `ckgb` fall | 161 ps | 380 to 395 ps | 314 to 318 ps |
| CLK to Q rising, bcr_dffcg_1 / bcr_dfftg_1 | 0.434 / 0.313 ns (1.39) | 0.801 / 0.607 ns (1.32) | 0.746 / 0.539 ns (1.38) |
| CLK to Q falling, bcr_dffcg_1 / bcr_dfftg_1 | 0.567 / 0.232 ns (**2.44**) | 1.077 / 0.407 ns (**2.64**) | 1.026 / 0.402 ns (**2.55**) |
| `ckg` peak in gated cycles, Q = 0 / Q = 1 | 28 / 38 mV (1.6 / 2.1%) | 35 / 47 mV (2.2 / 3.0%) | 49 / 62 mV (3.1 / 3.9%) |
| Q excursion in gated cycles | 21 / 32 mV | 21 / 39 mV | 28 / 37 mV |

Bold figures miss a goal. The goal for CLK fall to `ckg` at 90% is under 1 ns at ss, and CLK to Q must stay within 1.5 times bcr_dfftg_1.

Falling Q is slow for a structural reason. Q falls when `s1` falls, which needs the slave's NMOS pass device and the release of the slave's feedback PMOS, and both sit on `ckgb`, two stages behind CLK (CLK, `ckg`, `ckgb`). In bcr_dfftg_1 the same two devices sit on CLK itself.

### Sizing study

The same four captures, run in `sizing.sp` on every netlist, give these figures at ss. Ratios are CLK to Q against bcr_dfftg_1 in the same run.

| Netlist | CLK fall to `ckg` 90% (D fell / rose), −40 C | same, 100 C | `ckg` fall to `ckgb` rise, −40 C | CLK to Q ratio rising / falling, −40 C | same, 100 C |
|---|---|---|---|---|---|
| `dffcg_est` (plan) | 1.40 / 1.49 ns | 1.20 / 1.27 ns | 361 ps | 1.32 / 2.64 | 1.38 / 2.55 |
| `dffcg_lean` (plan, own figures only) | 1.28 / 1.33 ns | 1.08 / 1.12 ns | 243 ps | 0.81 / 1.69 | 0.89 / 1.67 |
| `dffcg_invp` | 1.44 / 1.54 ns | 1.25 / 1.31 ns | 232 ps | 1.32 / 2.13 | 1.39 / 2.06 |
| `dffcg_inv2` | 1.52 / 1.60 ns | 1.30 / 1.36 ns | 185 ps | 1.34 / 1.95 | 1.43 / 1.96 |
| `dffcg_gate` | 0.83 / 0.88 ns | 0.67 / 0.70 ns | 361 ps | 1.33 / 2.66 | 1.41 / 2.58 |
| `dffcg_both` | 0.88 / 0.93 ns | 0.69 / 0.73 ns | 186 ps | 1.36 / 1.97 | 1.45 / 1.99 |
| `dffcg_slck` | 1.40 / 1.49 ns | 1.20 / 1.26 ns | 348 ps | 1.12 / 1.09 | 1.18 / 1.10 |
| `dffcg_slck_gate` | 0.83 / 0.87 ns | 0.66 / 0.70 ns | 349 ps | 1.14 / 1.09 | 1.20 / 1.10 |

No sizing of the `ckgb` inverter brings falling CLK to Q within 1.5 times bcr_dfftg_1, and a wider inverter slows the rise of `ckg`. The gate PMOS pair sets the rise of `ckg`. Moving MNTS and MPFSC to CLK removes `ckgb` from the falling path and adds two gates to the CLK pin.

### Case 2: capture at the cold corner

The cell captures at ss_n40C_1v60 in every case of this review, so R16 does not recur on the schematic. The keeper no longer opposes the rise. Where `ckg` crosses VDD/2, MNE is off, so the current through MNK only charges its own node `kn`, and the CLK NMOS carries below 0.2 pA.

| Figure at `ckg` = VDD/2, rise after a low-phase D edge | tt_025C_1v80 | ss_n40C_1v60 | ss_100C_1v60 |
|---|---|---|---|
| current through MPE into `ckg` | 29.7 uA | 12.9 uA | 16.9 uA |
| current through MNK out of `ckg` | 1.54 uA | 0.44 uA | 0.69 uA |
| ratio | 19 | 29 | 25 |
| CLK fall to `ckg` at 90% | 0.78 ns | 1.40 ns | 1.20 ns |

The remaining margin question is speed rather than the contest. At −40 C the rise is the slowest of the three corners, 1.40 to 1.65 ns to 90%.

### Case 3: setup

Setup is the least time from D at VDD/2 to the rising CLK edge for which Q holds the new value 3 ns after the edge. A bisection in `.control` between 0 and 4.5 ns stops when the bracket is under 5 ps and reports its passing side. The push figure adds the condition that CLK to Q stays within 110% of its value with D 4.5 ns ahead.

| Setup, D rising / falling | tt_025C_1v80 | ss_n40C_1v60 | ss_100C_1v60 |
|---|---|---|---|
| plan, capture | 0.53 / 0.70 ns | **1.18 / 1.43 ns** | 0.96 / **1.16** ns |
| plan, 10% push | 0.55 / 0.70 ns | **1.24 / 1.44 ns** | **1.01 / 1.17 ns** |
| `dffcg_slck_gate`, capture | 0.38 / 0.51 ns | 0.77 / 0.99 ns | 0.64 / 0.81 ns |
| `dffcg_slck_gate`, 10% push | 0.40 / 0.67 ns | 0.84 / 1.34 ns | 0.68 / 1.13 ns |

The goal is under 1 ns at ss. Setup follows the D to `ckg` delay, so it moves with the gate PMOS rather than with the keeper. The push figure of the candidate for D falling is large because its nominal CLK to Q is short (0.44 ns at −40 C), so 10% is 44 ps.

### Case 4: the hold race

Q is set, D moves away from Q 4 ns before the rising edge and returns to Q between 50 ps before and 300 ps after it, in 10 ps steps. With the least-size `ckgb` inverter, no case at any corner moved Q past 10% of VDD and then back. When D returned after the edge, Q took D cleanly in every case.

| Figure | tt_025C_1v80 | ss_n40C_1v60 | ss_100C_1v60 |
|---|---|---|---|
| latest return of D that still loses the capture, Q = 0 / Q = 1 | −20 / −20 ps | none in the range / −50 ps | 0 / −50 ps |
| largest Q excursion in a lost capture | 3.7% | 3.2% | 2.9% |
| Q excursion past 10% for a return 0 to 300 ps after the edge | none | none | none |
| `ckg` fall to `ckgb` rise (case 1) | 185 to 208 ps | 360 to 399 ps | 326 to 362 ps |

The candidate `dffcg_slck_gate` gave one runt of 13.8% of VDD at ss_n40C_1v60, Q = 1, with D returning 30 ps before the edge. That case lies inside any setup and hold window, but it shows that moving the slave to CLK changes the race and must be rerun on the hazard bench.

### Case 5: D returning to Q while `ckg` is part-way up

D leaves Q with its VDD/2 point 1 ns after CLK falls and returns `width` later, all within the low phase. The storage nodes are watched to the end of the low phase and Q up to 4 ns after the next rising edge. In all 354 cases Q ended at its old value and moved by at most 50 mV (3.1% of VDD).

| Figure, fast D | tt_025C_1v80 | ss_n40C_1v60 | ss_100C_1v60 |
|---|---|---|---|
| widest pulse after which `ckg` falls back, Q = 0 / Q = 1 | 325 / 425 ps | 700 / 875 ps | 525 / 675 ps |
| narrowest pulse after which `ckg` stays high, Q = 0 / Q = 1 | 350 / 450 ps | 750 / 925 ps | 550 / 700 ps |
| `ckg` left between the rails at the end of the low phase | none | 0.71 V (725 ps, Q = 0), 0.78 V (900 ps, Q = 1) | none |
| largest move of `m1` / `m2` / `s1` / `s2` when `ckg` falls back | 80 / 44 / 103 / 10 mV | 110 / 35 / 88 / 8 mV | 81 / 43 / 78 / 10 mV |
| largest Q move | 50 mV | 49 mV | 50 mV |

With the 1.5 ns D slew, every pulse from 1.9 to 3.0 ns wide latched `ckg` high and Q held.

The figures agree with the architecture on the outcome (the master opens only onto a D equal to Q by the time `ckg` is high and D has returned, and Q never moves), but not on the size of the disturbance. Storage nodes move by 80 to 110 mV (`m1`) and up to 160 mV (`s1`, clock feedthrough when `ckg` latches), not under 3 mV. When a pulse is long enough to latch `ckg`, the master is open while D still differs from Q and `m1` swings rail to rail and back before the edge.

The two cases left part-way up led to `hang.sp`. It bisects the pulse width to the boundary between falling back and latching (32 steps) with CLK held low to the end of a 60 ns run, and notes when `ckg` leaves the band from VDD/4 to 3VDD/4.

| Figure | tt_025C_1v80 | ss_n40C_1v60 | ss_100C_1v60 |
|---|---|---|---|
| critical width, Q = 0 / Q = 1 | 337.863 / 432.426 ps | 725.620 / 897.917 ps | 529.468 / 682.432 ps |
| `ckg` in the band, 1 ps from the critical width | about 0.8 ns | 10 to 13 ns | about 2.7 ns |
| `ckg` in the band, 0.1 ps from the critical width | about 1.1 ns | 25 to 32 ns | about 4 ns |
| regeneration time constant of the keeper loop | 0.16 to 0.21 ns | 5 to 9 ns | about 0.55 ns |
| largest Q move, also with D leaving Q again 0.5 to 4 ns after the pulse | 44 mV | 47 mV | 46 mV |

At ss, −40 C the loop through the `ckgb` inverter, MPK from `x` and MNK over MNE has very little gain near its threshold. A D pulse within a picosecond of the critical width keeps `ckg` between VDD/4 and 3VDD/4 for over 10 ns while CLK is low, and the widths closest to it left `ckg` between 0.4 and 1.4 V at the end of the 48 ns run. Q moved by no more than in the other low-phase cases, including runs with a second D edge during the hang. While `ckg` hangs, master and slave are both partly open and the `ckgb` inverter conducts.

### Case 6: stopped clock and power-up

`stopped.sp` starts from the DC point with CLK low, moves D three times before the clock starts at 205 ns, stops CLK low for 1 us with D = Q, moves D, and stops CLK high for 1 us with D = Q. It runs once with D low at the DC point and once with D high.

| Figure | tt_025C_1v80 | ss_n40C_1v60 | ss_100C_1v60 |
|---|---|---|---|
| DC point, CLK low | Q = not D, `ckg` at VDD | same | same |
| `ckg` while D moves before the clock starts | 1.69 to 1.88 V | 1.49 to 1.69 V | 1.48 to 1.70 V |
| `ckg` highest, CLK stopped low 1 us | 36 nV | 34 nV | 59 nV |
| `ckg` highest, CLK stopped high 1 us | 28 nV | 27 nV | 0.19 uV |
| Q drift while stopped | 1.9 mV | 2.0 mV | 2.3 mV |
| Q after the first edge, after each stop | correct | correct | correct |

Both DC points settled with D different from Q and `ckg` latched at VDD, as the architecture allows. `ckg` then held VDD through D edges, apart from about 0.1 V of coupling from D at each edge. Stopped in either phase, `ckg` held VGND and Q held.

### Case 7: slow CLK fall (S2) and low-phase width (R21)

With a 1.5 ns CLK fall and D moving at 7 ns, at the start of the fall, at its middle and at its end, Q moved by at most 42 mV (2.6% of VDD) before the capturing edge and took D at that edge in every case. `s1` moved by at most 143 mV.

| Figure, 1.5 ns CLK fall | tt_025C_1v80 | ss_n40C_1v60 | ss_100C_1v60 |
|---|---|---|---|
| CLK at VDD/2 to `ckg` at 90%, D in the high phase | 1.23 to 1.28 ns | 2.01 to 2.13 ns | 1.70 to 1.78 ns |
| same, D moving at the end of the fall | 1.80 to 1.85 ns | 2.49 to 2.59 ns | 2.28 to 2.37 ns |
| largest Q move before the capturing edge | 34 mV | 42 mV | 40 mV |
| largest `s1` move before the capturing edge | 143 mV | 124 mV | 124 mV |

The low-phase sweep changes D in the high phase and then shortens the CLK low phase, in 25 ps steps from 300 ps to 1.4 ns with the fast CLK fall and in 100 ps steps from 1.0 to 2.5 ns with the 1.5 ns fall. No width produced a false edge, a runt past 10% of VDD or a Q move before the edge, and capture was monotonic in the width.

| Least low phase that captures, Q rising / falling | tt_025C_1v80 | ss_n40C_1v60 | ss_100C_1v60 |
|---|---|---|---|
| plan, fast CLK fall | 500 / 575 ps | 1125 / 1175 ps | 900 / 950 ps |
| plan, 1.5 ns CLK fall | 1.0 / 1.1 ns | 1.8 / 1.8 ns | 1.4 / 1.5 ns |
| `dffcg_slck_gate`, fast CLK fall | 325 / 375 ps | 700 / 725 ps | 550 / 550 ps |
| largest Q move before the edge | 1.8% | 2.4% | 2.3% |

Near the threshold CLK to Q grows. At ss, −40 C a low phase of 1175 ps gives 3.3 ns from CLK to Q falling, against 1.08 ns with a long low phase, and at ss, 100 C a low phase of 900 ps gives 0.98 ns against 0.75 ns for Q rising. R21 gives 900 ps at ss, −40 C for a schematic, so with these estimates the threshold is about 250 ps higher.

The requirements name only a minimum low pulse. A short CLK high phase after a capture also misses: at both ss corners a high phase of 250 ps (Q rising) or 350 ps (Q falling) leaves Q unchanged until the next edge, which then captures, with no runt. At tt a high phase of 150 ps misses and 200 ps captures. With a high phase somewhat longer than the least that captures, Q has not yet reached its new value when CLK falls, so `ckg` rises once more, fully or part-way (energy only, the master opens onto a D equal to the new Q), as the architecture expects.

### Case 8: energy

`energy.sp` runs every flop on its own supply, CLK and D sources at 10 ns: five cycles with D = Q = 0, five with D = Q = 1, then ten cycles in which D changes 2 ns after each rising edge. The energy of a cycle is the VPWR energy plus VDD times the charge the CLK pin takes from its source. The energy per data change is the toggling figure less the D = Q figure. bcr_dffcg_1 is the schematic with estimates, not an extraction.

| Energy per cycle | tt_025C_1v80 | ss_n40C_1v60 | ss_100C_1v60 |
|---|---|---|---|
| bcr_dffcg_1 (plan), D = Q / per data change | 4.5 / **147.8 fJ** | 3.3 / **111.0 fJ** | 3.4 / **113.8 fJ** |
| `dffcg_lean`, D = Q / per data change | 4.4 / 94.2 fJ | 3.2 / 69.8 fJ | 3.3 / 71.8 fJ |
| `dffcg_slck_gate`, D = Q / per data change | 8.3 / 149.2 fJ | 6.0 / 111.9 fJ | 6.3 / 115.1 fJ |
| dfxtp_1 (extracted), D = Q / per data change | 49.1 / 46.8 fJ | 38.2 / 35.6 fJ | 38.8 / 36.6 fJ |
| bcr_dfftg_1 (extracted), D = Q / per data change | 42.6 / 45.4 fJ | 33.6 / 34.1 fJ | 34.2 / 34.8 fJ |
| plan per data change against dfxtp_1 | **3.16** | **3.12** | **3.11** |
| `dffcg_lean` per data change against dfxtp_1 | **2.01** | **1.96** | **1.96** |
| activity at which the plan costs as much as dfxtp_1 | 0.44 | 0.46 | 0.46 |
| CLK pin charge with D = Q, plan / dfxtp_1 (as energy) | 4.4 / 6.9 fJ | 3.2 / 5.1 fJ | 3.3 / 5.3 fJ |
| D pin charge per data change, plan / dfxtp_1 (as energy) | 15.9 / 4.3 fJ | 12.5 / 3.3 fJ | 12.4 / 3.4 fJ |

The goal is at most 1.5 times dfxtp_1. Per data change the plan draws, through the CLK PMOS (`ckg` and `x`), 43.5 fJ at tt and 32 to 34 fJ at ss, through the `ckgb` inverter PMOS 29.5 and 23 fJ, and through the output PMOS 26.6 and 21 fJ. The conditional keeper removes the contest, yet the cost per data change stays near the 160 fJ that R17 measured on the first drawn cell, because each data change now carries a full cycle of `ckg`, `ckgb`, `x` and the comparator, which dfxtp_1 and bcr_dfftg_1 count in their D = Q figure. Even `dffcg_lean` is twice dfxtp_1. The gated cell also loads D about 3.7 times as much as dfxtp_1 (inverter, NAND2 and OAI21 gates and the coupling to `ckg` and `ckgb`), which the goal does not count.

## Findings

| Severity | Failing case (or the case tried and held, with its figure) | Fix proposed | Covered by |
|---|---|---|---|
| high | CLK fall to `ckg` at 90% with D moved in the high phase: 1.40 / 1.49 ns at ss, −40 C and 1.20 / 1.27 ns at ss, 100 C against a goal under 1 ns. The plan's own wiring alone (`dffcg_lean`) gives 1.28 / 1.33 ns. The gate PMOS pair (MPG 0.42, MPE 0.84) is unchanged from the first drawn cell and sets this figure. | MPG at 0.84 and MPE at 1.26 (`dffcg_gate`: 0.83 / 0.88 ns and 0.67 / 0.70 ns), checked against the row height before the layout is planned, since MPE may need two fingers. | a `ckg` rise figure from the extracted cell at both ss corners, in the kit comparison or the extracted-cell study |
| high | CLK to Q falling at 5 fF: 1.077 ns against 0.407 ns for bcr_dfftg_1 at ss, −40 C (2.64 times), 2.55 times at 100 C and 2.44 at tt. The slave's NMOS pass device and feedback PMOS sit on `ckgb`. A `ckgb` inverter at 0.64 / 1.26 only reaches 1.95 times. | MNTS and MPFSC on CLK (`dffcg_slck_gate`: 1.09 to 1.10 times falling, 1.14 to 1.20 rising), at the cost of two more gates on the CLK pin (CLK pin charge 5.9 against 3.2 fJ per cycle at ss, −40 C, dfxtp_1 5.1 fJ). Otherwise the goal has to change. | `CELL_delay_ratio` of the kit comparison and CLK to Q on the extracted cell at ss |
| high | Setup at ss, −40 C: 1.18 ns (D rising) and 1.43 ns (D falling), at ss, 100 C 0.96 / 1.16 ns, against a goal under 1 ns. | The wider gate PMOS proposed above (`dffcg_slck_gate`: 0.77 / 0.99 ns at −40 C by the capture rule, 1.34 ns for D falling by the 10% push rule). The goal should name which rule it uses. | the characteriser's setup search at both ss corners |
| high | Energy per data change at 10 ns: 147.8 fJ at tt and 111.0 fJ at ss, −40 C against 46.8 and 35.6 fJ for dfxtp_1 (3.1 to 3.2 times, goal at most 1.5). With only the plan's own wiring, 1.96 to 2.01 times. The keeper contest that R17 blamed is gone, and the cost is the internal clock cycle per change plus the comparator and Q. | None within this plan. Either the goal is restated (for example as the break-even activity, 0.44 to 0.46 here, or the energy at activity 0.5, where the plan costs 1.08 times dfxtp_1 at tt), or `ckg` and `ckgb` lose capacitance (wiring, gates on `ckgb`). | the clock-energy bench at activity 0.5 (R17) and an energy-per-change figure on the extracted cell |
| medium | D pulse ending in the low phase with CLK then stopped low: at ss, −40 C a width within 1 ps of 725.620 ps (Q = 0) or 897.917 ps (Q = 1) keeps `ckg` between VDD/4 and 3VDD/4 for 10 to 13 ns, within 0.1 ps for 25 to 32 ns. The keeper loop's time constant is 5 to 9 ns there, against 0.55 ns at ss, 100 C and 0.16 to 0.21 ns at tt. Q moved by at most 47 mV in any run, also with a second D edge during the hang. | Accept as harmless to Q, and state in the architecture that `ckg` may stay between the rails for tens of ns after such a pulse, with master and slave both partly open and the `ckgb` inverter conducting. A stronger loop (MPK and the `ckgb` inverter PMOS wider) shortens it. | the hazard bench's low-phase group, with a bisection of the pulse width at ss, −40 C |
| medium | A CLK high phase of 250 ps (Q rising) or 350 ps (Q falling) at both ss corners misses the capture without a runt, while 300 / 400 ps capture. The requirements name only a minimum low pulse. | Characterise the minimum high pulse and write it to Liberty. Add a high-phase width group to the hazard bench. | the characteriser's pulse-width search and the hazard bench |
| medium | Near the least capturing CLK low phase, CLK to Q stretches: a low phase of 1175 ps at ss, −40 C gives 3.3 ns from CLK to Q falling, against 1.08 ns with a long low phase. The hazard bench counts such a case as a capture. The threshold is 1125 / 1175 ps here against 900 ps in R21. | Set the Liberty minimum low pulse by a CLK to Q push rule (for example 10%), not by capture alone, and keep the test that holds it above the simulated threshold. | the characteriser's minimum-pulse search and the hazard bench's low-phase-width group |
| low | In the low-phase D pulse cases the storage nodes move by 80 to 110 mV (`m1`) and up to 160 mV (`s1`), and `m1` swings rail to rail when a pulse latches `ckg`, against "under 3 mV" in the architecture. Q held in all 354 cases (largest move 50 mV). | Correct the architecture text. Judge the low-phase group by Q (10% of VDD), not by storage-node millivolts. | the hazard bench's low-phase group and its classifier test |
| low | D pin charge per data change 12.4 to 15.9 fJ against 3.3 to 4.3 fJ for dfxtp_1. | State the D load in the kit comparison, or count the D source in the clock-energy bench. | the kit comparison |
| held | Capture at ss, −40 C (R16): every case captured. At `ckg` = VDD/2 MPE delivers 12.9 uA against 0.44 uA into `kn`. | None. | `logic` at the three corners |
| held | Hold race with the least-size `ckgb` inverter: no Q excursion past 10% of VDD for D returning 0 to 300 ps after the edge at any corner, with `ckgb` 360 to 399 ps behind `ckg` at ss, −40 C. | Keep the inverter at least size as planned, subject to the extracted cell. The candidate with MNTS and MPFSC on CLK gave a 13.8% runt at −30 ps and needs its own hold run. | the hazard bench's fine sweep on the extracted cell |
| held | Stopped clock and power-up: `ckg` within 0.2 uV of VGND over 1 us stopped low or high, Q within 2.3 mV, and `ckg` latched at VDD after power-up with CLK low. | None. | the hazard bench's stopped-clock and power-up groups |
| held | Gated cycles, including a D pulse in the high phase: `ckg` peak 1.6 to 3.9% of VDD. | None. | `ckg_glitch_pct` of the hazard bench |
| held | Slow CLK fall (S2) and low-phase width (R21): no false edge, runt or early Q move. Least capturing low phase 1125 / 1175 ps at ss, −40 C and 900 / 950 ps at ss, 100 C with the fast fall. | The Liberty minimum low pulse must sit above these figures, as R21 asks. | the hazard bench's low-phase-width group |

## Verdict

Reject the plan as written. The conditional keeper itself should be kept. On the schematic it removes the contest, the cell captures at ss, −40 C, and no hazard case tried here moved Q. The redraw as planned, however, misses four of the goals set for it at ss by wide margins, three of them even with only the plan's own wiring figure. A revised plan is acceptable on these conditions:

1. The gate PMOS are widened (MPG 0.84 and MPE 1.26 in the sizing study) so that CLK fall to `ckg` at 90% is under 1 ns at both ss corners on a schematic with wiring, before the layout is planned, and the site estimate is redone.
2. Falling CLK to Q is brought within 1.5 times bcr_dfftg_1, by moving MNTS and MPFSC to CLK or by another change, or the goal is restated. If the slave moves to CLK, the hold race, the low-phase groups and the clock-pin energy are rerun.
3. Setup under 1 ns at ss is shown for both D directions, with the rule (capture or push) named.
4. The energy goal is restated, because no variant here comes within 1.5 times dfxtp_1 per data change (the lower bound is 1.96 times). The break-even activity or the energy at activity 0.5 are figures the architecture can meet.
5. The architecture text is corrected on the storage-node disturbance and on `ckg` staying between the rails after a critical D pulse, and the minimum high pulse joins the minimum low pulse in Liberty.

## Not run

- Any extraction of a redrawn cell. Every bcr_dffcg_1 figure is the schematic with the estimates above, and the plan expects shorter wiring than the first drawn cell.
- `logic`, the drawn checks, LVS and the `ckg` contact fault, and the site count.
- `python -m bitcalm.studies.hazard` itself. Of its groups, the coarse 64-step sweep of D edges, the fine sweeps around the Liberty setup and hold limits and the four slew combinations for every group were not run. The slow CLK fall was run only in case 7, the slow D slew only in case 5 and only for pulses of 1.9 ns and wider.
- D pulses at the slow slew that never reach the rail.
- Corners other than the three of the lock, mismatch and Monte Carlo, supply noise.
- The clock-energy bench at activity 0.5 and the fault that ties `eq` low.
- The candidate `dffcg_slck_gate` in cases 5 and 6 and in `hang.sp`, and its hold race beyond the sweep in case 4.
- Energy of the variants other than `dffcg_lean` and `dffcg_slck_gate`.
