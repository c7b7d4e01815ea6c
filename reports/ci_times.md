# CI stage times

Wall times of the stages of one `.ci/run` (which calls `make test`) on a fresh clone with an empty HOME, as printed by `tools/stage`. The library held bcr_einvp_1, bcr_mux2_1, bcr_dfftg_1 and bcr_dffcg_1, and `signoff run` rebuilt three planted faults. The commands were `CI=true bash .ci/run` (all eight cores of this machine, an AMD EPYC) and `CI=true taskset -c 0,1 bash .ci/run` (two cores), both on 2026-12-20 at commit "Draw bcr_dffcg_1".

| Stage | 8 cores (s) | 2 cores (s) | Budget on 2 cores |
|---|---|---|---|
| setup | 6.1 | 6.3 | 3 min |
| layouts, GDS, LEF | 6.2 | 7.1 | 3 min |
| extraction | 1.6 | 2.3 | 1 min |
| pytest | 1.9 | 2.0 | 3 min (with the block simulation) |
| `signoff run` | 24.4 | 45.0 | 25 min |
| total | 40.3 | 62.7 | 60 min |

The layouts stage runs Magic's full-rule DRC on each cell as a drawing aid, one cell after another. Within `signoff run`, the fault rebuilds (13 s on eight cores) and the abutment array (10 s) take the most. Characterisation and the block's synthesis, placement and routing are not built yet, so their lines of the budget (11 to 14 min and 8 min) have no measurement. The set-up time depends on whether pip finds its packages already installed.
