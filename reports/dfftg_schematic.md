# bcr_dfftg_1 schematic simulation

The hand-written schematic of bcr_dfftg_1 was simulated in ngspice before the layout, with the decks in `tests/cases/dfftg_schematic` (run from the repository root with `python -m bitcalm.studies.decks tests/cases/dfftg_schematic/DECK.sp` and `PDK_ROOT` set). The netlist carries no junction areas, so delays, setup and CLK load come out lower than on the extracted cell. Q drives 5 fF, edges are 100 ps, the clock period 10 ns.

| Quantity | tt 1.8 V 25 C | ss 1.6 V 100 C | Deck |
|---|---|---|---|
| Correct captures of a 20-edge pattern | 20 of 20 | 20 of 20 | `dfftg.sp` |
| Q movement, CLK stopped low 1 us after a 1 / a 0 | 0.07 / 0.07 mV | 0.11 / 0.10 mV | same |
| Q movement, CLK stopped high 1 us after a 1 / a 0 | 1.7 / 4.0 mV | 1.1 / 2.3 mV | same |
| Clock-to-Q, Q rising / falling | 188 / 162 ps | 305 / 267 ps | same |
| Setup, D rising / falling | 60 / 140 ps | not run | `dfftg_setup_tt.sp` |
| CLK load over a rising edge, Q steady / toggling | 2.45 / 2.07 fF | 2.34 / 2.01 fF | `dfftg.sp` |

D is driven to the opposite level during each stopped-clock interval, so every storage loop holds against its input. Setup for a falling D is more than twice that for a rising D, because the PMOS of the master transmission gate, which passes the high level onto `m1`, is switched off directly by the rising CLK.
