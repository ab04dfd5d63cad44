# gc2t_85c: 2T gain cell for 85 C

The cell stores a bit as charge on its storage node SN, the gate of the core PMOS read device MR. The thick-oxide PMOS write device MW connects SN to the write bitline while the write wordline is driven below ground, and isolates it with little leakage while WWL sits at VDD. A read raises RWL: a stored 0 turns MR on and charges the pre-discharged read bitline, and a stored 1 leaves it low. Both devices sit in one n-well tied to VDD.

| Device | Model | d g s b | W/L (um) |
|---|---|---|---|
| MW | sg13_hv_pmos | SN WWL WBL VDD | 0.30/0.40 |
| MR | sg13_lv_pmos | RBL SN RWL VDD | 0.30/0.30 |

The sizes and levels in `sizes/gc2t_85c.tcl` are written by the sizing search (see Sizing search). The plan's write study had chosen MW 0.30/0.40 um, MR 0.30/0.30 um and VWWL_ON = -1.3 V. The search keeps both devices, raises VWWL_ON to -1.2 V and shortens the SN finger of the comb from 1.49 um to 1.37 um. That is the smallest array whose cell meets every row with its margins on its own drawn wiring, the shorter fingers giving a storage node too small for MR's gate stress row. MW is at the kit's minimum length, as design-review finding 1 expected.

## Ports and levels

| Port | Layer | Hold | Write | Read |
|---|---|---|---|---|
| WWL | gate poly along the row, Metal1 jumper at each cell | VDD, returned from VWWL_ON with an edge of 1 ns from 10% to 90% or slower, the condition of the disturb figures. A faster return steps a held 1 further, and a much faster one misses the disturb row. | VWWL_ON (-1.2 V) | VDD |
| WBL | Metal4 column | any, worst case the opposite of the stored bit | data, 0 or VDD | held still |
| RWL | Metal1 strap along the row | 0 V | 0 V | VDD |
| RBL | Metal5 column | 0 V | 0 V | pre-discharged to 0 V, then floating |
| VDD | Metal2 and Metal3 lines on the cell's side edges, n-well tap | VDD | VDD | VDD |

The ports are in the order WWL WBL RWL RBL VDD in the schematic and for LVS. The array names them with their row or column: WWL0 to WWL7, RWL0 to RWL7, WBL0 to WBL7, RBL0 to RBL7, and one VDD.

WBL must not move while its column is read. In the array a WBL couples 0.90 fF into the RBL of its own column, whose wiring is 12.5 fF, so a 1.2 V step of WBL during a read would lift the RBL of a stored 1 by about 85 mV, more than the 67 mV margin of the pattern test.

## Layout

`layout/bitcell.py` places the kit's `pmos` and `pmosHV` PCells turned by 90 degrees, so that their gates run along the row and their diffusions up the cell. It then flattens them, drops their n-well, thick-oxide and pSD boxes and draws those layers again as single regions over the cell, which merge with the neighbours' in the array. Its spacings, enclosures and pad sizes come from the kit's rule table (`sg13g2_tech.json`) by rule name.

The generator derives the pitch from the sizes and the kit's rules, rounded up to 10 nm so that the cell's centre lines fall on the 5 nm grid. The sizes file gives the length of the SN finger (`comb_finger_um`) instead of a pitch, and a sizes file that sets a pitch is refused.

| Pitch | Constraint | Binds for |
|---|---|---|
| across the row | Mn.b from the RBL line to the Metal5 VDD line on the cell edge | MR up to 0.37 um wide, the present cell (1.24 um) |
| across the row | Act.b from MW's active to the n-well tap | MW wider than 0.56 um, with MR at 0.30 um |
| across the row | M1.b from the SN Metal1 bar to the tap's Metal1 | MR wider than 0.37 um |
| up the cell | TGO.b from MR to the thick oxide below the tap and MW | a long MW or MR with a short finger (2.16 um with MR at 0.13 um, 2.33 um at 0.30 um, with MW at 0.40 um) |
| up the cell | the SN finger between the bit-line pads on both edges | the present cell (2.52 um with a 1.37 um finger) |

`layout/area.py` gives the pitch, the drawn SN finger and the 8x8 array's area for a whole grid of MW and MR sizes and comb lengths in one call, from the same geometry and without drawing. The finger fills the cell's free height, so where the devices need a taller cell than the comb length asks for, the finger is drawn longer than `comb_finger_um`. The array's bounding box is eight pitches plus, on every side, the core's overhang on its left and lower edges (0.35 um and 0.46 um of n-well), because mirroring turns the other two edges inward. `layout/array.py` holds every array it draws to that area and fails if they differ. `make extremes` draws four corners of the sizing grid (MW 0.30/0.40 um and 0.50/1.00 um, MR 0.30/0.13 um and 0.50/0.30 um) from `tests/cases/sizes_extreme_*.tcl`, the smallest of them with the shortest comb length of the grid and the others with the longest, and `make test` runs `signoff run signoff/gc2t_85c_extremes.toml -D point=... --only drc,lvs` on each.

| Grid corner | SN finger (um) | Pitch (um) | Array (um2) | DRC and LVS |
|---|---|---|---|---|
| MW 0.30/0.40, MR 0.30/0.13 | 1.01 | 1.24 by 2.16 | 193.28 | clean |
| MW 0.30/0.40, MR 0.50/0.30 | 1.49 | 1.41 by 2.64 | 264.04 | clean |
| MW 0.50/1.00, MR 0.30/0.13 | 1.61 (comb 1.49) | 1.24 by 2.76 | 244.26 | clean |
| MW 0.50/1.00, MR 0.50/0.30 | 1.78 (comb 1.49) | 1.41 by 2.93 | 291.83 | clean |

The figures are from `make extremes` and the sign-off runs of 2026-12-21, and for the first row of 2026-12-22, after its comb was shortened. The first runs found two rules that a wide MR breaks and the fixed pitch had hidden: the SN Via1 left the end of the Metal2 finger (M2.c1), and the SN Metal1 bar came within M1.b of the tap's Metal1. The via now stays inside the finger, and the M1.b constraint joined the table above. The comb lengths of the search then found a third. At a pitch of 2.52 um the SN Via2 sits between grid points, and snapping its two edges apart drew it 0.195 um wide (V2.a). Every cut is now drawn from its snapped corner with its exact size (`tests/test_layout.py`). DRC and LVS of the bit cell and the array at every comb length below 1.49 um, with MR at 0.13 um and at 0.30 um, were clean in runs outside CI on 2026-12-22 through the same configuration.

From the bottom edge up, the cell holds MR with its RBL contact centred on the edge, then its gate, its RWL contact under the RWL strap, the thick-oxide edge, MW's SN contact, MW's gate (the WWL poly) and MW's WBL contact centred on the top edge. The edge contacts are shared with the row mirrored across that edge. The SN connection leaves MR's gate to the right, runs up beside the RWL contact in poly and meets MW's SN contact on Metal1. The n-well tap sits on the right edge beside MW's SN contact and is shared with the cell mirrored across that edge. The hole it needs in pSD is sized for pSD.l in the array, where two cells share it.

The SN capacitor is a comb. On Metal2 and Metal3 one SN finger runs between VDD lines on the cell's side edges. The Metal2 finger stops below a Metal2 VDD bar that covers the WWL poly and its Metal1 jumper, so the drawn WWL to SN coupling stays small. WBL rises in a via stack on its shared contact to a Metal4 column. RBL jogs right on Metal1 to its own stack and a Metal5 column, above a Metal4 VDD shield that keeps it off the SN finger. VDD lines on Metal5 run along both side edges, and on the right edge VDD runs from Metal2 to Metal5 over the full height, so that the RBL lines and contact stacks of neighbouring columns never face each other. The Metal5 line on the left edge reaches the Metal3 VDD line through a Metal4 pad, and the one on the right edge the Metal4 shield.

