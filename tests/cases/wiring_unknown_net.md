Storage-node report written for the core tests.

| sn to | fF |
|---|---|
| VDD | 1.5 |
| RWL | 0.1 |
| untied_substrate | 0.1 |
| WBL7 | 0.2 |
| RBL | 0.05 |
| WWL | 0.05 |
| total | 2.0 |

| RBL to | fF |
|---|---|
| VDD | 0.5 |
| sn | 0.05 |
| total | 0.55 |
