Core table written as a test input for the storage-node check (a table printed before the swing column).

# Equation core of test

## Storage node

| Corner | Temperature (C) | Stored | C_SN (fF) | P_WWL | P_WBL | P_RWL | P_RBL | P_VDD | P_ground | C_WWL small signal (fF) | C_WWL large signal (fF) | WWL step (mV) | Held (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 85 | 0 | 2.500 | 0.0200 | 0.0550 | 0.0700 | 0.0550 | 0.7500 | 0.0500 | 0.0300 | 0.0500 | 48.0 | 0.180 |
