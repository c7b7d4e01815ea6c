# CI stage times

Wall times of the stages of one `.ci/run` (which calls `make test`) on a fresh clone with an empty HOME, as printed by `tools/stage`. The library held bcr_einvp_1, bcr_mux2_1, bcr_dfftg_1 and bcr_dffcg_1, characterised at tt_025C_1v80, ss_n40C_1v60 and ss_100C_1v60 with two width searches a flop (a capture of 1 and one of 0), the clock-energy and hazard studies ran at all three corners, and the block cfgreg16 was mapped, placed, routed and simulated. All runs were on 2026-12-21 on an Intel Xeon at 2.0 GHz with eight cores, and all were green.

| Stage | 2 cores (s) | 2 cores, earlier (s) | 6 cores (s) | Budget on 2 cores |
|---|---|---|---|---|
| setup | 8.6 | 7.8 | 14.7 | 3 min |
| layouts, GDS, LEF | 9.8 | 8.6 | 12.0 | 3 min |
| extraction | 5.9 | 5.6 | 9.6 | 1 min |
| characterisation | 1702.0 | 1670.4 | 911.9 | 12 min for the four central cells |
| studies (clock energy and hazard) | 712.3 | 680.2 | 267.7 | |
| block synthesis, placement and routing | 116.7 | 112.1 | 82.3 | 8 min |
| block simulation | 0.3 | 0.2 | 0.2 | 3 min (with pytest) |
| pytest | 176.6 | 253.9 | 253.9 | |
| `signoff run` | 1201.8 | 1074.5 | 734.7 | 20 min |
| total | 3934.0 | 3813.3 | 2287.0 | 60 min |

The first column is `taskset -c 0,1 .ci/run` alone on the machine at commit "Start each capture-of-0 width search from the capture of 1, and step the pulse-width deck at 20 ps". The second is the same at commit "Run the least-pulse decks side by side, one a core, and end the pulse-width deck at 18 ns", before the capture of 0 started from the capture of 1 and before the pulse-width deck stepped at 20 ps. The third is `taskset -c 2-7 .ci/run` at commit "Say that the clock-energy study changes D 2 ns into the CLK low phase", run at the same time as a two-core run on cores 0 and 1 that was stopped in its characterisation stage, so it shared the machine for its first 30 minutes.

On two cores the whole run takes 65.6 minutes, over its line of 60. Characterisation is 28.4 minutes of it, against its line of 12. The two benches run in the studies stage of `make` and again in the sign-off, which runs them a third time for the two planted faults that they judge, so about 12 minutes of the two-core run repeat bench runs that the sign-off makes anyway. The second width search of each flop added 28 to 41 trials a corner, 20 to 55 s of ngspice a flop and corner by the difference of the two two-core runs. The same stages without it took 48.7 minutes on two cores in the table's earlier run (2026-12-20, with a six-core run beside it), and the same work ran slower in today's runs than in that one: the dffcg_1 setup search at tt_025C_1v80 took 188.5 s here against 173.6 s then and 143.7 s in the earlier two-core run of this table, and a clock-energy corner 135 s against 84 s.

## Benches

Each figure is the wall time of one corner's ngspice runs, model loading included, from the `seconds` that each run writes to its `figures.json`. The clock-energy bench is one run a corner; the hazard bench is four, one for each pair of CLK and D slews, which the studies stage runs side by side and the sign-off one after another, and its figure is their sum. The budgets are 3 minutes a corner on one core for the clock-energy bench and 4 for the hazard bench.

| Bench | Run | tt_025C_1v80 (s) | ss_n40C_1v60 (s) | ss_100C_1v60 (s) |
|---|---|---|---|---|
| clock energy | 2 cores, studies stage | 134.7 | 138.6 | 122.3 |
| clock energy | 2 cores, sign-off | 119.2 | 111.6 | 151.2 |
| clock energy | 6 cores, studies stage | 128.1 | 126.4 | 127.3 |
| clock energy | 6 cores, sign-off | 130.9 | 132.2 | 118.5 |
| hazard | 2 cores, studies stage | 305.5 | 302.6 | 261.5 |
| hazard | 2 cores, sign-off | 261.9 | 245.0 | 206.4 |
| hazard | 6 cores, studies stage | 278.8 | 280.1 | 253.8 |
| hazard | 6 cores, sign-off | 239.4 | 230.0 | 221.1 |

The clock-energy bench fits its 3 minutes in every run. The hazard bench, whose runs each took 45 to 82 s in these runs against 51 s for one on an idle core in the table's earlier runs, is over its 4 minutes at every corner in the studies stage and at some in the sign-off.

## Characterisation

The table gives the sum of the wall times of each cell's ngspice runs at each corner, in the first two-core run above. A combinational cell has one run for each moving input and one for its quiet arcs and leakage; a flop has runs for clock to Q, quiet arcs and leakage, and one search each for setup, hold and pulse width, where the pulse-width run searches a capture of 1 and then a capture of 0. About 7 s of each run loads the models.

| Cell | Runs | tt_025C_1v80, ss_n40C_1v60, ss_100C_1v60 (s) |
|---|---|---|
| bcr_einvp_1 | 3 | 51.1, 50.9, 54.7 |
| bcr_mux2_1 | 4 | 103.9, 117.6, 112.4 |
| bcr_dfftg_1 | 6 | 407.1, 322.4, 361.6 |
| bcr_dffcg_1 | 6 | 615.4, 576.1, 610.2 |

The setup and hold searches take 166 to 176 trials for the nine points of a search, and the pulse-width search 53 for its three points with a capture of 1 and 28 to 41 more with a capture of 0, each point of which starts from the capture-of-1 answer. A trial simulates two instances of the flop for about 13 ns. In the first two-core run, the setup, hold and pulse-width searches of bcr_dffcg_1 at tt_025C_1v80 took 188.5, 189.2 and 92.6 s of its 615.4 s.

## Notes

The layouts stage runs Magic's full-rule DRC on each cell as a drawing aid, one cell after another. Most of the pytest stage is ngspice: the hand-built characterisation decks, the least-pulse decks at three corners (six runs side by side, one a core), the hand-built hazard deck and the study deck runner's cases. The benches' own checks in pytest read the studies stage's results and run no bench again. The block stage is mostly the flow's placement and routing, with Yosys and the slow-corner timing taking a few seconds. Within `signoff run`, the two benches and the two faults that run them again take the most, then `arcs`, `logic`, the abutment array and the other fault rebuilds. The set-up time depends on whether pip finds its packages already installed.

The review decks in `tests/cases` are not part of CI. On eight cores, with four runs at once and other work on the machine, the set in `tests/cases/dffcg_extracted` took 21.8 minutes (`reports/dffcg_review.md`, section Run times).
