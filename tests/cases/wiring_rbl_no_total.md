Storage-node report written for the core tests: its RBL table has no total line.

| RBL to | fF |
|---|---|
| VDD | 0.5 |
| sn | 0.05 |

| sn to | fF |
|---|---|
| VDD | 1.5 |
| total | 1.5 |
