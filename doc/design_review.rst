Design review findings
======================

Rows 1 to 9 are the findings on the plan before any design work, rows 10 to 13 those on its
first change (the SN capacitor and layout), row 14 the case of a second reading of the plan and
specification, row 15 a fault found while the equation core was compared with the extracted
cell, row 16 the failure that the pattern test found on the extracted array, rows 17 to 20
the review of its fix, row 21 a fault of the build found while the faults were timed, and
rows 22 to 24 the review of the pattern bench and its count, rows 25 to 36 the review of
the sizing search, rows 37 to 43 a second review of the search, the equation core and the
test files after the search was built, rows 44 to 47 the faults that review found between the
next pieces of work, and row 48 a fault found when the decks of the bench writer were run
against the decks written before it, rows 49 to 60 the review of the search on drawn wiring
with the comb as a grid dimension, row 61 the failure that the first sign-off run of the
cell it chose found, rows 62 to 71 a second reading of that change once it was built, and rows
72 to 84 a test audit that changed one line of the extractor, the bench writer and the search
at a time in copies of the tree, rows 85 to 97 the review of the CACE datasheet's plan,
given only the work item and the plan, part of which was already in the tree when it read it, and rows
98 to 111 the review of the LEF and Verilog views of the array, given the work item and the views as
built, with one fault that OpenROAD showed while the views were written (row 110), and rows 112
to 123 the repairs of a test audit of the datasheet, the views, the LEF writer and its OpenROAD case,
the predicted table and the CACE form check, which changed one line of product code at a time in
copies of the tree, row 124 a fault of the behavioural model's read, and row 125 three statements
of the documents that a user would act on and get wrong. Every finding is kept
here with the case that fails, how severe it is, what was done about it, and the test or run that
covers it. Where the covering part is not built yet, the row names the
part that will bring it and the item in ``signoff/pending`` that stays open until then.

