# CI stage times

Wall times of the stages of one `.ci/run` (which calls `make test`) on a fresh clone with an empty HOME, as printed by `tools/stage`. The library held bcr_einvp_1, bcr_mux2_1, bcr_dfftg_1 and bcr_dffcg_1. The characterisation stage characterised bcr_einvp_1 and bcr_mux2_1 at tt_025C_1v80, ss_n40C_1v60 and ss_100C_1v60, and `signoff run` judged the four cells at those corners and rebuilt three planted faults. The commands were `.ci/run` (all eight cores of this machine, an AMD EPYC) and `taskset -c 0,1 .ci/run` (two cores), both on 2026-12-20 at commit "Build and commit the Liberty of bcr_einvp_1 and bcr_mux2_1 at three corners, and check it against hand-built decks". During the two-core run a helper's sign-off runs were using other cores of the machine.

| Stage | 8 cores (s) | 2 cores (s) | Budget on 2 cores |
|---|---|---|---|
| setup | 8.3 | 10.2 | 3 min |
| layouts, GDS, LEF | 8.7 | 10.8 | 3 min |
| extraction | 5.2 | 5.9 | 1 min |
| characterisation | 82.5 | 297.8 | 12 min for the four central cells |
| pytest | 51.0 | 50.8 | 3 min (with the block simulation) |
| `signoff run` | 44.3 | 69.3 | 20 min |
| total | 200.1 | 445.0 | 60 min |

## Characterisation

Each cell takes one ngspice run for each moving input and one for its quiet arcs and leakage, at each corner. The table gives the sum of the wall times of a cell's runs at each corner in the two-core run above, where two runs went at once.

| Cell | Runs | tt_025C_1v80 (s) | ss_n40C_1v60 (s) | ss_100C_1v60 (s) |
|---|---|---|---|---|
| bcr_einvp_1 | 3 | 60.3 | 62.5 | 61.5 |
| bcr_mux2_1 | 4 | 127.6 | 126.6 | 137.0 |

About 7 s of each run loads the models. The flops are not characterised yet, so the stage's budget line has no measurement for them.

## Notes

The layouts stage runs Magic's full-rule DRC on each cell as a drawing aid, one cell after another. Most of the pytest stage is ngspice: the hand-built characterisation decks (about 21 s, four runs at once) and the study deck runner's cases. Within `signoff run`, the fault rebuilds, the abutment array, `logic` and `arcs` take the most. The block's synthesis, placement and routing are not built yet, so its line of the budget (8 min) has no measurement. The set-up time depends on whether pip finds its packages already installed.

The review decks in `tests/cases` are not part of CI. On eight cores, with four runs at once and other work on the machine, the set in `tests/cases/dffcg_extracted` took 21.8 minutes (`reports/dffcg_review.md`, section Run times).
