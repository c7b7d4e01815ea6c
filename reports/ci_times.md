# CI stage times

Wall times of the stages of one `.ci/run` (which calls `make test`) on a fresh clone with an empty HOME, as printed by `tools/stage`. The library held bcr_einvp_1, bcr_mux2_1, bcr_dfftg_1 and the redrawn bcr_dffcg_1 (27 sites), `signoff run` judged them at tt_025C_1v80, ss_n40C_1v60 and ss_100C_1v60 and rebuilt three planted faults, and the extraction stage also extracted sky130_fd_sc_hd__dfxtp_1 for the studies. The commands were `CI=true bash .ci/run` (all eight cores of this machine, an AMD EPYC) and `CI=true taskset -c 0,1 bash .ci/run` (two cores), both on 2026-12-20 at commit "Round the corner clearance up to the grid in every case".

| Stage | 8 cores (s) | 2 cores (s) | Budget on 2 cores |
|---|---|---|---|
| setup | 10.2 | 9.2 | 3 min |
| layouts, GDS, LEF | 11.0 | 10.9 | 3 min |
| extraction | 5.1 | 5.6 | 1 min |
| pytest | 22.9 | 22.6 | 3 min (with the block simulation) |
| `signoff run` | 48.3 | 77.6 | 20 min |
| total | 97.5 | 126.0 | 60 min |

The layouts stage runs Magic's full-rule DRC on each cell as a drawing aid, one cell after another. Two pytest cases run ngspice with the kit's models through the study deck runner, and they take most of the pytest stage. Within `signoff run`, the fault rebuilds (28 s on eight cores), the abutment array (19 s) and `logic` at three corners (12 s) take the most. Characterisation and the block's synthesis, placement and routing are not built yet, so their lines of the budget (12 to 20 min and 8 min) have no measurement. The set-up time depends on whether pip finds its packages already installed.

The review decks in `tests/cases` are not part of CI. On eight cores, with four runs at once and other work on the machine, the set in `tests/cases/dffcg_extracted` took 21.8 minutes (`reports/dffcg_review.md`, section Run times).