`layout/array.py` places 64 cells, mirroring odd columns in x and odd rows in y. Row lines are labelled in column 0 and column lines in row 0, each name carrying its row or column. The array refers to an unlabelled copy of the bit cell, so that no cell label joins nets by name.

## Results

From the sign-off run of `make` on 2026-12-22 (`signoff run signoff/gc2t_85c.toml`, report in `build/signoff/gc2t_85c/report.json`) and `make caps` on the same layout, with the 1.37 um finger.

| Figure | Bit cell | 8x8 array |
|---|---|---|
| DRC, kit deck without density | no violation | no violation |
| LVS | 2 devices and 5 ports match | 128 devices and 33 ports match |
| Bounding box | 2.415 um by 3.750 um, 9.06 um2 | 10.620 um by 21.080 um, 223.87 um2 |
| Area a bit | | 3.50 um2 (row: at most 4 um2) |

The pitch is 1.24 um by 2.52 um (3.12 um2). It was 1.22 um across until the pattern test, and the Metal5 VDD line between the RBLs of mirrored columns took the other 0.02 um (see Pattern test). It was 2.64 um up the cell with the 1.49 um finger of the first layout. The array meets the area row (223.87 um2 against 256 um2) and misses the 160 um2 stretch row. The lone cell carries the full n-well and thick-oxide enclosures on every side, so its box (9.06 um2) misses the 4 um2 stretch row by far.

Magic's extraction gives the SN wiring capacitance in `doc/reports/gc2t_85c_sn.md`, which signoff's rebuilt check holds equal to the one just built. The lone cell has 1.75 fF of wiring on SN, 1.29 fF of it to VDD. The drawn coupling from WWL to SN is 0.0160 fF, below the 0.03 fF budget, against 0.17 fF in the plan's first probe. An inner array cell (row 3, column 3) has 1.81 fF. It also couples 0.18 fF to the storage nodes of its four neighbours, 0.073 fF of it to the cell across the tap edge, and the pattern test writes the neighbouring rows through that coupling. The lone cell's RBL carries 1.61 fF of wiring, 1.21 fF of it to VDD, against 0.76 fF before the RBL shields.

## Wiring extractor

`extract/capacitance.py` is our own extractor of wiring capacitance, written with klayout.db. It reads the nominal variant of the kit's Magic extraction rules (`libs.tech/magic/ihp-sg13g2-extract.tech`) at run time and keeps none of their numbers. The nets are traced by klayout.db's netlist extraction through contacts and vias, with the n-well tied to the taps, and the conductors are the metals, gate poly off the channel and source and drain diffusion. Three terms make up a coupling, in the form of Magic's own extractor:

| Term | How |
|---|---|
| area | a shape couples by the pair's overlap rule to the nearest conductor below it, or by its area rule to the substrate where nothing lies below |
| fringe | each edge reaches out to the sidehalo (8 um); the conductors below and above the space beside it take a share (2/pi)(atan(d_far / lambda) - atan(d_near / lambda)) of its sideoverlap rule, lambda being 50 over the pair's area capacitance, and what the planes below leave goes to the substrate by the perimeter rule |
| lateral | facing edges on one layer couple by the sidewall rule over their separation plus the rule's offset, the nearest shape in front of an edge hiding what lies behind it |

`make wiring` writes its tables of the cell and the array to `doc/reports/gc2t_85c_wiring.md`: SN, RBL and WBL of the lone cell, SN of the inner array cell with its neighbours' storage nodes named as Magic names them, and RBL and WBL of column 3. The same report holds it against Magic's extraction from `make caps`. In the sign-off run of `make` on 2026-12-22:

| Figure | Magic (fF) | klayout.db (fF) | Difference | Bound |
|---|---|---|---|---|
| SN of the lone cell, total | 1.7497 | 1.7677 | +1.0% | 15% |
| SN to VDD | 1.2918 | 1.3031 | +0.9% | 15% |
| SN to RBL | 0.1022 | 0.1040 | +1.8% | 15% |
| SN to WBL | 0.0996 | 0.1012 | +1.6% | 15% |
| SN to RWL | 0.1251 | 0.1279 | +2.2% | 25% |
| SN to the substrate | 0.1149 | 0.1154 | +0.4% | 25% |
| SN to WWL | 0.0160 | 0.0160 | 0.0% | below 0.05 fF, not held |
| SN of the inner array cell, total | 1.8074 | 1.8269 | +1.1% | 15% |
| inner SN to the SN across the tap edge | 0.0731 | 0.0740 | +1.2% | 25% |
| RBL of the lone cell, total | 1.6136 | 1.6124 | -0.1% | 15% |

Every coupling above 0.05 fF in Magic's three tables is within 2.5%, the largest being RWL's. The cell with the 1.01 um finger, which the first search on drawn wiring chose (see Sizing search), agreed as closely in the `make wiring` run of it on 2026-12-22 (SN 1.4008 fF against 1.3832 fF). `doc/studies/extractor_magic.py` draws the layouts of the hand calculation below and runs both extractors on them (`doc/studies/extractor_magic.md`). Our figures equal Magic's to four digits for the plates, the lone line and every substrate term, and two Metal3 lines 1.0 um apart couple 0.3945 fF against Magic's 0.3925 fF. At 0.3 um apart the lateral term is 2.0% above Magic's, because Magic's sidewall offset is -0.04 um where the rules give -0.045 um.

`tests/test_capacitance.py` holds the extractor to a hand calculation from the same rules, read apart from the extractor, within 2%: a Metal2 plate of 4 by 4 um centred on a Metal1 plate of 5 by 5 um (plate to plate, each plate to the substrate) and two Metal3 lines 10 um long and 1.0 um apart (line to line, line to the substrate). It draws the committed cell and array and holds every figure of the table above to its bound, and it draws the cell with the comb one step shorter, 1.37 um against 1.49 um, whose SN must lose between the lateral coupling of the two fingers to their VDD lines over the 0.12 um and 1.5 times that. A missing GDS, a label or point that is not in the layout, a layer the rules do not describe, a drawn layer above Metal5 and a garbled rule line each stop it with the file and what is wrong. No figure misses its bound, so the test lists no miss.

## Read-bitline stress

A long read of a 0 on a column whose other cells hold 1 lets RBL rise to the supply, and RBL then pulls every unselected SN up through its coupling (case 1 of the second review). On the layout before the RBL shields, `doc/studies/mr_stress.sp` ran that column of 16 extracted cells after a write of every row with the 1 ns return, and `doc/studies/mr_stress.sh` ran it over the five corners, -40 C, 85 C and 125 C, and 1.2 V and 1.32 V. The results are in `doc/studies/mr_stress.md`. The highest SN of a held 1 was 1.472 V at 1.32 V (ss, 125 C; 1.471 V at 85 C) and 1.342 V at 1.2 V. MR's source sits on RWL at 0 V in those cells, so this is its gate-source voltage, 28 mV inside the 1.5 V limit of the core oxide. The same runs give the SN levels 4 ns after the WWL return: at most 0.063 V for a stored 0 and 1.248 V for a stored 1 at 1.2 V. Those steps are well inside the 150 mV disturb row. The read times in the same report are for this column state, with the other cells holding 1, and not for the read row's opposing pattern.

The stress bench below repeats the case at 1.2 V and 1.32 V for the locked corners on the present layout, whose RBL couples 0.102 fF into SN instead of 0.094 fF. Its WBL returns to VDD before the read, as the study's WBL stayed. A WBL left at 0 V after the write of the 0 would hold the 1s about 57 mV lower through their 0.10 fF WBL coupling and hide the worst case.

