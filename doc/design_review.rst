Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. Each row below is a case that broke the plan, with the fix we took and the test or run that covers it. R1 to R12 come from that first review, R13 to R16 from the review of later changes to the plan, R17 to R19 from the second review of the plan, R20 to R27 from the review of the plan as revised after the first cell was built, and R28 to R32 from the review of the rebuilt job control and results rules. Later sections hold the reviews of later changes. A row whose part is not built yet names the part that will cover it, and that part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Latch ``setup_falling`` at 0.01 ns slews: in the relaxed run Q follows D through the open latch, so there is no Q edge after the closing edge and every entry raises a bracket error.
     - high
     - The latch's pushout works on the D to Q delay against its value with D well inside the transparent phase. Its hold uses pass-fail with the glitch rule, and the report names the criterion of each latch table.
     - The latch is not built yet (``brief:cells:bistable__dlatch_1``). Its search test at the fastest and slowest slew pairs comes with it.
   * - R2
     - The 1.40 V library copies ``nom_voltage``, ``voltage_map`` and the operating conditions of the only tt header, so 1.40 V tables ship under a 1.80 V label.
     - high
     - Units and thresholds come from the kit header. The operating point comes from our corner table.
     - ``tests/test_writer.py`` reads 1.8 and 1.4 back from the two files, and ``signoff run signoff/bistable.toml`` judges both corners.
   * - R3
     - The stress stimulus repeats every two clock periods, so an AGE window of one period sees a Q rise or a Q fall, never both.
     - high
     - The AGE window is the stimulus period, two clock periods.
     - The ageing flow is not built yet (``brief:ageing:use_case_3``). Its test that two windows agree, at odd and even cycle counts, comes with it.
   * - R4
     - The cache key held the deck, parameters, ngspice and models but not our measurement code, so a fix to the measurement would hit the cache and ship old numbers.
     - high
     - The key holds a hash of the ``measure`` package source and of the settings the measurement uses (constraint load, pushout percentage). Fault builds start from an empty cache.
     - ``tests/test_cache.py`` changes one byte of a copy of the package and one setting, and each must miss.
   * - R5
     - The kit-median gate ran in no CI step, so a regression on the extracted ``dfxtp_1`` would pass.
     - high
     - CI characterises ``dfxtp_1`` on the netlist that ``signoff extract`` writes from the kit's layout, then runs ``signoff run signoff/reference.toml``.
     - ``make test`` (``reference`` and ``signoff`` targets) in ``.ci/run``.
   * - R6
     - ``alterparam`` edits the stored deck and ``reset`` re-sources it, so a run that names only some parameters inherits the rest from the run before.
     - high
     - Every run sets every source and element of the circuit, and the bench refuses a stimulus that leaves one out. The key is built from the full set.
     - ``tests/test_engine.py`` alternates 1.40 V and 1.80 V runs in one worker and compares each with a fresh worker (0.00 ps apart).
   * - R7
     - Scan-mux D searched with SCE = 1, or enable D with DE = 0: Q never depends on D and the entry is refused.
     - high
     - Only side states in which the constrained pin decides Q are measured, and a select pin is measured with its two choices unequal.
     - ``tests/test_side_states.py`` for the scan cell and ``tests/test_enable.py`` for the enable cell (DE only with D unequal to the stored Q, D only with DE = 1, and both refused states), and the bracketing searches of D, SCD, SCE and DE in ``make library``.
   * - R8
     - Four faults, each rebuilding the whole sample, overrun the CI slot.
     - high
     - Each fault has a narrow build or an own test of seconds to a minute: one cell, one corner, the kit's three points, from an empty cache.
     - The ``faults`` check of ``signoff run signoff/bistable.toml`` in the CI log.
   * - R9
     - Pushout to 0.05 ps from a 20 ps bracket needs more runs than budgeted, since a failed-capture end makes TOMS 748 fall back to bisection.
     - high
     - Pushout to 0.1 ps with both bracket ends captured; pass-fail to 0.25 ps; 30 runs at most for each criterion.
     - ``tests/test_search.py`` runs a search one run short of its need (it must raise) and with exactly enough. The report gives runs per entry.
   * - R10
     - 0.15 s a run at 0.5 ps error contradicts the measured step and time pairs.
     - high
     - A 10 ps maximum step for the searches. Several workers may source one circuit.
     - ``tests/test_engine.py`` holds clock-to-Q at the 10 ps step within 0.5 ps of a 1 ps step at both supplies. ``doc/method.rst`` quotes the time per run.
   * - R11
     - A surrogate table validated on 12 unseen points costs 28 of 64 searches, not 16.
     - medium
     - The plan quotes 4 times fewer searches in use and 2.3 times with the CI validation sample.
     - The surrogate is not built yet (``brief:surrogate:use_case_2``). Its report of run counts comes with it.
   * - R12
     - ngspice keeps every transient plot, so a long-lived worker could grow past its memory budget.
     - low
     - Each run's plot is destroyed after its vectors are read.
     - ``Session.transient`` destroys the plot in a ``finally`` clause. Workers held 163 MB resident in ``ps`` during a full characterisation at 20:46 UTC on 2026-12-19, read once; no memory measurement is in CI yet.

Review of the changes to the plan
---------------------------------