Severity follows the review: a blocker stops the design from meeting the specification, a major
finding makes a row or a figure wrong, and a minor one affects a view or a claim.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The write_l_min fault cannot fail the retention row. MW's kit minimum length (0.4 um) also
       wins on area, write and disturb, and at ff and 85 C with about 2 fF on SN the 1/0 read
       difference was still about 350 mV at 60 us.
     - blocker
     - The patch is written and run anyway. If the sized MW is at the minimum, as in
       ``sizes/gc2t_85c.tcl`` (0.4 um), the fault stays as a listed miss with its predicted and
       simulated retention, and MW is never lengthened to make it bite.
     - The predicted table of the equation core, which says that MW is at the kit's minimum
       length (Gat.a4, 0.40 um) with 74.0 us predicted at ff, against 73.3 us from the retention
       bench (``tests/core.test``, predict-3.1 to 3.3). The write_l_min ``[[fault]]`` entry runs in
       every sign-off run and stands in pending (``gc2t_85c:faults:write_l_min``), because its
       patch only respells MW's length of 0.40 um and changes nothing.
   * - 2
     - The disturb budget left out MW's channel charge. At ss and 85 C, -1.0 V of underdrive,
       about 2 fF and a 0.1 ns return, a stored 1 stepped 168 mV to 194 mV against the 150 mV row.
     - blocker
     - The WWL return edge is 1 ns (10% to 90%) in every bench. C_WWL is a large-signal value, so
       disturb = swing x P_WWL still holds. The sizes were chosen with the write study rerun at
       the 1 ns edge: 80 mV (stored 0) and 59 mV (stored 1) at ff and 85 C with 2.3 fF on SN.
     - The disturb rows, measured on the extracted cell by ``benches/gc2t_85c_bit_write.sp`` with
       the 1 ns return at both temperatures and over 40 samples, and
       ``test_disturb_against_the_overlap_ratio`` in ``tests/test_benches.py``, which holds the
       step of a held 1 within 10% of swing x C_ov / C_SN from the operating point of the kit
       devices (a written 0 steps up to 35% more, from channel charge). The equation-core test
       of disturb = swing x P_WWL stays with ``siret:core:invariants``.
   * - 3
     - A written 1 is pushed above VDD (1.39 V to 1.50 V in the case of finding 2), so MR was
       claimed never to see more than VDD, and the leakage sweep and retention integral started
       at the wrong level.
     - major
     - The claim is corrected in the plan. The leakage sweep runs to VDD + 0.3 V and the
       retention integral starts from the level after the step. The MR stress study of row 14
       measures the stored-1 level after the step on the drawn cell: at most 1.248 V at 1.2 V.
     - ``tests/core.test`` leakage-2.2, whose sweep reaches VDD + 0.3 V with a current at
       1.45 V, and the prediction row, which holds at 1.007 to 1.011 at every corner with the
       integral started from the level after the WWL step and the WBL step.
   * - 4
     - The write is slowest when cold. With -1.0 V of underdrive a 0 took 2.41 ns at ss and
       -40 C against 0.99 ns at 85 C, so CI at 85 C alone would pass a failing design.
     - major
     - The write, read and disturb rows hold at -40 C and 85 C in the locked limits. The sizes
       file takes VWWL_ON = -1.3 V, which wrote a 0 in 0.50 ns at ss and -40 C in the rerun
       write study with 2.3 fF on SN.
     - The write, read and disturb rows at -40 C and 85 C, which signoff measures on the
       extracted cell with the benches in ``benches/``, and the crossing study
       (``siret:crossings``).
   * - 5
     - A retention window ending at 10 ms gives no figure at 27 C, where the read difference
       stayed above 250 mV after 10 ms.
     - major
     - The retention bench brackets the crossing on a 1-3-10 grid from 0.1 us to 10 s and
       narrows it with 8 bisection steps. No crossing by 10 s fails the run.
     - ``benches/gc2t_85c_bit_retention.sp`` and its tests in ``tests/test_benches.py``: a
       stand-in cell whose crossing lies at 11 s must fail the run, one at 9 s is found within
       1%, and one failing before the first read prints 0.1 us with a note. The 27 C target, where
       the case arises, is not built yet (``gc2t_27c:*``).
   * - 6
     - The CI budget did not close: three targets at 15 minutes of 8 cores is 360 core-minutes,
       180 minutes on 2 cores.
     - blocker
     - The budget is 120 core-minutes in all. Faults patch the committed sizes file or a
       generator and rerun only their check.
     - The run time that ``.ci/run`` prints, and ``doc/budget.md``, which holds the measured
       core-seconds of every bench and of the whole sign-off run against the 120 core-minutes.
   * - 7
     - xschem's default netlist is flat and names an absolute path in its first line, so LVS and
       the benches would find no subcircuit and the committed netlist would differ by checkout.
     - major
     - The project's ``xschemrc`` sets ``top_is_subckt`` and ``lvs_netlist``. The writer checks
       each netlist for exactly one ``.subckt`` of the cell in LVS port order, its children
       once each, no ``IS MISSING`` line and no absolute path, and writes its own first line.
     - ``tests/netlist.test``, and signoff's rebuilt check of the committed netlists.
   * - 8
     - The wwl_overlap patch had nothing to double. MW's gate overlap is a model value fixed by
       W, so only drawn WWL to SN wiring changes the extracted disturb (0.065 fF more raised the
       step by 28 mV).
     - major
     - Changed at the first review of the built cell: the patch doubles the whole WWL to SN
       coupling, MW's overlap and channel charge included, with a Metal1 plate on WWL beside the
       SN Metal1. Magic extracts 0.0726 fF from WWL to SN with it against 0.0147 fF without, so
       it adds 0.058 fF, the large-signal C_WWL of 0.056 fF. The step of a stored 0 at ff and
       85 C goes from 61.0 mV to 119.9 mV, inside the 150 mV row, so the fault misses.
     - The wwl_overlap ``[[fault]]`` entry, run in every sign-off run and listed with its figures
       in pending (``gc2t_85c:faults:wwl_overlap``).
   * - 9
     - A datasheet that is CACE on one machine and ngspice scripts on another changes a
       committed view with the machine.
     - minor
     - CACE 2.13.0 is the one form, installed into the project's virtual environment by
       ``make``, and a CACE failure stops ``make datasheet``.
     - The ``[[rebuilt]]`` entries on ``cace/gc2t_85c.yaml`` and ``benches/gc2t_85c/cace/``,
       and the ``make test`` case ``datasheet-check``.
   * - 10
     - A MOS capacitor large enough for the disturb row does not fit the area row: MC 0.6/0.3 um
       with its own contacts gives 327 um2 for the 8x8 array.
     - blocker
     - The SN capacitor is a metal comb, and the cell has no MC.
     - The area row on the 8x8 array, which signoff measures on every run.
   * - 11
     - A one-layer Metal3 comb misses the disturb row at -1.5 V (164 mV at ff and 85 C), and the
       rows held only between -1.05 V and -1.2 V of underdrive.
     - blocker
     - WBL is on Metal4 and RBL on Metal5, and the comb has one SN finger on each of Metal2 and
       Metal3 between VDD edge lines. No limit of the specification changes.
     - The disturb rows (``gc2t_85c:spec:disturb`` in pending) and the predicted table's binding
       row.
   * - 12
     - The leakage fit took only MW and MR, so with MC the prediction would be 2.3 to 4.6 times
       too long and fail the prediction row.
     - major
     - The fit takes every device current into SN, gate currents included. This cell has no MC.
     - The prediction row and a leakage-fit test of one point against a direct operating point
       (``siret:core:leakage_fit``).
   * - 13
     - With MC both planted faults miss (MW then carries 14% to 24% of the stored-0 leakage), and
       the claim that a stored 1 steps less than a stored 0 was wrong with MC.
     - minor
     - The claim is corrected in the plan. Each fault keeps its patch and a miss is listed with
       its figures. This cell has no MC.
     - The ``[[fault]]`` entries. sn_open_lvs and sn_open_pattern are caught (the pattern test
       reads 40 bits wrong at every corner). wwl_overlap misses and stands in pending with its
       figures, and so does write_l_min, whose patch changes nothing while MW is at the kit
       minimum.
   * - 14
     - Read-bitline coupling takes MR's gate above the 1.5 V limit of the core oxide. A long read
       of a 0 on a column whose other cells hold 1 lets RBL rise to the supply, and at 1.32 V the
       probe's 0.27 fF from RBL into 2.32 fF would lift each unselected SN by 154 mV, to 1.55 V.
       No row checked it.
     - major
     - The drawn cell couples 0.094 fF from RBL to SN (0.103 fF since the RBL shields of row
       16), because RBL runs on Metal5 over a Metal4 VDD shield. ``doc/studies/mr_stress.sh`` ran the extracted cell in a 16-cell column over
       five corners, three temperatures and two supplies (``doc/studies/mr_stress.md``). SN
       reached at most 1.472 V at 1.32 V (ss, 125 C; 1.471 V at 85 C) and 1.342 V at 1.2 V, so
       the drawn cell stays 28 mV inside the limit. The stress measurement (SN minus RWL of an
       unselected cell, at 1.32 V) is the row ``mr_stress`` of ``signoff/gc2t_85c.toml``.
     - The row ``mr_stress``, measured by the long read of ``benches/gc2t_85c_bit_read.sp`` on
       the extracted cell at 1.32 V (1.475 V at ss and 85 C), and
       ``test_stress_is_the_highest_held_1``.
   * - 15
     - The extracted cell may read the disturb step low. signoff extracts the devices
       post-layout (``pre_layout=0``), which drops the kit model's own estimate of the gate
       fringe and overlap, and Magic extracts 0.0147 fF of WWL wiring on SN but no fringe from
       MW's gate to its SN diffusion. With the pre-layout devices put back into the extracted
       cell, the stored-0 step at ff and 85 C is 108.5 mV instead of 61.5 mV.
     - major
     - None needed for the rows: the step stays inside 150 mV either way
       (``doc/studies/fringe.md``). The equation core takes post-layout devices with the drawn
       wiring, so that it predicts what signoff measures, and ``doc/gc2t_85c.md`` gives both
       figures.
     - ``doc/studies/fringe.sh`` on the disturb runs of each sign-off, and the disturb rows.
   * - 16
     - Neighbouring RBLs coupled strongly on the extracted array. The RBLs of two mirrored
       columns ran on Metal5 0.58 um apart with their contact stacks facing each other: 2.85 fF
       between them and 0.92 fF across the other edge, against about 7.5 fF of wiring on each.
       A stored 1 between two columns that read 0 rose to 0.36 V at the strobe, and the pattern
       test read 24 of 64 bits wrong at tt (``signoff sim`` of the pattern bench, 2026-12-21).
     - blocker
     - VDD lines on Metal5 along both side edges, and VDD from Metal2 to Metal4 between the
       contact stacks on the right edge. The pitch grew from 1.22 um to 1.24 um (234.06 um2 for
       the array against the 256 um2 row). No error at any corner, least margin 66.6 mV.
     - The pattern row on the extracted array at every corner, and
       ``test_each_pitch_constraint_binds`` in ``tests/test_layout.py``.
   * - 17
     - With the Metal5 lines alone the two contact stacks on the lower edge still faced each
       other on Metal1 to Metal4, so 0.91 fF of the 2.85 fF stayed and a stored 1 rose to 56 mV
       at the strobe, a 44 mV margin counted from 0 V.
     - minor
     - The right edge carries VDD from Metal2 to Metal4 down to the lower edge (0.28 fF left).
     - The pattern row, least margin 66.6 mV as a rise (91.5 mV counted from 0 V).
   * - 18
     - The shields nearly double the read bitline's wiring (0.76 fF to 1.66 fF in the lone cell,
       7.5 fF to 12.5 fF in the array), which slows the read and shortens retention.
     - minor
     - None needed: the read is 0.439 ns at ss and 85 C against 5 ns, and retention at ff fell
       from 79.8 us to 73.3 us against 10 us. The equation core reads the new RBL wiring from
       the extraction and still predicts within 1.1%.
     - The read, retention and prediction rows.
   * - 19
     - A WBL couples 0.90 fF into the RBL of its own column, now the largest coupling on RBL. A
       1.2 V step of WBL during a read would lift the RBL of a stored 1 by about 85 mV, more than
       the pattern test's margin of 67 mV.
     - minor
     - The ports table of ``doc/gc2t_85c.md`` requires WBL to be held still while its column is
       read, and the pattern bench holds every WBL at VDD through the reads.
     - views-3.6, in which the behavioural model reads X on a column whose WBL moves during a
       read, so a controller that breaks the rule reads X in logic simulation.
   * - 20
     - The lowest pitch now follows MR's width, because the RBL line sits beside the device
       column. With MR at 0.40 um the cell needs 1.29 um, so a sizing search that took the pitch
       as fixed would pick layouts the generator cannot draw.
     - minor
     - The generator derives the pitch from the sizes and the kit's rules, and ``layout/area.py``
       gives the sizing search the pitch and array area of every grid point from the same
       geometry. Drawing the four corners of the grid found two more rules that a wide MR breaks
       (M2.c1 at the SN Via1, M1.b from the SN bar to the tap), now kept by the generator.
     - ``test_each_pitch_constraint_binds`` and ``test_grid_corners_keep_every_constraint`` in
       ``tests/test_layout.py``, and the DRC and LVS runs of ``make test`` on the four corners
       (``signoff/gc2t_85c_extremes.toml``).
   * - 21
     - A planted fault could fail to build at random. signoff builds the faults side by side, and
       the kit's PCell library writes its preprocessed modules under fixed names in the temporary
       folder, so one KLayout run deleted a file that another was reading (the kit's
       ``via_stack_code_pre.py``), and sn_open_lvs stopped with an error instead of a verdict.
     - major
     - Each KLayout run of the Makefile gets a temporary folder of its own (``TMPDIR``).
     - Every sign-off run, which builds the layouts of all four faults side by side.
   * - 22
     - The count judged each RBL against 100 mV above 0 V, but the specification asks for a rise
       of 100 mV. Releasing the pre-discharge gate pulls every floating RBL to about -25 mV, so
       a stored 0 had to rise 125 mV and a stored 1 could rise 75 mV. In the sign-off run of
       ``make`` on 2026-12-21 the worst stored 1 rose 33 mV and was reported with 92 mV of margin
       instead of about 67 mV.
     - major
     - The deck samples each RBL at RWL's 50% point as well, and the count judges the rise
       between the two samples.
     - ``tests/pattern.test`` pattern-1.4 (a stored 0 at 110 mV that started at 20 mV reads 1),
       and ``test_rises_just_past_the_threshold_read_right`` on a stand-in whose reads start at
       -25 mV.
   * - 23
     - The written data was taken from each WBL at one instant, 2 ns into the write. In a review
       run of the bench on the extracted array on 2026-12-21, data edges moved 3.4 ns early, so that each row's WBLs changed just before WWL's 50% return point,
       still passed with no error, while the stored 0s of the cells concerned rose from 0.17 V
       to 0.25 V.
     - major
     - The deck prints the lowest and highest level of each WBL from WWL's 50% assertion until
       WWL is back within 1% of VDD, and the count refuses a WBL that leaves its rail in that
       window.
     - ``test_data_that_changes_before_the_wwl_return_ends_fails`` and pattern-2.5.
   * - 24
     - The count accepted a log with "Timestep too small" or an aborted run, skipped a line that
       carried text after its value, and its tests never used the print form of a value, nan
       or a unit suffix.
     - minor
     - The count uses the log check of the equation core's runs, refuses a named line that does
       not parse, and the tests cover each form.
     - pattern-1.8, pattern-2.4 and pattern-2.10 in ``tests/pattern.test``.
   * - 25
     - Where no candidate reached its margins, the search kept the largest least reach even when
       its worst sample or transient missed a limit itself, for example a point of 120 us nominal
       whose worst sample held 80 us against a 100 us row, and it ranked an untried fallback on
       nominal reach alone.
     - major
     - A candidate counts as met only if its nominal figures, its worst samples and its
       transients all meet their limits. The fallback ranks completed candidates by their least
       reach over all three, takes one that meets every limit first, and where none does the
       search writes its table, says so and stops without a sizes file.
     - search-2.7, search-2.9 and search-2.10 in ``tests/search.test``.
   * - 26
     - With 288 points at the smallest array, twelve tries could all fall on one area, so a longer
       MW of the next area that reaches its margins would never be tried, and the table would not
       say so.
     - major
     - The walk takes at most three points of one area and twelve in all, and the table gives
       the number of points that reached their margins nominally but were not tried.
     - search-2.8 and search-2.11.
   * - 27
     - The area row (256 um2) was not read, so a search for a long retention could keep a point
       whose array exceeds it.
     - major
     - The limits reader takes the area row's max, points above it are dropped, and the table
       prints the area against the row. Area is what the search minimises, so it is not one of
       the reaches.
     - rows-3.1 in ``tests/rows.test``; in the search run of ``make size`` on 2026-12-22 the count of points that meet
       every row fell from 469 to 308.
   * - 28
     - Every grid point takes its wiring from the extraction of the committed cell, so a point of
       another pitch or shape is predicted with the wrong wiring, and a search whose choice
       changed the layout could flip between two points.
     - major
     - At first none for the grid. The search now draws reference cells at every comb length
       and predicts each point on the wiring at its drawn finger, and it draws and extracts each
       candidate and runs that cell's decks again on its own wiring before accepting it (rows 49
       to 60). It no longer reads the committed cell's extraction, so the choice cannot flip
       with the layout, and the committed sizes file is still held to the one CI writes.
     - rebuilt items of ``signoff/gc2t_85c.toml``, ``tests/drawn.test``, and the search run of
       ``make size`` in ``doc/gc2t_85c.md``. The study of the 100 us point on its own cell was
       removed, since every candidate is now drawn.
   * - 29
     - The search's mismatch samples are not sign-off's, and a sample's stored 0 and 1, and its
       write of 0 and of 1, were different draws, so the worst sample could be milder than
       sign-off's worst.
     - major
     - Each sample is now one device for both levels: the retention deck alters WBL between its
       two sweeps, the disturb deck writes each sample to 0 and then to 1 through its own MW, and
       the write deck writes 1 and then 0 as the bench does. Sign-off draws the whole extracted
       cell once for each seed, which the search cannot repeat without extracting each
       candidate, so its samples stay a second estimate of the same spread.
     - the comparison of the chosen point in ``doc/gc2t_85c.md``: the search's worst sample is
       within 2% of sign-off's for write and disturb and 21% longer for retention.
   * - 30
     - The write_l_min fault cannot bite while the search keeps MW at 0.40 um.
     - major
     - It stands in ``signoff/pending`` with the retention predicted and simulated at that length.
       MW is not lengthened.
     - the faults check of the sign-off run of ``make`` on 2026-12-22.
   * - 31
     - A search that found no point meeting every row stopped without a table, so it could not
       say which row binds.
     - major
     - Where no point meets every row, the walk completes the points of largest nominal least
       reach, the table names the binding row of the one kept, and the search then stops.
     - search-2.12.
   * - 32
     - The plan named no measured cost, no test of a garbled ngspice output and no test of the
       margins.
     - major
     - The search's core-seconds are in ``doc/budget.md``, and the test files of its packages
       hold each margin on both sides and each kind of bad output. As first built, only the least reach,
       the worst corner of a row, the worst sample over conditions and the order of candidates
       were tested in both orders. The picks inside the figures, the samples and the
       confirmation were written inline and tested in neither (row 39). Each is now a proc of
       its own, tested with unequal values in both orders.
     - rows-1.1 to rows-1.7 and rows-2.1 to rows-2.4, search-2.4 to search-2.6, decks-1.1 to
       decks-1.3, leakage-3.1 to leakage-3.3, spice-2.1, figures-2.1 to figures-2.4, and
       confirm-1.1 and confirm-1.2.
   * - 33
     - The write study gave 2.4 ns at -40 C with -1.0 V, far from the 0.63 ns predicted at
       -1.2 V, and the confirmation might not measure what sign-off measures.
     - minor
     - None needed. The confirmation runs the sign-off write bench itself, with its own measure
       statements, and its write (0.633 ns) equals sign-off's on the extracted cell. The write
       falls steeply with underdrive there: for the chosen sizes at ss and -40 C the search's
       tables give no write within 4.3 ns at -1.0 V, 1.10 ns at -1.1 V and 0.63 ns at -1.2 V,
       on 2.3 fF of SN against the study's 1 fF to 1.5 fF.
     - the chosen point's table in ``doc/gc2t_85c.md``; the grid runs of the search run of
       ``make size`` on 2026-12-22.
   * - 34
     - The confirmation ran at one condition, which could be a crossing supply or the wrong
       temperature.
     - minor
     - The write is confirmed at both of its row's conditions at the target supply, and the
       disturb at the two conditions of its largest predicted step.
     - the search run of ``make size`` on 2026-12-22 (four bench runs a candidate).
   * - 35
     - The least reach is compared to three digits, so two candidates near a rounding edge could
       be ordered differently on another machine and write another sizes file.
     - minor
     - None. Ordering equal areas by grid order alone would throw away the margin, and a
       different choice in CI fails the rebuilt check of the sizes file. In the search run of
       ``make size`` on 2026-12-22 the chosen point's least reach is 2.160 and the next of its
       area has 2.114 (MR 0.30/0.20 um), 2% apart.
     - rebuilt check of ``sizes/gc2t_85c.tcl``.
   * - 36
     - The read row was not sampled, though its 40 samples are binding.
     - minor
     - Read is sampled at the target temperature with the MR threshold shift of the retention
       deck. At -40 C it is not sampled, and the predicted table says so.
     - the worst-sample read in ``build/gc2t_85c/predicted.md``.
   * - 37
     - search-7.1 could not fail. It passed when the 100 us target chose a longer MW *or* when
       its predicted table named a binding row, and every table names one. With the line that
       puts the target's 100 us in place of the 10 us limit removed, the search chose the
       10 us point and the test still passed.
     - major
     - The test holds the claim alone: MW longer than the committed one, and a nominal worst
       retention of at least 150 us (1.5 times 100 us) read from the search's predicted table.
       With the line removed in a copy of the tree, the search chose MW 0.30/0.40 um with a
       nominal worst retention of 74.8 us, and the new test failed on both counts.
     - search-7.1.
   * - 38
     - invariant-1.1 and invariant-1.2 held by construction. The ratios are divided by their own
       total, C_WWL is set so that the swing times P_WWL equals the simulated step, and one
       clause compared an expression with itself. 2000 random inputs passed both.
     - minor
     - The storage-node table of ``core.md`` now prints the WWL swing, and
       ``::siret::predict::check_table`` reads the table back as printed. In every row the six
       P\_ ratios must sum to 1 within the rounding of their print (0.0003 at four decimals), and
       the printed step must equal the printed swing times the printed P_WWL within the rounding
       of the three prints (0.18 mV for this cell). A missing file or table, a row of the wrong
       width or a garbled cell fails with its file and line. The core's step at tt and 85 C is
       also held within 10% of a second transient, on a stand-in of the kit devices that writes
       the level through MW with each wiring capacitance on its own terminal.
     - invariant-1.1 and invariant-1.2 on the table written from the predictions at five corners
       and 27, 55 and 85 C, table-1.1 to table-1.14 on the cases ``tests/cases/core_table_*.md``,
       and invariant-1.4 to invariant-1.6 for the stand-in and its 10% bound, in
       ``tests/core.test``.
   * - 39
     - No worst pick of the search was tested in both orders: the confirmation's larger
       transient, the slower of the two read columns, the larger disturb and the slower write
       of a point, and the worst of the 40 samples. A ``>`` turned into ``<`` in any of them
       failed no test.
     - major
     - Each pick is a proc of its own (``KeepLarger`` and ``LargestConditions`` of the
       confirmation, ``read_time``, ``disturb`` and ``slower`` of a point's figures,
       ``worst_of`` of the rows) and is tested with unequal values in both orders. Row 32 now
       says what was and is tested.
     - figures-2.1 to figures-2.4, rows-2.4, confirm-1.1 and confirm-1.2.
   * - 40
     - The read samples were skipped silently at any target temperature but -40 C and 85 C.
       The samples looked the read-time table up only where it existed, so a 27 C target ran
       no read sample, its read row took no sample, and the predicted table still said that
       read is sampled.
     - major
     - The read-time decks run at the target's temperature as well as at -40 C and 85 C, and
       the samples check every table they take before any run, stopping with its condition
       where one is missing.
     - samples-2.1 (a 27 C target on a one-point grid samples the read at 27 C) and
       samples-2.2.
   * - 41
     - pytest's skipped, expected-failure and unexpected-pass counts were not failures.
       ``tests/run.sh`` counted tcltest's skips as failures but read only pytest's exit code,
       which is 0 for all three.
     - major
     - ``tests/pytest.sh`` runs pytest and counts skips, expected failures, unexpected passes,
       errors and deselected tests as failures, and ``tests/run.sh`` adds its last line to the
       totals.
     - target-7.1 to target-7.5.
   * - 42
     - The predicted table typed the margins (1.5x, 1.3x, 0.8x), the walk's caps (3 of one area,
       12 in all) and the 64 bits as text, and the write tables subtracted a typed 0.225 ns
       for WWL's 50% point (the sample decks 0.225 ns and 6.125 ns, the read decks 0.325 ns for
       RWL's). A change of a deck's source or of the walk would leave a wrong table or
       shifted times.
     - minor
     - The table writes the margins from the rows the search holds, the caps from the walk's
       values and the bits from the layout generator, which prints them with the areas. Each
       50% point is worked out from the piecewise-linear source that the deck itself uses.
     - decks-2.1, decks-2.2 and samples-1.1 (ngspice on each deck's own source against the time
       the parser subtracts), search-10.1, search-10.2, grid-1.3 and grid-1.4.
   * - 43
     - Figure 7 of the trimming paper was printed about 4e4 times short of the published steps,
       with no analysis of where the difference comes from.
     - minor
     - ``tclsh siret/siret.tcl figure7`` now also prints the direct rate of equation 1 at 12 V on
       the floating gate (2.72 V/s on 1 pF, against the 5.4e4 V/s that -0.054 V in 1 us needs) and
       a minimax fit of a = M / kappa and b = beta N P in equation 9a to the three published
       steps. The best fit still misses by 18.9%, so two constants do not reproduce the figure
       within 10%. The comparison still gates nothing.
     - fowler-4.2, fowler-6.1 to 6.3 and fowler-7.1 to 7.9 in ``tests/fowler.test``.
   * - 44
     - Testbenches netlisted with the project's ``xschemrc``, which sets ``top_is_subckt`` and
       ``lvs_netlist`` for the LVS netlists of the cells, write the kit devices as M lines, which
       ngspice refuses for the kit's subcircuit models. The search's confirmation also runs the
       write deck directly.
     - major
     - ``siret/benches.tcl`` netlists each testbench with ``top_is_subckt 0`` and
       ``lvs_netlist 0``, and its deck check refuses an M line that names a kit subcircuit. The
       generated write deck keeps one ``.param vwwl=`` line, which the confirmation replaces, and
       ``make size`` on it gives the committed sizes.
     - benches-2.6, and the ``make test`` suite that netlists every testbench and runs each deck
       once at tt through ``signoff sim`` before the sign-off run. The sizes ``[[rebuilt]]`` entry
       holds the search's result on the generated write deck.
   * - 45
     - CACE templates need ``CACE{...}`` placeholders, an included DUT netlist and results
       written to files, so one testbench cannot serve both CACE and signoff, and a CACE run on
       its own extraction cannot be held to signoff within 2%.
     - major
     - The bench writer keeps each bench's sources, times and measurements in one table, from
       which it writes a CACE form beside the signoff form. The CI comparison runs CACE on the
       netlist that signoff extracts.
     - benches-4.1 to 4.8 (the CACE form's circuit and control block are the signoff deck's),
       and the ``make test`` case ``datasheet-check``, which holds CACE's write time at ss and
       -40 C to ``signoff sim``'s within 2% (0.60747 ns on both sides in the clean-clone
       ``.ci/run`` of fe53c37 on 2026-12-22).
   * - 46
     - The extractor and the comb dimension may move the chosen point and change the lines that
       the fault patches match, after a datasheet built outside CI had described the old cell.
       Drawing candidates in the search costs time in every search and can race on the PCell
       library's fixed temporary files.
     - major
     - The extractor comes before the datasheet, with every patch required to apply, a
       budget for the search, a temporary folder for each draw and reuse of draws by geometry.
     - Every patch applies to the changed generator in every sign-off run, each KLayout run that
       draws cells for the search has a folder of its own as its ``TMPDIR`` (the area run has the
       search's own folder), and draws are kept by geometry.
       The search's cost is measured in ``doc/budget.md``.
   * - 47
     - A Verilog view held by the rebuilt check cannot carry a signed-off figure, because CI
       builds the views before any sign-off run.
     - minor
     - The view's retention timer defaults to the target's retention, and the signed-off figure
       goes in the README and the datasheet.
     - Not built yet: the views, ``siret:views:verilog`` in ``signoff/pending``.
   * - 48
     - The first generated decks put the cells ahead of the kit devices. Mismatch is drawn in
       netlist order, so the same seeds drew other values onto each device: in the sign-off run
       of ``make signoff`` on the first version (2026-12-22) the worst of 40 samples moved from
       185.5 us to 251.6 us for retention, from 0.688 ns to 0.722 ns for the write and from
       51.20 mV to 50.53 mV for disturb, while every nominal figure stayed equal.
     - minor
     - The writer draws the kit devices first, as the decks written before it had them, with the
       WBL buffers of the pattern bench column by column.
     - The runs of ``Decks written directly and generated`` in ``doc/gc2t_85c.md``: all 340
       values of ``spec/values.csv``, samples included, are equal but the leakage at ss and ff,
       which differs in the ninth digit.
   * - 49
     - The cache of drawn cells is keyed only by the sizes and the project's sources. A change of
       the kit's PCell library or of a coefficient in its Magic rules would leave every kept
       extraction in use, and a warm search could write sizes that a clean run does not rebuild.
     - major
     - Each kept cell carries a stamp of checksums of the generator and extractor sources, the
       kit's Magic extraction rules, every file of its PCell library and KLayout's version. A
       kept cell whose sizes file or stamp differs is drawn again.
     - drawn-2.2 and drawn-2.3 in ``tests/drawn.test``.
   * - 50
     - A draw killed after its sizes file was written leaves a folder that a later search takes
       for a finished one. TMPDIR changed inside one process would not reach the PCell library.
     - major
     - Cells are drawn in a scratch folder ``KEY.part``, by a KLayout process of its own with
       its own ``TMPDIR``, and renamed into place only after the extractor has written the
       report. Two searches of one design at the same time still share ``build/search/NAME``;
       CI and the Makefile run them one after another, and nothing guards against two started
       at once outside them.
     - drawn-2.4 (a cell the generator refuses leaves no kept cell).
   * - 51
     - Keyed by the sizes text, one cell would be drawn again for every VWWL_ON level and for each
       comb length below the devices' own finger, and the cold cost was not estimated.
     - minor
     - The key is the four device sizes and the drawn finger, so every point that draws the
       same cell shares one draw, across targets of the design. The cold and warm costs are
       measured in ``doc/budget.md``. The planted faults do not run the search.
     - drawn-1.5 and drawn-2.2, and the search cost in ``doc/budget.md``.
   * - 52
     - The twelve tries can be spent on the VWWL_ON levels of one cell that misses on its drawn
       wiring, while a cell that meets every row waits in thirteenth place.
     - major
     - A candidate whose figures on its drawn wiring miss a row nominally spends no try and runs
       no samples, though the walk draws at most 24 of them, and a candidate that draws a cell
       already completed at its level is passed over. Its decks hold every VWWL_ON level of its cell and are kept, so its siblings reuse
       them. The siblings are not judged again before the walk reaches them.
     - search-2.13 to search-2.16 in ``tests/search.test``.
   * - 53
     - The reference cells vary only the finger, so a point with a wider or longer device takes
       the wiring of the smallest devices, and the order and the finger table rest on it.
     - minor
     - Each candidate is drawn and predicted again on its own wiring before it is accepted. The
       model also draws eleven cells that each differ from the smallest devices in one size and
       adds each size's difference, after the first model, with the references alone, put the
       drawn SN wiring of MR 0.30/0.30 um cells 1.7% to 1.8% above it and sent the first 100 us
       search through 102 drawn cells. The finger table gives each best point's SN wiring as
       modelled and as drawn, within 0.1% in the search run of ``make size`` on 2026-12-22. How two sizes act together is left out.
     - The finger table of the search run in ``doc/gc2t_85c.md``.
   * - 54
     - The references are lone cells, and an inner array cell also couples to its neighbours'
       storage nodes, which the search's terminals do not hold.
     - minor
     - None. The search takes the lone cell's wiring as it took Magic's before. The inner array
       cell's SN wiring is 3% larger (``doc/reports/gc2t_85c_wiring.md``), so the lone cell is
       the pessimistic side for retention and disturb, and a net that is no port of the cell
       stops the search.
     - ``tests/test_capacitance.py`` (the inner cell names its neighbours), coupling-1.4 in
       ``tests/core.test``.
   * - 55
     - A read that never happens at the longest reference would be taken as never at every load
       between, and a weight outside the two wirings would mix -1 into a time.
     - minor
     - Each side's own table at a weight of 0 or 1; between them a never on either side stays
       never, which only orders the grid since candidates run their own decks. A weight outside
       the two wirings stops the search.
     - tables-1.1 to tables-1.6 in ``tests/tables.test``.
   * - 56
     - The read bracket follows SN's wiring, but the read time follows RBL's load, so a wide MR
       with a short comb takes a lighter RBL than it has.
     - major
     - A candidate runs every deck of its own cell (operating points, leakage, steps, writes,
       read table and read time) at its drawn SN and RBL wiring, and only those figures accept
       it. The bracket orders the grid.
     - The search run of ``make size`` in ``doc/gc2t_85c.md`` (modelled and drawn least reach).
   * - 57
     - The step decks run at the shortest reference's wiring, and carrying their C_WWL to a
       longer comb mixes in the deck's own WWL wiring and load.
     - minor
     - As for finding 56, a candidate's steps come from its own decks. For the chosen cell the
       drawn least reach was 2.032 against 1.940 modelled in the search run of ``make size`` on
       2026-12-22.
     - The predicted table of ``make size``.
   * - 58
     - Nothing checked that a point's SN load lay between the write decks' 1.5 fF and 3.5 fF.
     - minor
     - A load outside them stops the search with the point.
     - figures-1.5 in ``tests/figures.test``.
   * - 59
     - Below the devices' own finger a comb length draws the same cell as a longer one, so two
       grid points tie, and a sizes file could record a finger that is not drawn.
     - minor
     - The sizes file records the drawn finger, points that draw one cell at one level share
       their figures, the walk passes over a cell already completed, and the finger table
       groups points by the finger they draw. A first comb length that the grid's smallest
       devices draw longer stops the search.
     - search-6.6 and search-10.3 in ``tests/search.test``, grid-1.2.
   * - 60
     - The search chooses on our extractor, while the prediction row and sign-off use Magic's
       extraction, so a coupling read low could pass the search and fail sign-off.
     - major
     - None beyond the comparison. In the ``make wiring`` run of 2026-12-22 every figure held
       against Magic agreed within 2.5% on the signed-off cell, and within 2% on the layouts of
       the hand calculation; the test holds them to the issue's 15% and 25%. A scale taken from
       the committed cell would tie the search to it again.
     - test_committed_cell_against_magic in ``tests/test_capacitance.py``, and
       ``doc/studies/extractor_magic.md``.
   * - 61
     - The first search on drawn wiring chose MR 0.30/0.13 um with a 1.01 um finger (193.28 um2).
       Its sign-off run failed the project's mr_stress row, 1.5148 V at ss, 85 C and 1.32 V,
       because the smaller SN lets a charged RBL pull a held 1 higher, and the search held no
       such row.
     - blocker
     - mr_stress became a gate row of the search: the held 1 at 1.32 V plus RBL's rise times
       P_RBL, from the coupling table of the point, with a margin of 1.01. It predicted 1.5131 V
       for that cell and 1.4725 V for the 1.49 um cell, against 1.5148 V and 1.474 V from the
       stress bench in the sign-off runs of both cells on 2026-12-22. A gate row must reach its margin but does not rank the points.
     - figures-1.4, rows-3.1, rows-3.6, rows-4.1 and rows-4.2, and the sign-off run of the cell
       chosen with it.
   * - 62
     - The walk marked a cell as seen when the area cap left it untried, so the fallback pass,
       which completes the largest nominal reaches where none reached, skipped it.
     - major
     - A cell is marked once it is completed.
     - search-2.17 in ``tests/search.test``.
   * - 63
     - A label on two separate nets (a broken via between two labelled pieces) gave the table of
       one piece, chosen by the order of the nets.
     - major
     - Two nets with one label stop the extractor with the GDS and the label.
     - test_label_on_two_nets_fails in ``tests/test_capacitance.py``.
   * - 64
     - Two targets on one net (SN shorted to RBL) gave two equal tables, and the SN table had no
       RBL row, which the search reads as 0 fF.
     - major
     - Two targets on one net stop the extractor.
     - test_two_targets_on_one_net_fail.
   * - 65
     - The sizes file did not depend on ``signoff/NAME.toml``, which now holds the mr_stress row, so
       a change of that row left a stale sizes file that the rebuilt check would pass.
     - major
     - The Makefile rule of the sizes file depends on it.
     - The Makefile.
   * - 66
     - The fallback ranking put candidates that missed on their own wiring, with a nominal reach
       and no samples, beside candidates that ran their samples, and a kept candidate without a
       retention figure stopped the predicted table.
     - major
     - Candidates that ran their samples are ranked first, those that missed only where none ran,
       and the table writes "not worked out" for a row without a figure.
     - search-2.16 and search-2.18.
   * - 67
     - A capacitance rule without the ``default`` prefix, or one under ``variants *``, was skipped
       without a word.
     - minor
     - ``variants *`` counts as the nominal variant, and a capacitance rule of another form there
       stops the extractor with the file and line. The kit's rules use only the default forms.
     - test_rule_without_default_fails.
   * - 68
     - The errors of the limits reader named the top file but not the line, even for a row of the
       included limits file.
     - minor
     - Each row keeps the file and line of its name, and the errors give them, both places for a
       row given twice.
     - rows-3.6 and rows-3.7 in ``tests/rows.test``.
   * - 69
     - The stamp of a kept cell did not cover the klayout module of the virtual environment that
       extracts, and a failing ``klayout -v`` was reported as a checksum failure.
     - minor
     - The stamp holds the module's version, and each failure is reported as itself.
     - drawn-2.3.
   * - 70
     - Equal SN wiring totals left the choice of the bracketing cells to the order of
       ``layout/area.py``'s output.
     - minor
     - Equal totals fall to the cell key that sorts first.
     - search-11.1.
   * - 71
     - A held coupling missing from Magic's table was taken as 0 fF, and the comparison stopped on
       a division by zero without naming a report.
     - minor
     - A missing or zero Magic figure stops the comparison with the report and the coupling.
     - test_magic_table_without_a_held_coupling_fails.
   * - 72
     - The predicted table stopped with ``expected floating-point number but got ""`` on a
       candidate that missed another row on its own wiring, because such a point has no
       retention and the list of missed candidates, the kept point's row and the line on MW at
       its minimum length took the empty figure as a number. Row 66 mended the kept point's row
       only where the row was absent.
     - major
     - A row counts as worked out only with a figure. The missed list leaves out a row without
       one, the kept point's row reads "not worked out", and so does the line on MW at its
       minimum length. The 100 us case, run again, stops with the search's own message and its
       table (a target of 100 us in the design notes of gc2t_85c).
     - search-10.6 and search-10.7.
   * - 73
     - search-7.1 could not fail. Every error of the size command counted as the listed miss,
       so a search that could not read its limits file passed.
     - major
     - Only the search's own no-point stop, with the predicted table written by that run, is the
       listed miss; any other error fails the test.
     - search-7.1.
   * - 74
     - MR's gate stress taken from the stored 0 in place of the stored 1 passed every test, and
       the chosen point's mr_stress reach is 1.004.
     - major
     - No fix needed in the product. Step tables that step the two stored levels by 40 and 60 mV
       are held against a hand calculation for the stored 1 (1.56175 V; the stored 0 would give
       1.54228 V).
     - figures-1.6.
   * - 75
     - ``Judge`` not holding the area row passed every test.
     - major
     - No fix needed. Figures that meet every row meet at 256.0 um2 and miss at 256.01 um2.
     - search-12.1.
   * - 76
     - Leaving ``extract/capacitance.py`` out of the files that stamp a kept cell passed, so kept
       cells would outlive a change of the extractor.
     - major
     - No fix needed. The test finds the Python files that the draw and the extraction load from
       their import lines, adds a byte to each in a copy of the tree, and requires the stamp to
       change every time.
     - drawn-3.1.
   * - 77
     - ``max`` in place of ``min`` where a candidate's nominal, sample and transient reaches are
       merged passed, and so did every VWWL_ON level of a cell sharing the first level's
       figures.
     - major
     - The merge is its own procedure, tested with unequal reaches in both orders. Two levels of
       one cell run through ``evaluate`` on hand-made step tables and keep their own disturb
       (60.0 and 45.0 mV).
     - search-12.2 and search-12.3.
   * - 78
     - Dropping the upward fringe of a lower edge onto the conductor above the space beside it
       passed every test of the extractor and moves the cell's SN total by 3%.
     - major
     - No fix needed. A Metal1 line under a wider Metal2 plate is held within 2% of the hand
       value from the kit's rules.
     - test_metal1_line_fringes_up_onto_a_wider_metal2_plate.
   * - 79
     - Letting the downward fringe reach a conductor under an inner plane (``- covered`` removed)
       passed, with SN to RBL 7% higher on the cell.
     - major
     - No fix needed. Metal3 over Metal2 over a wider Metal1 is held within 2% on both couplings
       (A to C 0.1646 fF from the kit's rules).
     - test_metal2_hides_the_metal1_under_it_from_the_fringe.
   * - 80
     - Only a neighbour 0.5 um away was tested, so an eighth of the halo in the neighbour filter
       passed.
     - major
     - No fix needed. Two Metal3 lines 7.5 um apart, inside the kit's side halo, couple by
       0.0505 fF within 2%.
     - test_line_near_the_edge_of_the_halo_still_couples.
   * - 81
     - Removing the connection of the taps to the n-well passed, and SN to VDD fell 13% into an
       unnamed well net.
     - major
     - No fix needed. A Metal1 plate over an n-well tapped to VDD names only VDD and the
       substrate, and its coupling to VDD is held within 2% of the hand value.
     - test_tap_ties_the_well_to_its_net.
   * - 82
     - The deck check tested with ``<`` in place of ``!=`` passed, because only a deeper
       underdrive (-1.3 V against -1.2 V) was tried.
     - minor
     - No fix needed. A deck at -1.1 V fails the check too.
     - benches-2.15.
   * - 83
     - A deck that includes a file by ``.include`` or ``.inc`` was not tried; only ``.lib``
       was.
     - minor
     - No fix needed. Decks that include their own copy of the cell by either form fail the
       check.
     - benches-2.16.
   * - 84
     - Two branches were reached by no test: a report table whose total does not match its rows,
       and a capacitor from a net to itself in Magic's netlist.
     - minor
     - No fix needed. A total 0.1 fF off its rows stops the reader with the file and line, and a
       capacitor from ``sn`` to ``sn`` is left out of the net's table and total.
     - test_report_total_off_its_rows_fails and test_capacitor_from_a_net_to_itself_is_skipped.
   * - 85
     - CACE exits 0 when it refuses a datasheet (a missing ``description`` is only logged), so a
       failed run could leave an old run folder to be read.
     - major
     - Each CACE run gets an emptied run folder, and the reader takes exactly one ``RUN_*`` folder
       in it, so a refused datasheet leaves none and the reader stops.
     - datasheet-3.4 (two run folders), and the Makefile's ``cace`` call.
   * - 86
     - A measure that fails leaves its figure out of ngspice's ``echo``, so the later columns shift
       left. CACE reads columns by position, and one run of ``disturb`` could lose its ``dv_wwl``
       and still pass.
     - major
     - The CACE form counts its figures before the echo and quits with exit 1 when one is missing,
       which CACE reports as an error. The reader also refuses a results line with the wrong number
       of columns.
     - benches-4.14 (a CACE form in ngspice writes four columns, and none when a measure fails) and
       datasheet-3.3.
   * - 87
     - ``make datasheet`` and the CI case run the committed forms and datasheet source, which only
       ``make signoff`` held to fresh builds, so after new sizes they could simulate old benches on
       the new cell.
     - major
     - Both targets build the benches and the datasheet source first and stop on the first
       committed file that differs from its build.
     - The Makefile's ``cace`` call. A run of ``make datasheet-check`` on 2026-12-22 with one line
       appended to the committed write form stopped with the name of that file.
   * - 88
     - The sign-off column of the view could come from a sign-off run of another layout.
     - major
     - The comparison holds the netlist of sign-off's run, beside its ``values.csv``, byte for byte
       to the netlist CACE ran.
     - datasheet-4.7.
   * - 89
     - Only nominal write was compared with sign-off, so Monte Carlo, the 1.32 V supply of
       ``mr_stress`` and the retention search could drift unseen; mismatch models left out would
       give 40 equal samples that pass.
     - major
     - The view holds every CACE figure to sign-off's at each corner, temperature, supply and
       sample that sign-off ran, writes the largest difference of each row, and fails past 2% after
       writing.
     - datasheet-4.1, 4.2, 6.1 and 6.2, and the view of ``make datasheet`` on 2026-12-22.
   * - 90
     - CACE extracts a netlist itself when its copy is missing or older than the GDS, and would
       then simulate its own extraction while the view named signoff's.
     - major
     - Every CACE simulation's cell netlist is held byte for byte to ``build/extracted/``. CACE
       still extracts a netlist of its own for LVS with Magic on each run, which no parameter uses.
     - datasheet-4.4.
   * - 91
     - CACE's exit code is the last parameter's, so it cannot tell a missed row from a broken run,
       and with ``fail: false`` it passes ``retention_100`` at 69 us.
     - minor
     - The view states each row's status from its own worst figure and limit (``stretch, missed``
       for ``retention_100``). A missed hard row still stops ``make datasheet`` at CACE's exit,
       before a view is written.
     - datasheet-6.1; ``views/gc2t_85c_datasheet.md``.
   * - 92
     - A virtual environment built before CACE was pinned never gets it.
     - minor
     - The environment's stamp depends on the Makefile that pins its packages.
     - None beyond ``.ci/run``, which always starts from a new environment.
   * - 93
     - A stalled simulation would hang ``make datasheet`` or CI, since CACE has no time limit.
     - minor
     - The CACE call runs under ``timeout 3600``; a time-out fails the target.
     - None; no stalled case was made.
   * - 94
     - The CACE form's header is written apart from sign-off's: it loads only the MOS libraries
       and no ``[spice]`` options, so options added to the configuration would make the two differ by less
       than the 2% check.
     - minor
     - The datasheet writer refuses a configuration with ``[spice]`` settings. The other model
       files hold no device that the benches use.
     - datasheet-1.8.
   * - 95
     - The hold plot lasts 100 times the target retention, which a cell retaining longer than that
       at ff and 85 C would outlast.
     - minor
     - The view stops when the retention at the plot's corner reaches the plotted hold, and when
       no retention was run at that corner.
     - datasheet-6.3 (1000 us and 999 us against a 1 ms hold) and datasheet-6.4.
   * - 96
     - CACE labels the axes with a unit but plots the file's values, and draws a histogram's limit
       only for a figure in its spec.
     - minor
     - The forms also write each figure as printed, which the plots use, and the histogram's figure
       carries the limit with ``fail: false`` so that the line is drawn.
     - test_limits_and_scaling, and the histogram of the 2026-12-22 run.
   * - 97
     - ``make datasheet`` and ``make datasheet-check`` both empty the netlist folder that CACE
       reads, so two at once would break one.
     - minor
     - The two take a lock on ``build/cace/.lock`` around the copy and the CACE run.
     - None.
   * - 98
     - OpenROAD warns (DRT-0419) that no routing track passes through the centre of 24 pins of the
       array, every RWL, WBL and RBL, and the work item asks the OpenROAD case to fail on any warning
       about the block. The pins are the array's own lines at the 1.24 um by 2.52 um cell pitch,
       which is no multiple of the 0.42 um and 0.48 um track pitches, so no placement puts them all
       on tracks.
     - blocker
     - None in this layout. A column pitch on the 0.24 um grid (1.44 um) makes the array 12.22 um by
       21.08 um, 257.6 um2, over the 256 um2 area row. The OpenROAD case prints the warnings of these
       24 pins as a listed miss and fails on any other pin's, and ``siret:views:lef`` stays in
       ``signoff/pending`` on this item alone.
     - ``tests/openroad_lef.sh`` in ``make test``; ``signoff/pending``.
   * - 99
     - The OpenROAD case passed a LEF with a wrong direction, VDD as ground, a pin missing, an
       obstruction over a pin and one outside the block.
     - minor
     - The case now holds the pins to the schematic's ports with the direction and use of each group,
       and refuses an obstruction over a pin of its layer or outside the block. A pin ringed by
       obstructions on its own layer and covered on the next still passes, because the router finds
       access points on the pin itself.
     - test_openroad_refuses_a_bad_block (eleven cases), test_openroad_refuses_a_missing_schematic.
   * - 100
     - Three of the five WWL contacts of each row lie inside the array, closed in by Metal1 and under
       the Metal2 VDD band, and a router given them as ports would fail there.
     - minor
     - A piece of a pin is a port only when a straight corridor on its metal, as wide as the piece and
       the layer's spacing on each side, reaches it from the block's edge. The other pieces are
       obstructions, so WWL has a port on the array's left and right edges.
     - test_write_word_line_ports_are_the_edge_contacts, test_piece_closed_in_by_its_layer_is_an_obstruction,
       test_port_that_no_wire_reaches_fails.
   * - 101
     - The nine Metal5 VDD lines are 0.2 um wide, too narrow for a TopVia1 (0.62 um of Metal5), so a
       supply grid above cannot drop vias onto them, and the inner lines sit 0.21 um from the RBLs on
       both sides.
     - minor
     - None in this layout, since wider lines widen the column pitch. The README says that VDD is fed
       at the ends of the Metal5 lines on the array's top and bottom edges.
     - None; no supply grid is built over the array.
   * - 102
     - A negative RETENTION_US kept every bit forever.
     - minor
     - The model stops the simulation with the parameter's value when it is not positive.
     - views-3.5 (-1 and 0).
   * - 103
     - At exactly the write's end plus the retention the bit still read its value, because the
       timer's update lands after the reads of that time step.
     - minor
     - The timer lands 1 ps early.
     - views-3.1, with a read at exactly the retention.
   * - 104
     - Writes and reads take no time in the model: a 1 ps WWL pulse writes the row, WBL changing with
       WWL's rise keeps the old data, and a 1 ps RWL pulse reads.
     - minor
     - None. The model's comment and the README say so, and the write and read rows are signed off on
       the extracted cell.
     - None.
   * - 105
     - The stimulus reader dropped the exponent of a time such as 82e-9, which would move a row's read
       with no error.
     - minor
     - The exponent is read.
     - views-4.16.
   * - 106
     - A WWL falling to 0 V in the deck became a clean write, where MW would pass a 0 only in part.
     - minor
     - A WWL at 0 V is refused with its line.
     - views-4.15.
   * - 107
     - Two unconnected shapes with the same label became one pin of two ports, which tells a router
       they are joined inside the block.
     - minor
     - A port labelled on two nets is refused.
     - test_port_labelled_on_two_nets_fails.
   * - 108
     - The model drives RBL to 0 whenever no row is read, where the array has no pre-discharge device of
       its own.
     - minor
     - None; the periphery pre-discharges RBL before every read, and the model's comment and the
       README say that it assumes so.
     - None.
   * - 109
     - The README named a sign-off run that ran before the Verilog view existed and before the last
       change of the LEF writer, put the worst retention beside the view table instead of in it, and
       said that CACE reads the datasheet view.
     - minor
     - The views and fixtures name the sign-off run of ``make`` on 2026-12-23, which held both views
       equal to the committed ones, and the README's table carries the retention.
     - That run.
   * - 110
     - The first LEF gave each pin one PORT holding every piece, and the router warned (DRT-6000) that
       a macro pin has more than one polygon.
     - minor
     - One PORT a piece.
     - test_openroad_refuses_a_bad_block (``lef_two_pieces.lef``).
   * - 111
     - The stimulus reader takes only ``{vdd}``, ``0`` and ``{vwwl}`` as levels and f, p, n, u and m as
       suffixes, ignores the pre-discharge source and the deck's measure windows, strobes every RWL
       rise where the deck measures the first, and does not compare ``.param vwwl`` with the sizes.
       The five corner logs hold the same bits, so their five cases are one comparison.
     - minor
     - None; the committed deck uses only what the reader takes, and anything else is refused with
       its line.
     - views-4.x cases.
   * - 112
     - The CACE results reader refused only the words nan, inf, -inf and +inf, so a results line
       holding ``-nan`` was read and then stopped the comparison with Tcl's "can't use non-numeric
       floating-point value", and ``1e999`` was read as a figure. The reader of sign-off's
       ``values.csv`` took both as well.
     - major
     - Both readers take a figure only as a finite decimal number, as a double, and refuse anything
       else with the file and line. A figure with a leading zero is read as decimal, where Tcl's
       ``expr`` would take ``012`` as octal ten and stop on ``09``.
     - datasheet-3.5 (``-nan``, ``1e999``, ``NaN``, ``0x10``, 150 read as 150.0 and ``012`` as 12.0),
       datasheet-4.8.
   * - 113
     - Figures were compared on their text, so a CACE figure of 150 against a sign-off figure of 100
       gave ``abs(150 - 100) / abs(100)`` in integer arithmetic, 0, and a 50% difference was shown as
       0%. The same fault made the 2% boundary case of the plan ill-posed (finding 35 of the review of
       this plan).
     - serious
     - Every figure is read as a double.
     - datasheet-6.7 (150 against 100 fails the view, 102 against 100 is shown as 2.000%).
   * - 114
     - datasheet-1.9 changed into ``build/``, which only an earlier test file creates, so
       ``datasheet.test`` run alone on a fresh clone had one failure.
     - minor
     - The test makes the folder it changes into. Every test file was then run alone on a fresh clone
       of the commit, with ``build/`` removed before each; ``drawn.test``, ``search.test``,
       ``target.test`` and the pytest files need the venv of ``make build/venv/.done`` and were run
       with only that in ``build/``.
     - datasheet-1.9; the run of each test file alone.
   * - 115
     - In every fixture of the datasheet's comparison, CACE's worst and sign-off's worst fell at the same
       place, so a worst of either side picked on the other side's column passed.
     - major
     - None needed in the code; fixtures where the two worsts fall at different places.
     - datasheet-4.9 (a greatest row, write, in both orders), datasheet-4.10 (a least row,
       retention_mc, in both orders).
   * - 116
     - A match of sign-off's figure to CACE's simulation that ignored the supply, or that let a nominal
       figure match a mismatch run, passed every test.
     - major
     - None needed in the code; cases that catch both.
     - datasheet-4.11 (two runs at 1.2 V and 1.32 V), datasheet-4.12 (a nominal run and a mismatch
       run at one corner), each in both orders of CACE's folders.
   * - 117
     - Eight rules of the datasheet had no case that could fail: a figure exactly at its limit (``<=`` in
       place of ``<`` passed), the word stretch in a stretch row's status, a sign-off figure of 0
       against a CACE figure that is not, the 2% tolerance at its boundary, the temperature of the
       plotted hold's check, the least figure of a row with only a minimum, a number followed by
       other text, and text left unread in a row's ``at``. A difference without bound was printed as
       ``inf%``.
     - minor
     - Cases for each, the 2% boundary held at 51.0 and 51.005 against 50, which binary floating point
       represents exactly (finding 35 of the review of this plan). A difference without bound is
       shown as "no bound", and the unread text of an ``at`` is quoted without its comma.
     - datasheet-7.1, datasheet-7.2, datasheet-4.13, datasheet-6.9, datasheet-6.8, datasheet-6.10,
       datasheet-6.11, datasheet-1.10.
   * - 118
     - With ``USE_POWER_PINS``, removing the power term from the model's write passed every test,
       because a write while VDD was at 0 showed at the ports only where WWL rose in the step that
       VDD returned, and there Icarus stored the bit-line data. A timer 0.5 ns early also passed,
       because the check nearest before the retention was 1 ns out.
     - minor
     - A row whose WWL was low while VDD was down takes nothing until WWL is back at 1 with VDD up,
       whichever of the two changes the simulator sees first. The view was written again and the
       ``verilog_retention_ns`` patch moved to the writer's new lines. The bench reads a row 0.1 ns
       before its retention.
     - views-3.1 to 3.3 (the checks "row 0 written with VDD at 0", "row 0 written through a drop of
       VDD" and "row 1, 0.1 ns under the retention").
   * - 119
     - The stimulus reader's ``m`` and ``f`` suffixes had no case, so a scale of 1e3 for ``m`` passed,
       and no case held the refusal of a ``.param vwwl`` of 0 V.
     - minor
     - None needed in the code; a case for each.
     - views-4.17, views-4.18, views-4.19.
   * - 120
     - Setting the LEF writer's corridor spacing to 0, or leaving it out of any side of the four
       corridor boxes, gave exactly the committed LEF of the array. No case held a corner off the
       origin in one coordinate, a database unit other than 1 nm, a parameter port, a shape that is
       not a rectangle, or the order of a pin's ports. ``PARAMS:`` was reported as an unknown port,
       a word on a continuation line was reported at the ``.subckt`` line, and a shape that is not
       Manhattan was reported with no file, pin or metal.
     - minor
     - Hand-drawn cases for each side of each corridor on Metal1 and one on Metal3, at the spacing and
       10 nm inside it. ``PARAMS:`` is refused as parameters, each word is reported at its own line,
       and the shape error names the GDS, the pin or OBS and the metal. The array's LEF is unchanged.
     - test_metal_within_spacing_of_the_corridor_closes_it,
       test_metal_at_spacing_from_the_corridor_leaves_it_open,
       test_corner_off_the_origin_in_one_coordinate_fails,
       test_database_unit_other_than_a_nanometre_fails,
       test_parameter_or_unknown_word_fails_at_its_line, test_l_shaped_pieces_are_written_as_rectangles,
       test_shape_that_is_not_manhattan_fails, test_pins_ports_and_rectangles_are_written_in_order.
   * - 121
     - Removing the OpenROAD case's access-point check (``#macroNoAp``) or its exit-status check passed,
       and the garbled-LEF case accepted any failure line. A pin with a single unreachable port makes
       OpenROAD stop with DRT-0073, which the log check already catches, so only a pin with one good
       port and one too narrow for any access point leaves the count as the one sign.
     - major
     - A LEF with such a pin, a block whose ORIGIN moves a pin outside its size, a garbled LEF that must
       be reported at its line, and an ``openroad`` on PATH that runs the real one and then exits 139
       or drops the count. The count's message now says that it counts pin ports. The check that the
       placed block covers its own size is still reached by no case, because the pin check stops
       every block moved by its ORIGIN first.
     - test_openroad_refuses_a_pin_port_with_no_access_point,
       test_openroad_refuses_a_block_moved_outside_its_size_by_its_origin,
       test_openroad_names_the_line_of_a_garbled_lef,
       test_openroad_refuses_a_failing_exit_after_a_clean_log,
       test_openroad_refuses_a_log_with_no_access_point_count, test_openroad_refuses_a_bad_block
       (``lef_garbled.lef`` at its line).
   * - 122
     - The predicted table's retention and disturb bars (limit times margin), its write and read bars
       (limit over margin) and the MW-length table's area per bit could each be inverted with no
       failing test, and nothing held a reach of exactly 1, the count of missed candidates exactly at
       the walk's stop, or a figure that never crosses.
     - minor
     - None needed in the code; hand results of a 64-bit array of 200 um2 with the project's margins
       and with other margins, and the search's own gate and walk at a reach of exactly 1.
     - predicted-1.1 to 4.2, search-2.19, search-2.20, search-12.4.
   * - 123
     - The CACE form check passed a results form that ran more statements after the signoff deck's
       control block, such as a second ``tran``, and a form that wrote a file other than CACE's results
       file before its last line, or redirected its last echo twice. Its "ends where" error named no
       line, and no case reached it or "has no more".
     - minor
     - After the deck's control block a results form holds only ``let``, ``if``, ``end``, ``echo`` and
       ``quit``; only its last statement writes a file, and that file is CACE's results file. "ends
       where" names the form's line. Still open: a ``let`` after the control block can set a figure,
       and a wave form's control block is held to nothing, because the check is given the deck and
       not the bench's wave entry.
     - benches-4.15 to 4.20, and benches-3.1, in which the writer checks every form it writes.
   * - 124
     - The behavioural model read clean data on a column whose WBL moved during a read, although
       the WBL step couples into that column's RBL (row 19).
     - minor
     - Such a column reads X until its RWL falls.
     - views-3.6.
   * - 125
     - The datasheet omitted the disturb figures' WWL return edge and the WBL read rule, and the
       README bounded the model by corner retention.
     - minor
     - Both pins state their rule, the README guarantees only 10 us.
     - No test, a change of words.
