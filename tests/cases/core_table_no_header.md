Core table written as a test input for the storage-node check (prose where the header should be).

# Equation core of test

## Storage node

The table was not printed.
