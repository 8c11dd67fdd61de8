.. ---------------------------------------------------------------------------
.. design_review.rst
.. Review findings of the plan and what covers each
.. ---------------------------------------------------------------------------

====================
TACT Design Review
====================

1 Findings
==========

Findings DR-1 to DR-8 are those of the TACT Design Review (Section 2, Table 1). Cases R2-1 to R2-3 came from a second reading of the plan and were taken up with the first stage of the build. Cases R3-1 to R3-10 are the first ten findings of the review of the first build (TACT Design Review, Section 4, Table 3), and R4-1 to R4-7 are the findings of the review of the pin audit, the corners and the ring plan (TACT Design Review, Section 5, Table 4). Cases SW-1 to SW-6 came up while the simultaneous switching sweep was built, and RG-1 to RG-5 while the ring correlation was built. R3-11 is the eleventh finding of the review of the first build, taken up with the ring. R5-1 to R5-10 are the findings of the review of the skew sweep, the repairs and the rings (TACT Design Review, Section 6, Table 5), CB-1 and CB-2 came up while the CI budget was repaired, TL-1 to TL-7 while the ring cells' timing library was built, AC-1 when use case 3's acceptance was judged on way 3, AC-2 when the timing library was timed on a path, and AC-3 when way 3 took the ring pins' ranges. Table 1 gives each finding, its fix or the reason for none, and the test or run that covers it. A row whose part is not built yet says so, and the part stands on ``signoff/pending``.