The margin shrinks with the storage node, because the RBL's pull on a held 1 is its share P_RBL of SN's capacitance. With the 1.49 um finger the bench gave 1.474 V at 1.32 V in the sign-off run of `make` on 2026-12-22. The first cell that the search chose on drawn wiring, with MR at 0.13 um and a 1.01 um finger, failed the row at 1.5148 V (ss, 85 C) in its sign-off run on the same day. The search now holds mr_stress as a gate row (see Sizing search), and the present cell gives 1.4807 V.

## Benches

Each bench is an xschem testbench in `benches/gc2t_85c/`, written by `siret/benches.tcl` from the sizes, the target and one table of the benches, and netlisted by xschem in batch to the deck in `benches/` that signoff runs. A testbench places the generated bit-cell symbol (the array symbol in the pattern bench), the kit's symbols for the pre-discharge NMOS and the WBL drivers, xschem's voltage sources for the wordlines and data, and a code block with the bench's `.param` lines and its control section. The table holds each bench's sources, times and measurements once. The measurement windows are worked out from the same times as the sources, and VWWL_ON (-1.2 V) comes from `sizes/gc2t_85c.tcl`. `make benches` writes them into `build/`, and `make update-benches` copies them over the committed ones, which signoff's rebuilt check holds equal.

A testbench is netlisted as a top level, with `top_is_subckt 0` and `lvs_netlist 0` over the project's `xschemrc`, so the kit devices come out as X lines. The writer drops the subcircuits that xschem expands for our cells, because whoever runs a deck supplies the cell: signoff its extraction, the search its lumped stand-in and the bench tests theirs. It then checks each deck and stops with the file and line on a first line that does not name the writer, an `IS MISSING` line, an absolute path, a model or cell file, a `.subckt`, an M line of a kit subcircuit, a deck with no instance of its cell, or a sized parameter (`vwwl`) that is missing, set twice or not the sizes' value. The kit devices come before the cells in each deck. Mismatch is drawn in netlist order, and this order keeps the samples that the decks written before the writer had.

Each deck instantiates its cell by name, takes the supply from `{vdd}` and prints its figures as `name = value`. WWL and RWL assert with linear ramps of 0.25 ns (0.2 ns from 10% to 90%), and WWL returns in 1.25 ns (1 ns from 10% to 90%). The write, retention and leakage bitlines carry the target's `bitline_cells` extracted cells (16 for this target, 8 or 16 in general), so they see the wiring, junctions and couplings of a whole column. The read row is stated on a 16-cell bitline, so the read bench keeps 16 cells whatever the target. RBL is pre-discharged by a kit NMOS (0.5/0.13 um) that is released 0.2 ns before RWL asserts, and the write bench drives WBL through an inverter of kit devices (1/0.13 um NMOS, 2/0.13 um PMOS). The wordline and data sources are ideal. The other 15 cells of the write column are not written and keep the SN level of the operating point (0.50 V at ss and 85 C), because their data changes only their small leakage into WBL.

| Bench | Testbench | Cells | What it runs | Prints |
|---|---|---|---|---|
| write | `bit_write.sch` | `bitline_cells` on WBL | writes 0, 1 and 0 into one cell of a column; a write time runs from the 50% point of WWL until SN has covered 90% of the way from 0 V or VDD to the WBL level | `t_write_ns`, the slower of writing 1 and 0 |
| disturb | the same | | the SN step over each WWL return, from the start of the ramp to 1.65 ns after its end, before WBL moves for the next write | `dv_wwl_mv`, the larger of stored 1 and 0 |
| read | `bit_read.sch` | 16 on RBL | writes rows 1 to 15 to 1 and the cell to 0, returns WBL to VDD and reads; then rewrites rows 1 to 15 to 0 and reads again | `t_read_ns`, the slower read, from the 50% point of RWL until RBL has risen 100 mV |
| stress | the same | | holds the first read for 100 ns, so that RBL reaches the supply | `v_mr_gate_v`, the highest SN of the 15 held 1s, whose MR source sits on RWL at 0 V |
| retention | `bit_retention.sch` | `bitline_cells` on each of two columns | writes 1 into one column and 0 into another, moves each WBL to the opposite level, and reads row 0 of both after a hold; one transient a hold, its maximum step a two-hundredth of the hold | `t_ret_us`, the longest hold after which the RBL of the 0 is still 100 mV above that of the 1, 5 ns after the 50% point of RWL |
| leakage | `bit_leakage.sch` | `bitline_cells` on each of two columns | operating point with the SN of row 0 held at 0 V in one column and at VDD in the other by a source, WBL at the opposite level, WWL at VDD and RWL and RBL at 0 V | `i_hold_fa`, the larger current |
| pattern | `array8_pattern.sch` | the 8x8 array | see Pattern test | `errors`, `margin_mv` (post script) |

The two SN sources of the leakage bench are lines of its code block, because they reach the cells' inner nodes `x0.sn` and `x1.sn` by name, which a drawn net cannot. xschem keeps a double quote inside a code block only when the schematic escapes it twice, so the writer does that and refuses a backslash in the table.

The bit cell and the testbenches as xschem draws them, exported in batch by `make benches` (`xschem --svg`):

| Bit cell | Write and disturb | Read and stress |
|---|---|---|
| ![bit cell](pictures/gc2t_85c_bit.svg) | ![write bench](pictures/gc2t_85c_bit_write.svg) | ![read bench](pictures/gc2t_85c_bit_read.svg) |
| **Retention** | **Leakage** | **Pattern test** |
| ![retention bench](pictures/gc2t_85c_bit_retention.svg) | ![leakage bench](pictures/gc2t_85c_bit_leakage.svg) | ![pattern bench](pictures/gc2t_85c_array8_pattern.svg) |

### Decks written directly and generated

On the first layout, with the 1.49 um finger, the sign-off run of `make signoff` on 921b2fd (2026-12-22, in a clone) ran the decks written directly, and `signoff run signoff/gc2t_85c.toml --only spec,rebuilt` on the generated decks of this change (2026-12-22, in a copy of the working tree after `make views benches layout caps predict size`) ran the generated ones. Of the 340 values that the two runs printed (`spec/values.csv`: every row at every corner, temperature and sample), 338 are equal to the last digit printed. The leakage at ss and ff differs in the ninth significant digit, because the leakage bench now has 16 cells on each column where it had one.

| Row | Decks written directly | Generated decks |
|---|---|---|
| retention | 74.0083 us | 74.0083 us |
| retention_mc | 185.516 us | 185.516 us |
| write | 0.63291 ns | 0.63291 ns |
| write_mc | 0.68811 ns | 0.68811 ns |
| read | 0.4308 ns | 0.4308 ns |
| read_mc | 0.3896 ns | 0.3896 ns |
| disturb | 55.4564 mV | 55.4564 mV |
| disturb_mc | 51.2029 mV | 51.2029 mV |
| pattern | 0 errors | 0 errors |
| mr_stress | 1.47391 V | 1.47391 V |
| leakage (stretch) | 3757.26 fA | 3757.26 fA |
| prediction | 1.0079 | 1.0079 |

The pattern test read no wrong bit at any corner in both runs. A first version of the writer put the cells ahead of the kit devices in each deck. Its nominal figures were the same, but the mismatch samples were drawn onto other devices and the worst of 40 changed (retention_mc 251.6 us, write_mc 0.7225 ns, disturb_mc 50.53 mV in a full run of `make signoff` on the same day), so the devices were moved ahead of the cells.

Only a stored 0 moves RBL in a read, so the read row times the 0. Its 100 mV are counted from 0 V, the level RBL is pre-discharged to. Releasing the pre-discharge device pulls RBL a little below 0 V through its gate, so the figure also covers that recovery and is longer than a swing counted from the level at the start of the read. It is taken as the bench leaves it, raised by the WWL step and by WBL's return to VDD, which is the weaker 0. The row asks for the other 15 cells to hold the data that opposes the swing. Both patterns are run and the slower is printed, because unselected cells holding 0 drain a rising RBL more than cells holding 1: the second read is 2 ps slower at every corner. The retention bench brackets the crossing on a 1-3-10 grid from 0.1 us to 10 s and narrows it by 8 bisection steps in log time, so its figure is the last hold that passed, within 0.5% of the crossing. A cell with no crossing by 10 s fails the run, and one that fails the first read prints 0.1 us with a note.

