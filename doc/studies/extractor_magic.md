<!-- written by doc/studies/extractor_magic.py; do not edit -->

| Layout | Net | To | Magic (fF) | klayout.db (fF) | Difference |
|---|---|---|---|---|---|
| Metal3 lines 0.3 um apart | A | B | 1.4492 | 1.4776 | +2.0% |
| Metal3 lines 0.3 um apart | A | substrate | 0.3644 | 0.3644 | -0.0% |
| Metal3 lines 0.3 um apart | B | A | 1.4492 | 1.4776 | +2.0% |
| Metal3 lines 0.3 um apart | B | substrate | 0.3644 | 0.3644 | -0.0% |
| Metal3 lines 1.0 um apart | A | substrate | 0.3970 | 0.3970 | -0.0% |
| Metal3 lines 1.0 um apart | A | B | 0.3925 | 0.3945 | +0.5% |
| Metal3 lines 1.0 um apart | B | substrate | 0.3970 | 0.3970 | -0.0% |
| Metal3 lines 1.0 um apart | B | A | 0.3925 | 0.3945 | +0.5% |
| Metal2 4 x 4 um over Metal1 5 x 5 um | P1 | substrate | 1.6671 | 1.6671 | +0.0% |
| Metal2 4 x 4 um over Metal1 5 x 5 um | P1 | P2 | 1.3743 | 1.3743 | +0.0% |
| Metal2 4 x 4 um over Metal1 5 x 5 um | P2 | P1 | 1.3743 | 1.3743 | +0.0% |
| Metal2 4 x 4 um over Metal1 5 x 5 um | P2 | substrate | 0.4930 | 0.4930 | -0.0% |
| lone Metal3 line | A | substrate | 0.6636 | 0.6636 | -0.0% |
