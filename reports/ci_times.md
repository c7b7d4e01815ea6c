# CI stage times

Wall times of the stages of one `.ci/run` (which calls `make test`) on a fresh clone with an empty HOME, as printed by `tools/stage`. The library held bcr_einvp_1, bcr_mux2_1, bcr_dfftg_1 and bcr_dffcg_1, characterised at tt_025C_1v80, ss_n40C_1v60 and ss_100C_1v60, the clock-energy and hazard studies ran at all three corners, and the block cfgreg16 was mapped, placed, routed and simulated. Both runs were on 2026-12-20 at commit "Record the cut-Q hazard fault and the hazard bench's run times in the review table", at the same time on disjoint cores of this machine (an Intel Xeon at 2.0 GHz with eight cores): `taskset -c 0,1 .ci/run` (two cores) and `taskset -c 2-7 .ci/run` (six cores). Both were green.

| Stage | 6 cores (s) | 2 cores (s) | Budget on 2 cores |
|---|---|---|---|
| setup | 9.6 | 9.9 | 3 min |
| layouts, GDS, LEF | 11.5 | 9.6 | 3 min |
| extraction | 4.8 | 5.6 | 1 min |
| characterisation | 535.4 | 1396.1 | 12 min for the four central cells |
| studies (clock energy and hazard) | 217.0 | 480.2 | |
| block synthesis, placement and routing | 89.9 | 78.2 | 8 min |
| block simulation | 0.2 | 0.2 | 3 min (with pytest) |
| pytest | 63.2 | 69.3 | |
| `signoff run` | 623.1 | 872.8 | 20 min |
| total | 1554.7 | 2921.9 | 60 min |

On two cores the whole run takes 48.7 minutes. The characterisation stage is 23.3 minutes of it, against its line of 12 minutes. The two benches run twice, once in the studies stage of `make` and once in the sign-off, and the sign-off runs them a third time for the two planted faults that they judge. The 6-core run shared the machine with the 2-core one, so neither is a time on an otherwise idle machine. The earlier runs of this table, at commit "Keep femtosecond steps of a PWL source when its times are written" on an AMD EPYC with eight cores, took 36.5 and 14.4 minutes without the benches, with characterisation at 31.9 minutes on two cores.

## Benches

Each figure is the wall time of one corner's ngspice runs, model loading included, from the `seconds` that each run writes to its `figures.json`. The clock-energy bench is one run a corner; the hazard bench is four, one for each pair of CLK and D slews, which the studies stage runs side by side and the sign-off one after another. The budgets are 3 minutes a corner on one core for the clock-energy bench and 4 for the hazard bench.

| Bench | Run | tt_025C_1v80 (s) | ss_n40C_1v60 (s) | ss_100C_1v60 (s) |
|---|---|---|---|---|
| clock energy | 2 cores, studies stage | 84.0 | 82.3 | 72.5 |
| clock energy | 2 cores, sign-off | 69.5 | 68.6 | 62.9 |
| clock energy | 6 cores, studies stage | 92.4 | 97.2 | 91.4 |
| clock energy | 6 cores, sign-off | 80.1 | 80.8 | 80.4 |
| hazard | 2 cores, studies stage | 209.3 | 248.7 | 182.3 |
| hazard | 2 cores, sign-off | 174.1 | 188.1 | 164.2 |
| hazard | 6 cores, studies stage | 212.0 | 228.4 | 216.2 |
| hazard | 6 cores, sign-off | 189.7 | 173.1 | 177.7 |

The clock-energy bench fits its 3 minutes in every run. The hazard bench fits its 4 minutes in the sign-off's runs and in all but one of the studies stage's, where ss_n40C_1v60 took 248.7 s on two cores with two of its runs side by side. Alone on an idle core, one hazard run took 51 s (tt_025C_1v80, CLK slew 0.01 ns and D slew 1.5 ns) and the clock-energy bench 92 s (tt_025C_1v80); with three clock-energy runs on three cores at once each took 169 to 180 s.

## Characterisation

The table gives the sum of the wall times of each cell's ngspice runs at each corner, in the two runs above. A combinational cell has one run for each moving input and one for its quiet arcs and leakage; a flop has runs for clock to Q, quiet arcs and leakage, and one search each for setup, hold and pulse width. About 7 s of each run loads the models.

| Cell | Runs | 2 cores: tt_025C_1v80, ss_n40C_1v60, ss_100C_1v60 (s) | 6 cores: the same (s) |
|---|---|---|---|
| bcr_einvp_1 | 3 | 41.9, 44.4, 38.8 | 54.6, 51.3, 49.4 |
| bcr_mux2_1 | 4 | 83.9, 83.8, 87.5 | 86.3, 100.7, 101.3 |
| bcr_dfftg_1 | 6 | 329.5, 324.6, 288.5 | 345.8, 353.7, 299.0 |
| bcr_dffcg_1 | 6 | 509.0, 480.1, 461.9 | 561.5, 549.9, 552.3 |

The searches have not changed since the earlier runs, which counted 166 to 176 trials for the nine setup or hold points of a search and 53 for its three pulse-width points. A trial simulates two instances of the flop for about 13 ns. In the two-core run above, the setup, hold and pulse-width searches of bcr_dffcg_1 at tt_025C_1v80 took 173.6, 169.7 and 52.8 s of its 509.0 s.

## Notes

The layouts stage runs Magic's full-rule DRC on each cell as a drawing aid, one cell after another. Most of the pytest stage is ngspice: the hand-built characterisation decks, the low-pulse decks at three corners, the hand-built hazard deck and the study deck runner's cases. The benches' own checks in pytest read the studies stage's results and run no bench again. The block stage is mostly the flow's placement and routing, with Yosys and the slow-corner timing taking a few seconds. Within `signoff run`, the two benches and the two faults that run them again take the most, then `arcs`, `logic`, the abutment array and the other fault rebuilds. The set-up time depends on whether pip finds its packages already installed.

The review decks in `tests/cases` are not part of CI. On eight cores, with four runs at once and other work on the machine, the set in `tests/cases/dffcg_extracted` took 21.8 minutes (`reports/dffcg_review.md`, section Run times).