The engine now sets each run with ``alter`` on the sources and the load instead of ``alterparam`` and ``reset`` (0.08 s a run against 0.14 s, with equal results), the testbench primes the cell with a fast clock pulse, the two criteria of one table entry share their runs, clock-to-Q tables take a finer time step, and the writer names one template for each table shape. A fresh reviewer worked cases through these changes. The ``alter`` engine, the shared searches, the finer step and the templates held. Rows R13 to R16 are the cases that broke.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - At 1.40 V and the largest load (162 fF), the priming Q edge of a ``dfxtp_1``-like cell is still 12.8% of VDD off its rail at a ready time of 1.1 ns plus 20 ns/pF divided by VDD. An early capture edge then measures clock-to-Q 15.7% short, and the 2.5 ns relaxed window ends with Q at 72%, so no slew can be read.
     - high
     - The wait is 30 ns/pF scaled by (1.8 / VDD)\ :sup:`2`, and Q must be within 1% of VDD at the ready time or the run stops with an error. The relaxed window gains the same wait, and a clock-to-Q run doubles its window until Q completes its edge.
     - ``tests/test_engine.py::test_ready_time_settles_the_heaviest_load`` compares clock-to-Q at 1.40 V, 162 fF and a 0.01 ns clock with the same run given 30 ns more to settle (within 0.5%, both Q edges).
   * - R14
     - Enable flip-flop, DE arcs: the priming edge sees DE = 0, so Q keeps whatever the DC solution gave, or DE = 1 and Q = D, so every offset stores the same value and the search cannot bracket.
     - high
     - Each side state gets a priming vector that writes the required Q through the mux (DE = 1, D = required Q), after which all inputs move to their pre-capture values. The run checks both Q and D ≠ Q at the ready time.
     - ``tests/test_enable.py``: four runs primed from a testbench pushed towards a stored 0 and towards a stored 1 reach the same state, with D unequal to Q at the ready time in the DE runs, and the DE setup-falling and hold-rising entries bracket.
   * - R15
     - With all five kinds of cell in the CI sample (80 tables, 28 points each, about 18 runs an entry), the sample takes about 27 minutes on 2 cores, and CI would exceed 60 minutes.
     - high
     - The CI sample holds only built cells, so the budget is checked again as each kind lands. The options are pass-fail at the kit's 3 by 3 points only, and guesses from the nearest measured entry in either axis or from the surrogate.
     - The CI log gives the time of each step, and ``doc/method.rst`` quotes them for each kind as it lands. The sample today holds ``bistable__dff_1`` with all its tables, and ``bistable__dffr_1``, ``bistable__sdff_1`` and ``bistable__edff_1`` with delay tables and golden points. The two-core run of commit ``95e4579`` took 57.9 minutes, over the plan's 50, which stands on ``signoff/pending``.
   * - R16
     - Latch setup at a 1.5 ns GATE slew: the priming pulse leaves GATE low from 0.65 ns, and nothing raises it again before the measured falling ramp, so there is no transparent phase and no relaxed D to Q delay.
     - low
     - For the latch, GATE stays high from the priming edge until the capture fall, and the primed value is D after its 0.35 ns edge.
     - The latch is not built yet (``brief:cells:bistable__dlatch_1`` carries the rule). A test that GATE is high at the ready time and Q follows D comes with it.

Second review of the plan
-------------------------

Three cases came from a second reading of the plan and the specification, with nothing simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - The unseen points of the surrogate are all grid points, and the OpenSTA check compares the file with our own lookup of it. A true setup of 165 ps midway in the last interval, between entries of 100 and 200 ps, is read as 150 ps by both, so every check passes with 15 ps of optimism.
     - high
     - ``bistable offgrid`` searches setup and hold directly at six points between grid points in both axes (one in the last interval of both) and at three grid points, and holds the library's bilinear lookup to 5% or 2 ps. On the kit's eight slews it missed three points at a clock slew of 1.075 ns, and one more at 1.40 V in the last data interval, so both axes gained 1.0 ns.
     - ``make built`` runs ``bistable offgrid`` on every CI build and fails on a miss. ``tests/test_offgrid.py`` holds the bound just either side of its limit.
   * - R18
     - m and H of the ageing flow are applied in Python after the stress run, so changing them leaves the cache key unchanged and returns the old AGE values.
     - high
     - The ageing part must key its rows on m, H, the stated AGE table and the source of the ageing package.
     - The ageing flow is not built yet (``brief:ageing:cache_key``). A test that a change of m or H misses the cache comes with it.
   * - R19
     - ngspice reads a malformed number in an ``alter`` vector (``np.float64(1e-09)``) silently as zero, so a data edge moved to time zero and every search point failed.
     - high
     - Every number sent to ngspice goes through one formatting function that accepts only finite floats and writes them plainly.
     - ``tests/test_bench.py`` checks the formatting of numpy values and refuses NaN and infinities.

Review of the revised plan
--------------------------