The measurements are tested in `tests/test_benches.py` on stand-in cells whose answers follow in closed form (`tests/cases/bench_cell_ideal.spice`): an RC write and its 90% point, a coupling capacitor for the step, a read current against draining neighbours, and an exponential leak for the retention search, each with a case just past its threshold and, where a bench takes the slower or larger of two, both orders. A stand-in without a node `sn` must fail the benches that probe it, and a further test measures the wordline edges as each deck drives them. On a stand-in of kit devices with 1.84 fF on SN, the step of a held 1 comes within 10% of the WWL swing times MW's gate overlap over the SN capacitance from the operating point (64.6 mV against 64.0 mV at tt and 27 C), and a written 0 steps 24% more. Both steps include part of MW's channel charge, which depends on the return edge, so the match holds at the specified 1 ns edge and is used only to catch a factor of 2 or a wrong edge.

`tests/benches.test` holds the writer. The write bench's WWL, data and measurement windows and the pattern's data of two columns are compared with fixed times in the test, the sums of the writer's edges and holds, a target of 8 cells gives 8 cells on the write, retention and leakage bitlines and 16 on the read bitline, and each deck the writer builds for the project's sizes equals the committed one. A deck check case (`tests/cases/bench_deck_*.spice`) fails for each fault the check names, and a testbench drawn without its cell (`tests/cases/testbench_no_cell.sch`) fails it after xschem has netlisted it. Sizes without VWWL_ON or with a garbled one, a target with 12 cells, a missing target and a cells folder without the symbols stop the writer with the file and line and leave the benches folder as it was. `make test` also netlists every testbench and runs each deck once at tt on the schematic through `signoff sim`, ahead of the sign-off run, so that a deck ngspice refuses fails there first. A deck passes there when it prints its values; a row it misses on the schematic, which has no wiring (the retention prediction row, for one), is printed and left to the sign-off on the extracted cell.

## Pattern test

`benches/gc2t_85c_array8_pattern.sp` writes and then reads the extracted 8x8 array in 16 cycles of 10 ns. The pattern is a checkerboard with the bit on the diagonal inverted, so every row and every column holds both values and no two rows are equal.

| Row | Columns 0 to 7 | Row | Columns 0 to 7 |
|---|---|---|---|
| 0 | 11010101 | 4 | 01011101 |
| 1 | 11101010 | 5 | 10101110 |
| 2 | 01110101 | 6 | 01010111 |
| 3 | 10111010 | 7 | 10101011 |

In cycles 1 to 8 the row's data goes onto all eight WBLs at the start of the cycle, each through a buffer of two kit inverters, and the row's WWL is asserted to VWWL_ON from +2 ns (0.2 ns edge) and returned to VDD from +6 ns (1 ns edge). The rows already written hold with WWL at VDD while their WBLs move, so every write disturbs them. After the last write every WBL goes to VDD and stays there. In cycles 9 to 16 the pre-discharge of all eight RBLs (a kit NMOS of 0.5/0.13 um on each) is released at +1.8 ns, the row's RWL is asserted at +2 ns with a 0.2 ns edge, and each RBL is sampled at RWL's 50% point and 5 ns later. A bit reads 0 when its RBL has risen at least 100 mV between the two, and 1 otherwise. The rise is counted from RWL's 50% point because releasing the pre-discharge gate pulls every floating RBL to about -25 mV, so a threshold at 100 mV above 0 V would ask a stored 0 for 125 mV and a stored 1 for only 75 mV. RBL only rises during a read (on the extracted array each RBL's highest level in the window is its level at 5 ns), so the sample at 5 ns stands for the rise within 5 ns. A bit exactly at the threshold reads 0, so a stored 1 there is an error with a margin of zero.

The deck prints the lowest and highest level of every WBL from the 50% point of its row's WWL assertion until WWL is back within 1% of VDD, and every RBL at its two samples. The post script `tclsh siret/siret.tcl pattern` (`siret/pattern.tcl`) takes the written bits from those WBL levels and refuses a WBL that leaves its rail by more than 10% of the supply during the write, so data that changed before the WWL return had ended fails the run instead of passing it. It checks that the written pattern has both values in every row and column and no two equal rows, and prints the map of each row as written and as read, each wrong bit, `errors` and `margin_mv`, the least distance of any RBL from 100 mV on the side of its written bit. A log with an ngspice error, a time step too small or an aborted run, or with a value missing, printed twice or not a number, gives no figures. `tests/pattern.test` holds the count against logs written by the test (a bit just past and just short of the threshold for each stored level, the least margin in both orders, one stuck bit, and each kind of bad log). `tests/test_pattern.py` runs the bench on the stand-in array `tests/cases/pattern_array_ideal.spice`, where a read first sets RBL to -25 mV and then ramps it from RWL's 50% point by a set rise in 5 ns. With 105 mV for a stored 0 and 95 mV for a stored 1 every bit reads right with a 5 mV margin, with the two swapped all 64 bits read wrong, one cell stuck at 1 gives exactly one error at its row and column, data edges moved 3.6 ns early (into the WWL return) fail the run, and a run whose last RWL never rises gives no figures.

The first layout, at a pitch of 1.22 um, failed the test. The RBLs of two mirrored columns ran on Metal5 0.58 um apart with their contact stacks facing each other, and the extracted array coupled 2.85 fF between them and 0.92 fF between the RBLs across the other edge, against about 7.5 fF of wiring on each. A stored 1 between two columns that read 0 was pulled up to 0.36 V. Each attempt was run with `signoff sim signoff/gc2t_85c.toml pattern` on 2026-12-21. The margins of the first two were counted by the first version of the count, from 0 V at the strobe; the review of the bench then moved the count to the rise from RWL's 50% point, and the last row gives both.

| Layout | RBL to RBL, across the tap edge and the other edge (fF) | RBL wiring in the array (fF) | Errors at tt | Least margin |
|---|---|---|---|---|
| as first drawn, pitch 1.22 um | 2.85, 0.92 | 7.5 | 24 | -258.6 mV |
| Metal5 VDD lines on both side edges, pitch 1.24 um | 0.91, 0.16 | 11.2 | 0 | 44.4 mV |
| and VDD from Metal2 to Metal4 between the contact stacks on the right edge | 0.28, 0.16 | 12.5 | 0 | 91.5 mV (fs) to 92.1 mV (sf) from 0 V, 66.6 mV (ss) to 67.4 mV (ff) as a rise |

The last layout is the one built. A variant with the Metal5 line on the tap edge alone, extracted by Magic outside signoff and run through the same deck, still read 12 bits wrong, so both edges need their line. The worst bit left is a stored 1 between two columns that read 0, which rises about 33 mV, from -25 mV to +8 mV. One run of the bench costs about 51 core-seconds (see `doc/budget.md`).

## Specification results

From the sign-off run of `make` on 2026-12-22 (`signoff run signoff/gc2t_85c.toml`) with the sizes of the search (the 1.37 um finger), every bench on the extracted bit cell and the pattern bench on the extracted array.

