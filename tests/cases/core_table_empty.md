Core table written as a test input for the storage-node check (a header without rows).

# Equation core of test

## Storage node

| Corner | Temperature (C) | Stored | C_SN (fF) | P_WWL | P_WBL | P_RWL | P_RBL | P_VDD | P_ground | C_WWL small signal (fF) | C_WWL large signal (fF) | WWL swing (V) | WWL step (mV) | Held (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|

## Leakage and retention

| Corner | Temperature (C) | Leakage of a stored 0 at 0 V (fA) | Leakage of a stored 1 at VDD (fA) | Retention (us) |
|---|---|---|---|---|
| tt | 85 | 20 | 30 | 120 |
