# gc2t_85c: 2T gain cell for 85 C

The cell stores a bit as charge on its storage node SN, the gate of the core PMOS read device MR. The thick-oxide PMOS write device MW connects SN to the write bitline while the write wordline is driven below ground, and isolates it with little leakage while WWL sits at VDD. A read raises RWL: a stored 0 turns MR on and charges the pre-discharged read bitline, and a stored 1 leaves it low. Both devices sit in one n-well tied to VDD.

| Device | Model | d g s b | W/L (um) |
|---|---|---|---|
| MW | sg13_hv_pmos | SN WWL WBL VDD | 0.30/0.40 |
| MR | sg13_lv_pmos | RBL SN RWL VDD | 0.30/0.30 |

The sizes and levels are in `sizes/gc2t_85c.tcl`. They were chosen from the write study of the plan, rerun with 2.3 fF on SN and the 1 ns WWL return (the runs are listed in `doc/studies/README.md`): VWWL_ON = -1.3 V wrote a 0 to 90% in 0.50 ns at ss and -40 C, and stepped a stored 0 by 80 mV and a stored 1 by 59 mV at ff and 85 C. At -1.2 V the write took 0.73 ns, and at -1.5 V the stored-0 step grew to 90 mV. MW is at the kit's minimum length, which design-review finding 1 expects the sizing search to choose as well.

## Ports and levels

| Port | Layer | Hold | Write | Read |
|---|---|---|---|---|
| WWL | gate poly along the row, Metal1 jumper at each cell | VDD | VWWL_ON (-1.3 V) | VDD |
| WBL | Metal4 column | any, worst case the opposite of the stored bit | data, 0 or VDD | any |
| RWL | Metal1 strap along the row | 0 V | 0 V | VDD |
| RBL | Metal5 column | 0 V | 0 V | pre-discharged to 0 V, then floating |
| VDD | Metal2 and Metal3 lines on the cell's side edges, n-well tap | VDD | VDD | VDD |

The ports are in the order WWL WBL RWL RBL VDD in the schematic and for LVS. The array names them with their row or column: WWL0 to WWL7, RWL0 to RWL7, WBL0 to WBL7, RBL0 to RBL7, and one VDD.

## Layout

`layout/bitcell.py` places the kit's `pmos` and `pmosHV` PCells turned by 90 degrees, so that their gates run along the row and their diffusions up the cell. It then flattens them, drops their n-well, thick-oxide and pSD boxes and draws those layers again as single regions over the cell, which merge with the neighbours' in the array. Its spacings, enclosures and pad sizes come from the kit's rule table (`sg13g2_tech.json`) by rule name, and the generator refuses a pitch that breaks TGO.b between the two devices or leaves no room for two mirrored RBL stacks.

From the bottom edge up, the cell holds MR with its RBL contact centred on the edge, then its gate, its RWL contact under the RWL strap, the thick-oxide edge, MW's SN contact, MW's gate (the WWL poly) and MW's WBL contact centred on the top edge. The edge contacts are shared with the row mirrored across that edge. The SN connection leaves MR's gate to the right, runs up beside the RWL contact in poly and meets MW's SN contact on Metal1. The n-well tap sits on the right edge beside MW's SN contact and is shared with the cell mirrored across that edge. The hole it needs in pSD is sized for pSD.l in the array, where two cells share it.

The SN capacitor is a comb. On Metal2 and Metal3 one SN finger runs between VDD lines on the cell's side edges. The Metal2 finger stops below a Metal2 VDD bar that covers the WWL poly and its Metal1 jumper, so the drawn WWL to SN coupling stays small. WBL rises in a via stack on its shared contact to a Metal4 column. RBL jogs right on Metal1 to its own stack and a Metal5 column, above a Metal4 VDD shield that keeps it off the SN finger. The right-hand VDD lines on Metal2 and Metal3 stop short of the RBL pads on the lower edge, so VDD reaches across those edges through the left-hand lines.

`layout/array.py` places 64 cells, mirroring odd columns in x and odd rows in y. Row lines are labelled in column 0 and column lines in row 0, each name carrying its row or column. The array refers to an unlabelled copy of the bit cell, so that no cell label joins nets by name.

## Results

From the sign-off run of `make` on 2026-12-21 (`signoff run signoff/gc2t_85c.toml`, report in `build/signoff/gc2t_85c/report.json`) and `make caps` on the same layout.

