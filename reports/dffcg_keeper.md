# bcr_dffcg_1 keeper sizing on the planned comparator

This study sized the keeper of bcr_dffcg_1 before the layout. It ran on an earlier schematic: the plan's comparator (an inverter on D and an AOI22 on D, `db`, `s1` and `s2`), a 0.42 um `eq` PMOS, and a keeper inverter whose two devices share one gate on `ckgb`. The drawn cell differs in all three (see the design review table, row R15). So these figures explain why the keeper is long and where it is weak. They are not figures of the drawn cell. `tests/cases/dffcg_review` and `reports/dffcg_review.md` hold the runs on the drawn circuit.

The decks are in `tests/cases/dffcg_schematic`. Run them from the repository root with `python -m bitcalm.studies.decks tests/cases/dffcg_schematic/DECK.sp` and `PDK_ROOT` set. Each uses one thread. `dffcg_keeper_lk.spice` is the converted netlist (subcircuit `dffcg_keeper_lk`), with the keeper length as the subcircuit parameter `lk`. The netlist has no junction areas. ss means 1.6 V and 100 C.

## Keeper length sweep at ss (`dffcg_keeper_ss.sp`)

The pull-up column gives the worst net current into `ckg` from the two series PMOS against the keeper NMOS, with `ckgb` following `ckg`. A positive value means that `ckg` can rise. At ss the kit's 0.42 um hvt PMOS model stops on its parameter check for L from 0.45 to 0.6 um and at 8 um, so the sweep has no point there.

| Keeper L (um) | Worst net pull-up | CLK fall to `ckg` 90%, 100 ps / 1.5 ns CLK edge | CLK rise to `ckg` 10%, 100 ps / 1.5 ns | Wrong Q (of 5) |
|---|---|---|---|---|
| 0.25 | −60 uA | never | – | 4 |
| 1.0 | −10 uA | never | – | 4 |
| 1.5 | −2.1 uA | never | – | 4 |
| 2.0 | +1.7 uA | 2917 / 3293 ps | 120 / 455 ps | 0 |
| 2.5 | +3.6 uA | 2270 / 2639 ps | 121 / 457 ps | 0 |
| 3.0 | +4.9 uA | 2147 / 2511 ps | 122 / 460 ps | 0 |
| 4.0 | +5.2 uA | 2203 / 2563 ps | 125 / 465 ps | 0 |

At 1.0 um, the plan's first guess, the keeper wins: `ckg` stalls near 0.28 V and nothing is captured. The same result came from the extracted cell with a 1.0 um keeper, which failed `logic` at tt and ss.

## Temperature (`dffcg_keeper_loop_ss.sp`)

ss at 100 C is not the worst case for the keeper. At lower temperature the hvt PMOS pair weakens faster than the keeper NMOS. Worst net pull-up at ss:

| Keeper | 100 C | 25 C | 0 C | −40 C |
|---|---|---|---|---|
| inverter, 2.5 um | 3.6 uA | −0.4 uA | −2.0 uA | −5.1 uA |
| inverter, 3.0 um | 4.9 uA | 1.4 uA | 0.04 uA | −2.6 uA |
| inverter, 4.0 um | 5.2 uA | 3.8 uA | 2.7 uA | 0.5 uA |
| inverter, 6.0 um | 5.0 uA | 5.1 uA | 5.1 uA | 3.7 uA |
| as drawn: 0.84 um `eq` PMOS, split 2.5 um keeper | 7.2 uA | 5.0 uA | 3.3 uA | 0.1 uA |

The drawn cell still has 3.3 uA of margin at ss and 0 C, but only 0.1 uA at ss and −40 C. Neither ss corner nor the tt corner of the library goes below 25 C, so no sign-off run sees this. The planned fast corner, ff at −40 C, was not run.

## Function at 3.0 um on the planned comparator (`dffcg.sp`)

24 checked rising edges at 10 ns, with D toggling in 6 cycles.

| Corner | Wrong Q | `ckg` peak in gated cycles | CLK fall to `ckg` 90% | CLK rise to `ckg` 10% | Clock to Q rise / fall | CLK pin load, rising edge, D = Q |
|---|---|---|---|---|---|---|
| ss | 0 of 24 | 1.68% of VDD | 2065 ps | 117 ps | 478 / 1080 ps | 0.810 fF |
| tt | 0 of 24 | 0.97% of VDD | 1248 ps | 68 ps | 284 / 592 ps | 0.875 fF |

## Not run here

- The drawn circuit, which the review decks cover.
- The ff corner, mismatch and slow D edges.
- A keeper that does not fight the gate, tried only in runs that were not kept: its NMOS in series with an NMOS on `eq`, its PMOS sourced from `x`, all 0.42 by 0.15 um. In those runs it rose in 528 ps at ss, passed at ss from 25 C down to −40 C, and held a stopped clock. It changes the topology and has not been through the hazard cases.
