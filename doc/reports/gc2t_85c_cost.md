<!-- written by doc/studies/bench_cost.sh on 2026-12-21 on a machine with 8 cores; do not edit -->

| Bench | Runs | Core-seconds | Core-seconds a run |
|---|---|---|---|
| write | 82 | 168 | 2.0 |
| disturb | 90 | 197 | 2.2 |
| read | 90 | 269 | 3.0 |
| stress | 10 | 31 | 3.1 |
| retention | 45 | 616 | 13.7 |
| leakage | 5 | 5 | 1.0 |
| pattern | 5 | 254 | 50.8 |

| Step | Core-seconds | Seconds |
|---|---|---|
| equation core | 60 | 61 |
| tcl unit tests | 170 | 170 |
| python unit tests | 74 | 74 |
| signoff run | 1861 | 376 |
