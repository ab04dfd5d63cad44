<!-- written by doc/studies/fringe.sh on 2026-12-21 from build/signoff/gc2t_85c/spec/disturb; do not edit -->

| Corner | Temperature (C) | Step, as extracted (mV) | Step, pre-layout devices (mV) |
|---|---|---|---|
| tt | -40 | 50.9 | 94.1 |
| tt | 85 | 56.2 | 100.7 |
| ss | -40 | 44.1 | 84.3 |
| ss | 85 | 50.1 | 91.8 |
| ff | -40 | 56.9 | 102.8 |
| ff | 85 | 61.5 | 108.5 |
| sf | -40 | 54.1 | 98.7 |
| sf | 85 | 59.0 | 104.8 |
| fs | -40 | 47.6 | 89.3 |
| fs | 85 | 53.2 | 96.4 |
