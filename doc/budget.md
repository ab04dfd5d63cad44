# CI budget

CI must finish within 60 minutes on a machine that may have only 2 cores, so every target, its planted faults and the unit tests share 120 core-minutes (design review, finding 6). We count core-seconds, the user and system time of a command and all its children, because a run on 8 cores and a run on 2 cores spend about the same.

## Measured

`doc/studies/bench_cost.sh` runs each bench of gc2t_85c through `signoff sim`, then the equation core, our extractor on the bit cell and on the 8x8 array, the unit tests, the sizing search and the whole `signoff run`, under `/usr/bin/time`. Its last run, on 2026-12-22 with the sizes of the search (the 1.37 um finger) and on a machine with 8 cores, wrote `doc/reports/gc2t_85c_cost.md`:

| Bench | Runs | Core-seconds | A run |
|---|---|---|---|
| write | 82 | 93 | 1.1 |
| disturb | 90 | 97 | 1.1 |
| read | 90 | 125 | 1.4 |
| stress | 10 | 14 | 1.4 |
| retention | 45 | 264 | 5.9 |
| leakage | 5 | 3 | 0.7 |
| pattern | 5 | 86 | 17.2 |

| Step | Core-seconds |
|---|---|
| equation core (`make predict`) | 21.8 |
| our extractor, the lone bit cell's SN and RBL | 0.2 |
| our extractor, the 8x8 array's inner SN with the 64 storage nodes named, RBL3 and WBL3 (`make wiring` but the comparison) | 11.2 |
| Tcl unit tests, the search of the 100 us case among them | 244.2 |
| sizing search, reusing the grid runs and drawn cells of the tests (as `make size` does in CI) | 56.8 |
| sizing search, every run and every draw | 137.1 |
| Python unit tests | 61.4 |
| whole sign-off run, planted faults included | 897.7 |

The whole sign-off run of gc2t_85c (DRC, LVS, extraction, every row, and the faults sn_open_lvs, sn_open_pattern, wwl_overlap and write_l_min) took 898 core-seconds, 15.0 core-minutes, and 183 s on the 8 cores. The faults are not timed apart. The figures vary with the load of the machine, whose 8 cores run two threads each, by up to 60% between runs of the same decks: the same script measured 1531 core-seconds for the sign-off run of the cell with the 1.49 um finger earlier on 2026-12-22 and 31.4 core-seconds a pattern run against 17.2 here.

The extractor reads the lone cell in 0.2 core-seconds and the array in 11.2, most of it the Python loop over the edges of the long bit lines of column 3. The search draws its 17 model cells in one KLayout run and extracts them in one Python run, which took 7 core-seconds (4.6 s) with no kept cell when `::siret::drawn::model` alone was run under `tclsh` on 2026-12-22, and each candidate adds one draw and the decks of its cell at every VWWL_ON level.

A sizing search that runs every deck and draws every cell costs 137 core-seconds, 2.3 core-minutes, inside its bound of 5 core-minutes a target. It walks 6480 points where it walked 1296, but points that draw the same cell share their figures and the retention integral runs only for points that meet the other rows, which the mr_stress gate makes fewer. The search keeps its grid runs and drawn cells in `build/search/gc2t_85c/` and reruns only decks whose text changed and cells whose sizes or checksums changed. In CI the Tcl tests run first and their search of the 100 us case runs every deck and draws every model cell, so `make size` then finds them and costs 57 core-seconds, most of it the Tcl, the decks of its candidates and the mismatch and bench runs of the one it takes. The walk draws at most 24 candidates that miss on their own wiring; before that cap and the model's one-size cells, the first search of the 100 us case drew 102 cells and was stopped after ten minutes.

signoff runs every ngspice run on one thread, and so do the bench tests. The plan allowed 10 core-seconds a run for every bench but the pattern and retention, about 5 for retention and about 60 for the pattern. Write, read, disturb, stress and leakage are well inside that, and the pattern takes 17. Retention takes 5.9, because it simulates 32 extracted cells in each of up to 25 transients (at most 17 on the bracketing grid, then 8 bisection steps).

## Against the 120 core-minutes

| Part | Core-minutes | Source |
|---|---|---|
| gc2t_85c sign-off, all four planted faults included | 15.0 | measured above |
| gc2t_85c equation core, `make wiring` and sizing search in CI | 1.5 | measured above |
| one target in all | about 17 | |
| gc2t_27c and gc3t_85c, each like gc2t_85c with a search that runs every deck | about 40 | not built |
| unit tests, the 100 us search among them | 5.1 | measured above |
| DRC and LVS of the four corners of the sizing grid (`make extremes` and four `signoff run --only drc,lvs`) | 2.8 | measured on 2026-12-21, 166 core-seconds and 93 s |
| total | about 65 | |

Today's CI, one target with its search, benches and faults, the grid corners and the unit tests, spends about 25 core-minutes on this run's figures, or about 13 minutes of wall time on 2 cores, so it fits. With the other two targets built like this one the budget is expected to hold at about 65 core-minutes against 120. Measured at the slower load of the earlier run of the same day (1531 core-seconds a sign-off run) the total would be about 93, still inside. Retention is still the largest bench (4.4 core-minutes a target), so it is the first place to save: a retention run that carried the 15 unselected cells of each column as one lumped load would simulate 4 cells instead of 32. Only the rows marked measured are measured; the others wait for their parts.
