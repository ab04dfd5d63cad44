<!-- written by doc/studies/bench_cost.sh on 2026-12-21 on a machine with 8 cores; do not edit -->

| Bench | Runs | Core-seconds | Core-seconds a run |
|---|---|---|---|
| write | 82 | 117 | 1.4 |
| disturb | 90 | 132 | 1.5 |
| read | 90 | 187 | 2.1 |
| stress | 10 | 22 | 2.2 |
| retention | 45 | 350 | 7.8 |
| leakage | 5 | 3 | 0.6 |

| Step | Core-seconds | Seconds |
|---|---|---|
| tcl unit tests | 1 | 1 |
| python unit tests | 16 | 16 |
| signoff run | 627 | 87 |
