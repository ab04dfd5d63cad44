<!-- written by doc/studies/bench_cost.sh on 2026-12-21 on a machine with 8 cores; do not edit -->

| Bench | Runs | Core-seconds | Core-seconds a run |
|---|---|---|---|
| write | 82 | 116 | 1.4 |
| disturb | 90 | 122 | 1.4 |
| read | 90 | 181 | 2.0 |
| stress | 10 | 20 | 2.0 |
| retention | 45 | 382 | 8.5 |
| leakage | 5 | 3 | 0.6 |

| Step | Core-seconds | Seconds |
|---|---|---|
| tcl unit tests | 2 | 1 |
| python unit tests | 20 | 21 |
| signoff run | 850 | 116 |
