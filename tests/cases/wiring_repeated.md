Storage-node report written for the core tests: VDD is listed twice.

| sn to | fF |
|---|---|
| VDD | 1.5 |
| VDD | 0.5 |
| total | 2.0 |
