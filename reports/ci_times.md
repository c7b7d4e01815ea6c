# CI stage times

Wall times of the stages of one `.ci/run` (which calls `make test`) on a fresh clone with an empty HOME, as printed by `tools/stage`. The library held bcr_einvp_1, bcr_mux2_1, bcr_dfftg_1 and bcr_dffcg_1, characterised at tt_025C_1v80, ss_n40C_1v60 and ss_100C_1v60, and the block cfgreg16 was mapped, placed, routed and simulated. Both runs were on 2026-12-20 at commit "Keep femtosecond steps of a PWL source when its times are written", at the same time on disjoint cores of this machine (an AMD EPYC with eight): `taskset -c 0,1 .ci/run` (two cores) and `taskset -c 2-7 .ci/run` (six cores).

| Stage | 6 cores (s) | 2 cores (s) | Budget on 2 cores |
|---|---|---|---|
| setup | 9.4 | 10.0 | 3 min |
| layouts, GDS, LEF | 11.1 | 10.5 | 3 min |
| extraction | 5.4 | 5.9 | 1 min |
| characterisation | 624.5 | 1912.6 | 12 min for the four central cells |
| block synthesis, placement and routing | 98.3 | 97.5 | 8 min |
| block simulation | 0.2 | 0.3 | 3 min (with pytest) |
| pytest | 69.5 | 71.7 | |
| `signoff run` | 44.8 | 84.0 | 20 min |
| total | 863.4 | 2192.7 | 60 min |

The characterisation stage is 31.9 minutes on two cores, against its line of 12 minutes, and it holds most of the 36.5-minute total. The setup, hold and pulse-width searches of the flops take 63% of its ngspice time.

## Characterisation

The table gives the sum of the wall times of each cell's ngspice runs at each corner, in the two runs above. A combinational cell has one run for each moving input and one for its quiet arcs and leakage; a flop has runs for clock to Q, quiet arcs and leakage, and one search each for setup, hold and pulse width. About 7 s of each run loads the models.

| Cell | Runs | 2 cores: tt_025C_1v80, ss_n40C_1v60, ss_100C_1v60 (s) | 6 cores: the same (s) |
|---|---|---|---|
| bcr_einvp_1 | 3 | 62.7, 80.3, 75.8 | 41.9, 41.8, 48.0 |
| bcr_mux2_1 | 4 | 98.2, 108.8, 128.5 | 116.0, 114.7, 101.7 |
| bcr_dfftg_1 | 6 | 406.1, 427.8, 362.5 | 402.1, 385.9, 390.0 |
| bcr_dffcg_1 | 6 | 726.6, 727.8, 594.7 | 664.0, 694.1, 656.1 |

Each search takes 166 to 176 trials for its nine setup or hold points and 53 for its three pulse-width points. A trial simulates two instances of the flop for about 13 ns, which took 0.60 to 0.87 s for bcr_dfftg_1 and 1.04 to 1.56 s for bcr_dffcg_1 in the two-core run (the run's time over its trials, model load included).

## Notes

The layouts stage runs Magic's full-rule DRC on each cell as a drawing aid, one cell after another. Most of the pytest stage is ngspice: the hand-built characterisation decks, the low-pulse decks at three corners and the study deck runner's cases. The block stage is mostly the flow's placement and routing, with Yosys and the slow-corner timing taking a few seconds. Within `signoff run`, `arcs`, `logic`, the abutment array and the fault rebuilds take the most. The set-up time depends on whether pip finds its packages already installed.

The review decks in `tests/cases` are not part of CI. On eight cores, with four runs at once and other work on the machine, the set in `tests/cases/dffcg_extracted` took 21.8 minutes (`reports/dffcg_review.md`, section Run times).
