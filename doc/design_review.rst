Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. Each row below is a case they worked through that broke the plan, with the fix we took and what now covers it. Rows R13 onwards come from the review of later changes to the plan and from the second review of the plan. A row whose part is not built yet names the part that will cover it, and that part stands in ``signoff/pending``.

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
     - The scan-mux and enable cells are not built yet (``brief:cells:bistable__sdff_1``, ``brief:cells:bistable__edff_1``). The state-selection test comes with them.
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
     - The enable flip-flop is not built yet (``brief:cells:bistable__edff_1`` carries the rule). A DE setup-falling entry that brackets, and a priming run with ``.nodeset`` both ways, come with it.
   * - R15
     - With all five kinds of cell in the CI sample (80 tables, 28 points each, about 18 runs an entry), the sample takes about 27 minutes on 2 cores, and CI would exceed 60 minutes.
     - high
     - The CI sample holds only built cells, so the budget is checked again as each kind lands. The options are pass-fail at the kit's 3 by 3 points only, and guesses from the nearest measured entry in either axis or from the surrogate.
     - The CI log gives the time of each step. The sample today is ``bistable__dff_1`` and ``dfxtp_1``.
   * - R16
     - Latch setup at a 1.5 ns GATE slew: the priming pulse leaves GATE low from 0.65 ns, and nothing raises it again before the measured falling ramp, so there is no transparent phase and no relaxed D to Q delay.
     - low
     - For the latch, GATE stays high from the priming edge until the capture fall, and the primed value is D after its 0.35 ns edge.
     - The latch is not built yet (``brief:cells:bistable__dlatch_1`` carries the rule). A test that GATE is high at the ready time and Q follows D comes with it.

Second review of the plan
-------------------------

Two cases came from a second reading of the plan and the specification, with nothing simulated.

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
