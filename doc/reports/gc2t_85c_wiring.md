<!-- written by make wiring with extract/wiring.py from build/gds/; do not edit -->

Wiring capacitance from extract/capacitance.py on the kit's Magic extraction rules, device capacitance not included.

| sn to | fF |
|---|---|
| VDD | 1.3031 |
| RWL | 0.1279 |
| substrate | 0.1154 |
| RBL | 0.1040 |
| WBL | 0.1012 |
| WWL | 0.0160 |
| total | 1.7677 |

| RBL to | fF |
|---|---|
| VDD | 1.2091 |
| substrate | 0.1400 |
| WBL | 0.1096 |
| sn | 0.1040 |
| RWL | 0.0491 |
| WWL | 0.0005 |
| total | 1.6124 |

| WBL to | fF |
|---|---|
| VDD | 0.9851 |
| substrate | 0.1572 |
| RBL | 0.1096 |
| sn | 0.1012 |
| WWL | 0.0187 |
| RWL | 0.0008 |
| total | 1.3725 |

| xr3c3_sn to | fF |
|---|---|
| VDD | 1.2897 |
| RWL3 | 0.1294 |
| RBL3 | 0.1043 |
| WBL3 | 0.1034 |
| xr3c4_sn | 0.0740 |
| xr4c3_sn | 0.0496 |
| xr3c2_sn | 0.0397 |
| xr2c3_sn | 0.0178 |
| WWL3 | 0.0161 |
| WWL2 | 0.0013 |
| RWL4 | 0.0011 |
| WBL4 | 0.0003 |
| RWL2 | 0.0000 |
| substrate | 0.0000 |
| total | 1.8269 |

| RBL3 to | fF |
|---|---|
| VDD | 9.5198 |
| WBL3 | 0.8760 |
| RBL2 | 0.2819 |
| RBL4 | 0.1576 |
| xr2c3_sn | 0.1043 |
| xr4c3_sn | 0.1043 |
| xr6c3_sn | 0.1043 |
| xr1c3_sn | 0.1043 |
| xr3c3_sn | 0.1043 |
| xr5c3_sn | 0.1043 |
| xr0c3_sn | 0.1043 |
| xr7c3_sn | 0.1043 |
| substrate | 0.0955 |
| RWL0 | 0.0491 |
| RWL1 | 0.0491 |
| RWL2 | 0.0491 |
| RWL3 | 0.0491 |
| RWL4 | 0.0491 |
| RWL5 | 0.0491 |
| RWL6 | 0.0491 |
| RWL7 | 0.0491 |
| WWL7 | 0.0005 |
| WWL6 | 0.0005 |
| WWL2 | 0.0005 |
| WWL4 | 0.0005 |
| WWL0 | 0.0005 |
| WWL1 | 0.0005 |
| WWL3 | 0.0005 |
| WWL5 | 0.0005 |
| WBL4 | 0.0003 |
| total | 12.1627 |

| WBL3 to | fF |
|---|---|
| VDD | 7.6851 |
| WBL4 | 1.1797 |
| RBL3 | 0.8760 |
| xr3c3_sn | 0.1034 |
| xr1c3_sn | 0.1034 |
| xr4c3_sn | 0.1034 |
| xr6c3_sn | 0.1034 |
| xr2c3_sn | 0.1034 |
| xr5c3_sn | 0.1034 |
| xr7c3_sn | 0.1012 |
| xr0c3_sn | 0.1012 |
| WBL2 | 0.0377 |
| WWL1 | 0.0194 |
| WWL3 | 0.0194 |
| WWL5 | 0.0194 |
| WWL2 | 0.0194 |
| WWL4 | 0.0194 |
| WWL6 | 0.0194 |
| WWL0 | 0.0194 |
| WWL7 | 0.0194 |
| substrate | 0.0118 |
| RWL1 | 0.0010 |
| RWL5 | 0.0010 |
| RWL2 | 0.0010 |
| RWL3 | 0.0010 |
| RWL4 | 0.0010 |
| RWL6 | 0.0010 |
| RWL0 | 0.0010 |
| RWL7 | 0.0010 |
| RBL4 | 0.0003 |
| xr3c4_sn | 0.0003 |
| xr4c4_sn | 0.0003 |
| xr1c4_sn | 0.0003 |
| xr6c4_sn | 0.0003 |
| xr0c4_sn | 0.0003 |
| xr2c4_sn | 0.0003 |
| xr5c4_sn | 0.0003 |
| xr7c4_sn | 0.0003 |
| total | 10.7791 |

## Against Magic's extraction

| Net | To | Magic (fF) | klayout.db (fF) | Difference | Bound | Held |
|---|---|---|---|---|---|---|
| sn | total | 1.7497 | 1.7677 | +1.0% | 15% | yes |
| sn | VDD | 1.2918 | 1.3031 | +0.9% | 15% | yes |
| sn | RBL | 0.1022 | 0.1040 | +1.8% | 15% | yes |
| sn | WBL | 0.0996 | 0.1012 | +1.6% | 15% | yes |
| xr3c3_sn | total | 1.8074 | 1.8269 | +1.1% | 15% | yes |
| RBL | total | 1.6136 | 1.6124 | -0.1% | 15% | yes |
| RBL | VDD | 1.2121 | 1.2091 | -0.2% | 25% | yes |
| RBL | substrate | 0.1395 | 0.1400 | +0.4% | 25% | yes |
| RBL | WBL | 0.1113 | 0.1096 | -1.5% | 25% | yes |
| RBL | sn | 0.1022 | 0.1040 | +1.8% | 25% | yes |
| sn | VDD | 1.2918 | 1.3031 | +0.9% | 25% | yes |
| sn | RWL | 0.1251 | 0.1279 | +2.2% | 25% | yes |
| sn | substrate | 0.1149 | 0.1154 | +0.4% | 25% | yes |
| sn | RBL | 0.1022 | 0.1040 | +1.8% | 25% | yes |
| sn | WBL | 0.0996 | 0.1012 | +1.6% | 25% | yes |
| xr3c3_sn | VDD | 1.2784 | 1.2897 | +0.9% | 25% | yes |
| xr3c3_sn | RWL3 | 0.1266 | 0.1294 | +2.2% | 25% | yes |
| xr3c3_sn | RBL3 | 0.1025 | 0.1043 | +1.8% | 25% | yes |
| xr3c3_sn | WBL3 | 0.1018 | 0.1034 | +1.6% | 25% | yes |
| xr3c3_sn | xr3c4_sn | 0.0731 | 0.0740 | +1.2% | 25% | yes |
