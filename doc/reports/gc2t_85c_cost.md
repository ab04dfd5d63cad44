<!-- written by doc/studies/bench_cost.sh on 2026-12-22 on a machine with 8 cores; do not edit -->

| Bench | Runs | Core-seconds | Core-seconds a run |
|---|---|---|---|
| write | 82 | 93 | 1.1 |
| disturb | 90 | 97 | 1.1 |
| read | 90 | 125 | 1.4 |
| stress | 10 | 14 | 1.4 |
| retention | 45 | 264 | 5.9 |
| leakage | 5 | 3 | 0.7 |
| pattern | 5 | 86 | 17.2 |

| Step | Core-seconds | Seconds |
|---|---|---|
| equation core | 21.8 | 22 |
| extractor, lone bit cell (SN and RBL) | 0.2 | 0 |
| extractor, 8x8 array (xr3c3_sn with the 64 storage nodes named, RBL3 and WBL3) | 11.2 | 12 |
| tcl unit tests, the 100 us search among them | 244.2 | 143 |
| sizing search, reusing the grid runs of the tests | 56.8 | 32 |
| sizing search, every run | 137.1 | 44 |
| python unit tests | 61.4 | 62 |
| signoff run | 897.7 | 183 |
