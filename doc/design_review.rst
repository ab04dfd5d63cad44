Design review findings
======================

Rows 1 to 9 are the findings on the plan before any design work, rows 10 to 13 those on its
first change (the SN capacitor and layout), row 14 the case of a second reading of the plan and
specification, and row 15 a fault found while the equation core was compared with the extracted
cell. Every finding is kept here with the case that fails, how severe it is, what was done about
it, and the test or run that covers it. Where the covering part is not built yet, the row names the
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
       length (Gat.a4, 0.40 um) with 80.6 us predicted at ff, against 79.8 us from the retention
       bench (``tests/core.test``, predict-3.1 to 3.3). The write_l_min ``[[fault]]`` entry stays
       in pending (``siret:fault:write_l_min``) because its patch would change nothing.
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
       1.45 V, and the prediction row, which holds at 1.009 to 1.011 at every corner with the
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
     - The patch will double the drawn WWL to SN overlap and its test will report the added
       capacitance. The drawn cell keeps WWL in gate poly under a Metal2 VDD bar, and Magic's
       extraction gives 0.0148 fF from WWL to SN, below the 0.03 fF budget.
     - The wwl_overlap ``[[fault]]`` entry, which comes with the disturb bench
       (``siret:fault:wwl_overlap``), and the capacitance extractor
       (``siret:extract:capacitance``).
   * - 9
     - A datasheet that is CACE on one machine and ngspice scripts on another changes a
       committed view with the machine.
     - minor
     - CACE 2.13.0 is the one form, installed by ``.ci/run``, and a CACE failure stops the build.
     - The rebuilt check on the datasheet (``siret:views:datasheet``).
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
     - The ``[[fault]]`` entries (``siret:fault:*`` in pending).
   * - 14
     - Read-bitline coupling takes MR's gate above the 1.5 V limit of the core oxide. A long read
       of a 0 on a column whose other cells hold 1 lets RBL rise to the supply, and at 1.32 V the
       probe's 0.27 fF from RBL into 2.32 fF would lift each unselected SN by 154 mV, to 1.55 V.
       No row checked it.
     - major
     - The drawn cell couples 0.094 fF from RBL to SN, because RBL runs on Metal5 over a Metal4
       VDD shield. ``doc/studies/mr_stress.sh`` ran the extracted cell in a 16-cell column over
       five corners, three temperatures and two supplies (``doc/studies/mr_stress.md``). SN
       reached at most 1.472 V at 1.32 V (ss, 125 C; 1.471 V at 85 C) and 1.342 V at 1.2 V, so
       the drawn cell stays 28 mV inside the limit. The stress measurement (SN minus RWL of an
       unselected cell, at 1.32 V) is the row ``mr_stress`` of ``signoff/gc2t_85c.toml``.
     - The row ``mr_stress``, measured by the long read of ``benches/gc2t_85c_bit_read.sp`` on
       the extracted cell at 1.32 V, and ``test_stress_is_the_highest_held_1``.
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