| Row | Limit | Worst | Where | Other corners |
|---|---|---|---|---|
| retention | at least 10 us | 69.0 us | ff, 85 C | 383 us tt, 1920 us ss, 163 us sf, 868 us fs |
| retention_mc | at least 10 us | 222 us | tt, sample 6 of 40 | 683 us the longest |
| write | at most 2 ns | 0.607 ns | ss, -40 C | 0.598 ns at 85 C |
| write_mc | at most 2 ns | 0.683 ns | ss, -40 C, sample 18 | |
| read | at most 5 ns | 0.441 ns | ss, 85 C | 0.300 ns the shortest |
| read_mc | at most 5 ns | 0.398 ns | tt, 85 C, sample 18 | |
| disturb | at most 150 mV | 59.5 mV | ff, 85 C, stored 0 | 43.7 mV the least of the corners' worst |
| disturb_mc | at most 150 mV | 54.7 mV | tt, 85 C, sample 14 | |
| pattern | no error | 0 errors | every corner | least margin 65.8 mV (ss) to 66.6 mV (ff) |
| mr_stress | at most 1.5 V | 1.481 V | ss, 85 C, 1.32 V | 1.478 V the least |
| leakage (stretch, no limit) | | 22.3 pA | ff, stored 1 | 3.76 pA tt, 0.69 pA ss |
| retention_100 (stretch) | at least 100 us | 69.0 us | ff, 85 C | missed |

Every binding row is met at every corner. With -1.2 V of underdrive the write is slowest at -40 C and keeps three times its row, and the stored-0 step keeps 90 mV from its row. Retention is the closest of the margin rows at ff, seven times its limit, and misses the 100 us stretch row there. The shorter finger took 0.11 fF of wiring off SN against the first layout's 1.49 um finger (sign-off run of 2026-12-22 on that layout: retention 74.0 us, disturb 55.5 mV, write 0.633 ns), for 10.2 um2 of array. mr_stress is the row with the least room, 19 mV.

## Datasheet

The datasheet in `views/gc2t_85c_datasheet.md` comes from CACE 2.13.0 running `cace/gc2t_85c.yaml`, which `siret/datasheet.tcl` writes from the target, the sizes and the rows of `signoff/gc2t_85c.toml` and the limits it includes. Every row that a bench measures becomes a CACE parameter of the same name with the row's limit, its corners (or all five), its temperatures and its supply. A Monte Carlo row runs at tt, or at its own corners, with the kit's `_mismatch` model sections and seeds 1 to 40, the seeds that sign-off gives its samples. The writer stops with the file and line on a row or key it does not know, on a row whose bench has no testbench with a CACE form, and on `[spice]` settings, which the CACE forms would not carry. The area, prediction and pattern rows come from the layout, the sizing model and the array, so the datasheet gives their sign-off figures.

