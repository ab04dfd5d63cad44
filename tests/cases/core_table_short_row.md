Core table written as a test input for the storage-node check (the second row has no held level).

# Equation core of test

## Storage node

| Corner | Temperature (C) | Stored | C_SN (fF) | P_WWL | P_WBL | P_RWL | P_RBL | P_VDD | P_ground | C_WWL small signal (fF) | C_WWL large signal (fF) | WWL swing (V) | WWL step (mV) | Held (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 85 | 0 | 2.500 | 0.0200 | 0.0550 | 0.0700 | 0.0550 | 0.7500 | 0.0500 | 0.0300 | 0.0500 | 2.400 | 48.0 | 0.180 |
| tt | 85 | 1 | 2.500 | 0.0200 | 0.0550 | 0.0700 | 0.0550 | 0.7500 | 0.0500 | 0.0300 | 0.0500 | 2.400 | 48.0 |

## Leakage and retention

| Corner | Temperature (C) | Leakage of a stored 0 at 0 V (fA) | Leakage of a stored 1 at VDD (fA) | Retention (us) |
|---|---|---|---|---|
| tt | 85 | 20 | 30 | 120 |