The plan was revised once ``bistable__dff_1`` was built. The revision took in the engine as built (``alter`` on the sources), the 9 by 9 constraint grid, the side states and glitch rule of the reset, scan, enable and latch cells, two kinds of library (the product library and the CI sample), the surrogate on the 81-point grid with AGE as its aged input, and new budgets. A fresh reviewer, given only the requirements and the plan, worked cases through it. R25 to R27 are three cases from a second reading of the plan that the first build left open: the aged surrogate's input, the size of the CI sample and the enable arcs without a Q edge. The plan now carries every fix below. The reviewer also noted that the level A Vgs sweep depends on m and H, so the plan's ageing cache rule (R18) names that sweep as well.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - A surrogate table misses at one validation point in the last interval (6% against 5%). The plan then moved that point into the fit, refitted, and validated again on the 11 points that had already passed, so the table passed and its only miss was no longer checked. Repeated up to the full grid, this leaves no unseen point at all.
     - high
     - The validation points are fixed before the fit and never enter it. A miss adds grid points next to it, and the refit is validated on the same points plus fresh ones in the interval that missed. The report gives the first fit's error as well as the last, and a table that needed more than a quarter of the grid is put on the pending list.
     - The surrogate is not built yet (``brief:surrogate:use_case_2``). A test with a planted miss in the last interval comes with it, and checks that no validation point enters the refit and that the first error is reported.
   * - R21
     - The budgets counted one side state a table. The scan flip-flop has 24 constraint tables a corner and the enable flip-flop 12, so the CI sample would gain 44 tables, about 41 to 57 minutes of runs on two cores before pytest and sign-off start. The full library is about 245,000 runs, not 171,000.
     - high
     - Every side state is counted, and the full library is budgeted at under 2 hours on 8 cores. Until the surrogate lands, the other kinds enter CI with their delay tables and golden constraint points only.
     - The sample of ``cells/sample.toml`` holds ``bistable__dff_1`` with all its tables and ``bistable__dffr_1`` with its delay tables and golden points. ``doc/method.rst`` quotes the clean clone's ``.ci/run`` of commit ``62a853a`` held to two cores: 35.1 minutes, 16.8 of them in the sample, against 29.8 for commit ``8bfbb6b`` before the reset cell. The scan, enable and latch cells are to be measured again in the same way as each enters CI.
   * - R22
     - The CI sample library would ship the other kinds' setup and hold on the kit's 3 by 3 points, and nothing checks those tables between grid points. A row shaped like that of ``dfxtp_1`` misses the bilinear lookup by about 26 ps at 1.0 ns.
     - high
     - Every constraint table of a library we write is gated by direct searches between grid points. The CI library carries no constraint table of the other kinds until the surrogate builds it on the full grid with validation points.
     - The writer takes a constraint table only through the gate of its direct searches. ``make library`` of commit ``62a853a`` ran ``bistable offgrid`` on all 16 constraint tables of the four cells at both corners (288 searches, all within), and ``make sample`` runs it on the four tables of ``bistable__dff_1`` and fails on a miss. ``tests/built/test_gated.py`` requires every constraint table of the written library to have passed its searches, and the reset cell to carry none in the CI sample, where its golden points stand in.
   * - R23
     - Rise and fall data swapped inside the testbench. ``bistable offgrid --where grid`` searches through the same testbench code, so it agrees with the swapped table, and the sign-off command's rough constraint check passes it as well.
     - medium
     - Golden setup points for rising and falling data, compared with committed values, catch a swap in the testbench, and a unit test checks that a rising-data deck ramps D upward. The planted fault swaps the tables where they are assembled, and the direct check still catches it.
     - ``bistable golden --check tests/cases/golden_setup.json`` searches setup of ``bistable__dff_1`` at 1.80 V for both data edges at two points from an empty cache and holds each value to 1 ps of the committed one. The two edges differ there by 15.4 to 23.6 ps in the file as written for the netlists with ``sa`` and ``sb``. The command is the own test of the long-feedback ``[[fault]]`` in ``signoff/bistable.toml``, so the faults check requires it to pass on a clean copy. ``tests/test_stimulus.py`` checks that the stimulus of a rising-data capture ramps D upward and that of a falling-data capture downward, for setup and hold, with unequal clock and data slews.
   * - R24
     - At the reference point a 3% setup change is about 4 ps, while the bound of 5% or 2 ps allows about 6 ps. An aged surrogate that ignores AGE, or is given the AGE of the other level, therefore passes.
     - medium
     - The aged surrogate is also held to its change from the fresh value, within 10% of the measured change or 0.25 ps at unseen aged points, and its 3% lifetime must be within 10% of the one that direct searches give.
     - The aged surrogate is not built yet (``brief:ageing:surrogate_age``). A test with the AGE input set to zero, which must fail the change check, comes with it.
   * - R25
     - The aged surrogate took log10 of the lifetime as its input. At one lifetime, levels A and C give different AGE values, so one prediction misses one of them. The fresh cell (T = 0) cannot be part of the fit, and a change of clock frequency, m or H moves the AGE reached at a given lifetime.
     - high
     - One model for each worst-case level, whose aged input is the AGE of the master feedback NMOS, scaled as log10(1 + AGE / AGE0) so that the fresh cell is part of the fit.
     - The aged surrogate is not built yet (``brief:ageing:surrogate_age``). Its validation at both levels, with fresh points among the unseen ones, comes with it.
   * - R26
     - With all five kinds of cell in the CI sample on the full grid, CI passes 60 minutes once the other steps are added. The review put the sample at 24,256 runs and about 42 minutes on two cores.
     - high
     - As R21: a fixed CI list in which every constraint table is gated, golden points for the other kinds, and the surrogate before their full tables.
     - As R21, on the same run.
   * - R27
     - Enable flip-flop, setup with DE falling and hold with DE rising: the correct result keeps the old Q while D differs from it, so there is no Q edge and no clock-to-Q to push out, and every entry raises a bracket error.
     - high
     - Both tables are filled by pass-fail with the glitch rule (Q stays within 10% of VDD of its old value), and the report and the Liberty comment name the criterion.
     - ``tests/test_enable.py`` (the DE setup-falling and hold-rising searches bracket, a Q swing just past a tenth of VDD fails the rule and one just inside passes, and a capture that keeps Q has no pushout), the writer's refusal of a table filled by another criterion than the plan's, and the enable cells' tables in ``make library``.

Review of the job control and results rules
-------------------------------------------

