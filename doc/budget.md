# CI budget

CI must finish within 60 minutes on a machine that may have only 2 cores, so every target, its planted faults and the unit tests share 120 core-minutes (design review, finding 6). We count core-seconds, the user and system time of a command and all its children, because a run on 8 cores and a run on 2 cores spend about the same.

## Measured

`doc/studies/bench_cost.sh` runs each bench of gc2t_85c through `signoff sim`, then the equation core, the unit tests and the whole `signoff run`, under `/usr/bin/time`. Its run on 2026-12-21, on the layout with the RBL shields and on a machine with 8 cores, wrote `doc/reports/gc2t_85c_cost.md`:

| Bench | Runs | Core-seconds | A run |
|---|---|---|---|
| write | 82 | 168 | 2.0 |
| disturb | 90 | 197 | 2.2 |
| read | 90 | 269 | 3.0 |
| stress | 10 | 31 | 3.1 |
| retention | 45 | 616 | 13.7 |
| leakage | 5 | 5 | 1.0 |
| pattern | 5 | 254 | 50.8 |

| Step | Core-seconds |
|---|---|
| equation core (`make predict`) | 60 |
| Tcl unit tests | 170 |
| Python unit tests | 74 |
| whole sign-off run, planted faults included | 1861 |

The whole sign-off run of gc2t_85c (DRC, LVS, extraction, every row, and the faults sn_open_lvs, sn_open_pattern and wwl_overlap) took 1861 core-seconds, 31.0 core-minutes, and 376 s on the 8 cores. The benches account for 1540 core-seconds of it. The faults are not timed apart: from the runs above, sn_open_pattern reruns the pattern row (5 runs, about 250 core-seconds) and wwl_overlap the disturb row (10 runs, about 22), each after a rebuild of the layouts and their extraction, so the faults take about 5 core-minutes.

The same script on the same machine and day, on the layout before the RBL shields and before the pattern bench, measured 1.4 core-seconds a write run and 8.5 a retention run, against 2.0 and 13.7 here for decks whose size barely changed. The figure of a run therefore varies by up to 60% with the load of the machine, whose 8 cores run two threads each, and the figures here are the higher ones.

signoff runs every ngspice run on one thread, and so do the bench tests. The plan allowed 10 core-seconds a run for every bench but the pattern and retention, about 5 for retention and about 60 for the pattern. Write, read, disturb, stress and leakage are well inside that, and the pattern takes 51. Retention takes 13.7, because it simulates 32 extracted cells in each of up to 25 transients (at most 17 on the bracketing grid, then 8 bisection steps). The unit tests take 4 core-minutes, most of it the 15 predictions of `tests/core.test` and the four pattern runs of `tests/test_pattern.py`.

## Against the 120 core-minutes

| Part | Core-minutes | Source |
|---|---|---|
| gc2t_85c sign-off, faults sn_open_lvs, sn_open_pattern and wwl_overlap included | 31.0 | measured above |
| fault write_l_min: a rerun of the equation core and 5 retention runs | about 2.3 | estimated from the runs above |
| gc2t_85c equation core | 1.0 | measured above |
| one target in all | about 34 | |
| gc2t_27c and gc3t_85c, each like gc2t_85c | about 69 | not built |
| unit tests | 4.1 | measured above |
| DRC and LVS of the four corners of the sizing grid (`make extremes` and four `signoff run --only drc,lvs`) | 2.8 | measured on 2026-12-21, 166 core-seconds and 93 s |
| sizing search, 5 core-minutes a target | 15 | the issue's bound, not built |
| total | about 125 | |

Today's CI, one target with its benches and faults, the grid corners and the unit tests, spends about 41 core-minutes, or about 21 minutes of wall time on 2 cores, so it fits. The budget does not close once the other two targets and the sizing search are built: about 125 core-minutes are expected against 120, before the variation above. Retention is the largest single part (10 core-minutes a target), so it is the first place to save: a retention run that carried the 15 unselected cells of each column as one lumped load would simulate 4 cells instead of 32. Only the rows marked measured are measured; the others wait for their parts, and each adds its figure here when it is built.
