Storage-node report written for the core tests.


| RBL to | fF |
|---|---|
| VDD | 0.5 |
| sn | 0.05 |
| total | 0.55 |
