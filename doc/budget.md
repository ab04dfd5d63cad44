# CI budget

CI must finish within 60 minutes on a machine that may have only 2 cores, so every target, its planted faults and the unit tests share 120 core-minutes (design review, finding 6). We count core-seconds, the user and system time of a command and all its children, because a run on 8 cores and a run on 2 cores spend about the same.

## Measured

`doc/studies/bench_cost.sh` runs each bench of gc2t_85c through `signoff sim`, then the equation core, the unit tests, the sizing search and the whole `signoff run`, under `/usr/bin/time`. Its run on 2026-12-22, with the sizes of the search (VWWL_ON at -1.2 V) and on a machine with 8 cores, wrote `doc/reports/gc2t_85c_cost.md`:

| Bench | Runs | Core-seconds | A run |
|---|---|---|---|
| write | 82 | 145 | 1.8 |
| disturb | 90 | 146 | 1.6 |
| read | 90 | 252 | 2.8 |
| stress | 10 | 31 | 3.1 |
| retention | 45 | 532 | 11.8 |
| leakage | 5 | 4 | 0.8 |
| pattern | 5 | 157 | 31.4 |

| Step | Core-seconds |
|---|---|
| equation core (`make predict`) | 36 |
| Tcl unit tests, the search of the 100 us case among them | 345 |
| sizing search, reusing the grid runs of the tests (as `make size` does in CI) | 45 |
| sizing search, every run | 197 |
| Python unit tests | 67 |
| whole sign-off run, planted faults included | 1531 |

The whole sign-off run of gc2t_85c (DRC, LVS, extraction, every row, and the faults sn_open_lvs, sn_open_pattern, wwl_overlap and write_l_min) took 1531 core-seconds, 25.5 core-minutes, and 304 s on the 8 cores. The faults are not timed apart. The figures vary with the load of the machine, whose 8 cores run two threads each, by up to 60% between runs of the same decks: the same script on 2026-12-21 measured 1861 core-seconds for a sign-off run of nearly the same design and 50.8 core-seconds a pattern run against 31.4 here.

A sizing search that runs every deck costs 197 core-seconds, 3.3 core-minutes, inside its bound of 5 core-minutes a target. Of that, the batched decks of the grid take about 150 core-seconds and putting the 1296 points together in Tcl about 30. The search keeps its grid runs in `build/search/gc2t_85c/` and reruns only decks whose text changed. In CI the Tcl tests run first and their search of the 100 us case runs every deck, so `make size` then finds the same decks and costs 45 core-seconds, most of it the Tcl and the mismatch and bench runs of its candidate. The Tcl tests grew from 170 to 345 core-seconds with that search; the retention integration of the equation core was made about three times faster for the search, which took some of it back.

signoff runs every ngspice run on one thread, and so do the bench tests. The plan allowed 10 core-seconds a run for every bench but the pattern and retention, about 5 for retention and about 60 for the pattern. Write, read, disturb, stress and leakage are well inside that, and the pattern takes 31. Retention takes 11.8, because it simulates 32 extracted cells in each of up to 25 transients (at most 17 on the bracketing grid, then 8 bisection steps).

## Against the 120 core-minutes

| Part | Core-minutes | Source |
|---|---|---|
| gc2t_85c sign-off, all four planted faults included | 25.5 | measured above |
| gc2t_85c equation core and sizing search in CI | 1.4 | measured above |
| one target in all | about 27 | |
| gc2t_27c and gc3t_85c, each like gc2t_85c with a search that runs every deck | about 60 | not built |
| unit tests, the 100 us search among them | 6.9 | measured above |
| DRC and LVS of the four corners of the sizing grid (`make extremes` and four `signoff run --only drc,lvs`) | 2.8 | measured on 2026-12-21, 166 core-seconds and 93 s |
| total | about 97 | |

Today's CI, one target with its search, benches and faults, the grid corners and the unit tests, spends about 37 core-minutes, or about 19 minutes of wall time on 2 cores, so it fits. With the other two targets built like this one the budget is expected to hold at about 97 core-minutes against 120, before the variation above. The earlier estimate of 125 core-minutes counted 15 core-minutes for three searches at their bound, and the sign-off run measured 5.5 core-minutes less today. Retention is still the largest single part (9 core-minutes a target), so it is the first place to save: a retention run that carried the 15 unselected cells of each column as one lumped load would simulate 4 cells instead of 32. Only the rows marked measured are measured; the others wait for their parts.
