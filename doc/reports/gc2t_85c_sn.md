<!-- written by make caps with extract/magic_caps.py from build/extracted/; do not edit -->

Wiring capacitance on SN and on RBL from Magic's extraction, device capacitance not included.

| sn to | fF |
|---|---|
| VDD | 1.3819 |
| RWL | 0.1244 |
| untied_substrate | 0.1201 |
| WBL | 0.1024 |
| RBL | 0.0938 |
| WWL | 0.0147 |
| total | 1.8372 |

| xr3c3_sn to | fF |
|---|---|
| VDD | 1.3688 |
| RWL3 | 0.1258 |
| WBL3 | 0.1045 |
| RBL3 | 0.0941 |
| xr3c4_sn | 0.0786 |
| xr4c3_sn | 0.0493 |
| xr3c2_sn | 0.0451 |
| xr2c3_sn | 0.0167 |
| WWL3 | 0.0147 |
| RBL4 | 0.0028 |
| WWL2 | 0.0012 |
| RWL4 | 0.0011 |
| total | 1.9030 |

| RBL to | fF |
|---|---|
| untied_substrate | 0.2988 |
| VDD | 0.2058 |
| WBL | 0.1123 |
| sn | 0.0938 |
| RWL | 0.0486 |
| total | 0.7593 |