.. list-table:: Table 1. Review findings
   :header-rows: 1
   :widths: 8 30 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - DR-1
     - With the clock held, flip-flop pins such as D, SCD, SCE, CLK fall and RESET_B release switch no output, so they would get no value and the counter could not be mapped.
     - High
     - An edge with no sensitizing state takes the largest C_delay over every verified state, with the Miller part not defined (``choose_value`` in ``src/measure/choice.cpp``). Flip-flop states are enumerated per edge (``enumerate_states`` in ``src/audit/states.cpp``). A clock pulse stores a known state, and a later clock edge reads it. Q must stand at the stored level when the edge starts and at the read level at the end (``Harness::evaluate``).
     - ``FlipFlopStates`` and ``ShippedStates`` tests of ``states_test.cpp``, ``HarnessSequence`` tests of ``harness_test.cpp``, and ``FlipFlop.StoredStateIsSetByAPulseAndReadAfterTheEdge`` on the real sdfxtp_1, where a wrong store pulse and a wrong read both fail. ``tact audit`` writes every input of sdfxtp_1 and sg13g2_sdfrbpq_1 at the typical corners, and each written edge agrees with its reference capacitor within 0.8 %. Both written flip-flops pass signoff's logic check.
   * - DR-2
     - The load inv_1 on ebufn_4 Z sat past the sense source, so Z read about 41 % high.
     - High
     - An output that is itself the measured pin carries no load. Each load hangs on a switch resistor that the harness opens when that output is measured (``decks/harness.sp``, ``Harness::commands``).
     - ``harness_test.cpp``: linear capacitors in place of the cell, recovered within 0.1 fF on input A and on three-state output Z. ``kit_cell_test.cpp`` measures Z of both kits' ebufn_4 with the driver off. The audit at the typical corners writes Z at 10.03 fF rising and 10.36 fF falling (sky130) and 8.36 fF and 10.04 fF (sg13g2), each within 0.7 % of its reference capacitor.
   * - DR-3
     - With rise and fall swapped in the record writer, each record keeps its own charge and driver delay, so a check from records passes.
     - High
     - The independent check starts from the candidate Liberty as written and reruns the harness without the cache, with the edge set from the edge's name, against a separate reference circuit. Records also carry the measured direction of the pin step, and a record whose direction differs from its edge name is an error.
     - Planted fault ``rise_fall_swapped`` in ``signoff/sky130hd.toml``, caught on ebufn_4 TE_B by the independent check. The patch writer stops nor2_8 before the check, because its swapped rise value of A lies outside the rise_capacitance_range of the skew sweep (SW-5). The ``Direction`` tests of ``record_test.cpp`` and ``measure_windows`` refusing a step against its edge.
   * - DR-4
     - Planted faults would run the unpatched binary from a copied build folder.
     - High
     - Each ``[[fault]]`` builds a fresh ``tact`` by relative path (``cmake -S . -B build-fault``) and measures nor2_8 and ebufn_4 at the typical corner into ``build/fault-run``. The three entries share this command line, so the clean copy runs it once, and the build goes through ccache with its cache outside the copy.
     - ``signoff run signoff/sky130hd.toml`` with the faults ``rise_fall_swapped`` and ``miller_dropped``, ``miller_dropped`` caught on nor2_8 A, ``rise_fall_swapped`` on ebufn_4 TE_B, ``three_state_enabled`` caught on ebufn_4 Z by the driver-off current, and ``side_edge_dropped`` caught on nor2_8 A by the simultaneous switching gate (SW-4).
   * - DR-5
     - CI at release could exceed 60 minutes, with sg13g2_sdfrbpq_1 alone up to 560 s on one core.
     - High
     - Partly met. A combinational transient runs 1.5 ns and a flip-flop sequence 4.2 ns. One circuit is loaded per cell, a flip-flop is measured and checked as one job per pin, and the parent hands out the largest jobs first. ``bash bench/run`` times the cold and warm audit of both kits on cores 0 and 1, the same measurements as plain ngspice batch decks written by ``tact decks``, and ``.ci/run`` from a fresh clone (``bench/README.md``). The window step of R4-5 cut the cold audit of both kits at one corner to 416.5 s on 2 cores, inside its 10 minutes, and ``.ci/run`` with every cell at every corner took 2165.5 s on 2 cores, so the CI sample holds every cell at every corner (README Section 8).
     - ``bench/report.txt`` and README Table 11, and the CI wall time in each closing note. ``PlainDeck.ChargeAndDelayEqualTheRecord`` holds a plain deck to TACT's own record.
   * - DR-6
     - At sg13g2 slow_1p08V_125C the shipped table is about 9.5 % faster than the netlist for a fanout-of-one stage, which capacitance cannot close.
     - Medium
     - The ring part is not built yet, and its report is to print the table gap beside each way 3 error. The same kind of gap shows in the delay shift: at sky130 ss_100C_1v60 the shipped inv_1 cell_fall table is 26.4 % slower than the extracted inv_1 at the shipped load, so the table shift of nor2_8 A fall is 1.263 times ngspice's, while the shift scaled by the gap agrees within 0.1 %.
     - ``DelayShiftNgspice.Sky130Nor2FallingPinEdgeAtTheSlowCorner`` compares the scaled shift, and the shift in picoseconds stands in ``signoff/pending`` (``tact:test:delay_shift/sky130hd/ss_100C_1v60``). The ring report prints the table gap of every ring beside its way-3 error (README Section 10). At slow_1p08V_125C the sg13g2 inv_1 table gap is +3.19 % of way 1 and way 3 is -9.43 %. Way 4 is not built yet (``tact:part:ring``).
   * - DR-7
     - Corners kept in the locked file only once built would need a locked edit, and an unbuilt corner had no failing item.
     - Medium
     - The locked files hold all three corners, and the project adds ``lib`` per built corner. With a ``[[bench]]`` signoff 1.6c only notes a corner without ``lib``, so ``tact corners`` fails unless every corner is built, with a kit median and an independent check spec row of its configuration naming it, or listed under ``tact:corner:KIT/CORNER``. signoff judges every cell of a configuration at each of its corners, so the slow and fast corners, measured on the CI sample, have their own configuration per kit (``signoff/KIT_corners.toml``), and ``tact corners`` reads every configuration of the kit.
     - ``signoff run`` on the four configurations in CI, with sky130 ff_n40C_1v95 and the three sg13g2 corners built and sky130 tt_025C_1v80 and ss_100C_1v60 left out. ``tact corners`` in CI, and ``Corners`` tests of ``pending_test.cpp`` (a corner built in a second configuration, a built corner that a spec row of its configuration leaves out, the committed configurations).
   * - DR-8
     - The specification asks for one model load per kit and session, and the plan loads the models once per cell harness.
     - Medium
     - Not fixed. One circuit holding every cell made each transient 2.7 times as long, which costs more than the parsing saves. The README states the load count and the reason.
     - The run summary prints model loads and transients (4 loads and 20 transients for the cold measurement of the default audit, 6 loads and 48 transients for its independent check).
   * - R2-1
     - A ring that misses is removed from the ring figures, so the ring gate could pass with no ring left, while the cell stays in the library.
     - High
     - Not built yet. The ring gate is to judge every ring of every built corner and fail on a missing figure. A miss fails CI until the responsible cell or corner is left out of the written library and listed.
     - Not built yet (``tact:part:ring``).
   * - R2-2
     - A cell left out after a miss is never checked again, because the independent check covers only written pin edges, so its pending row could never be judged.
     - High
     - The independent check runs on a candidate Liberty of every measured cell. The pending rows are then applied to give the delivered library, and TACT fails when an unlisted cell misses or a listed cell passes.
     - ``CheckVerdict`` tests of ``check_test.cpp`` and the audit run in CI.
   * - R2-3
     - An unbuilt corner that loses its pending row fails nothing, so a release could be cut with two of three corners.
     - Medium
     - ``tact corners`` fails unless each locked corner has its lib and is named by every spec row, or has its pending row with a ``tool:`` reason.
     - ``pending_test.cpp`` corner cases, and ``tact corners`` for both kits in CI.
   * - R3-1
     - The state enumeration read ``function`` only, so ebufn_4 A with the driver off was classed sensitizing and TE_B holding, and the cell got no value. The TE_B edge that turns the driver off leaves Z floating 7 to 9 % of the supply past its rail.
     - High
     - ``three_state`` is evaluated at both pin levels. Each output takes a role per edge (switches, holds, enables, turns off, off), and a state is sensitizing, holding, turn-off or driver-off. A driver that should be off is verified by operating points with the output held by an ideal source at each rail, at every pin level at which ``three_state`` is true, and must draw at most 1 µA (``tact_off_current`` in ``decks/harness.sp``). An output off before the edge is preset to a rail through a switch that opens at 25 ps. The turn-off edge is verified by the level before it and the off current after it, and its end offset is reported in the findings note.
     - ``kit_cell_test.cpp``: both kits' ebufn_4 at their typical corners, A with the driver on and off, both TE_B edges, Z with the driver off, a driver left on for A (fails its verification) and for Z (the job fails naming the current). Off drivers drew 18 pA to 0.17 nA there. ``ThreeState`` tests of ``harness_test.cpp``, on a case just past and just short of 1 µA. ``HarnessScript`` and ``states_test.cpp``.
   * - R3-2
     - The cache key left out the Liberty file, the state and the classification sources, so a reclassed state returned its old record.
     - High
     - The key holds the shipped Liberty file's digest, the state with its side levels, expected outputs, roles and class, every command of the measurement including the driver-off points, and a digest of ``src/engine``, ``src/measure``, ``src/liberty`` and the state enumeration.
     - ``MeasurementKey`` tests of ``cache_key_test.cpp``: a changed threshold attribute, a changed function string and a changed class each give another key.
   * - R3-3
     - A 10 % band on a held output dropped sky130 mux2i_2 at ff_n40C_1v95, whose feedthrough bump is 10.5 to 10.7 % of the supply.
     - High
     - A held output must stay on its own side of the Liberty input threshold for the whole run and end within 2 % of its rail; its peak bump is recorded. A failed holding state leaves only that edge's Miller part not defined, with the reason in the findings, and TACT fails unless the edge stands in ``signoff/pending`` as ``tact:miller:KIT/CELL/CORNER/PIN/EDGE`` with its bump (and fails on such a row with nothing under it).
     - ``Mux2iFast.FallingDataInputsKeepTheirWrittenValues`` (kit_cell_test.cpp) on the extracted netlist at ff_n40C_1v95. ``HarnessEvaluate`` and ``HarnessHeld`` tests just short of and just past the threshold for a low and a high output, and the end band. ``Choice.FailedHoldingStateVoidsMillerAndKeepsValue``, ``HoldingMisses`` tests of ``audit_test.cpp``.
   * - R3-4
     - sky130 ebufn_4 Z ships ``capacitance`` only, so its findings stopped on the missing ``rise_capacitance``.
     - High
     - A kit cell may name per pin the shipped attribute that both edges are compared with (``shipped = { Z = "capacitance" }``), and the findings print the attribute beside the shipped value. An attribute that is neither named nor present stays an error. ``kits/sky130hd.toml`` names Z of ebufn_4 to ``capacitance``, and sg13g2_ebufn_4 Z ships both edges.
     - ``MakeFinding.PinNamedToCapacitanceComparesBothEdgesWithIt``, ``MakeFinding.UnwrittenShippedValueFails``, ``AnalyseCell`` tests of ``audit_test.cpp``, ``Kit.ShippedAttribute*`` tests.
   * - R3-5
     - The state column overflowed on a221oi_1, two columns were headed ``diff``, an unknown ``--cell`` was not named, and a negative Miller part was not explained.
     - Low
     - Report columns are sized to their content and their headers carry units (``diff_fF``, ``diff_%``). The unknown cell is named with the kit file. The findings footer explains a negative Miller part whenever one is printed.
     - ``FindingsText`` and ``CheckText`` tests on a 19-character state in both orders, ``SelectCells.UnknownCellIsNamed``.
   * - R3-6
     - The engine included ``audit/states.h``, and ``audit_kit_corner`` was one function of about 330 lines.
     - Low
     - The state type and its classes moved to ``src/measure/state.h``, the pin lists to the Liberty cell, and the measurement plan to the audit. The audit runs as steps: ``select_cells``, ``plan_measurements``, measurement, ``analyse_cell``, ``judge_holding_misses``, the independent check, delivery and the writers.
     - Build (no ``audit/`` include under ``src/engine``). ``audit_test.cpp`` tests each step that runs without a simulator.
   * - R3-7
     - ngspice ran two OpenMP threads per transient, whatever ``OMP_NUM_THREADS`` said, so pinned runs fought for the cores.
     - High
     - ``Session::start`` issues ``set num_threads=1`` before any circuit is loaded, which is the one place where every worker, unit test and fault run starts ngspice.
     - ``Session.TransientRunsOnOneThread`` counts the process's threads after a PSP transient (2 without the fix, 1 with it). ``taskset -c 5-7 ctest -j 3`` passed 385 tests in 47 s on this machine, against 1117 s for 341 tests before the fix.
   * - R3-8
     - In a random draw of ten faults (seed 4471) a rectangle rule in ``charge`` and an inverted output-pin branch of the audit were caught only narrowly or only by the whole audit.
     - Medium
     - A charge test on a current that changes between unequal steps, and a unit test of the cell analysis step.
     - ``Charge.VaryingCurrentOnUnequalSteps`` (a left-rectangle rule gives 1.518 fC against 1.430 fC), ``AnalyseCell.InputsGetValuesAndTheOutputKeepsItsFunction``. A new draw of ten single-line faults with seed 9203 on commit 38b9b9e, a score and not a gate: 4 caught, 4 equivalent to the original, and 2 missed (a LEF ending on a bare ``SITE``, a pin step of exactly half the supply). The two misses and one narrow catch (ngspice error lines, caught only by two simulation tests) got their own tests: ``Lef.SiteWithoutNameAtTheEndFails``, ``Windows.EdgeJustShortOfHalfSupplyFails``, ``Session.ErrorLinesAreToldFromWarnings``.
   * - R3-9
     - A corner that misses its kit median, listed as ``KIT:liberty:CORNER/present``, has nothing failing under it in signoff 1.6c when the configuration holds spec rows, so signoff asks for the row to be removed and CI fails.
     - High
     - The corner stands as ``tact:corner:KIT/CORNER`` with a reason that starts with ``left out:`` and gives its median. Its ``lib`` and its kit median spec row leave the configuration (signoff refuses a spec row with an empty ``corners`` list), and the independent check row stays. With no ``lib`` left in a configuration, signoff's library checks stand in ``signoff/pending`` as ``KIT:CHECK:run``. The audit of the whole kit fails on an unlisted miss and on a listed corner that meets the limit (``judge_corner``), and writes no delivered library for a listed corner. The kit's limit is in its kit description (``kit_median_limit_pct``).
     - ``JudgeCorner`` tests of ``audit_test.cpp`` (just past the limit, a subset of cells, a missing figure), ``Corners.CornerLeftOutByItsMedianIsListed``. sky130 tt_025C_1v80 is left out in CI with a kit median of 10.06 % over the 42 pin edges of the seven cells.
   * - R3-10
     - The 45-minute decision was taken on 4 of 14 cells and 2 faults, and the warm budget could not hold while the independent check, which never reads the cache, reruns every pin edge.
     - High
     - The run summary of ``tact audit`` gives the wall-clock time of the measurement and of the independent check, and the warm figure of the benchmark is the measurement's. The three faults share one command line over nor2_8 and ebufn_4, so the clean copy runs one command, and the fault build goes through ccache kept outside the copy. The 45-minute decision was taken on every audited cell at every corner. The CI sample left the flip-flops and a221oi_1 out of the slow and fast corners until the window step of R4-5, and now holds every cell at every corner (README Section 8).
     - ``bash bench/run`` (``bench/report.txt``, README Table 11), rerun by every change that adds cells, corners, sweeps or faults. With every record cached the measurement took 1.3 s for both kits and the check 129.2 s. ``.ci/run`` on 2 cores took 2724.4 s with the flip-flops left out of the slow and fast corners, which led to the second cut, and 2542 s after it (commit 8a75361). ``signoff run signoff/sky130hd.toml --only faults`` on cores 0 and 1 caught 3 of 3 faults in 625 s, against 1004 s with one command line per cell and no compiler cache (76 of 108 compilations were ccache hits).
   * - R4-1
     - sg13g2 inv_1 ring at typ_1p20V_25C: way 3 is -10.9 %, so a rule that left a missed ring's cells out of the patch library would remove sg13g2_inv_1, and Yosys ABC ``map`` then fails on the 4-bit counter.
     - High
     - The ring gate judges way 4, the chain on the ring cells' timing library (README Section 10.1). A ring that misses leaves its cell out of the timing library only, listed as ``KIT_timing:liberty:CELL/CORNER/present`` with a reason that starts with ``left out by its ring:``, and the patch library, which the audit alone writes, keeps the cell's pin groups. Way 4 of the sg13g2 inv_1 ring at typ_1p20V_25C is -2.13 %, so no ring is left out today.
     - ``RingGate`` with inv_1 at -10.1 % and -9.9 % of way 1, listed and unlisted, and ``RingGatesCli`` on report cases of both. The counter that maps with the patch library is issue 18's (``tact:part:yosys_mapping``), so its half of the case is not run yet.
   * - R4-2
     - ``.ci/run`` took 2542 s on 2 cores against the 2700 s rule, and the flip-flops back at the slow and fast corners would add about 800 s.
     - High
     - ``.ci/run`` prints the time of each part (build, unit tests, the audit of each kit corner, the corner check, each signoff configuration and the faults), and ``bash bench/run`` turns the part lines of its 2-core CI run into a budget table (``bash bench/budget``). The window step of R4-5 cut the cold audit of both kits at one corner to 416.5 s on 2 cores (810.2 s before), and ``.ci/run`` on 2 cores to 1279.1 s with a221oi_1 back and the flip-flops still out of the slow and fast sample. The flip-flops then returned there too, and ``.ci/run`` with every cell at every corner took 2165.5 s on 2 cores.
     - ``bash bench/run`` (``bench/report.txt``) and README Tables 11 and 12. The CI sample cut is gone from ``signoff/pending``.
   * - R4-3
     - OpenSTA 3.1 warns (1111) when the patch library and a library with whole sg13g2_inv_1 and a221oi_1 cells are read together, so signoff's liberty check would fail at every corner that lists both.
     - High
     - The timing library has its own signoff configuration per kit (``signoff/KIT_timing.toml``), and way 4 reads only the timing library. ``tact corners`` fails when a configuration lists both libraries of one corner, or a timing library at a corner whose patch library is not written.
     - ``TimingConfigs`` tests on cases and on the project's configurations, and ``signoff run`` of both timing configurations in ``.ci/run``, whose liberty check read the sg13g2 timing libraries with no warning (30 of 30).
   * - R4-4
     - The CI sample of the slow and fast corners had no a221oi_1, so the 7-stage ring would have no TACT capacitance there.
     - Medium
     - a221oi_1 and the flip-flops of both kits are back in the slow and fast sample (``Makefile``, ``signoff/KIT_corners.toml``), so every corner's sample holds every audited cell, and the Makefile states that the ring cells are never cut. The missing-figure gate case comes with the ring.
     - ``signoff run`` of ``signoff/sky130hd_corners.toml`` and ``signoff/sg13g2_corners.toml`` in CI judges a221oi_1 and the flip-flops at ff_n40C_1v95, slow_1p08V_125C and fast_1p32V_m40C, and the committed samples of those corners hold them. ``tact ring`` fails where a corner's TACT Liberty lacks a ring cell (``RingLibraryChoice``), and ``make ring`` in CI times both rings at every corner. The gate's missing-figure case comes with way 4 (``tact:part:ring``).
   * - R4-5
     - Breakpoints every 1 ps inside the window cost more time points than a 1 ps maximum step, because ngspice restarts at a tenth of the spacing after each breakpoint.
     - Low
     - A transient steps finely only from the start of the driver edge to the end of the pin's edge, by breakpoints 2 ps apart, and by ngspice's own step control up to 50 ps elsewhere. The end is estimated from the driver's shipped delay and transition at the pin's shipped capacitance, times 2, and a window that closes past it, or holds no accepted time point, is an error. The run summary prints the window points. At 4 ps, 13 of the 26 compared pin edges lay 0.10 to 0.15 % from the fine run, so the spacing is 2 ps. The breakpoints come from a flat pulse source, because a PWL source with one corner per breakpoint needed an alter line of about 2000 characters, which libngspice 45 overran and passed to the shell. abstol is 0.1 pA, because at 1 fA the femtoampere gate current of a held side driver did not converge at some breakpoints (3 of 2148 transients stopped on "Timestep too small"). The sky130 capacitor cards are sorted after extraction, because Magic's order changed from run to run and moved results by up to 0.028 %, which a clean-clone CI caught in signoff's ``[[rebuilt]]`` check.
     - ``make -k steps`` at the typical corners, README Table 7: every pin edge of both flip-flops, nor2_8 A, sg13g2_nor2_2 A and both ebufn_4 Z edges against a run at a 1 ps step throughout. 23 of 26 agree within 0.1 %, and three rising edges of sg13g2_sdfrbpq_1 (-0.121 to -0.129 %) stand in ``signoff/pending`` as ``tact:step:`` rows. ``HarnessFine`` tests (fine end from made-up driver tables on each edge, breakpoints, a window 1 ps past the end), ``Windows.RunWithNoPointInsideTheWindowsFails``, ``Steps`` tests, ``SortCapacitors`` tests.
   * - R4-6
     - D, SCD and SCE of both flip-flops were measured only with the stored state opposite to the read, so a state never measured could only make the written value too small.
     - Medium
     - Every flip-flop pin is measured with either stored state at both clock levels (``flip_flop_states`` in ``src/audit/states.cpp``). Where the read takes the stored state, Q must keep its level through the read. The findings end with a table of every state of each flip-flop pin edge and mark the written one. Over the audit of every cell at every corner, the written values of the data pins rose by at most 0.20 % (sky130 sdfxtp_1 SCE fall at ss_100C_1v60), and no kit median moved by more than 0.03 %.
     - ``FlipFlopStates.DataPinWithTheClockLowAndHighAndEitherStoredState``, ``ShippedStates.FlipFlopDataPinsTakeBothStoredStates`` on both flip-flops, ``Choice.LargerStoredStateOfAFlipFlopDataPinIsWritten`` with unequal values in both orders, ``StateTable.EveryStateIsPrintedAndTheWrittenOneMarked``.
   * - R4-7
     - A random draw of ten single-line faults (seed 6151) caught 8. The plain-deck output threshold changed from ``/ 100`` to ``/ 101`` moved the delay by 0.46 % against a 0.5 % bound, and the Magic log descriptor left open after the fork changed no output.
     - Medium
     - The plain-deck test holds the charge to 0.05 % and the delay to 0.001 % of TACT's record, where the clean tree agrees within 0.011 % and 0.00001 %. A netlist test counts the process's open descriptors across a Magic run. The error paths of ``run_magic`` were read and close both descriptors. The draw is not repeated in CI.
     - ``PlainDeck.ChargeAndDelayEqualTheRecord`` fails with the ``/ 101`` change (delay -0.464 %) and with the input threshold moved the same way (charge -1.07 %). ``NetlistPrepare.MagicRunLeavesNoDescriptorOpen`` fails with either close removed (7 descriptors against 6).
   * - SW-1
     - The single-input run with B held by an ideal source drew 0.7 % less than the skew runs with B far behind (sky130 nor2_8 A rising at tt_025C_1v80, 17.533 fF against 17.653 fF at +3 T), because a side input held by its own inv_1 moves with the coupling from the pin and Y.
     - Medium
     - The sweep's single-input run holds the side input at its sensitizing level through its own driver, as its skew runs do, so every Miller part is taken against the same circuit. The range written to Liberty also holds the audit's written value.
     - The committed findings of tt_025C_1v80 give a Miller part of 0.000 fF for A rising from +1 T to +3 T. ``SkewNgspice.ZeroSkewStepAgreesWithAPlainDeck`` compares the single-input run with a plain deck in which the test holds B through its driver itself (within 0.02 %).
   * - SW-2
     - Near the output's own switching the skew moves at about a tenth of the side driver's offset, and a secant search that fell back to a slope of one did not place step 8 of sky130 nor2_8 A rising at tt_025C_1v80 in 8 runs (244.5 ps against 231.1 ps).
     - Medium
     - The search brackets the offset, doubling its step, and then takes the Illinois variant of regula falsi, with at most 16 runs per step. A search that is still undecided is an error that names the pin edge and the step.
     - ``SkewPlacement`` tests (a skew at a tenth of the offset, a case 0.01 ps either side of the tolerance, a skew that never moves, a failed run). The sample run placed every step of both gates at every corner within 0.5 ps.
   * - SW-3
     - The zero-skew step of sky130 nor2_8 A rising lies on the falling side of a peak at -0.5 T, so its sign changes with the corner (+2.54 % at tt_025C_1v80, -3.24 % at ss_100C_1v60, +10.93 % at ff_n40C_1v95).
     - Medium
     - The gate binds at each corner whose library is written, as the specification states, and ff_n40C_1v95 holds it. The audit fails on a miss there and notes a miss at a corner that is left out. The figure of ss_100C_1v60 stands in that corner's row of ``signoff/pending``, so the corner needs the gate before it is built.
     - Spec row ``simultaneous_switching_ff_n40C_1v95`` in ``signoff/sky130hd_corners.toml``, README Table 13. ``SkewGate`` tests (0.999 % and 1.001 %, the wrong sign, a missing figure).
   * - SW-4
     - With the side input held still, the sweep cannot place any step, because the side never crosses its threshold, so the planted fault ``side_edge_dropped`` gives no figure of the wrong size.
     - Low
     - The sweep verifies the side input's crossing and complete edge in every run and fails the pin edge when it is missing. ``tact gates`` fails on a kit with a skew sweep and no zero-skew figure, and ``tests/faults/measure.sh`` runs the gates after a failed audit, so the missing figure is named by its gate.
     - ``[[fault]] side_edge_dropped`` in ``signoff/sky130hd.toml``, run by ``signoff run`` in CI. ``SkewGate.MissingFigureFails``.
   * - SW-5
     - With the ranges in the patch library, ``rise_fall_swapped`` made the writer refuse the whole candidate library, because the swapped rise value of nor2_8 A (14.73 fF) lies outside its rise_capacitance_range. The audit stopped before the independent check, and the fault entry, which expected the check on nor2_8 B, failed in the first clean-clone CI of the sweep.
     - Medium
     - The writer's check of one cell is run per cell before the candidate library is written (``check_patch_cell``). A cell that fails it fails alone, and the other cells go on to the check. The range check itself stays. The fault entry now names ebufn_4 TE_B, whose edges differ most among the cells that reach the check (7.58 fF rising, 5.06 fF falling).
     - ``[[fault]] rise_fall_swapped`` in ``signoff/sky130hd.toml``, run by ``signoff run`` in CI. On a scratch copy with the patch, ``tests/faults/measure.sh`` printed the writer's error for nor2_8 A and independent check misses on ebufn_4 A and TE_B (TE_B -33.2 % rising, +49.2 % falling).
   * - SW-6
     - With the skew sweeps at every corner and in three of the five fault copies, ``.ci/run`` took 3201.8 s on 2 cores, inside the 3600 s of CI but past the 2700 s of the benchmark decision.
     - Medium
     - Not fixed in this change. The row ``tact:bench:ci_budget`` in ``signoff/pending`` holds the figure, and no cell, corner or part is added to CI until a benchmark shows the run within 2700 s. The sweep jobs run in a batch of their own after the measurement, and a sky130 nor2_8 rising step takes 2.1 transients whose breakpoints span both pin edges, so both are places to cut.
     - ``bash bench/run`` on commit a3aaee2 (``bench/report.txt``, README Tables 11 and 12). The benchmark's CI run shared the machine with another ``.ci/run`` for its first 22 minutes.

   * - R3-11
     - Ring load arithmetic on sg13g2: OpenSTA was taken to subtract the range end of the analysis from a ``set_load -subtract_pin_load`` value, so a sky130 test net, which has no range, would hide a wrong end.
     - Medium
     - Runs of OpenSTA 3.1 on this machine show that ``set_load -subtract_pin_load`` sets the net's whole load for both edges and both analyses and subtracts nothing, so the load scripts carry TACT's capacitance with no correction. Without ``set_load``, a max analysis takes the top end of the pin's range. The TACT Architecture (Section 3.7) describes the subtraction, which the older OpenSTA source held, and is not changed here. README Section 10 states the behaviour.
     - ``RingChainWay3.LoadOfOneNetBothEdges`` on sg13g2 inv_1 A at typ_1p20V_25C, for both launch edges, against values read from the shipped Liberty at run time: the way-2 load equals the top end of the range, the way-3 load equals TACT's value, and the mean formula gives another value, so a return of the old behaviour fails it.
   * - RG-1
     - OpenSTA 3.1 takes a pin's slew as the worst over every arc into the output, also the arcs from tied pins and the ``when`` arcs that case analysis rules out. The rising slew of a sg13g2_a221oi_1 stage came out at 108.4 ps against 72.3 ps for the selected arc.
     - High
     - ``sta/ring_chain.tcl`` disables every arc into a stage output but the one from the ring input, fails unless exactly one remains in each stage and the stages agree, and prints the chosen ``when`` condition.
     - ``RingChainWay2.SelectsSideStateArc`` (sg13g2 gives A2 high and B1, B2 and C1 low, sky130 an arc without a condition) and ``RingChainWay2.MatchesHandWrittenRun``.
   * - RG-2
     - A second circuit loaded into one ngspice process parsed the sky130 models in 27 to 30 s instead of 8 to 10 s, and the discrete-bin models in 81 s instead of 34 s.
     - Medium
     - Each way-1 run and each set of ramp-driven stages runs in a fresh worker process.
     - ``tact ring`` in CI. The cause in ngspice was not traced.
   * - RG-3
     - With both rings in one circuit, the inv_1 edges set the time steps for the whole a221oi_1 run, and the ring runs took 948 s of worker time for both kits at every corner.
     - Medium
     - Each ring runs in a circuit of its own to its own stop, at ngspice's default reltol of 1e-3. The sky130 discrete-bin run keeps both rings, because its models take about 34 s to load. The worker time fell to 674 s. Against the first runs the periods moved by 0.21 % at most (sg13g2 inv_1 at fast_1p32V_m40C) and by 0.03 % or less at the typical corners.
     - ``RingWayOne.TypicalSg13g2AgreesWithAPlainDeck`` compares the inv_1 ring run alone with a plain ngspice deck at the same options within 0.1 %.
   * - RG-4
     - The period of the sky130 ring of the schematic netlist is 28 to 39 % shorter than that of the extracted ring, and the discrete-bin models make it 19 % longer at ss_100C_1v60 and 25 % shorter at ff_n40C_1v95 than the combined models.
     - Medium
     - Printed as the extraction and model-set parts of the attribution, beside and not inside the residue (README Section 10). Way 1 keeps the audit's extracted netlist and combined models.
     - ``tact ring`` in CI and ``reports/ring.txt``. The variant runs are not compared with a second simulation.
   * - RG-5
     - The rings add a part to CI while ``tact:bench:ci_budget`` holds. The issue of the ring correlation asks CI to run every ring at every corner.
     - High
     - The fault command sweeps only the gate figure's pin edge (``--skew figure``), which gives the same figure, and the skew placement's first guess follows the previous steps. The rings run in CI as the part ``rings``, and the benchmark was rerun (README Section 8).
     - ``bash bench/run`` on commit e148b1e (README Tables 11 and 12): ``.ci/run`` took 3016.3 s on 2 cores, of which the rings 328.3 s and the faults 691.3 s. The budget row stays in ``signoff/pending`` while the 2-core run is above 2700 s.
   * - R5-1
     - Judging the kit median on C_slew while C_delay is written swaps the judged figure without changing the written values. sky130 ss_100C_1v60 would be written at a C_slew median of 7.42 % while its written values lie 10.52 % from the shipped ones.
     - High
     - The plan change was withdrawn, and the kit median stays on the written C_delay. The findings print ``C_slew_error_%`` in a column of its own beside ``error_%`` on C_delay, and the C_slew median overall and per edge under the judged median, labelled as reported and not judged. ``tact gates`` prints ``kit_median_slew_pct``, which no spec row names. The conflict between the specification's window and its independent check stands in ``signoff/pending`` as ``tact:spec:slew_window/KIT/CORNER`` at every kit corner (README Section 4.1 and Table 8a), and each ``tact:corner:`` row gives the C_slew median beside the judged one.
     - ``FindingsText.ErrorColumnsNameTheirWindows`` (sky130 nor2_8 B rise, +0.2 % on C_delay against +21.4 % on C_slew, so a swap of the columns fails), ``Median.SlewMediansTakeCSlewAgainstTheShippedValue`` in both orders, the CSV columns in ``FindingsCsv.NoteWithCommaIsQuoted``, and ``GatesCli.PrintsFigures`` with the slew figures by hand. The sample run committed in 7f8186b gave C_slew medians of 5.28, 7.42 and 4.07 % (sky130) and 9.71, 10.09 and 9.13 % (sg13g2) with every judged figure, library and ring report unchanged.
   * - R5-2
     - Each gate would use the window in which it passes. In the slew window the zero-skew change of nor2_8 A rise has the opposite sign at every sky130 corner (-3.4 % tt, -3.6 % ss, -3.2 % ff), against +2.5 %, -3.2 % and +11.0 % in the delay window.
     - Medium
     - Every gate stays on C_delay. The range table of the sweep prints ``zero_slew_%`` beside ``zero_%``, the findings end with the figure in both windows, ``tact gates`` prints ``simultaneous_switching_slew_pct`` beside the judged figure, and the slew-window figure stands in each corner's ``tact:spec:slew_window/`` row, where ``tact pending`` holds it to the committed findings.
     - ``SkewGate.SlewWindowChangeBesideTheDelayWindow`` (a sweep whose two windows give +0.57 % and -2.44 %), ``SkewReport.FigureInBothWindows`` and ``SkewReport.MissingOrGarbledFigureFails``. The sample run committed in 7f8186b gave -3.38, -3.65 and -3.23 % in the slew window at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95 (README Table 13).
   * - R5-3
     - The simultaneous switching gate samples zero skew on the steep side of a peak near -0.5 T, so the margin at tt_025C_1v80 (+2.5 %) is about a tenth of one grid step.
     - Medium
     - Not changed. Zero skew, with both pins crossing their input threshold together, is the case that the specification names, and a move of the gate to the curve's extreme would ease it. The whole curve is reported.
     - The skew table of the findings and README Section 9.
   * - R5-4
     - With the error on C_slew and the delay shift on C_delay, the two disagreed in sign on 3 to 11 pin edges per corner.
     - Medium
     - Gone with R5-1. ``error_%`` and ``shift_ps`` both come from the written C_delay, and the C_slew error has a column of its own, whose label names its window.
     - ``FindingsText.ErrorColumnsNameTheirWindows`` reads each figure from under its own header.
   * - R5-5
     - C_slew is reported on every pin edge but no test compared it with a second simulation, so a swap of its windows or edges would pass unseen (a swapped sky130 ss comparison would give 9.28 %).
     - Medium
     - The plain deck of ``tact decks`` measures the charge between the crossings of the header's slew thresholds, from the first threshold that the pin crosses. The independent check also compares C_slew with the same reference capacitor, in columns of its own, with a summary of the count outside and the worst.
     - ``PlainDeck.SlewChargeEqualsTheRecordOnBothEdges``: sky130 nor2_8 B in state A=0 at tt_025C_1v80 gave 21.895 fF rising and 15.521 fF falling from ``ngspice -b``, within 0.0003 % of the records against the 0.1 % of the test. With the two windows exchanged in ``measure_windows`` the test failed at +45.4 % and +27.4 %, and with the edge flipped in ``Harness::measure`` at +41.1 % and -29.1 %, each on a patched copy. ``CheckText.SlewColumnsAgainstTheSameReference`` holds the columns to a hand calculation, and ``SlewSummary`` tests the count just past each limit, the worst in both orders and a missing or garbled summary.
   * - R5-6
     - The planned ``set_load`` hand calculation no longer tests anything, because OpenSTA 3.1 sets the net's whole load.
     - Low
     - The test holds the net's load equal to TACT's value and different from the shipped range ends (TACT Architecture, Section 3.7), as R3-11 records.
     - ``RingChainWay3.LoadOfOneNetBothEdges``.
   * - R5-7
     - The plan's breakpoint text kept a 4 ps spacing and a time measured at another setting.
     - Low
     - Corrected in the plan to the 2 ps of the build, with the time labelled as the pre-study's (TACT Architecture, Section 9). README Section 4.3 gives the 2 ps of the build.
     - None needed.
   * - R5-8
     - ``RingLibraryChoice`` and the measured-CSV ring tests shared a fixed scratch folder, and ctest runs each case as its own process in parallel, so one case's TearDown removed another's folder. A fresh clone failed ``.ci/run`` on ``RingLibraryChoice.CandidateWithoutARingCellFails``.
     - High
     - Every test's scratch folder is made by one helper, ``Scratch`` in ``tests/unit/scratch.h``, with ``mkdtemp`` under a name of the label, the process and the gtest suite and case, and is removed by its destructor. The four scratch-folder classes of the test files were removed. The two ``RingCli`` tests of ``CMakeLists.txt`` shared ``build/ring_cli`` and now each have a folder of their own, although both stop before they write.
     - ``ctest -j 16 --repeat until-fail:10`` on the whole suite of commit ebe2c0b, 8 cores: 568 of 568 passed, each case run ten times, in 184.6 s. ``ctest -R "RingLibraryChoice|RingMeasured" -j 8 --repeat until-fail:20`` failed 4 of 12 cases before the change and passed 12 of 12 after it.
   * - R5-9
     - ``.ci/run`` took 3016.3 s on 2 cores against the 2700 s rule, so the ring cells' timing library and the counter could not enter CI.
     - High
     - Three levers, with no check, cell, corner or fault dropped. Each deck holds its model section written out instead of a ``.lib`` call (CB-1). ``make build`` and the fault copies compile through one ccache, keyed on paths relative to the source folder, with the fault build in ``build-fault/`` at the depth of ``build/`` (the TACT Architecture, Section 7, names ``build/fault``, whose depth would miss the cache). The tests' own code is compiled at -O0 and the whole build takes line tables only (-g1). Precompiled headers of gtest, nlohmann_json and fmt were tried on the tests and cut the compile of ``delay_shift_test.cpp`` by nothing measurable (26.5 s against 26.4 s), so they were not kept.
     - ``bash bench/run`` on commit ebe2c0b (README Tables 11 and 12): ``.ci/run`` took 1541.3 s on 2 cores against 3016.3 s, with every part of the run of commit e148b1e. The build took 262.7 s (434.9 s), the tests 48.7 s (88.6 s), the three sky130 audits 307.4 s (692.6 s), the rings 153.7 s (328.3 s) and the faults 195.1 s (691.3 s). ``tact:bench:ci_budget`` left ``signoff/pending``. A fault copy built ``tact`` in 18 s with 34 of 35 compilations found in the cache, ``src/ring/chain.cpp`` being the one that carries the source folder.
   * - R5-10
     - Random draw of ten single-line faults of product code (seed 8317): 6 caught by the unit tests. Survived: the ring summary's model-load count summed with ``-=`` (``src/ring/correlate.cpp``), which prints a negative count and changes no file; the ring's crossing level moved from vdd/2 to vdd/3 (``src/ring/transistor.cpp``), which leaves these rings' periods unchanged but miscounts the crossings of a waveform that ends between the two levels; the output window of the peak bump widened with ``||`` (``src/engine/harness.cpp``), which takes sdfxtp_1's store pulse and read into ``max_deviation`` (0.00044 to 1.03 on CLK rise, held Q); and the findings JSON indented by 2.
     - Medium
     - One short test for each of the three, and the JSON indent named as an equivalent fault, because every reader parses the same values and no committed sample holds the JSON.
     - ``RingCli.PrintsSummary`` (one ``tact ring`` run of sg13g2 at typ_1p20V_25C, about 26 s, requires ``3 model loads, 3 transients``; with ``-=`` it printed ``-3 model loads`` and failed), ``RingEvaluation.CrossingsCountedAtHalfTheSupply`` (a made-up ring waveform that stops at 0.4 vdd, 14 rising crossings at vdd/2; vdd/3 gave 15 and failed, with the period unchanged), and ``HarnessSequence.HeldOutputBumpIsTakenInsideTheWindow`` (a held Q bumped by 30 mV inside the window and 120 mV at the read; ``||`` gave 1 against 0.025 and failed). Each fault was applied to a copy of the source and reverted. The next draw with a new seed has not been run.
   * - TL-1
     - The first build of the ring cells' tables placed every grid point of both ring cells in one circuit and one transient. Each case was then stepped at every other case's edges, and the tables took 55 to 100 s per corner on one worker.
     - Medium
     - ``decks/timing.sp`` holds one cell per ring and output edge, and each grid point is one transient after its sources and capacitors are altered (``run_table_rounds``). The tables take 8.3 to 20.0 s per corner.
     - ``RingTimingNgspice.OwnStepControlAgainstOnePicosecond`` (delay within 0.09 % and slew within 0.71 % of a 1 ps step at two points of every arc of both kits, the second point after an alter, which agrees within 0.1 % with the same points placed in a circuit of their own) and ``RingCli.PrintsSummary``, which counts the transients.
   * - TL-2
     - Tables of sg13g2 driven by a ramp left way 4 of the inv_1 ring at -21.31, -20.88 and -20.59 % of way 1, the waveform gap of the ring report.
     - High
     - The sg13g2 tables are driven by the inv_1 ring's own normalised edge, held in ``kits/sg13g2.toml`` and declared as ``[models] waveform`` in ``signoff/sg13g2_timing.toml``. ``tact ring`` fails when the kit's edge lies more than 0.02 threshold times from the ring's own at the kit's first corner. Way 4 of that ring is now -6.98, -7.13 and -8.45 %. sky130 keeps the ramp.
     - ``RingTimingArc.TimingConfigurationDeclaresTheKitsEdge``, ``RingStages.WaveformScaledToTheTransitionOnBothEdges``, ``RingEvaluation.CrossingsCountedAtHalfTheSupply`` (the shape of a made-up linear edge by hand) and the spec rows of ``signoff/sg13g2_timing.toml``.
   * - TL-3
     - A ring node starts its next edge before it settles at a rail, so the crossing of 1 % of the swing was found in an earlier cycle, and the normalised edge came out at 200 threshold times.
     - Medium
     - The shape is taken at 5 to 95 % of the swing, each crossing must lie between the edges of the other direction around it, and the outermost segments are carried on to the rails.
     - ``RingEvaluation.NormalisedEdgeIsTheMeanOfBothEdges`` and the normalised edges of ``reports/ring.txt``.
   * - TL-4
     - sky130 inv_1 falling at a 1.5 ns input and 0.5 fF gives a delay of -22.4 ps at tt_025C_1v80, because the output crosses before the input, and the first tables refused it.
     - Low
     - A delay may be negative or zero in the tables and the written library, and a transition and an index must be positive.
     - ``RingTimingTables.EachResultLandsInItsTableAndPoint``, ``TimingLibrary.NegativeDelayIsWrittenAndReadBack`` and ``TimingLibrary.NonPositiveValueFails``.
   * - TL-5
     - signoff's arcs check found tables off between grid points: sg13g2_inv_1 rising at fast_1p32V_m40C by -12.8 % in delay and -8.9 % in slew at 485 ps, and sky130 a221oi_1 falling at ff_n40C_1v95 by -5.1 % at 1075 ps.
     - Medium
     - The kit descriptions add the transition points 0.4851 ns (sg13g2) and 1.075 ns (sky130) under ``[timing]``, with the miss that asked for each.
     - ``RingTimingGrid.KitPointsAreAddedInOrder`` and the arcs check of ``signoff/sg13g2_timing.toml``, 63 of 66 with the three capacitance items of the ``tool:`` reason.
   * - TL-6
     - signoff's reference check puts the sky130 tables of the extracted ring cells 17.49 % from the kit's own in the median at ff_n40C_1v95, against 10 % for an extracted netlist, with inv_1 furthest at 23.8 %.
     - High
     - Not eased. The corner writes no sky130 timing library and stands in ``signoff/pending`` as ``sky130hd_timing:liberty:ff_n40C_1v95/present``, with the checks that then have no library. The ring gate still judges its rings, at -2.56 % and +2.96 %.
     - ``RingGate.ListedCornerWritesNoLibraryAndStillJudgesItsRings`` and ``signoff run signoff/sky130hd_timing.toml`` in CI.
   * - TL-7
     - ``tact corners`` reads every ``signoff/KIT_*.toml`` as a patch configuration, which would ask the timing configuration for spec rows on the kit median and the independent check.
     - Low
     - ``signoff/KIT_timing.toml`` is read as a timing configuration and checked on its own terms (R4-3).
     - ``TimingConfigs`` tests.
   * - CB-1
     - ngspice 45 loads a model section far slower through ``.lib FILE SECTION`` than the same lines in the deck: the sky130 combined tt section took 11.2 s against 0.34 s, the discrete-bin tt section 37.5 s against 3.9 s, with the same delays. Every sky130 audit loaded the models 25 times per corner, so loading took about a third of its time, and the check's reruns and reference search most of theirs.
     - High
     - ``model_section`` in ``src/engine/models.cpp`` writes the corner's section into the harness, reference, skew and ring decks, with included paths made absolute and nested ``.lib`` calls written out, and fails with the file and line on a missing section, a section without ``.endl``, a missing included file, a malformed call and a call loop. The cause inside ngspice was not traced. The discrete-bin ring run still holds both rings, so that the model-set figures stay those of the committed report.
     - ``ModelSection`` tests on the cases in ``tests/cases/models`` and ``ModelSectionNgspice.Sky130TypicalSectionGivesTheDelaysOfLib``, which runs two sky130 inverters both ways and requires equal delays. ``make sample`` with the sections written out gave every committed findings, check and library sample and ``reports/ring.txt`` byte for byte, apart from the generator line of the slow and fast samples (CB-2).
   * - CB-2
     - ``make sample`` passed the slow and fast corners' cell lists as ``--cell``, so a list that missed a cell of the kit description would have left that corner's kit median row unjudged in CI.
     - Low
     - The lists were dropped, so each corner of the sample is one ``tact audit --kit KIT --corner CORNER`` as in ``make audit``. The audit judges a corner's kit median when every cell of the kit description is measured (``judge_corner`` in ``src/audit/audit.cpp``), which the lists, naming every cell, also gave, so the findings did not change. The slow and fast samples were rebuilt by ``make sample`` and differ from the old ones only in their generator line.
     - ``[[rebuilt]]`` of every sample in the four signoff configurations, in CI.
   * - AC-1
     - Way 4 stood for use case 3's acceptance, which names way 3.
     - High
     - Spec rows ``way3_CORNER`` judge way 3. It holds at every sg13g2 corner, and sky130 ff_n40C_1v95 is out of reach after three attempts (``reports/way3``) and listed.
     - ``RingGatesCli`` and ``signoff run`` of both timing configurations.
   * - AC-2
     - The sg13g2 timing library timed a fanout-of-two path of its cells 8.3 to 14.4 % fast.
     - High
     - Ring pins carry C_delay ranges over the driver table's transitions. Spec rows ``path_CORNER`` judge the path.
     - ``RingPath``, ``RingDrive`` and ``signoff run``.
   * - AC-3
     - Way 3 loaded ring pins with C_delay, not the range top that OpenSTA takes from the timing library, so two sg13g2 rows stood out of reach.
     - High
     - Way 3 takes the timing library's ranges.
     - ``RingChainWay3.TakesTheGreaterEndOfTactsRange``.
