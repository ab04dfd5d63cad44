<!-- written by make caps with extract/magic_caps.py from build/extracted/; do not edit -->

Wiring capacitance on SN and on RBL from Magic's extraction, device capacitance not included.

| sn to | fF |
|---|---|
| VDD | 1.2918 |
| RWL | 0.1251 |
| untied_substrate | 0.1149 |
| RBL | 0.1022 |
| WBL | 0.0996 |
| WWL | 0.0160 |
| total | 1.7497 |

| xr3c3_sn to | fF |
|---|---|
| VDD | 1.2784 |
| RWL3 | 0.1266 |
| RBL3 | 0.1025 |
| WBL3 | 0.1018 |
| xr3c4_sn | 0.0731 |
| xr4c3_sn | 0.0493 |
| xr3c2_sn | 0.0395 |
| xr2c3_sn | 0.0177 |
| WWL3 | 0.0160 |
| WWL2 | 0.0013 |
| RWL4 | 0.0011 |
| total | 1.8074 |

| RBL to | fF |
|---|---|
| VDD | 1.2121 |
| untied_substrate | 0.1395 |
| WBL | 0.1113 |
| sn | 0.1022 |
| RWL | 0.0484 |
| total | 1.6136 |

