# CI budget

CI must finish within 60 minutes on a machine that may have only 2 cores, so every target, its planted faults and the unit tests share 120 core-minutes (design review, finding 6). We count core-seconds, the user and system time of a command and all its children, because a run on 8 cores and a run on 2 cores spend about the same.

## Measured

`doc/studies/bench_cost.sh` runs each bench of gc2t_85c through `signoff sim`, then the unit tests and the whole `signoff run`, under `/usr/bin/time`. Its run on 2026-12-21, on a machine with 8 cores, wrote `doc/reports/gc2t_85c_cost.md`:

| Bench | Runs | Core-seconds | A run |
|---|---|---|---|
| write | 82 | 116 | 1.4 |
| disturb | 90 | 122 | 1.4 |
| read | 90 | 181 | 2.0 |
| stress | 10 | 20 | 2.0 |
| retention | 45 | 382 | 8.5 |
| leakage | 5 | 3 | 0.6 |

The whole sign-off run of gc2t_85c (DRC, LVS, extraction, every row and the planted fault sn_open_lvs) took 850 core-seconds, 14.2 core-minutes, and 116 s on the 8 cores. The unit tests took 22 core-seconds. An earlier run of the same script on the same day, before the last changes to the read and write decks, took 627 core-seconds for the whole sign-off, so the figure of a single run varies by about a third.

signoff runs every ngspice run on one thread, and so do the bench tests. The plan allowed 10 core-seconds a run for every bench but the pattern and retention, and about 5 for retention. All but retention are well inside that. Retention takes 8.5 core-seconds a run, because it simulates 32 extracted cells in each of up to 25 transients (at most 17 on the bracketing grid, then 8 bisection steps).

## Against the 120 core-minutes

| Part | Core-minutes | Source |
|---|---|---|
| gc2t_85c sign-off as built today | 14.2 | measured above |
| pattern row, 5 runs of about 60 core-seconds | 5 | the plan's estimate, not measured |
| faults: write_l_min (5 retention runs), wwl_overlap (a layout rebuild and 10 disturb runs), sn_open_pattern (5 pattern runs) | 6 | estimated from the runs above and the plan's pattern figure |
| one target in all | about 25 | |
| gc2t_27c and gc3t_85c, each like gc2t_85c | about 50 | not built |
| unit tests | under 1 | measured above |
| total | about 76 | |

The budget closes on a 2-core machine. Today's CI, one target with its benches, spends about 15 core-minutes, 8 minutes of wall time on 2 cores. With all three targets, the pattern bench and the faults, about 76 of the 120 core-minutes are expected, or about 38 minutes on 2 cores. Only the first row of that table is measured; the rest waits for the pattern bench, the faults and the other two targets, and each of them adds its figure here when it is built.
