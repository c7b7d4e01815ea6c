# CI stage times

Wall times of the stages of one `make test` on a fresh clone with an empty HOME, as printed by `tools/stage`. The library held bcr_einvp_1 alone. The commands were `make test` (all eight cores of this machine, an AMD EPYC) and `taskset -c 0,1 make test` (two cores).

| Stage | 8 cores (s) | 2 cores (s) | Budget on 2 cores |
|---|---|---|---|
| setup | 6.1 | 5.1 | 3 min |
| layouts, GDS, LEF | 1.8 | 1.6 | 3 min |
| extraction | 1.2 | 1.3 | 1 min |
| pytest | 1.6 | 1.6 | 3 min (with the block simulation) |
| `signoff run` | 6.1 | 10.8 | 25 min |
| total | 16.8 | 20.4 | 60 min |

Characterisation and the block's synthesis, placement and routing are not built yet, so their lines of the budget (11 to 14 min and 8 min) have no measurement. The set-up time depends on whether pip finds its packages already installed.