A CACE form is the signoff testbench with six more lines ahead of its code block (the kit's MOS models at `CACE{corner}`, the seed, `.temp`, `.param vdd` and `.include CACE{DUT_path}`) and, after its control block, the printed figures written to CACE's results file in SI units and then as printed. The other model files of the kit are left out, because the cells and the kit devices of the benches are all MOS. A figure whose measure failed would drop out of that line and shift the others, so the form counts its figures first and quits with an error when one is missing. The bench writer netlists each CACE form and holds its circuit and control block, statement for statement, to the signoff deck. Three wave forms run the write bench's transient and the retention bench with a 10 ns hold and with a hold of 100 times the target retention, for the plots.

`make datasheet` copies the netlist that `signoff extract` writes into CACE's netlist folder as its parasitic netlist, newer than the GDS, so CACE simulates it without extracting one of its own. The view holds every CACE simulation's netlist, and the netlist of the sign-off run it is compared with, byte for byte to that file. The committed view was written by the run `RUN_2026-12-23_12-22-25` of `make datasheet`, after the sign-off run of `make NAME=gc2t_85c signoff` whose values were written at 12:15 UTC the same day, and CACE ran 330 simulations in it in 109 s on 8 cores. Every row's worst figure was the same as in the run `RUN_2026-12-22_23-41-19` before it, which took 78 s (and `RUN_2026-12-22_22-34-05`, on the same netlist, 84 s). In that run, of the 327 figures that sign-off also printed (every row at every corner, temperature, supply and sample), the retention, write and read figures are equal to the last digit, and the disturb, leakage and `mr_stress` figures differ by 3 parts in a million at most, because CACE's results file holds five significant digits where sign-off prints more.

## Views of the array

The LEF and the Verilog model are described for their users in the README. Two choices in the layout come from them. The array is drawn with its lower-left corner at the origin, so that the LEF's ORIGIN and FOREIGN offsets are zero and a tool that ignores either still places the GDS where the abstract is. The array's VDD label moved from Metal2 to the Metal5 line of the left column edge, the top metal of the array, so that VDD's pin is on the metal a supply connection reaches. Neither moved a figure that we print: Magic's couplings (`doc/reports/gc2t_85c_sn.md`) and our extractor's (`doc/reports/gc2t_85c_wiring.md`) came out the same, and so did the worst figure of every row in the datasheet's table and the pattern test's least margin of 66.12 mV at tt, between the sign-off runs of 2026-12-22 before and after the change.

The model keeps one timer a row, because a write always takes the whole row. Every change of a WWL counts up the row's generation, and a WWL returning to 1 schedules that generation to expire after the retention, so a rewrite leaves the old timer with nothing to clear. The OpenROAD case took 76 s on one core when `tests/openroad_lef.sh` was run on the committed LEF on 2026-12-23, nearly all of it in the router's pin access.

## Sizing search

`tclsh siret/siret.tcl size targets/gc2t_85c.target` walks a fixed grid of 6480 points and writes `sizes/gc2t_85c.tcl` and the predicted table `build/gc2t_85c/predicted.md`. CI runs it as `make size`, and sign-off's rebuilt check holds the committed sizes file equal to the one it writes.

| Setting | Grid |
|---|---|
| MW width | 0.30, 0.40, 0.50 um |
| MW length | 0.40 (the kit's minimum, Gat.a4), 0.52, 0.64, 0.76, 0.88, 1.00 um |
| MR width | 0.30, 0.40, 0.50 um |
| MR length | 0.13, 0.20, 0.30 um |
| SN finger | 1.01 (the finger of the grid's smallest devices, the shortest the generator draws), 1.13, 1.25, 1.37, 1.49 um |
| VWWL_ON | -0.8 V to -1.5 V in 0.1 V steps |

The array area and the drawn finger of each point come from `layout/area.py` in one call for the 810 combinations of sizes and comb length, so they are what the generator draws. A point the generator refuses stops the search with its message. The limits are read from `signoff/gc2t_85c.toml`, the locked limits it includes and the project's mr_stress row, except that retention takes the target's `retention_us`.

### Drawn wiring

The search draws its own cells with the layout generator and extracts them with our extractor (see Wiring extractor). It reads no Magic report. `siret/drawn.tcl` draws a list of cells in one KLayout run (`layout/cells.py`) with a temporary folder of its own, extracts them in one Python run (`extract/wiring.py cells`) and keeps each cell in `build/search/gc2t_85c/cells/`, under its device sizes and drawn finger. A cell is drawn in a scratch folder and renamed into place once its report is written, and it is kept for the next search while its sizes file and a stamp of checksums (the generator and extractor sources, the kit's Magic rules and PCell library, and KLayout's version) are unchanged.

Six reference cells are drawn at the grid's smallest devices, one at each comb length and one at the longest finger any point draws (1.78 um, MW 1.00 um with MR 0.30 um). Eleven more each differ from the smallest devices in one size alone (two MW widths, five MW lengths, two MR widths and two MR lengths), drawn with the longest comb length. A point takes its SN wiring, terminal by terminal, on the straight line between the two references nearest to its drawn finger, plus the difference that each of its sizes made in its own cell. Its RBL wiring enters only through the read decks, which run at the wiring of the two cells that bracket the grid. MR's width matters most: in the cells that the search run of 2026-12-22 drew with the 1.37 um finger, 0.50 um instead of 0.30 um added 8% to SN's wiring and 18% to its coupling to RBL. The search stops if the smallest devices draw a comb length longer than asked, which would put a reference at the wrong finger. Points that draw the same cell at the same VWWL_ON share their figures.

### Batched decks

Every figure comes from ngspice decks that hold all sizes of the grid side by side, one deck for each kind and condition, so that the cost grows with the number of sizes and not of points. The decks run on one thread each, as many at a time as `SIRET_JOBS` allows. Only the read decks run twice, at the modelled wirings of the cells with the least and the most SN wiring in the grid, since they are the ones whose result more wiring changes beyond what the point's own capacitance carries.

| Deck | Conditions | Holds | Gives |
|---|---|---|---|
| operating points | 5 corners at -40 C and 85 C; ss at 1.08 V and 1.32 V | 18 MW and 9 MR sizes with SN and WBL at 0 V and at VDD | device capacitance by terminal, MR's threshold |
| leakage | 5 corners at 85 C | 18 MW with WBL at VDD and at 0 V, 9 MR | SN current from -0.1 V to 1.5 V in 50 mV steps |
| steps | 5 corners at -40 C and 85 C | 18 MW by 8 levels by 2 stored levels, each on a linear load (the wiring of the cell with the least SN wiring but WWL's, and the middle MR's capacitance) and that cell's WWL wiring | the SN step over the 1 ns return, as a large-signal C_WWL |
| writes | ss at -40 C and 85 C, at 1.08, 1.2 and 1.32 V | 18 MW by 8 levels by 2 loads (1.5 fF and 3.5 fF) by a write of 0 and of 1, WBL from a source | the write time from WWL's 50% point to 90% of the way |
| read tables | 5 corners at 85 C, at two wirings | 9 MR by SN from 0 V to 1.5 V in 0.1 V steps, on a 16-cell RBL | RBL 5 ns after RWL's 50% point |
| read times | 5 corners at -40 C, 85 C and the target's temperature, at two wirings | 9 MR by SN at 0 V to 0.4 V, the other cells holding 1 or 0 | the time for RBL to rise 100 mV |

The write and read times start at the 50% point of the wordline edge, which is worked out from the deck's own source. In the read decks the 15 other cells of a column are one 15-finger device with the junctions of 15 single ones, and the SN read floats on MR, its wiring and MW's capacitance at MW's smallest size. Each point is then put together with the equation core's own steps. The large-signal C_WWL of the step deck is carried over to the point's capacitance, which gives its step and held levels. The write is interpolated between the two loads at the point's SN capacitance other than MW's, and a load outside them stops the search. The read tables are taken between the two wirings by the point's SN wiring, a read that never happens at either end counting as never, and the read is then interpolated at the held 0. Retention comes from the leakage fit, the hold-time integral and the 100 mV read criterion of `siret/retention.tcl`, and is worked out only for points that meet the other rows. MR's gate stress is the held 1 at 1.32 V (the supply of the mr_stress row) after a long read has charged its RBL: 1.32 V, plus the point's WWL step scaled to the larger swing, plus P_RBL times 1.32 V. For the 1.49 um cell that gives 1.4725 V and for the 1.01 um cell 1.5131 V, against 1.474 V and 1.5148 V from the stress bench in the sign-off runs of 2026-12-22.

### Choice

A point is dropped if it misses a row at any of its conditions or its array exceeds the area row. For each row the reach is the figure over its bar (retention at 1.5 times its limit) or the bar over the figure (write and read at the limit over 1.3, disturb at 0.8 times the limit, mr_stress at the limit over 1.01, or 1.485 V), so a reach of 1 is exactly the margin. The least reach of a point is its smallest and names the binding row. mr_stress is a gate: a point must reach its margin, but its reach takes no part in the least reach, so that its 15 mV of margin does not rank every point. The points are ordered by array area, then by the larger least reach (to three digits), then by their place in the grid. From the smallest array up, each point whose least reach is at least 1 is drawn and extracted, and every deck of its cell alone (operating points, leakage, steps, writes, read table and read time, at every VWWL_ON level) runs again at its own SN and RBL wiring. Where those figures still meet every row and gate, the point is taken through mismatch and a transient confirmation on its own wiring, at most three of one area and twelve in all. A point that misses on its own wiring runs no samples and spends no try, though the walk draws at most 24 such points, and a point that draws a cell already completed at its level is passed over. The first that meets every limit and reaches every margin with its samples and transients is written, with the finger it draws. Where none does, the search keeps the largest least reach of those it completed, one that meets every limit first. If the kept point misses a limit with its samples or transients, the search writes its table, says so and stops without writing a sizes file.

The mismatch figures take 40 samples with seed 1 from the kit's mismatch models, each deck drawing its own.

| Row | Samples at | How |
|---|---|---|
| retention | tt, the target's temperature (85 C) | an operating point for each sample's MR threshold, then the leakage sweep with WBL at VDD and, after an alter, at 0 V, so a sample's 0 and 1 are the same devices. MR's threshold shift moves the level axis of the nominal read table. Capacitance and held levels are nominal. |
| read | tt, the target's temperature (85 C) | the nominal read time at the held 0 moved by the same threshold shift |
| disturb | tt, -40 C and 85 C | each sample written to 0 and, after an alter of WBL, to 1 through its own MW, and the step over each return |
| write | ss, -40 C and 85 C | each sample written to 1 and then to 0 as the write bench writes them, on the point's SN load |

The samples check that every table they take exists before any run, and a missing one stops the search with its condition. The confirmation runs `benches/gc2t_85c_bit_write.sp` with its own measurements on a cell made of the point's devices and its extracted wiring as lumped capacitors, at both write conditions and at the two conditions of the largest predicted step.

### The chosen point

The search run of `make size` on 2026-12-22 (the table in `build/gc2t_85c/predicted.md`), against the sign-off run of `make` on the same day. 94 of the 6480 points meet every row and gate on their modelled wiring. The smallest of them, at 213.67 um2, have the 1.25 um finger; the first was drawn, and on its own wiring MR's gate stress came to 1.4866 V at ss and 85 C, past the gate's 1.485 V, so it was passed over without samples. The next area, 223.87 um2 with the 1.37 um finger, gave the chosen point, the first candidate taken through mismatch.

| Row | Predicted, nominal | Sign-off | Predicted, worst sample | Sign-off, worst sample | Transient confirmation |
|---|---|---|---|---|---|
| retention | 70.6 us, ff, 85 C | 69.0 us | 211 us, tt | 222 us, sample 6 | |
| write | 0.608 ns, ss, -40 C | 0.607 ns | 0.678 ns | 0.683 ns, sample 18 | 0.611 ns |
| read | 0.401 ns, ss, 85 C | 0.441 ns | 0.362 ns, tt, 85 C | 0.398 ns, sample 18 | |
| disturb | 59.1 mV, ff, 85 C | 59.5 mV | 54.0 mV, tt, 85 C | 54.7 mV, sample 14 | 59.0 mV |
| mr_stress | 1.4795 V, ss, 85 C, 1.32 V | 1.4807 V | | | |
| area | 223.87 um2 | 223.87 um2 | | | |

The figures are those of the cell's own decks, on the wiring our extractor gives its drawn cell (1.7676 fF on SN, against 1.7672 fF from the model). Disturb binds with a reach of 2.03 (59.1 mV against the bar of 120 mV), then write (2.27). The nominal figures are within 2% of sign-off's, except the read, which is predicted 9% short. The search's samples are not sign-off's, since sign-off draws the whole extracted cell once for each seed, so its worst sample is a second estimate of the same spread. MW is at the kit's minimum length, so the retention with MW at its minimum is the one above.

The comb is now a dimension of the grid, and the chosen point moved from the 1.49 um finger of the first layout to 1.37 um, which takes 10.19 um2 off the array (234.06 um2 before). The best point that each finger length draws, from the same run:

| SN finger (um) | Best point | Array (um2) | SN wiring, modelled and drawn (fF) | Shortest retention | Largest disturb | Least reach | Binding row |
|---|---|---|---|---|---|---|---|
| 1.01 | no point meets every row and gate | | | | | | |
| 1.13 | no point meets every row and gate | | | | | | |
| 1.25 | MW 0.30/0.40, MR 0.30/0.30, -1.1 V | 213.67 | 1.6543, 1.6553 | 66.1 us | 58.4 mV | 1.51 | write |
| 1.37 | MW 0.30/0.40, MR 0.30/0.30, -1.2 V | 223.87 | 1.7672, 1.7676 | 70.0 us | 61.9 mV | 1.94 | disturb |
| 1.49 | MW 0.30/0.40, MR 0.30/0.30, -1.2 V | 234.06 | 1.8804, 1.8804 | 74.6 us | 58.8 mV | 2.04 | disturb |

The shorter fingers fail on MR's gate stress, not on retention or disturb. The first search on drawn wiring, before it held that row, chose MR 0.30/0.13 um with the 1.01 um finger and VWWL_ON at -1.1 V (193.28 um2) with a least reach of 1.72 on the other rows, and its sign-off run failed mr_stress at 1.5148 V (design review, finding 61). The 1.25 um point above meets the gate on the model by 1 mV and misses it on its own wiring by 1.5 mV.

The best point at each MW length, from the same run. Every longer MW misses the mr_stress gate, since its larger WWL coupling lifts the held 1.

| MW length (um) | Best point | Array (um2) | Shortest retention | Least reach | Binding row |
|---|---|---|---|---|---|
| 0.40 | MW 0.30, MR 0.30/0.30, SN finger 1.25 um, -1.1 V | 213.67 | 66.1 us | 1.51 | write |
| 0.52 to 1.00 | no point meets every row and gate | | | | |

### A target of 100 us

`tests/cases/target_retention_100.target` asks for 100 us at 85 C with the same supply and column, and `tests/search.test` sizes it on the layout and limits of gc2t_85c. On the wiring of the committed cell, before the comb dimension and the mr_stress gate, it chose MW 0.40/0.52 um with MR 0.30/0.13 um and 223 us at ff. With the gate, only two points of the grid meet every row, both MW 0.50/0.40 um with MR 0.40/0.30 um and the 1.49 um finger, with 102 us at ff against the 150 us bar, and on their own wiring both miss the gate (1.4870 V and 1.4880 V at ff and 85 C). The search therefore writes no sizes file for the 100 us target. Run again on 2026-12-22 with the mended table writer (`tclsh siret/siret.tcl size tests/cases/target_retention_100.target -design gc2t_85c`), it stops with its own message, that no point meets every row with its samples and transients, and writes `build/target_retention_100/predicted.md`. The table keeps MW 0.50/0.40 um, MR 0.40/0.30 um, the 1.49 um finger and VWWL_ON -1.1 V, with 102.1 us at ff and 85 C (reach 0.680) and mr_stress at 1.4870 V against the 1.4851 V bar, and lists both points as missed on their own wiring. search-7.1 keeps its expectation, a longer MW holding 150 us nominally, and stands as a listed miss that prints what the search found in every CI run. It takes only that stop, with the table written, as the miss, and fails on any other error. Holding 100 us would take more SN capacitance than the grid's longest finger gives, which the grid does not hold.

### Code of the search

The search is ten Tcl packages in `siret/`, one concern each, and each has its tests in `tests/` under its own name. The tests of the samples run the tables of a one-point grid.

| Package | Holds |
|---|---|
| `grid.tcl` | the grid of sizes, comb lengths and levels, its points, and the drawn array area and finger of each from `layout/area.py` |
| `rows.tcl` | the rows the search holds, the limits file, the margins and reaches, the gate rows, and the worst picks by a row's sense |
| `decks.tcl` | the batched ngspice decks of the grid and the parsers of their output |
| `tables.tcl` | the conditions of each kind of deck, SN's loads in them, the runs that give the tables, and the read tables between two wirings |
| `figures.tcl` | the figures of one point from the tables: disturb, MR's gate stress, write, read and retention |
| `drawn.tcl` | the cells drawn and extracted for the search, kept by geometry, and the wiring between the reference cells |
| `samples.tcl` | the mismatch decks and the worst of the 40 samples of a point |
| `confirm.tcl` | the transient confirmation on the write bench |
| `search.tcl` | the order of the points, the walk, the candidates' own decks and the sizes file |
| `predicted.tcl` | the predicted table of a search |

### Limits of the search

The grid's points are predicted with the model of reference and one-size cells, which leaves out how two sizes act together, and only the candidates are drawn with all their own sizes. For the cells drawn in the run above the drawn SN wiring is within 0.1% of the model. The reference cells are lone cells; an inner array cell carries 3% more wiring on SN, so the lone cell is the pessimistic side for retention and disturb. The search chooses on our extractor and the prediction row and sign-off judge on Magic's, which agree within 2.5% on this cell. mr_stress is predicted at the nominal corners only, not sampled and not confirmed by a transient, and its margin of 15 mV rests on the two cells above, where the prediction was within 2 mV of the bench. The 100 us case is not held to a fixed point in CI. The write decks drive WBL from a source where the bench has an inverter, and the read decks lump the unselected cells and hold MW's capacitance at its smallest size in the grid. The read comes out 9% short of the bench's, and the cause has not been separated. Read is sampled at 85 C only. Two searches of one design at the same time would share `build/search/gc2t_85c/`, which nothing guards. The cost of the search is in `doc/budget.md`.

## Equation core

`tclsh siret/siret.tcl predict targets/gc2t_85c.target` (run by `make predict` ahead of sign-off) predicts the cell from its sizes without the layout's devices, after the superposition model of The Floating Gate MOS Device as an Analog Element for Analog Trimming (section V, equations 3 and 4). SN is treated as a floating gate whose voltage is the sum of each terminal's voltage times its coupling ratio P_i = C_i / C_SN. At each corner and the target's temperature it runs, each in its own folder and on one thread:

| Run | What it gives |
|---|---|
| operating points of MW and MR with SN at 0 V and at VDD | the device capacitance from SN to each terminal, overlaps and junctions included |
| a transient of the WWL return with the 1 ns edge, for each stored level | the SN step, and from it the large-signal C_WWL (the charge moved into SN over the swing) |
| a DC sweep of SN from -0.1 V to VDD + 0.3 V in 50 mV steps, WBL at the opposite level | the leakage into or out of SN, fitted as a monotonic piecewise-linear table of log(I) |
| a transient read of a 16-cell column for each SN level, the read SN floating on its capacitance | the RBL voltage 5 ns after the 50% point of RWL against V_SN |

The wiring comes from Magic's extraction of the drawn cell (`doc/reports/gc2t_85c_sn.md`), so the devices are taken post-layout (`pre_layout=0`) as signoff extracts them. The level held after a write is the written level plus the WWL step plus WBL's move to the opposite level times P_WBL. Retention is the hold time at which the RBL difference between the decaying 0 and the decaying 1 falls to 100 mV, each level integrated as t = integral of C_SN / I_leak(V) dV. `build/gc2t_85c/core.md` holds the table. We also check the core's WWL step against a stand-in of the kit devices at tt and 85 C. The stand-in writes the level through MW and places the SN wiring on each terminal, and WWL then returns with the 1 ns edge, and invariant-1.4 in `tests/core.test` holds the core's step of each stored level within 10% of it. On the present cell the core steps a stored 0 by 53.0 mV and a stored 1 by 46.5 mV at tt and 85 C.

From the predict run and the sign-off run of `make` on 2026-12-22, with VWWL_ON at -1.2 V and the 1.37 um finger:

| Corner, 85 C | C_SN, stored 0 and 1 (fF) | P_WWL, stored 0 | Step predicted, stored 0 (mV) | Step of the disturb bench, stored 0 (mV) | Retention predicted (us) | Retention of the bench (us) | pred_ratio |
|---|---|---|---|---|---|---|---|
| tt | 2.184, 2.231 | 0.0221 | 53.0 | 53.1 | 387.2 | 383.1 | 1.0106 |
| ss | 2.180, 2.239 | 0.0193 | 46.3 | 46.3 | 1942 | 1920 | 1.0113 |
| ff | 2.189, 2.224 | 0.0247 | 59.4 | 59.5 | 69.8 | 69.0 | 1.0121 |
| sf | 2.187, 2.228 | 0.0234 | 56.3 | 56.4 | 164.5 | 163.1 | 1.0086 |
| fs | 2.182, 2.235 | 0.0207 | 49.7 | 49.7 | 877 | 868.4 | 1.0099 |

The prediction row (0.6667 to 1.5) holds at every corner. The agreement was not there at first, and the model was changed after it was compared with the extracted simulation. The first read table held the read SN by a source and the held level left out the WBL step, and in runs of that earlier code on the same day it predicted 1.33 to 1.40 times the simulated retention. Letting the read SN float, so that RWL's rise couples into it, brought the ratio to 1.09 to 1.10, and adding WBL's step (P_WBL times VDD, about 54 mV) to the held level brought it to 1.01. Both are terms of the superposition model that the first version left out, and no fitted constant was added. The leakage sweep also needed ngspice's current tolerance lowered to 1e-16 A: with the default 1 pA the stored-1 current at ss came out at 425 fA against 695 fA from an operating point.

The predicted steps use the post-layout devices too. With the kit's pre-layout devices, which add their own estimate of the gate fringe, the disturb bench on the extracted cell stepped a stored 0 by up to 108.5 mV at ff and 85 C instead of 61.5 mV, on the layout before the RBL shields (`doc/studies/fringe.sh`, results in `doc/studies/fringe.md`). The row holds either way. Magic's extraction of the drawn cell gives 0.0147 fF of WWL wiring on SN and nothing for the fringe between MW's gate and its SN diffusion, so the true step lies between the two columns of that study.

MW is at the kit's minimum length for the thick-oxide PMOS (Gat.a4, 0.40 um), so the retention with MW at its minimum is the one above, 69.8 us predicted at ff. The planted fault write_l_min, which cuts MW to that length, changes nothing and stands in `signoff/pending` with these figures (design review, finding 1).

`make test` also prints Figure 7 of the same paper, recomputed by `siret/fowler.tcl` from equations 8a and 9a of its section V with the parameters the paper lists. Read plainly (J = alpha E^2 exp(-beta / E) with E in V/cm, C_FI taken equal to C_INJ), the equations give steps of -1.4e-6 V, -1.9e-5 V and -4.1e-5 V after 1 us for 15 V, 16.5 V and 17 V on the control gate. The published steps are -0.054 V, -0.361 V and -0.834 V, about 4e4 times larger.

Most of the shortfall is already in the tunnel current. With 15 V on the control gate the floating gate starts at 12 V, so equation 2b gives a field of 9.6e6 V/cm and equation 1 a current density of 2.72e-4 A/cm2. On 1 um2 that is 2.72e-12 A, which moves 1 pF at 2.72 V/s, or 2.7 uV in 1 us. A step of -0.054 V in 1 us needs 5.4e4 V/s, about 2.0e4 times more. The remaining factor of 2 comes from equation 9a, which as printed divides M by kappa but leaves the time term alone. Integrating equation 1 with E = kappa V / X_tun would multiply the time term by kappa too, so the direct rate is kappa times the small-step rate of equation 9a. We keep equation 9a as printed.

To see whether the form of equation 9a can give the figure at all, we fit its two lumped constants, a = M / kappa and b = beta N P, to the three published steps with V_FG(0) = 0.8 V_CG and V_INJ = 0. The fit minimises the largest |ln(fitted / published)|, because the question is whether every point falls within 10%.

| Control gate (V) | Published step (V) | Fitted step (V) | Deviation |
|---|---|---|---|
| 15 | -0.054 | -0.0454 | -15.9% |
| 16.5 | -0.361 | -0.4294 | +18.9% |
| 17 | -0.834 | -0.7011 | -15.9% |

The best fit is a = 327.2 V and b = 7.59e16 /s, and it still misses by 18.9% at 16.5 V. Two constants do not reproduce the three steps within 10%. Because alpha, beta, kappa, X_tun, A_tun and the capacitances enter equation 9a only through a and b, no change to the listed values of these parameters gives the published curve. Only the starting voltage (P_CG V_CG) and V_INJ are outside the fit. For scale, with kappa, beta and alpha held at their listed values, a corresponds to X_tun = 254.6 angstrom, close to the listed 250 angstrom. b then corresponds to A_tun = 6.0e4 um2 on 1 pF instead of 1 um2, or to C_FG = 0.017 fF on 1 um2. These figures are printed by `tclsh siret/siret.tcl figure7`, and the comparison gates nothing.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project before it rebuilds and reruns the check the fault must fail. All six entries of `signoff/gc2t_85c.toml` run in every sign-off run. The layout faults rebuild the layouts with `make layout`, and write_l_min also reruns `make predict`, so that the retention bench's post script reads a prediction of the patched sizes. The LEF fault rebuilds the views with `make views`, and the Verilog fault runs the view's own tests. Every patch applies to the generator with the 1.37 um finger. The figures are from the sign-off run of `make` on 2026-12-22, and the two faults of the views were first caught in the sign-off run of `make` on 2026-12-23.

| Fault | Patch | Must fail | Result |
|---|---|---|---|
| sn_open_lvs | `sn_open.patch`: the SN poly contact above MR is left out, so MR's gate floats | lvs | caught |
| sn_open_pattern | the same patch | spec:pattern | caught |
| wwl_overlap | `wwl_overlap.patch`: a Metal1 plate on WWL, contacted on the WWL poly beside MW, runs 0.23 um down beside the SN Metal1 | spec:disturb | missed: 122.5 mV at ff and 85 C against the 150 mV row |
| write_l_min | `write_l_min.patch`: MW's length set to the kit minimum (Gat.a4, 0.4 um) | spec:retention | missed: MW is already at 0.40 um, so the patch changes nothing |
| lef_metal1_bare | `lef_metal1_bare.patch`: the LEF writer leaves Metal1 out of the obstructions | lef | caught |
| verilog_retention_ns | `verilog_retention_ns.patch`: the Verilog writer takes the retention in ns, a thousand times short | `tclsh tests/all.tcl -file views.test`, which must print `views-3.1 FAILED` | caught |

In the sign-off run of 2026-12-21 sn_open_pattern read 40 bits wrong at every corner, every stored 1 read as 0, with a least margin of -617 mV at tt. Its floating gate left the operating point solvable at every corner, so the pattern bench needed no shunt to ground. On the 1.49 um cell Magic extracted 0.0726 fF from WWL to SN with the wwl_overlap plate and 0.0147 fF without it, so the plate adds about 0.058 fF, about the large-signal C_WWL of a stored 0 at ff and 85 C (0.054 fF in `build/gc2t_85c/core.md`). The whole coupling is therefore doubled, and on the present cell the step of a stored 0 goes from 59.5 mV to 122.5 mV there (104.9 mV to 122.5 mV over the ten corner and temperature runs). The design review expected a step near 80 mV to reach the row. This cell steps 59.5 mV, so twice its coupling stays 27 mV inside the row, and the fault stands in `signoff/pending` with these figures. The design is not changed to make it bite. The cell with the 1.01 um finger, which failed mr_stress, did let the fault bite: in its sign-off run the disturb row failed under the patch.
