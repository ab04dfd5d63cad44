<!-- written by doc/studies/retention_100.sh on 2026-12-22; do not edit -->

# The 100 us case on its own cell

The search chose this point for `tests/cases/target_retention_100.target` on the wiring of the 10 us cell:

    mw_w_um         0.40
    mw_l_um         0.52
    mr_w_um         0.30
    mr_l_um         0.13
    vwwl_on_v       -1.2

Magic's wiring of the cell drawn at that point:

| sn to | fF |
|---|---|
| VDD | 1.3772 |
| untied_substrate | 0.1140 |
| RWL | 0.1138 |
| WBL | 0.1022 |
| RBL | 0.0965 |
| WWL | 0.0159 |
| total | 1.8196 |

and of the 10 us cell:

| sn to | fF |
|---|---|
| VDD | 1.3959 |
| RWL | 0.1248 |
| untied_substrate | 0.1203 |
| RBL | 0.1026 |
| WBL | 0.1024 |
| WWL | 0.0147 |
| total | 1.8607 |

The search again on the wiring of the drawn point:

| Row | Limit | Bar with margin | Nominal worst | At | Worst of 40 samples | At | Transient | Reach |
|---|---|---|---|---|---|---|---|---|
| retention | at least 100 us | 150 us | 219.1 us | ff, 85 C, 1.2 V | 461.1 us | sample 40, tt, 85 C, 1.2 V |  | 1.461 |
| write | at most 2 ns | 1.538 ns | 0.7372 ns | ss, -40 C, 1.2 V | 0.8112 ns | sample 26, ss, -40 C, 1.2 V | 0.7445 ns at ss, -40 C, 1.2 V | 1.897 |
| read | at most 5 ns | 3.846 ns | 0.2206 ns | ss, -40 C, 1.2 V | 0.1918 ns | sample 23, tt, 85 C, 1.2 V |  | 17.435 |
| disturb | at most 150 mV | 120 mV | 79.89 mV | ss, 85 C, 1.2 V | 82.21 mV | sample 18, tt, 85 C, 1.2 V | 78.98 mV at ss, 85 C, 1.2 V | 1.460 |

Read is sampled at the target temperature only.
The binding row is disturb, with a least reach of 1.460.

It chose the same point, so the 100 us case is a fixed point of its own wiring.