The job control was rebuilt so that finished work is never lost: a worker takes one task at a time and sends back every table entry as it finishes, a dead worker's task is handed out once more, the cache key holds the netlist's bytes and the simulator's identity, results files are locked and carry their scope, and the Liberty writer refuses a result that lacks a table and writes the transition and capacitance limits. A fresh reviewer, given only the requirements, the plan and this change, worked cases through it. The SIGINT handling of the workers, the locks and the max_capacitance rule held in the reviewer's own experiments and reading. Rows R28 to R32 are the cases that broke. R32 was fixed at once. The other four concerned cells that were not built then, and were fixed with the reset flip-flop.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R28
     - A constraint task is named by corner, check, data edge and clock slew only. ``bistable__sdff_1`` needs 24 constraint tables a corner (D and SCD with the other data pin at 0 and 1, SCE with D and SCD unequal either way), so six tables would share one task and one guess chain. No task kind measures the reset flip-flop's clear arc or the latch's D to Q and GATE to Q arcs.
     - high
     - A constraint task gains the constrained pin, the timing type and the side state, and a delay task the arc it measures, both built from the cell's table plan. The change is made with the first cell that needs it, since ``bistable__dff_1`` has one pin, one side state and one delay arc.
     - Built with ``bistable__dffr_1``: ``src/bistable/plan.py`` holds each kind's delay arcs and constraint tables with their side states, and a task carries the pin, side state, arc and output edges. ``tests/test_clear.py`` counts the reset cell's 53 distinct tasks at one corner (36 constraint rows, 14 delay rows of clock-to-Q and clear, 3 capacitance pins) and checks that every search holds RESET_B at 1. The scan and latch cells add their own arcs and states (``brief:cells:bistable__sdff_1``, ``brief:cells:bistable__dlatch_1``).
   * - R29
     - The writer requires the tables of a plain rising-edge flip-flop: the CLK to Q arc and pushout ``setup_rising`` and ``hold_rising`` on D. A latch result (``setup_falling``, ``hold_falling``) would be refused, while a failed SCE table of the scan flip-flop or absent clear tables of the reset flip-flop would pass. One refused cell would also keep every other cell out of its corner's file.
     - high
     - The required tables come from each cell kind's table plan, including the glitch-rule tables and every delay arc. A cell with a missing or failed table is left out of the file, named on the pending list with its failed entries, and the other cells are written.
     - Each result carries the table list of its plan, which the writer requires. ``tests/test_writer.py`` refuses a reset cell without its clear arc or its clear fall transition, and writes the other cells when one is left out. ``tests/test_left_out.py`` runs ``bistable liberty --leave-out --pending`` on a failed reset cell and a table that missed its direct searches, and the command fails until both stand on the pending list under their keys. The latch's falling-edge and glitch-rule tables come with that cell.
   * - R30
     - The CI sample of the plan holds the reset, scan, enable and latch cells with delay tables only. Judged against each cell's full plan such a result is partial, so the writer refuses it without ``--partial``, and with it the file would say that tables were left out that were never meant to be there.
     - high
     - A result records the plan it was measured for (product or CI sample), and completeness is judged against that plan. The CI sample's plan is a fixed list in the repository that declares which tables each cell has.
     - ``cells/sample.toml`` is the CI sample's list, and a result's scope names its plan. ``tests/test_plan.py`` reads the list and refuses a garbled one, ``tests/test_characterise.py`` checks that the sample plan of ``bistable__dffr_1`` has no constraint checks and is complete, and ``tests/test_writer.py`` writes such a result with no partial note.
   * - R31
     - Results files are named by cell and corner only. Once the product library and the CI sample differ, a delay-only sample run of ``bistable__dffr_1`` after ``make library`` in the same tree is refused as a partial run over a complete result, and ``make test`` cannot follow ``make library``.
     - medium
     - The kind of run (product, sample or a fault's narrow build) becomes part of the results path, and the refusal applies within one kind.
     - Results live under ``build/results/PLAN/``. ``tests/test_characterise.py`` takes the lock of a partial sample run beside a complete product result, saves the sample result and finds the product file unchanged, while a partial product run is still refused. ``make narrow`` keeps its results apart with ``--results build/narrow``.
   * - R32
     - The key held the measurement settings and the ``measure`` package's source but neither the engine's source nor the header's thresholds. A change to how ``spice/engine.py`` reads a vector, or a header with 10% and 90% slew thresholds, would have served the old rows.
     - medium
     - The key now holds the source of ``spice/engine.py`` with that of the ``measure`` package, and the header's thresholds and slew derate. Every number sent to ngspice is formatted in ``measure/bench.py``, which was already in the key.
     - ``tests/test_cache.py`` changes one byte of a copy of ``engine.py`` and the header's slew thresholds and derate, and each must miss.

Review of the table plans and the two libraries
-----------------------------------------------

The reset flip-flop brought table plans for each kind of cell, a product plan and a CI sample plan with their own results folders, a Liberty writer that takes the required tables from the plan, leaves out what failed and writes a constraint table only after its direct searches passed, and golden points for the sample cells without constraint tables. A fresh reviewer, given only the requirements, the plan and a description of this change, worked cases through it while the first product run was going. The side-state refusals, the clear arc's tables, the separation of results by plan, the gate's refusals and the whole-cell pending key held in the reviewer's reading and experiments. The reviewer also ran the clear arc with CLK low and high and with D at 0 and 1, which ``tests/test_clear.py`` now does as well. Rows R33 to R37 are the cases that broke, and all five were fixed before the product run was quoted.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R33
     - The staging write of ``make library`` used ``--leave-out`` without a pending list, so any left-out cell made it exit 1 and stopped the run before the direct searches. A bracket error in one constraint table was enough, because the whole cell was left out for it, delay arcs included.
     - high
     - A staging copy reports what it leaves out and exits 0, and only the gated write checks the pending list. A constraint table whose characterisation failed is left out as a table under its own key, and only a failed delay arc or pin leaves out the whole cell.
     - ``tests/test_left_out.py`` writes a staging copy without the failed cell and exit 0. The gated write that leaves out one failed setup table exits 1 and writes no file until the table's key stands on the list, and then keeps the cell without that table.
   * - R34
     - ``make library`` ran all of ``tests/built``, which includes the Yosys mapping with the reference library that only ``make reference`` writes, so a clean ``make library`` failed before sign-off. With ``bistable__dffr_1`` left out, Yosys maps the reset register to ``bistable__dffr_2`` and the mapping test fails.
     - high
     - ``make library`` runs the gate test and the OpenSTA and Yosys tests of ``tests/built`` on the product library and leaves the sample's and the reference's checks to ``make test``. The mapping test keeps requiring ``bistable__dffr_1``, because the reset register of ``sta/small.v`` must map to it. A product library without that cell therefore fails ``make library`` at that test, which names the cell.
     - The ``make library`` run quoted in ``doc/method.rst``.
   * - R35
     - ``signoff/library.toml`` and ``signoff/bistable.toml`` name Verilog models that did not exist for the new cells, ``tests/cases/golden_dffr_1.json`` did not exist, and ``liberty/`` held ``bistable__dff_1`` alone.
     - high
     - The models of all four cells, the golden file and the CI sample's Liberty copies are committed from the runs that ``doc/method.rst`` names.
     - ``tests/test_pending.py`` requires a Verilog model for every cell of both configurations and reads every sample cell's golden file, and ``signoff run`` compares the sample copies.
   * - R36
     - ``cells/sample.toml`` was checked for its shape only. With the reset cell's golden file set to ``tests/cases/golden_setup.json``, CI searched setup points of ``bistable__dff_1`` and passed, and no constraint of the reset cell was checked. A corner key was read but never used.
     - medium
     - ``bistable golden --check FILE --cell-of-sample CELL`` requires the file to be that cell's, at 1.80 V, with a grid point and a last-interval point of every constraint table and data edge, and ``make built`` passes the sample's cell. The corner key was dropped, since every sample cell runs at both corners.
     - ``tests/test_golden.py`` refuses a file of another cell, of the other corner and short of one point, and refuses the setup file as the reset cell's.
   * - R37
     - ``signoff/pending`` still called the drive 2 flip-flop, both reset flip-flops and the kit's ``dfrtp_1`` unbuilt once they were built.
     - low
     - Those rows are removed.
     - ``tests/test_pending.py`` fails when a ``brief:cells`` row names a built cell or a ``brief:reference`` row a characterised kit cell.

Review of the side states of the scan flip-flop
-----------------------------------------------

The scan flip-flop brought side states that are enumerated from the cell's ``next_state``, priming through the input the state selects, a check of every input at the ready time, and tables written as the largest over the states, with clock-to-Q the slowest of them. A fresh reviewer, given only the requirements, the plan and a description of this change, worked all 24 scan captures (three pins, two states, setup and hold, two edges) through ``capture_options`` and found the sense, the priming levels and the expected and primed Q right in each. The cache key holds the waveforms and the expected level, so a change of priming or state misses, and ties between states resolve to the first state in plan order in the writer, the direct searches and the golden points alike. Rows R38 to R43 are the cases that broke.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R38
     - One failed direct search in ``make library`` (say SCE hold with D = 1 and SCD = 0 at 1.40 V) made ``offgrid.judge`` raise, so no direct searches of the cell were saved, the gate left out all 24 tables at both corners, and the gated write stopped for want of 48 pending rows. A scan cell has 432 direct searches against 72 for a plain cell.
     - medium
     - A point whose search failed, or whose table the staging library lacks, becomes a row that is not within, with its reason, and the gate leaves out that table alone. The golden file's generator still stops at a table that failed in the product run and names it, since such a table is left out and stands on the pending list.
     - ``tests/test_offgrid.py`` (a failed search and a missing table each give a failed row, and the gate names the failure for that table only) and ``tests/test_side_states.py`` (a failed state fails its point).
   * - R39
     - The kit's ``sdfxtp_1`` was measured in the first side state of each table only, while its own tables carry no ``when`` and so must hold in every state. The kit's SCE tables follow the larger state, and nothing in the reference library or report named the state measured.
     - medium
     - The reference measures SCE in both states and writes the larger, like our own cells, and D and SCD in their first state. In the product run of ``bistable__sdff_1`` the state moves no D or SCD entry by more than 0.3 ps, and SCE entries by up to 227 ps. A table of a single state names it in a Liberty comment and in the report. ``doc/method.rst`` names the states and gives the measured reason.
     - ``tests/test_side_states.py`` (the kit cell's states) and the reference run quoted in ``doc/method.rst``.
   * - R40
     - The two-core CI time with the scan cell in the sample was not measured. Estimated from the last measurement, it came to 47 to 50 minutes against the 50 allowed. The plan's count of 44 tables a drive and corner is 48 (24, 12 and three times 4), about 257,000 runs for the full library rather than 245,000.
     - medium
     - The clean clone's two-core ``.ci/run`` is measured and quoted with its step times in ``doc/method.rst``, and the product run's figures with it. It took 53.4 minutes, so the estimate held and the 50 minutes are missed. The miss stands on ``signoff/pending`` with its cause (some 2,000 clock-to-Q runs at about 1 s each) and the fix, a coarser step before the measured edge, which needs the whole product library run again.
     - The two-core ``.ci/run`` of commit ``b0504a6`` (53.4 minutes), and after the breakpoint window of the clock-to-Q runs that of commit ``b58497b`` (39.1 minutes), both quoted in ``doc/method.rst``. The row ``brief:ci:two_core_time`` stood on ``signoff/pending`` between the two.
   * - R41
     - ``signoff/bistable.toml`` and ``signoff/library.toml`` named the scan cells before their Verilog models, the golden file, the sample entry and the sample Liberty copies existed.
     - low
     - All of them are committed from the runs that ``doc/method.rst`` names.
     - ``tests/test_pending.py`` and ``signoff run``.
   * - R42
     - The priming rule changes one data input and never a select pin, and ``next_state`` is evaluated without IQ. The enable flip-flop (``(D&DE) | (IQ&!DE)``) needs DE = 1 and D = the primed value at the priming edge, two pins and one of them a select, so its DE searches would be refused.
     - low
     - None in this change, since the enable flip-flop is not built. Its pending row names the priming it needs (DE = 1 and D = the primed value), and its issue extends the rule.
     - ``brief:cells:bistable__edff_1`` on ``signoff/pending``.
   * - R43
     - The first state of a kit cell's data pin depends on the port order of its netlist.
     - low
     - The states measured are named in ``doc/method.rst`` and in the reference library's comments.
     - The reference library written by ``make reference``.

Review of the repairs before the enable and latch cells
-------------------------------------------------------

This change paces clock-to-Q and clear runs with breakpoints instead of a fine step over their whole window, puts the constraint load and pushout percentage into a result's scope, merges the direct searches and hashes each judged table, and keeps a library in place when its write fails. R62 comes from the review of the revised plan's surrogate and CI budget, with R60 to R64. A fresh reviewer, given only the requirements, the plan and a description of this change, then worked cases through it, ran paced runs of ``bistable__dff_2`` and ``bistable__dffr_2`` against whole-window runs at 1.80 V and 1.40 V (all within 0.044 ps), and found the faults in rows R44 to R47. The scope and claim rules, the merge and the gate, and the order of the failed write held in the reviewer's reading.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R62
     - The two-core CI sums to about 46 minutes of runs before set-up, pytest, faults and sign-off once the reset cell's surrogate tables and the other cells' delay tables are in, and the enable and latch cells take it past 60. Some 2,000 clock-to-Q runs of the sample and the reference take about 1 s each, because they step at 1 ps or 3 ps over their whole window.
     - high
     - Clock-to-Q and clear runs keep the 10 ps step of the searches and take breakpoints from a zero-amplitude pulse on the ground source over the related edge and the Q edge only. The enable and latch cells enter CI only after this change.
     - ``tests/test_delay_step.py`` (paced against whole-window runs within 0.1 ps at four points, and a case 0.11 ps off fails) and the two-core ``.ci/run`` quoted in ``doc/method.rst``.
   * - R44
     - ``bistable golden --write --from-run`` took the last-interval values from the off-grid rows without looking at their table hash. After a ``make library`` stopped between its characterisation and its direct searches, the old rows would be written as golden values under the new run's identifier.
     - medium
     - ``golden.from_run`` compares each row's hash with the hash of the table the run wrote, and refuses the file with one line when they differ.
     - ``tests/test_golden.py``, with a stale row and with a table changed after its direct searches.
   * - R45
     - A clock-to-Q run of a heavy load ended before Q was within 1% of its rail and ran again with twice the time. On ``bistable__dffr_1`` that happened at 9 of 49 rising entries at 1.80 V and 18 of 49 at 1.40 V, so the mean run took 0.34 to 0.46 s of processor time on one core against about 0.3 s intended.
     - medium
     - The first run waits 0.5 ns plus 30 ns per pF scaled by (1.8 / VDD)\ :sup:`2`, as the priming does, which covers a 1% tail of 162 fF at 1.40 V.
     - The time a run of the delay tables before and after, quoted in ``doc/method.rst``.
   * - R46
     - The stated longest step inside the window (0.4 of the breakpoint spacing, 1.4 ps and 3 ps) was wrong. The time vectors of paced runs show 1.82 ps and 3.98 ps, because ngspice restarts from a tenth of its last step, not of the gap.
     - low
     - The comment and ``doc/method.rst`` give the measured 0.53 of the spacing (2.1 ps below 10 fF with the 4 ps spacing that replaced 3.5 ps, and 4 ps above). The accuracy is measured with those steps against the whole-window runs.
     - ``tests/test_delay_step.py``.
   * - R47
     - For ``bistable__dffr_2`` at 1.40 V, a 0.01 ns clock slew, 0.5 fF and a rising Q, Q's 80% point fell 1.2 ps after the end of the window. The delay still agreed within 0.018 ps, but nothing tested that corner.
     - low
     - The window ends 0.32 ns (scaled by 1.8 / VDD) after the clock's 50% point instead of 0.28 ns.
     - ``tests/test_delay_step.py`` runs that case and requires Q's 80% point inside the window at every point it runs.

Review of the layout-dependent stress work
------------------------------------------

Every device now carries ``sa`` and ``sb``. The kit's reference cells take them from the kit's layout through our own reader, our cells from a rule derived from those layouts, and ``bistable stress check`` holds the rule against the layout on the reference cells. R70 to R72 come from the review of the revised plan. A fresh reviewer, given only the requirements, the plan and a description of this change, then read the reader on nine kit cells, derived the rule again (equal to the committed table), ran single-device decks, and found the faults in rows R48 to R53. The reviewer's device currents are single-device figures, not cell runs.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R70
     - Our own cells with no stress and with ``sa = sb = 0.29`` um differ by up to 176 ps in setup, and both pass every check, because every check simulates the same netlist. The kit's ``dfxtp_1`` puts its devices on shared strips (an inner NMOS at 1.32 and 2.86 um), far from the isolated single finger.
     - gate that cannot fail
     - Our netlists carry the values of a rule derived from the kit's layouts by each side's node kind and its device's other side (``cells/stress_rule.toml``). The rule, applied to each reference cell's extracted netlist in place of its layout values, must reproduce the layout run within the bound of ``src/bistable/stress/check.py``, and CI fails when it does not.
     - ``bistable stress check`` in ``make reference`` (CI at 1.80 V: the clock-to-Q of all three cells, and the setup and hold of ``dfxtp_1`` and ``dfrtp_1``) and in ``make library`` (the setup and hold of ``sdfxtp_1``, and all three at 1.40 V), the single-finger fault in ``signoff/bistable.toml``, and ``tests/test_stress.py``.
   * - R71
     - A device with nf = 2 and ``sa``, ``sb`` but no ``sd`` draws the same current as one with no stress parameters at all (335.86 uA, W = 0.84, Vgs = Vds = 1.8 V), so a drive 2 stage written with fingers would silently lose the stress its drive 1 prior has.
     - wrong result written
     - Each finger is its own device (the drive 2 output stages are two devices in parallel). The netlist check fails on nf > 1 without ``sd`` and on ``sa`` or ``sb`` not above zero.
     - ``tests/test_stress.py`` (both failing cases, and every netlist in ``cells/``), and ``bistable stress annotate`` and ``own``, which refuse to write a netlist that fails it.
   * - R72
     - A diffusion edge that is not straight (the W = 0.64 NMOS of ``dfxtp_1``: 0.25 um over 0.22 um of width, 0.85 over 0.06, 2.40 over 0.36) gives 0.25 or 2.40 um by "the distance to the edge", against 0.65 um by BSIM4's width-weighted definition.
     - minor
     - The reader cuts each gate's width at every diffusion vertex and takes BSIM4's width-weighted mean of 1/(s + L/2).
     - ``tests/test_stress.py``, on that device (0.646 um from its three slices) and on a hand-drawn L-shaped diffusion.
   * - R48
     - The first statement of the check's setup and hold bound justified a slew term by a shift of the data input inverter's switching point. Worked out on that inverter alone, layout against rule values shift it by 2.2 mV on ``dfxtp_1`` and 2.8 mV on ``dfrtp_1`` at 1.80 V, 3.1 and 3.9 ps at a 1.5 ns slew, a quarter of the 15 ps term. The brief's wider bounds are one figure a class, twice its own at most.
     - gate that cannot fail
     - The bound is now 10% (twice the brief's 5%) or 2 ps plus 1% of the entry's clock and of its data transition, and its reason is measured on whole cells: moving the rail contact of one input stage of ``dfxtp_1`` within the distances the kit itself draws (0.26 to 0.53 um for the data stage, 0.68 to 0.26 um for the clock stage) moved setup and hold by 0.5 to 5.0 ps at a 0.01 ns data transition and 14 to 24.5 ps at 1.5 ns (the data stage), and by 0.2 to 1.2 ps at a 0.01 ns clock transition and 16.6 to 20.0 ps at 1.5 ns (the clock stage), 0.9 to 1.6% of the 1.5 ns transition. A rule that does not know which of the kit's drawings a cell would get cannot be held tighter. The brief's clause bounds a written model against direct runs of the same netlist. This check compares two netlists, so its bound is the one the work asks us to state, and we kept it per entry rather than per class because the measured spread grows with the transition. The check still fails the netlist without stress and the single-finger rule.
     - The redraw runs in ``doc/method.rst``, the check's bound tests in ``tests/test_stress.py``, and the single-finger fault.
   * - R49
     - The check ran only at 1.80 V, while our tables are written at 1.40 V with the same rule values. The relative current change of the rule's distances against the layout's is about 1.3 to 1.5 times larger at 1.40 V (NMOS W = 0.65: 1.49% against 2.21%; PMOS W = 1.0: 3.66% against 4.79%).
     - gate that cannot fail
     - ``make library`` runs ``bistable stress check --corner tt_025C_1v40`` on the three reference cells. CI keeps the 1.80 V check only, for time, and its single-finger fault runs at 1.40 V. At 1.40 V the rule missed ``dfrtp_1`` at 9 of 90 entries (Q's rise at 175 fF by up to 6.4% against 5%), which stands on ``signoff/pending`` with its figures, and passed the other two.
     - The 1.40 V check of commit ``fe6d0f0`` quoted in ``doc/method.rst``, and ``tests/test_stress.py`` for the listed miss.
   * - R50
     - Our junction areas still assume an isolated contacted diffusion on each side, while the rule puts the devices on shared strips. Against the kit's ``dfxtp_1`` (12 and 12 devices of nearly the same total width) our NMOS junction area is 39% larger and its perimeter 46% larger, and the PMOS 40% and 47%, about 2.4 fF of junction capacitance a cell by the reviewer's single-diffusion AC run.
     - wrong result written
     - None yet. The rule would need junction areas and perimeters by node kind from the kit's extracted netlists as well, and the check would then have to substitute them. It stands on ``signoff/pending`` with this estimate.
     - ``signoff/pending`` (``review:stress:junction_areas``).
   * - R51
     - The rule is derived from the three reference cells and checked on the same three, all drive 1. Derived from two and scored on the third, the device error in 1/(s + L/2) rises from 0.79, 0.54 and 0.56 to 0.92, 0.59 and 0.62 per um (RMS). Classes our reset cells use (NMOS ``multi.rail``, ``rail.multi`` and ``pair.end``) have fewer than three kit sides and take their node kind's mean. In the kit's ``dfxtp_2`` the output fingers are drawn at 0.68 and 0.68 and at 1.10 and 0.26 um, where the rule gives our drive 2 output 0.92 and 0.74 um (NMOS).
     - gate that cannot fail
     - The rule file marks every class that falls back to its node kind, and ``doc/method.rst`` names the ones our cells use. ``bistable stress check --held-out`` derives each cell's rule from the other two layouts: at 1.80 V ``dfxtp_1`` and ``dfrtp_1`` pass at 0.42 and 0.95 of their bounds, and ``sdfxtp_1`` cannot be checked, since the other two cells have no NMOS node shared by more than two devices. That study is not in CI, for time, and it, ``dfxtp_2`` and ``dfrtp_2`` in the check stand on ``signoff/pending``.
     - The study's run on commit ``64efcbb``, quoted in ``doc/method.rst``, and ``signoff/pending`` (``review:stress:held_out``).
   * - R52
     - Nothing showed that the check can fail on a wrong rule. At the output NMOS of ``dfxtp_1`` every drawable distance from 0.26 to 6 um moves its current by -2.1% to +5.1%, and at 0.162 pF much of the fall delay is the load, so those entries pass whatever the rule gives that device.
     - gate that cannot fail
     - A planted fault gives every side the isolated single finger's 0.29 um. ``make stress-narrow-check`` runs the check on the clock-to-Q of ``dfxtp_1`` at 1.40 V, where the fault misses at 14 of 36 entries (worst 1.62 of its bound) and the rule passes (worst 0.22).
     - ``tests/faults/single_finger_stress.patch`` in ``signoff/bistable.toml``.
   * - R53
     - A gate whose diffusion narrows flush at one gate edge (W = 0.64 with 0.42 um of diffusion on the left) had sa = 0 for the slice without diffusion and the reader gave sa = 0.0, which the netlist check refuses, and L = 0.181 from KLayout's device parameters.
     - minor
     - A slice with no diffusion counts with s = 0 in BSIM4's weighted mean, and L is the gate's length along its channel.
     - ``tests/test_stress.py``, a drawn gate of that shape (0.0997 um by BSIM4's formula).

The enable flip-flop
--------------------

The enable cells were built on the plan's side states, priming and glitch rule (R7, R14 and R27 above). The case below came up in building them.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R54
     - The stress rule was derived from the layouts of ``dfxtp_1``, ``dfrtp_1`` and ``sdfxtp_1`` and checked on the same three (R51). On the layout of the kit's ``edfxtp_1``, which the rule never saw, it misses at 3 of 108 entries at 1.80 V, all D with falling data: hold at 0.5 / 0.01 ns gives -100.4 ps against the layout's -85.5 ps with a bound of 8.5 ps (1.75 of it), setup there 181.2 against 163.8 ps (bound 16.4 ps), and hold at 1.5 / 1.5 ns -558.2 against -504.1 ps (bound 50.4 ps). Derived from all four layouts, the rule still misses the first entry (-98.2 ps, 1.48 of its bound). Our enable cells carry the rule's values.
     - wrong result written
     - None yet. The rule keeps its three cells, so that ``edfxtp_1`` stays a check on a layout the rule was not derived from, and the miss stands on ``signoff/pending`` by name with these figures. Delays and transitions of ``edfxtp_1`` pass (worst 0.36 of the bound).
     - ``bistable stress check`` of ``edfxtp_1`` in ``make library`` (with ``--pending``, so the check fails once the rule passes and the row still stands), quoted in ``doc/method.rst``.
   * - R55
     - DE hold with rising DE (D = 1, a stored 0) at a 0.5 ns clock and a 0.2823 ns DE transition, 1.80 V: the table gives -70.53 ps, and ``signoff run signoff/library.toml`` saw the cell store D at -65.34 ps. Our priming moves D and DE to their levels together while CLK is high, which leaves the floating node between the two PMOS of the hold mux's D stack at VDD. The sign-off command's deck sets D while DE is still 1, which leaves that node low, and when DE rises the node's charge helps pull ``data_b`` down. With that order our own bench finds -62.94 ps there, -61.96 ps against the table's -66.41 ps at 0.1224745 ns, -112.99 ps against -120.31 ps for drive 2 at a 0.01 ns clock, and -111.77 ps against -125.68 ps at 1.40 V (1.0 and 0.6507 ns), in searches of the same bench and cache code on commit ``95e4579``.
     - wrong result written
     - The four DE hold-rising tables (``rise_constraint``, both cells and corners) are left out of the product library and stand on ``signoff/pending`` with these figures: ``bistable liberty --pending`` now withholds any table whose row stands on the list, even when its direct searches passed. The cure is to prime a select pin's search with the data inputs set while their branch is selected and the select moved last, so the switched-off stack holds the charge that the data it last passed leaves. That changes the stimulus of every cell with a select pin and needs the scan and enable cells characterised again, which stands on ``signoff/pending`` (``review:priming:select_history``) with the scan cells' SCE tables, whose hold with falling SCE fails in the other order. DE setup with rising DE should come out lower, not higher, in that order, since the node then helps the capture.
     - ``tests/test_enable.py``, which searches the hold both ways at 0.1224745 ns and stands as a listed miss (4.45 ps against 1 ps), ``tests/test_left_out.py`` (a listed table withheld, one listed at another corner written), and ``signoff run signoff/library.toml`` on the product library without those tables.
   * - R56
     - The kit's ``edfxtp_1`` at 1.40 V, the rule's check on its layout: the testbench's DC point stores 1, CLK rises 0.05 ns after the start, and in that time D = 0 does not get through the master, so the priming edge stores nothing clean. Q falls only after CLK falls at 0.65 ns and stands at 0.306 V at the ready time of a setup search (5 fF), and at 0.020 V in the clock-to-Q runs at 9.25 fF. The ready-time check refuses these runs, so no value is written from them, but the check cannot run. Our own cells and the other kit cells primed cleanly at both corners in ``make library``.
     - check that cannot run
     - None yet. ``make library`` leaves ``edfxtp_1`` out of its 1.40 V check, and the item stands on ``signoff/pending``. The cure is a longer CLK-low phase before the priming edge (or a second priming edge), which changes the stimulus of every cell and needs every cell characterised again.
     - ``signoff/pending`` (``stress:check:sky130_fd_sc_hd__edfxtp_1/tt_025C_1v40``), and the ready-time check, which refused those runs.
   * - R73
     - ``bistable__edff_1`` DE at 1.80 V was written as 2.435 fF against 3.52 fF with a stored 0, because capacitance runs set no stored Q.
     - wrong result written
     - Each run primes a stored 0 or 1, and the larger is written.
     - ``tests/test_capacitance.py``