| Figure | Bit cell | 8x8 array |
|---|---|---|
| DRC, kit deck without density | no violation | no violation |
| LVS | 2 devices and 5 ports match | 128 devices and 33 ports match |
| Bounding box | 2.395 um by 3.870 um, 9.27 um2 | 10.460 um by 22.040 um, 230.54 um2 |
| Area a bit | | 3.60 um2 (row: at most 4 um2) |
| Wiring capacitance on all nets | 4.29 fF | 229.5 fF |

The pitch is 1.22 um by 2.64 um (3.22 um2). The array meets the area row (230.54 um2 against 256 um2) and misses the 160 um2 stretch row. The lone cell carries the full n-well and thick-oxide enclosures on every side, so its box (9.27 um2) misses the 4 um2 stretch row by far.

Magic's extraction gives the SN wiring capacitance in `doc/reports/gc2t_85c_sn.md`, which signoff's rebuilt check holds equal to the one just built. The lone cell has 1.84 fF of wiring on SN, 1.38 fF of it to VDD. The drawn coupling from WWL to SN is 0.0147 fF, below the 0.03 fF budget, against 0.17 fF in the plan's first probe. An inner array cell (row 3, column 3) has 1.90 fF. It also couples 0.19 fF to the storage nodes of its four neighbours, 0.079 fF of it to the cell across the tap edge. A write of a neighbouring row steps SN through that coupling, which the pattern test on the extracted array will see.

## Read-bitline stress

A long read of a 0 on a column whose other cells hold 1 lets RBL rise to the supply, and RBL then pulls every unselected SN up through its coupling (case 1 of the second review). `doc/studies/mr_stress.sp` runs that column of 16 extracted cells after a write of every row with the 1 ns return, and `doc/studies/mr_stress.sh` runs it over the five corners, -40 C, 85 C and 125 C, and 1.2 V and 1.32 V. The results are in `doc/studies/mr_stress.md`. The highest SN of a held 1 is 1.472 V at 1.32 V (ss, 125 C; 1.471 V at 85 C) and 1.342 V at 1.2 V. MR's source sits on RWL at 0 V in those cells, so this is its gate-source voltage, 28 mV inside the 1.5 V limit of the core oxide. The same runs give the SN levels 4 ns after the WWL return: at most 0.063 V for a stored 0 and 1.248 V for a stored 1 at 1.2 V. Those steps are well inside the 150 mV disturb row. The read times in the same report are for this column state, with the other cells holding 1, and not for the read row's opposing pattern.

The stress bench below repeats the case at 1.2 V and 1.32 V for the locked corners and gives 1.471 V at 1.32 V, the same as the study. Its WBL returns to VDD before the read, as the study's WBL stayed. A WBL left at 0 V after the write of the 0 would hold the 1s about 57 mV lower through their 0.10 fF WBL coupling and hide the worst case.

## Benches

The benches in `benches/` are plain ngspice decks, written by hand until the bench writer produces them. Each instantiates `gc2t_85c_bit` by name, which signoff replaces with the extracted cell, takes the supply from `{vdd}` and VWWL_ON (-1.3 V) from `sizes/gc2t_85c.tcl`, and prints its figures as `name = value`. WWL and RWL assert with linear ramps of 0.25 ns (0.2 ns from 10% to 90%), and WWL returns in 1.25 ns (1 ns from 10% to 90%). A column is 16 extracted cells sharing WBL and RBL, so the bitlines carry the wiring, junctions and couplings of 16 cells. RBL is pre-discharged by a kit NMOS (0.5/0.13 um) that is released 0.2 ns before RWL asserts, and the write bench drives WBL through an inverter of kit devices (1/0.13 um NMOS, 2/0.13 um PMOS). The wordline and data sources are ideal. The other 15 cells of the write column are not written and keep the SN level of the operating point (0.50 V at ss and 85 C), because their data changes only their small leakage into WBL.

| Bench | Deck | What it runs | Prints |
|---|---|---|---|
| write | `gc2t_85c_bit_write.sp` | writes 0, 1 and 0 into one cell of a column; a write time runs from the 50% point of WWL until SN has covered 90% of the way from 0 V or VDD to the WBL level | `t_write_ns`, the slower of writing 1 and 0 |
| disturb | the same deck | the SN step over each WWL return, from the start of the ramp to 1.65 ns after its end, before WBL moves for the next write | `dv_wwl_mv`, the larger of stored 1 and 0 |
| read | `gc2t_85c_bit_read.sp` | writes rows 1 to 15 to 1 and the cell to 0, returns WBL to VDD and reads; then rewrites rows 1 to 15 to 0 and reads again | `t_read_ns`, the slower read, from the 50% point of RWL until RBL has risen 100 mV |
| stress | the same deck | holds the first read for 100 ns, so that RBL reaches the supply | `v_mr_gate_v`, the highest SN of the 15 held 1s, whose MR source sits on RWL at 0 V |
| retention | `gc2t_85c_bit_retention.sp` | writes 1 into one column and 0 into another, moves each WBL to the opposite level, and reads row 0 of both after a hold; one transient a hold, its maximum step a two-hundredth of the hold | `t_ret_us`, the longest hold after which the RBL of the 0 is still 100 mV above that of the 1, 5 ns after the 50% point of RWL |
| leakage | `gc2t_85c_bit_leakage.sp` | operating point with SN held at 0 V and at VDD by a source, WBL at the opposite level, WWL at VDD and RWL and RBL at 0 V | `i_hold_fa`, the larger current |

