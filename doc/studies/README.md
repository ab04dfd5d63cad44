# Studies of the first cell

## Write study rerun for the sizes

The write study deck of the plan (`write_study.sp` with its `write_study.sh`, among the plan's studies) was run on 2026-12-21 with 2.3 fF on SN, MW 0.3/0.4 um, MR 0.3/0.3 um and the 1 ns WWL return, for example `w a ss -40 -1.3 0.3u 0.4u 0.3u 0.3u 2.3f 6.25n`. The write time is t0 less tw; the steps are the SN levels at 12 ns less those at 5 ns.

| Corner | VWWL_ON | CX | Write 0 to 90% | Step after 0 | Step after 1 |
|---|---|---|---|---|---|
| ss, -40 C | -1.2 V | 2.3 fF | 0.73 ns | 50 mV | 55 mV |
| ss, -40 C | -1.3 V | 2.3 fF | 0.50 ns | 58 mV | 56 mV |
| ss, -40 C | -1.5 V | 2.3 fF | 0.32 ns | 74 mV | 58 mV |
| ff, 85 C | -1.2 V | 2.3 fF | 0.41 ns | 73 mV | 58 mV |
| ff, 85 C | -1.3 V | 2.3 fF | 0.34 ns | 80 mV | 59 mV |
| ff, 85 C | -1.5 V | 2.3 fF | 0.26 ns | 90 mV | 61 mV |
| ff, 85 C | -1.3 V | 1.5 fF | 0.26 ns | 107 mV | 70 mV |
| ss, -40 C | -1.3 V | 1.5 fF | 0.38 ns | 80 mV | 68 mV |

The first sizes file took -1.3 V from this study: the write kept four times its 2 ns row at ss and -40 C, and the largest step kept 70 mV from the 150 mV disturb row at ff and 85 C. The sizing search now writes the sizes file and chooses -1.2 V (see the sizing search in `doc/gc2t_85c.md`).

## MR gate stress

`mr_stress.sh` runs `mr_stress.sp` on the extracted bit cell and writes `mr_stress.md`. See the read-bitline stress section of `doc/gc2t_85c.md`.

## Cost of the benches

`bench_cost.sh` runs each bench through `signoff sim`, then the equation core, our extractor on the cell and the array, the unit tests, the sizing search and the whole sign-off run, under `/usr/bin/time`, and writes `doc/reports/gc2t_85c_cost.md`. `doc/budget.md` holds the figures against the CI budget.

## Gate fringe in the disturb step

`fringe.sh` reruns the disturb bench of the last sign-off run on the extracted cell with the kit's pre-layout device parasitics put back, and writes `fringe.md`. See design-review finding 15.

## Our extractor against Magic

`extractor_magic.py` draws two Metal3 lines at two spacings, a Metal2 plate over a Metal1 plate and a lone Metal3 line, runs Magic's extraction and ours on each, and writes `extractor_magic.md`. See the wiring extractor in `doc/gc2t_85c.md`.
