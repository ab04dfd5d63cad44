<!-- written by doc/studies/bench_cost.sh on 2026-12-22 on a machine with 8 cores; do not edit -->

| Bench | Runs | Core-seconds | Core-seconds a run |
|---|---|---|---|
| write | 82 | 145 | 1.8 |
| disturb | 90 | 146 | 1.6 |
| read | 90 | 252 | 2.8 |
| stress | 10 | 31 | 3.1 |
| retention | 45 | 532 | 11.8 |
| leakage | 5 | 4 | 0.8 |
| pattern | 5 | 157 | 31.4 |

| Step | Core-seconds | Seconds |
|---|---|---|
| equation core | 36 | 36 |
| tcl unit tests, the 100 us search among them | 345 | 225 |
| sizing search, reusing the grid runs of the tests | 45 | 38 |
| sizing search, every run | 197 | 76 |
| python unit tests | 67 | 67 |
| signoff run | 1531 | 304 |
