Core table written as a test input for the storage-node check (no storage-node table).

# Equation core of test

## Leakage and retention

| Corner | Temperature (C) | Leakage of a stored 0 at 0 V (fA) | Leakage of a stored 1 at VDD (fA) | Retention (us) |
|---|---|---|---|---|
| tt | 85 | 20 | 30 | 120 |