Only a stored 0 moves RBL in a read, so the read row times the 0. Its 100 mV are counted from 0 V, the level RBL is pre-discharged to. Releasing the pre-discharge device pulls RBL a little below 0 V through its gate, so the figure also covers that recovery and is longer than a swing counted from the level at the start of the read. It is taken as the bench leaves it, raised by the WWL step and by WBL's return to VDD, which is the weaker 0. The row asks for the other 15 cells to hold the data that opposes the swing. Both patterns are run and the slower is printed, because unselected cells holding 0 drain a rising RBL more than cells holding 1: the second read is 2 ps slower at every corner. The retention bench brackets the crossing on a 1-3-10 grid from 0.1 us to 10 s and narrows it by 8 bisection steps in log time, so its figure is the last hold that passed, within 0.5% of the crossing. A cell with no crossing by 10 s fails the run, and one that fails the first read prints 0.1 us with a note.

The measurements are tested in `tests/test_benches.py` on stand-in cells whose answers are known by hand (`tests/cases/bench_cell_ideal.spice`): an RC write and its 90% point, a coupling capacitor for the step, a read current against draining neighbours, and an exponential leak for the retention search, each with a case just past its threshold and, where a bench takes the slower or larger of two, both orders. A stand-in without a node `sn` must fail the benches that probe it, and a further test measures the wordline edges as each deck drives them. On a stand-in of kit devices with 1.84 fF on SN, the step of a held 1 comes within 10% of the WWL swing times MW's gate overlap over the SN capacitance from the operating point (64.6 mV against 64.0 mV at tt and 27 C), and a written 0 steps 24% more. Both steps include part of MW's channel charge, which depends on the return edge, so the match holds at the specified 1 ns edge and is used only to catch a factor of 2 or a wrong edge.

## Specification results

From the sign-off run inside `doc/studies/bench_cost.sh` on 2026-12-21 (`signoff run signoff/gc2t_85c.toml`), every bench on the extracted bit cell.

| Row | Limit | Worst | Where | Other corners |
|---|---|---|---|---|
| retention | at least 10 us | 79.8 us | ff, 85 C | 447 us tt, 2270 us ss, 190 us sf, 1017 us fs |
| retention_mc | at least 10 us | 202 us | tt, sample 38 of 40 | 813 us the longest |
| write | at most 2 ns | 0.488 ns | ss, 85 C | 0.446 ns at -40 C |
| write_mc | at most 2 ns | 0.510 ns | ss, 85 C, sample 10 | |
| read | at most 5 ns | 0.287 ns | ss, 85 C | 0.205 ns to 0.268 ns elsewhere |
| read_mc | at most 5 ns | 0.261 ns | tt, 85 C, sample 11 | |
| disturb | at most 150 mV | 61.5 mV | ff, 85 C, stored 0 | 44.1 mV to 59.0 mV elsewhere |
| disturb_mc | at most 150 mV | 58.1 mV | tt, 85 C, sample 17 | |
| mr_stress | at most 1.5 V | 1.471 V | ss, 85 C, 1.32 V | 1.469 V the least |
| leakage (stretch, no limit) | | 22.3 pA | ff, stored 1 | 3.76 pA tt, 0.69 pA ss |
| retention_100 (stretch) | at least 100 us | 79.8 us | ff, 85 C | missed |

Every binding row is met at every corner, so the sizes and the layout were not changed. With -1.3 V of underdrive the write is slower at 85 C than at -40 C and keeps four times its row, and the stored-0 step keeps 88 mV from its row. Retention is the closest of the rows at ff, eight times its limit, and misses the 100 us stretch row there. The prediction row waits for the equation core and the pattern row for its bench, so both stand in `signoff/pending`.

## Equation core

