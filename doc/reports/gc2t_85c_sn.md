<!-- written by make caps with extract/magic_caps.py from build/extracted/; do not edit -->

Wiring capacitance on SN and on RBL from Magic's extraction, device capacitance not included.

| sn to | fF |
|---|---|
| VDD | 1.3959 |
| RWL | 0.1248 |
| untied_substrate | 0.1203 |
| RBL | 0.1026 |
| WBL | 0.1024 |
| WWL | 0.0147 |
| total | 1.8607 |

| xr3c3_sn to | fF |
|---|---|
| VDD | 1.3826 |
| RWL3 | 0.1263 |
| WBL3 | 0.1045 |
| RBL3 | 0.1029 |
| xr3c4_sn | 0.0786 |
| xr4c3_sn | 0.0493 |
| xr3c2_sn | 0.0426 |
| xr2c3_sn | 0.0175 |
| WWL3 | 0.0147 |
| WWL2 | 0.0012 |
| RWL4 | 0.0011 |
| total | 1.9213 |

| RBL to | fF |
|---|---|
| VDD | 1.2522 |
| untied_substrate | 0.1394 |
| WBL | 0.1123 |
| sn | 0.1026 |
| RWL | 0.0484 |
| total | 1.6550 |