`tclsh siret/siret.tcl predict targets/gc2t_85c.target` (run by `make predict` ahead of sign-off) predicts the cell from its sizes without the layout's devices, after the superposition model of The Floating Gate MOS Device as an Analog Element for Analog Trimming (section V, equations 3 and 4). SN is treated as a floating gate whose voltage is the sum of each terminal's voltage times its coupling ratio P_i = C_i / C_SN. At each corner and the target's temperature it runs, each in its own folder and on one thread:

| Run | What it gives |
|---|---|
| operating points of MW and MR with SN at 0 V and at VDD | the device capacitance from SN to each terminal, overlaps and junctions included |
| a transient of the WWL return with the 1 ns edge, for each stored level | the SN step, and from it the large-signal C_WWL (the charge moved into SN over the swing) |
| a DC sweep of SN from -0.1 V to VDD + 0.3 V in 50 mV steps, WBL at the opposite level | the leakage into or out of SN, fitted as a monotonic piecewise-linear table of log(I) |
| a transient read of a 16-cell column for each SN level, the read SN floating on its capacitance | the RBL voltage 5 ns after the 50% point of RWL against V_SN |

The wiring comes from Magic's extraction of the drawn cell (`doc/reports/gc2t_85c_sn.md`), so the devices are taken post-layout (`pre_layout=0`) as signoff extracts them. The level held after a write is the written level plus the WWL step plus WBL's move to the opposite level times P_WBL. Retention is the hold time at which the RBL difference between the decaying 0 and the decaying 1 falls to 100 mV, each level integrated as t = integral of C_SN / I_leak(V) dV. `build/gc2t_85c/predicted.md` holds the table.

From the predict run and the sign-off run of `make signoff` on 2026-12-21:

| Corner, 85 C | C_SN, stored 0 and 1 (fF) | P_WWL, stored 0 | Step predicted, stored 0 (mV) | Step of the disturb bench, stored 0 (mV) | Retention predicted (us) | Retention of the bench (us) | pred_ratio |
|---|---|---|---|---|---|---|---|
| tt | 2.276, 2.320 | 0.0224 | 56.1 | 56.2 | 452.1 | 447.4 | 1.0105 |
| ss | 2.272, 2.327 | 0.0200 | 50.0 | 50.1 | 2295 | 2270 | 1.0111 |
| ff | 2.280, 2.312 | 0.0245 | 61.4 | 61.5 | 80.6 | 79.8 | 1.0101 |
| sf | 2.278, 2.316 | 0.0235 | 58.9 | 59.0 | 191.4 | 189.5 | 1.0100 |
| fs | 2.274, 2.323 | 0.0212 | 53.1 | 53.2 | 1027 | 1017 | 1.0093 |

The prediction row (0.6667 to 1.5) holds at every corner. The agreement was not there at first, and the model was changed after it was compared with the extracted simulation. The first read table held the read SN by a source and the held level left out the WBL step, and in runs of that earlier code on the same day it predicted 1.33 to 1.40 times the simulated retention. Letting the read SN float, so that RWL's rise couples into it, brought the ratio to 1.09 to 1.10, and adding WBL's step (P_WBL times VDD, about 54 mV) to the held level brought it to 1.01. Both are terms of the superposition model that the first version left out, and no fitted constant was added. The leakage sweep also needed ngspice's current tolerance lowered to 1e-16 A: with the default 1 pA the stored-1 current at ss came out at 425 fA against 695 fA from an operating point.

The predicted steps use the post-layout devices too. With the kit's pre-layout devices, which add their own estimate of the gate fringe, the disturb bench on the extracted cell steps a stored 0 by up to 108.5 mV at ff and 85 C instead of 61.5 mV (`doc/studies/fringe.sh`, results in `doc/studies/fringe.md`). The row holds either way. Magic's extraction of the drawn cell gives 0.0147 fF of WWL wiring on SN and nothing for the fringe between MW's gate and its SN diffusion, so the true step lies between the two columns of that study.

MW is at the kit's minimum length for the thick-oxide PMOS (Gat.a4, 0.40 um), so the retention with MW at its minimum is the one above, 80.6 us predicted at ff. The planted fault write_l_min, which cuts MW to that length, would change nothing and stays in `signoff/pending` (design review, finding 1).

`make test` also prints Figure 7 of the same paper recomputed by `siret/fowler.tcl` from equations 8a and 9a with the parameters the paper lists. Read plainly (J = alpha E^2 exp(-beta / E) with E in V/cm, C_FI taken equal to C_INJ), the equations give -1.4e-6 V, -1.9e-5 V and -4.1e-5 V after 1 us for 15 V, 16.5 V and 17 V on the control gate, against the published -0.054 V, -0.361 V and -0.834 V. No reading of the listed parameters that was tried reproduces the figure, so the comparison is printed and gates nothing.
